# ==============================================================================
# jitter.test : jitter statistics, noise, stimulus and stage runs
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::jitter
package require exalt::report
package require math::statistics

namespace eval jitter_test {}
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
deck::configure [kit::header]

proc jitter_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Gamma and chi-square
# ------------------------------------------------------------------------------

test jitter-1.1 {ln_gamma of 5 and of one half} -body {
    list [jitter_test::near [jitter::ln_gamma 5] [expr {log(24.0)}] 1e-12] \
         [jitter_test::near [jitter::ln_gamma 0.5] [expr {0.5 * log(acos(-1.0))}] 1e-12]
} -result {1 1}

# with two degrees of freedom the quantile is -2 ln(1 - p)
test jitter-1.2 {quantiles of two dof against the closed form} -body {
    list [jitter_test::near [jitter::chi2_quantile 0.975 2] [expr {-2.0 * log(0.025)}] 1e-9] \
         [jitter_test::near [jitter::chi2_quantile 0.025 2] [expr {-2.0 * log(0.975)}] 1e-11]
} -result {1 1}

test jitter-1.3 {one dof: the square of the normal quantile 1.959964} -body {
    jitter_test::near [jitter::chi2_quantile 0.95 1] [expr {1.959963984540054 ** 2}] 1e-9
} -result 1

test jitter-1.4 {100 dof against the printed table (129.561, 74.222)} -body {
    list [format %.3f [jitter::chi2_quantile 0.975 100]] [format %.3f [jitter::chi2_quantile 0.025 100]]
} -result {129.561 74.222}

# tcllib's own incomplete gamma serves as the second implementation
test jitter-1.5 {199 dof quantiles put tcllib's cdf at 0.975 and 0.025} -body {
    set upper [jitter::chi2_quantile 0.975 199]
    set lower [jitter::chi2_quantile 0.025 199]
    list [jitter_test::near [math::statistics::cdf-chisquare 199 $upper] 0.975 2e-6] \
         [jitter_test::near [math::statistics::cdf-chisquare 199 $lower] 0.025 2e-6] \
         [expr {$lower < 199 && $upper > 199}]
} -result {1 1 1}

test jitter-1.6 {p outside (0, 1) fails} -body {
    jitter::chi2_quantile 1.0 10
} -returnCodes error -result {chi-square quantile needs 0 < p < 1, got '1.0'}

test jitter-1.7 {a garbled dof fails} -body {
    jitter::chi2_quantile 0.5 ten
} -returnCodes error -result {chi-square quantile needs a positive integer dof, got 'ten'}

test jitter-1.8 {a garbled argument of the incomplete gamma fails} -body {
    jitter::gamma_p 1.0 nan
} -returnCodes error -result {gamma_p needs a > 0 and a number x, got a '1.0' x 'nan'}

# ------------------------------------------------------------------------------
# Interval and verdict
# ------------------------------------------------------------------------------

# n = 3: s sqrt(2 / (-2 ln 0.025)) and s sqrt(2 / (-2 ln 0.975)) for s = 2
test jitter-2.1 {interval of s = 2 over three samples by hand} -body {
    lassign [jitter::interval 2.0 3] low high
    list [format %.6f $low] [format %.5f $high]
} -result {1.041317 12.56947}

# Wilson and Hilferty's cube-root approximation, good to about 1e-4 at 199 dof
proc jitter_test::wilson_hilferty {z dof} {
    set spread [expr {2.0 / (9.0 * $dof)}]
    expr {$dof * (1.0 - $spread + $z * sqrt($spread)) ** 3}
}

test jitter-2.2 {interval of 200 samples against the cube-root approximation} -body {
    lassign [jitter::interval 1.0 200] low high
    list [format %.4f $low] [format %.4f $high] \
        [jitter_test::near $low [expr {sqrt(199.0 / [jitter_test::wilson_hilferty 1.959964 199])}] 2e-4] \
        [jitter_test::near $high [expr {sqrt(199.0 / [jitter_test::wilson_hilferty -1.959964 199])}] 2e-4]
} -result {0.9107 1.1089 1 1}

test jitter-2.3 {interval of a single sample fails} -body {
    jitter::interval 1.0 1
} -returnCodes error -result {interval needs at least two samples, got '1'}

foreach {case factor end expected} {
    2.4 1.000001 low  1
    2.5 0.999999 low  0
    2.6 0.999999 high 1
    2.7 1.000001 high 0
} {
    test jitter-$case "prediction $factor times the $end end of the interval" -body [string map \
        [list @factor@ $factor @end@ $end] {
        lassign [jitter::interval 1.0 200] low high
        set predicted [expr {$@end@ * @factor@}]
        dict get [jitter::verdict $predicted $low $high 0.1] inside
    }] -result $expected
}

test jitter-2.8 {residual share just under 20 % passes} -body {
    dict get [jitter::verdict 1.0 0.9 1.1 0.199999] close
} -result 1

test jitter-2.9 {residual share just over 20 % fails} -body {
    dict get [jitter::verdict 1.0 0.9 1.1 0.200001] close
} -result 0

# ------------------------------------------------------------------------------
# Noise sequence
# ------------------------------------------------------------------------------

test jitter-3.1 {a fixed seed gives the same sequence twice} -body {
    set first [jitter::gaussian_sequence 500 0.06 0.18 7]
    set second [jitter::gaussian_sequence 500 0.06 0.18 7]
    list [expr {$first eq $second}] \
         [expr {$first ne [jitter::gaussian_sequence 500 0.06 0.18 8]}]
} -result {1 1}

# phi(3) = 0.0044318 and Phi(3) = 0.99865 from the normal table
test jitter-3.2 {truncation factor at 3 sigma by hand} -body {
    format %.5f [jitter::truncation_factor 3.0]
} -result [format %.5f [expr {sqrt(1.0 - 6.0 * 0.0044318 / (2.0 * 0.99865 - 1.0))}]]

test jitter-3.3 {every sample within 0.1 Vdd and the sigma near 0.06 V times the factor} -body {
    set limit [expr {0.1 * 1.8}]
    set values [jitter::gaussian_sequence 20000 [expr {$limit / 3.0}] $limit 1]
    set expected [expr {$limit / 3.0 * [jitter::truncation_factor 3.0]}]
    list [expr {[util::maximum $values] <= $limit && [util::minimum $values] >= -$limit}] \
         [jitter_test::near [util::sigma $values] $expected [expr {0.02 * $expected}]] \
         [jitter_test::near [util::mean $values] 0.0 0.002]
} -result {1 1 1}

test jitter-3.4 {noise pairs come in supply and ground order from one stream} -body {
    set pairs [jitter::noise_pairs 3 1.8]
    set flat [jitter::gaussian_sequence 6 0.06 0.18 $jitter::seed]
    list [llength $pairs] [expr {[concat {*}$pairs] eq $flat}]
} -result {3 1}

test jitter-3.5 {a count of zero fails} -body {
    jitter::gaussian_sequence 0 0.06 0.18 1
} -returnCodes error -result {noise sequence needs a positive count, got '0'}

test jitter-3.6 {population variance of each rail} -body {
    format %.6e [jitter::noise_variance 1.8]
} -result [format %.6e [expr {(0.06 * [jitter::truncation_factor 3.0]) ** 2}]]

test jitter-3.7 {a second seed gives another stream} -body {
    expr {[jitter::noise_pairs 3 1.8 2] ne [jitter::noise_pairs 3 1.8]}
} -result 1

# ------------------------------------------------------------------------------
# Moment-matched pairs
# ------------------------------------------------------------------------------

proc jitter_test::edge_list {count} {
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        lappend edges rise fall
    }
    return $edges
}

proc jitter_test::pairs_of {edges pairs edge} {
    set group {}
    foreach name $edges pair $pairs {
        if {$name eq $edge} {
            lappend group $pair
        }
    }
    return $group
}

# Largest departure of a set's means and covariance from zero mean and the
# population's variance on each rail, as shares of that variance.
proc jitter_test::departure {pairs variance} {
    lassign [jitter::covariance $pairs] mean_v mean_g var_v cov var_g
    set worst 0.0
    foreach value [list [expr {$mean_v ** 2}] [expr {$mean_g ** 2}] [expr {$var_v - $variance}] \
                        $cov [expr {$var_g - $variance}]] {
        set worst [expr {max($worst, abs($value) / $variance)}]
    }
    return $worst
}

proc jitter_test::largest {pairs} {
    set most 0.0
    foreach pair $pairs {
        foreach value $pair {
            set most [expr {max($most, abs($value))}]
        }
    }
    return $most
}

test jitter-3.8 {seed 1 matches each edge's 200 pairs in one round, to 1e-9 and in range} -body {
    set edges [jitter_test::edge_list 200]
    set saved $jitter::rounds
    set jitter::rounds 1
    set pairs [jitter::matched_pairs $edges 1.8]
    set jitter::rounds $saved
    set variance [jitter::noise_variance 1.8]
    set result [llength $pairs]
    foreach edge {rise fall} {
        set group [jitter_test::pairs_of $edges $pairs $edge]
        lappend result [llength $group] [expr {[jitter_test::departure $group $variance] < 1e-9}] \
            [expr {[jitter_test::largest $group] <= 0.18}]
    }
    set result
} -result {400 200 1 1 200 1 1}

# Seed 3 pushes one rise pair past 0.18 V in the first round, so one round is
# just short and two rounds redraw it and match again.
test jitter-3.9 {a pair pushed out of range is redrawn, within the round count} -body {
    set edges [jitter_test::edge_list 200]
    set saved $jitter::rounds
    set jitter::rounds 1
    set code [catch {jitter::matched_pairs $edges 1.8 3} message]
    set jitter::rounds 2
    set pairs [jitter::matched_pairs $edges 1.8 3]
    set jitter::rounds $saved
    set group [jitter_test::pairs_of $edges $pairs rise]
    list $code $message [expr {[jitter_test::departure $group [jitter::noise_variance 1.8]] < 1e-9}] \
        [expr {[jitter_test::largest $pairs] <= 0.18}]
} -result {1 {rise noise pairs still lie beyond 0.18 V after 1 rounds of matching} 1 1}

# Over twenty seeds the sample sigma of a linear delay on the matched pairs
# equals the predicted sigma, so no draw can move a correct model out of its
# interval.
test jitter-3.17 {a linear model gives exactly its prediction on every seed's matched pairs} -body {
    set edges [jitter_test::edge_list 200]
    set variance [jitter::noise_variance 1.8]
    set predicted [jitter::predicted_sigma -236e-12 254e-12 $variance $variance]
    set worst 0.0
    for {set seed 1} {$seed <= 20} {incr seed} {
        set pairs [jitter::matched_pairs $edges 1.8 $seed]
        foreach edge {rise fall} {
            set delays [lmap pair [jitter_test::pairs_of $edges $pairs $edge] {
                lassign $pair v g
                expr {240e-12 - 236e-12 * $v + 254e-12 * $g}
            }]
            set worst [expr {max($worst, abs([util::sigma $delays] / $predicted - 1.0))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test jitter-3.16 {a rail exactly at the limit stays, one just beyond it is redrawn, on either rail} -body {
    list [jitter::beyond {{0.18 -0.18} {0.1 0.0}} 0.18] \
         [jitter::beyond {{0.1 0.0} {0.180000001 0.0} {0.0 -0.180000001}} 0.18]
} -result {{} {1 2}}

# S = [[2 1] [1 2]] has eigenvalues 3 and 1 along (1, 1) and (1, -1), so
# S^-1/2 has (1/sqrt(3) + 1) / 2 on its diagonal and (1/sqrt(3) - 1) / 2 off it.
test jitter-3.10 {inverse square root of a covariance by hand} -body {
    lassign [jitter::inverse_root 2.0 1.0 2.0] p q r
    lassign [jitter::inverse_root 4.0 0.0 9.0] diagonal_v zero diagonal_g
    list [format %.6f $p] [format %.6f $q] [format %.6f $r] \
        [format %.6f $diagonal_v] [expr {abs($zero) < 1e-15}] [format %.6f $diagonal_g]
} -result {0.788675 -0.211325 0.788675 0.500000 1 0.333333}

# (1, 0), (0, 1) and (-1, -1) have zero mean, variance 1 and covariance 0.5.
test jitter-3.11 {three hand pairs matched to a variance of 4} -body {
    set pairs [jitter::matched {{1.0 0.0} {0.0 1.0} {-1.0 -1.0}} 4.0]
    lmap value [jitter::covariance $pairs] expected {0 0 4 0 4} {expr {abs($value - $expected) < 1e-12}}
} -result {1 1 1 1 1}

test jitter-3.12 {pairs whose ground never moves cannot be matched} -body {
    jitter::matched {{0.01 0.0} {0.02 0.0} {-0.03 0.0}} 1.0
} -returnCodes error -match glob -result {noise pairs with covariance * cannot be decorrelated}

test jitter-3.13 {a garbled pair fails} -body {
    jitter::covariance {{0.01 0.02} {0.03 x} {0.0 0.01}}
} -returnCodes error -result {noise pair holds a non-number 'x'}

test jitter-3.14 {a pair with one rail fails} -body {
    jitter::covariance {{0.01 0.02} {0.03} {0.0 0.01}}
} -returnCodes error -result {noise pair '0.03' is not a (dV, dG) pair}

test jitter-3.15 {two pairs are too few} -body {
    jitter::covariance {{0.01 0.02} {0.03 0.01}}
} -returnCodes error -result {covariance needs at least three pairs, got 2}

# ------------------------------------------------------------------------------
# Sensitivity and prediction
# ------------------------------------------------------------------------------

proc jitter_test::quadratic {x} {
    expr {3.0 + 2.0 * $x + 5.0 * $x * $x}
}

test jitter-4.1 {central difference of 3 + 2x + 5x^2 is exactly the slope} -body {
    set h 0.018
    format %.12f [jitter::central [jitter_test::quadratic -$h] [jitter_test::quadratic $h] $h]
} -result 2.000000000000

test jitter-4.2 {the two ends swapped give the opposite sign} -body {
    set h 0.018
    format %.12f [jitter::central [jitter_test::quadratic $h] [jitter_test::quadratic -$h] $h]
} -result -2.000000000000

test jitter-4.3 {a garbled delay fails the central difference} -body {
    jitter::central 1e-10 missing 0.018
} -returnCodes error -result {central difference of a non-number 'missing'}

test jitter-4.4 {predicted sigma by hand, rails of unequal variance} -body {
    format %.9f [jitter::predicted_sigma 3.0 4.0 2.0 0.5]
} -result [format %.9f [expr {sqrt(9.0 * 2.0 + 16.0 * 0.5)}]]

test jitter-4.5 {shift nodes match the truncated law's second and fourth moments} -body {
    # sigma 60 mV truncated at 3 sigma: E[d^2] = 0.97334 sigma^2, E[d^4] = 2.6800 sigma^4,
    # so the outer node is 60 mV x sqrt(2.6800 / 0.97334) and its weight 0.97334 / (2 x 2.7534)
    lassign [jitter::node_weights 1.8] low w_low mid w_mid high w_high
    list [format %.5f $high] [format %.3f $w_high] [format %.3f $w_mid] [format %.5f $low] \
        [format %.4f [expr {$w_low + $w_mid + $w_high}]]
} -result {0.09956 0.177 0.647 -0.09956 1.0000}

test jitter-4.6 {the rule gives exact slopes for a delay cubic in each rail with cross terms} -body {
    set vdd 1.8
    set variance [jitter::noise_variance $vdd]
    set delays {}
    foreach {label dv dg} [jitter::shift_points $vdd] {
        dict set delays $label [expr {100.0 + 30.0 * $dv - 50.0 * $dg + 400.0 * $dv ** 3
                                      + 200.0 * $dv * $dg ** 2 - 80.0 * $dg ** 3}]
    }
    lassign [jitter::slopes $delays $vdd] slope_v slope_g
    # E[d t] / E[d^2] by hand: 30 + 400 m4/m2 + 200 m2, and -50 - 80 m4/m2
    set ratio [expr {[jitter::kurtosis_ratio 3.0] * 0.06 ** 2}]
    list [format %.6f $slope_v] [format %.6f [expr {30.0 + 400.0 * $ratio + 200.0 * $variance}]] \
         [format %.6f $slope_g] [format %.6f [expr {-50.0 - 80.0 * $ratio}]]
} -match regexp -result {^(\S+) \1 (\S+) \2$}

test jitter-4.7 {nine rule points and four small-signal points, nominal among them} -body {
    set labels [lmap {label dv dg} [jitter::shift_points 1.8] {set label}]
    set small [lmap {label dv dg} [lrange [jitter::shift_points 1.8] end-11 end] {
        list $label [format %.4f $dv] [format %.4f $dg]
    }]
    list [llength $labels] [expr {"v0_g0" in $labels}] $small
} -result {13 1 {{small_vm -0.0180 0.0000} {small_vp 0.0180 0.0000} {small_gm 0.0000 -0.0180} {small_gp 0.0000 0.0180}}}

test jitter-4.8 {small-signal slopes of 3 + 2x + 5x^2 on each rail, ends in their order} -body {
    set delays {}
    foreach {label dv dg} [jitter::shift_points 1.8] {
        dict set delays $label [expr {[jitter_test::quadratic $dv] - 4.0 * $dg + 7.0 * $dg * $dg}]
    }
    lmap value [jitter::small_slopes $delays 1.8] {format %.9f $value}
} -result {2.000000000 -4.000000000}

# ------------------------------------------------------------------------------
# One edge judged from samples
# ------------------------------------------------------------------------------

# Orthogonal patterns over 200 samples: supply alternates, ground changes every
# second sample, and the residual pattern is orthogonal to both.
proc jitter_test::patterns {count} {
    set supply {}
    set ground {}
    set residual {}
    for {set i 0} {$i < $count} {incr i} {
        set a [expr {$i % 2 ? -1.0 : 1.0}]
        set b [expr {($i / 2) % 2 ? -1.0 : 1.0}]
        lappend supply [expr {0.05 * $a}]
        lappend ground [expr {0.05 * $b}]
        lappend residual [expr {$a * $b}]
    }
    return [list $supply $ground $residual]
}

proc jitter_test::delays {dv dg share count} {
    lassign [jitter_test::patterns $count] supply ground residual
    set linear [expr {0.05 * sqrt($dv * $dv + $dg * $dg)}]
    set size [expr {$linear * $share / sqrt(1.0 - $share * $share)}]
    set delays {}
    foreach v $supply g $ground r $residual {
        lappend delays [expr {100e-12 + $dv * $v + $dg * $g + $size * $r}]
    }
    return [list $delays $supply $ground]
}

test jitter-5.1 {residual share of a built residual of 20 % by hand} -body {
    lassign [jitter_test::delays -90e-12 -25e-12 0.2 200] delays supply ground
    format %.9f [jitter::residual_share $delays $supply $ground -90e-12 -25e-12]
} -result 0.200000000

test jitter-5.2 {residual share just under and just over 20 % through the edge judge} -body {
    set result {}
    foreach share {0.199999 0.200001} {
        lassign [jitter_test::delays -90e-12 -25e-12 $share 200] delays supply ground
        lappend result [dict get [jitter::evaluate $delays $supply $ground -90e-12 -25e-12 0.0025 0.0025] close]
    }
    set result
} -result {1 0}

test jitter-5.3 {sampled sigma and the recovered slopes by hand} -body {
    lassign [jitter_test::delays -90e-12 -25e-12 0.0 200] delays supply ground
    set result [jitter::evaluate $delays $supply $ground -90e-12 -25e-12 0.0025 0.0025]
    list [jitter_test::near [dict get $result sampled] [expr {0.05 * sqrt(90e-12 ** 2 + 25e-12 ** 2) * sqrt(200.0 / 199.0)}] 1e-18] \
         [format %.3e [dict get $result fit_dv]] [format %.3e [dict get $result fit_dg]] \
         [format %.3e [dict get $result predicted]]
} -result {1 -9.000e-11 -2.500e-11 4.670e-12}

test jitter-5.4 {a flipped supply sensitivity shows in the residual} -body {
    lassign [jitter_test::delays -90e-12 -25e-12 0.0 200] delays supply ground
    format %.4f [jitter::residual_share $delays $supply $ground 90e-12 -25e-12]
} -result [format %.4f [expr {2.0 * 90.0 / sqrt(90.0 ** 2 + 25.0 ** 2)}]]

test jitter-5.5 {199 samples fail} -body {
    lassign [jitter_test::delays -90e-12 -25e-12 0.1 199] delays supply ground
    jitter::evaluate $delays $supply $ground -90e-12 -25e-12 0.0025 0.0025
} -returnCodes error -result {delay list has 199 samples, fewer than 200}

test jitter-5.6 {a garbled sample fails} -body {
    lassign [jitter_test::delays -90e-12 -25e-12 0.1 200] delays supply ground
    jitter::evaluate [lreplace $delays 17 17 failed] $supply $ground -90e-12 -25e-12 0.0025 0.0025
} -returnCodes error -result {delay list holds a non-number 'failed'}

test jitter-5.7 {noise lists shorter than the delays fail} -body {
    lassign [jitter_test::delays -90e-12 -25e-12 0.1 200] delays supply ground
    jitter::residual_share $delays [lrange $supply 1 end] $ground -90e-12 -25e-12
} -returnCodes error -result {residual needs one noise pair per delay}

# ------------------------------------------------------------------------------
# Slope check
# ------------------------------------------------------------------------------

# Fitted slopes -100 and 20 ps/V give a bound of 10 ps/V on either slope.
foreach {case rail offset expected} {
    5.8  dv 0.999999 1
    5.9  dv 1.000001 0
    5.10 dg 0.999999 1
    5.11 dg 1.000001 0
} {
    test jitter-$case "static $rail off the fitted slope by $offset of the bound" -body [string map \
        [list @rail@ $rail @offset@ $offset] {
        set dv -100e-12
        set dg 20e-12
        set @rail@ [expr {$@rail@ + 10e-12 * @offset@}]
        set check [jitter::slope_check $dv $dg -100e-12 20e-12]
        list [format %.3e [dict get $check slope_bound]] [dict get $check @rail@_close]
    }] -result [list 1.000e-11 $expected]
}

test jitter-5.12 {the bound takes the larger fitted slope in either order} -body {
    list [format %.3e [dict get [jitter::slope_check 0 0 -100e-12 20e-12] slope_bound]] \
         [format %.3e [dict get [jitter::slope_check 0 0 20e-12 -100e-12] slope_bound]]
} -result {1.000e-11 1.000e-11}

test jitter-5.13 {a garbled fitted slope fails} -body {
    jitter::slope_check 1e-12 1e-12 nan 1e-12
} -returnCodes error -result {slope check holds a non-number 'nan'}

# A small dG whose sign is flipped moves the residual to 2 x 10 / sqrt(128^2
# + 10^2) = 15.6 %, under its 20 % bound, and leaves the sigma as it was, but
# misses the slope check by 20 ps/V against 12.8 ps/V.
test jitter-5.14 {a flipped dG that sigma and residual cannot see fails the slope check} -body {
    lassign [jitter_test::delays -128e-12 10e-12 0.0 200] delays supply ground
    set good [jitter::evaluate $delays $supply $ground -128e-12 10e-12 0.0025 0.0025]
    set bad [jitter::evaluate $delays $supply $ground -128e-12 -10e-12 0.0025 0.0025]
    list [dict get $good pass] [dict get $bad inside] [dict get $bad close] \
        [format %.4f [dict get $bad share]] [dict get $bad dv_close] [dict get $bad dg_close] [dict get $bad pass]
} -result {1 1 1 0.1558 1 0 0}

# ------------------------------------------------------------------------------
# Point and stimulus
# ------------------------------------------------------------------------------

test jitter-6.1 {nearest picks the least distance in either order} -body {
    list [jitter::nearest {0.0878e-9 0.2024e-9} 0.1e-9] [jitter::nearest {0.2024e-9 0.0878e-9} 0.1e-9]
} -result {0.0878e-9 0.0878e-9}

test jitter-6.2 {nearest on a log scale picks differently from linear} -body {
    list [jitter::nearest {9.3e-15 28.4e-15} 17.0e-15 log] [jitter::nearest {28.4e-15 9.3e-15} 17.0e-15]
} -result {28.4e-15 9.3e-15}

test jitter-6.3 {nearest of nothing fails} -body {
    jitter::nearest {} 1.0
} -returnCodes error -result {nearest of an empty list}

test jitter-6.4 {clkinv_2 point: slew midpoint 0.0878 ns, load midpoint 9.34 fF} -body {
    lassign [jitter::point sky130_fd_sc_hd__clkinv_2 A Y] slew load
    list [format %.4e $slew] [format %.4e $load]
} -result {8.7803e-11 9.3434e-15}

test jitter-6.5 {the noise window takes the slowest settling in either order} -body {
    list [format %.3e [jitter::window {2e-10 3e-10}]] [format %.3e [jitter::window {3e-10 2e-10}]] \
         [format %.3e [jitter::window {1e-11 2e-11}]]
} -result {4.500e-10 4.500e-10 1.500e-10}

test jitter-6.6 {a garbled settle time fails} -body {
    jitter::window {2e-10 {}}
} -returnCodes error -result {settle times holds a non-number ''}

test jitter-6.7 {windows double twice and then fail} -body {
    set window 1e-10
    set doubled {}
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set window [jitter::rerun_window $window $attempt]
        lappend doubled [format %.1e $window]
    }
    list $doubled [catch {jitter::rerun_window $window 2} message] $message
} -result {{2.0e-10 4.0e-10} 1 {output does not settle after 2 window doublings}}

test jitter-6.8 {clock arcs are those from the stage input} -body {
    list [jitter::clock_arcs [cells::load dfrtp_4]] [jitter::clock_arcs [cells::load dlxtp_1]]
} -result {CLK_Q GATE_Q}

test jitter-6.9 {repeated flip-flop steps: one rise and one fall per repeat, no idle edges} -body {
    set steps {{CLK 1 settle} {CLK 0 -} {D 1 -} {CLK 1 rise} {CLK 0 -} {D 0 -} {CLK 1 fall}}
    set timeline [jitter::timeline {CLK 0 D 0} $steps 1e-10 5e-10 3]
    set events [dict get $timeline events]
    set edges {}
    foreach event [jitter::measured $events] {
        lappend edges [dict get $event edge][dict get $event repeat]
    }
    list [llength $events] $edges
} -result {19 {rise0 fall0 rise1 fall1 rise2 fall2}}

test jitter-6.10 {each measured edge starts a ramp and a window after its noise step} -body {
    set timeline [jitter::timeline {A 0} {{A 1 fall} {A 0 rise}} 1e-10 3e-10 2]
    set gaps {}
    foreach event [jitter::measured [dict get $timeline events]] {
        lappend gaps [format %.3e [expr {[dict get $event start] - [dict get $event noise]}]]
    }
    set gaps
} -result {3.200e-10 3.200e-10 3.200e-10 3.200e-10}

test jitter-6.11 {a measured step that does not move its pin fails} -body {
    jitter::timeline {A 0} {{A 0 rise}} 1e-10 3e-10 1
} -returnCodes error -result {measured step A 0 rise does not move A}

test jitter-6.12 {a pin without an initial value fails} -body {
    jitter::timeline {A 0} {{B 1 -} {A 1 fall}} 1e-10 3e-10 1
} -returnCodes error -result {pin B changes but has no initial value}

# values of one PWL source, continuation lines joined
proc jitter_test::pwl_values {text name} {
    set joined [string map [list "\n+ " " "] $text]
    foreach line [split $joined \n] {
        if {[lindex $line 0] eq $name} {
            regexp {pwl\(([^)]*)\)} $line -> points
            set values {}
            foreach {time value} $points {
                lappend values [expr {$value + 0.0}]
            }
            return $values
        }
    }
    error "no source $name"
}

test jitter-6.13 {inputs are driven from node 0 and rails step to the drawn values} -body {
    set timeline [jitter::timeline {A 0} {{A 1 fall} {A 0 rise}} 1e-10 3e-10 1]
    set events [dict get $timeline events]
    set sources [jitter::sources {A 0} $events]
    set rails [jitter::rails $events {{0.05 -0.02} {-0.1 0.03}}]
    list [lrange $sources 0 2] [jitter_test::pwl_values $sources va] \
         [jitter_test::pwl_values $rails vsupply] [jitter_test::pwl_values $rails vground]
} -result {{va a 0} {0.0 0.0 1.8 1.8 0.0} {1.8 1.8 1.85 1.85 1.7} {0.0 0.0 -0.02 -0.02 0.03}}

test jitter-6.15 {the stage node is the output pin or the internal net} -body {
    list [jitter::stage_node [cells::load clkinv_2]] [jitter::stage_node [cells::load dfxtp_1]] \
        [jitter::stage_node [cells::load dlclkp_2]]
} -result {y xdut.a_27_47# xdut.a_957_369#}

test jitter-6.16 {the stage deck measures the inverted edge at the stage node, the plain deck does not} -body {
    set cell [cells::load dfxtp_1]
    set timeline [jitter::timeline {CLK 0 D 0} {{CLK 1 settle} {CLK 0 -} {D 1 -} {CLK 1 rise} {CLK 0 -} {D 0 -} {CLK 1 fall}} 1e-10 5e-10 1]
    set events [dict get $timeline events]
    set pairs {{0.01 -0.02} {-0.03 0.04}}
    set rails [jitter::rails $events $pairs]
    set staged [dict get [jitter::noise_job $cell CLK_Q 1e-10 6e-15 $events $rails \
        [jitter::stepped $events $pairs] note xdut.a_27_47#] deck]
    set plain [dict get [jitter::noise_job $cell CLK_Q 1e-10 6e-15 $events $rails \
        [jitter::stepped $events $pairs] note] deck]
    list [regexp -all -line {^meas tran stage_\S+ trig v\(clk\) val=0\.9 rise=1 .* targ v\(xdut\.a_27_47#\) val=0\.9 fall=1} $staged] \
        [regexp {save .*v\(xdut\.a_27_47#\)} $staged] [regexp {stage_} $plain]
} -result {2 1 0}

test jitter-6.17 {each measured edge must show its drawn rails at its input ramp} -body {
    set events [dict get [jitter::timeline {A 0} {{A 1 fall} {A 0 rise}} 1e-10 3e-10 1] events]
    lmap entry [jitter::stepped $events {{0.05 -0.02} {-0.1 0.03}}] event [jitter::measured $events] {
        lassign $entry at supply ground
        list [expr {$at == [dict get $event start]}] [format %.3f $supply] [format %.3f $ground]
    }
} -result {{1 1.850 -0.020} {1 1.700 0.030}}

test jitter-6.14 {one noise pair per measured edge, or the rails fail} -body {
    set timeline [jitter::timeline {A 0} {{A 1 fall} {A 0 rise}} 1e-10 3e-10 1]
    jitter::rails [dict get $timeline events] {{0.05 -0.02}}
} -returnCodes error -result {1 noise pairs for 2 measured edges}

# ------------------------------------------------------------------------------
# Reading runs back
# ------------------------------------------------------------------------------

set static_events [dict get [jitter::timeline {A 0} {{A 1 fall} {A 0 rise}} 1e-10 3e-10 1] events]

proc jitter_test::static_values {} {
    set values {}
    for {set n 0} {$n < 13} {incr n} {
        dict set values delay_fall_p$n 6.5e-11
        dict set values level_fall_p$n 1.8
        dict set values settle_fall_p$n 2e-9
        dict set values delay_rise_p$n 7.1e-11
        dict set values level_rise_p$n 0.0
    }
    return $values
}

test jitter-7.1 {a missing settle crossing is read as empty, so the window is doubled} -body {
    set results [jitter::static_results [jitter_test::static_values] $static_events]
    list [dict get $results v0_gp rise settle] [format %.3e [dict get $results v0_g0 fall delay]]
} -result {{} 6.500e-11}

test jitter-7.2 {a missing delay fails} -body {
    jitter::static_results [dict remove [jitter_test::static_values] delay_rise_p3] $static_events
} -returnCodes error -result {static shift v0_gm: delay_rise_p3 is missing}

test jitter-7.3 {an output on the wrong rail before its edge fails} -body {
    jitter::static_results [dict replace [jitter_test::static_values] level_rise_p0 1.8] $static_events
} -returnCodes error -result {static shift vm_gm: output starts at 1.8 V before its rise edge}

test jitter-7.4 {a missing noise sample fails} -body {
    set timeline [jitter::timeline {A 0} {{A 1 fall} {A 0 rise}} 1e-10 3e-10 2]
    jitter::sample_lists {delay_fall_s0 1e-11 delay_rise_s0 1e-11 delay_fall_s1 1e-11} \
        [dict get $timeline events] {{0 0} {0 0} {0 0} {0 0}}
} -returnCodes error -result {noise run: delay_rise_s1 is missing}

test jitter-7.5 {stage samples are kept by output edge, each group with its stage edge and pairs} -body {
    set steps {{CLK 1 settle} {CLK 0 -} {D 1 -} {CLK 1 rise} {CLK 0 -} {D 0 -} {CLK 1 fall}}
    set events [dict get [jitter::timeline {CLK 0 D 0} $steps 1e-10 5e-10 2] events]
    set values {}
    set k 0
    foreach event [jitter::measured $events] {
        dict set values stage_[dict get $event edge]_s[dict get $event repeat] [expr {20e-12 + $k * 1e-12}]
        incr k
    }
    set lists [jitter::sample_lists $values $events {{0.1 0.0} {0.2 0.0} {0.3 0.0} {0.4 0.0}} stage]
    list [dict keys $lists] [dict get $lists rise stage_edge] [dict get $lists fall stage_edge] \
        [lmap value [dict get $lists fall delays] {format %.0e $value}] [dict get $lists fall supply]
} -result {{rise fall} fall fall {2e-11 2e-11} {0.2 0.4}}

test jitter-7.5b {an output edge that follows both input directions fails} -body {
    set events [dict get [jitter::timeline {A 0} {{A 1 rise} {A 0 rise}} 1e-10 3e-10 1] events]
    jitter::sample_lists {stage_rise_s0 1e-11} $events {{0 0} {0 0}} stage
} -returnCodes error -result {noise run: the rise output edge follows both stage edges}

test jitter-7.6 {fewer pairs than measured edges fail} -body {
    set timeline [jitter::timeline {A 0} {{A 1 fall} {A 0 rise}} 1e-10 3e-10 2]
    jitter::sample_lists {} [dict get $timeline events] {{0 0} {0 0} {0 0}}
} -returnCodes error -result {3 noise pairs for 4 measured edges}

# ------------------------------------------------------------------------------
# Verdicts and the pending list
# ------------------------------------------------------------------------------

proc jitter_test::items {} {
    list [jitter::item c/A_Y/fall/sigma_ps 5.0 5.1 6.1 0 1] \
         [jitter::item c/A_Y/fall/residual_pct 1.0 {} 20.00 1 1] \
         [jitter::item c/A_Y/fall/small_signal_sigma_ps 5.0 5.1 6.1 0 0] \
         [jitter::item c/A_Y/rise/small_signal_sigma_ps 5.5 5.1 6.1 1 0] \
         [jitter::item c/A_Y/stage_fall/closed_form_sigma_ps 1.7 5.1 6.1 0 0]
}

test jitter-7.7 {a missed gate fails even when listed, a listed method miss stands} -body {
    jitter::verdicts [jitter_test::items] [dict create study:miss:jitter/c/A_Y/fall/* x \
        study:miss:jitter/c/A_Y/stage_fall/closed_form_sigma_ps y study:miss:* z \
        study:miss:c/A_Y/fall/sigma_ps w]
} -result {{{c/A_Y/fall/sigma_ps 5.0, bound 5.1 to 6.1}} {{c/A_Y/fall/small_signal_sigma_ps 5.0, bound 5.1 to 6.1} {c/A_Y/stage_fall/closed_form_sigma_ps 1.7, bound 5.1 to 6.1}}}

test jitter-7.8 {a method miss on no row fails} -body {
    lindex [jitter::verdicts [lrange [jitter_test::items] 1 end] {}] 0
} -result {{c/A_Y/fall/small_signal_sigma_ps 5.0, bound 5.1 to 6.1, on no pending row} {c/A_Y/stage_fall/closed_form_sigma_ps 1.7, bound 5.1 to 6.1, on no pending row}}

test jitter-7.9 {a row that lists a passing method item fails, one for another cell does not} -body {
    lindex [jitter::verdicts [lrange [jitter_test::items] 1 end] [dict create \
        study:miss:jitter/c/A_Y/*/small_signal_sigma_ps x study:miss:jitter/c/A_Y/stage_fall/closed_form_sigma_ps y \
        study:miss:jitter/rise/A_Y/rise/small_signal_sigma_ps z]] 0
} -result {}

test jitter-7.10 {a row whose only item passes is stale} -body {
    lindex [jitter::verdicts [lrange [jitter_test::items] 3 3] [dict create \
        study:miss:jitter/c/A_Y/rise/small_signal_sigma_ps x]] 0
} -result {{pending row study:miss:jitter/c/A_Y/rise/small_signal_sigma_ps lists no miss of this run}}

test jitter-7.11 {a method miss listed without the jitter prefix is on no row} -body {
    lindex [jitter::verdicts [lrange [jitter_test::items] 4 4] [dict create \
        study:miss:c/A_Y/stage_fall/closed_form_sigma_ps x]] 0
} -result {{c/A_Y/stage_fall/closed_form_sigma_ps 1.7, bound 5.1 to 6.1, on no pending row}}

# ------------------------------------------------------------------------------
# Stage runs (ngspice through the pool, deck cache shared)
# ------------------------------------------------------------------------------

proc jitter_test::scratch_build {name} {
    set build [makeDirectory $name]
    set cache [file join $::root build cache]
    file mkdir $cache
    if {![file exists [file join $build cache]]} {
        file link -symbolic [file join $build cache] $cache
    }
    return $build
}

# The closed form reads the cell's fit, which the sample build has written.
proc jitter_test::with_fit {build short} {
    file mkdir [file join $build fit]
    file copy -force [file join $::root build fit $short.tcl] [file join $build fit $short.tcl]
    return $build
}

# The build folder goes through env(1), because unsetting the whole env array
# cuts Tcl's link to the process environment for every later exec.
proc jitter_test::run_stage {root build args} {
    set code [catch {exec env EXALT_BUILD=$build [info nameofexecutable] \
        [file join $root exalt.tcl] {*}$args 2>@1} output]
    return [list $code $output]
}

proc jitter_test::fault_copy {name patch} {
    set copy [makeDirectory $name]
    foreach item {exalt.tcl lib decks cells signoff} {
        file copy -force [file join $::root $item] $copy
    }
    exec patch -p1 -s -d $copy -i [file join $::here faults $patch]
    return $copy
}

# Gate items end in pass 1 and gate 1.
# The stage node of clkinv_2 is its output, so each stage row must give the
# sigma of the arc edge that the same input edge drives, which a swapped
# stage edge would not (5.50 ps fall against 5.59 ps rise).
test jitter-8.1 {clkinv_2 passes every gate on both edges, its stage rows equal its arc rows} -body {
    set build [jitter_test::with_fit [jitter_test::scratch_build jitter_build] clkinv_2]
    lassign [jitter_test::run_stage $root $build jitter clkinv_2] code output
    set text [util::slurp [file join $build check clkinv_2.jitter.csv]]
    set arcs {}
    foreach row [report::csv_rows [file join $build jitter clkinv_2.csv]] {
        dict set arcs [dict get $row edge] [dict get $row sampled_ps]
    }
    set same {}
    foreach row [report::csv_rows [file join $build jitter clkinv_2.stage.csv]] {
        lappend same [dict get $row edge] [dict get $row stage_edge] \
            [expr {[dict get $row sampled_ps] == [dict get $arcs [dict get $row edge]]}]
    }
    list $code [regexp -all -line {,1,1$} $text] [regexp -all -line {,0,1$} $text] $same
} -cleanup {
    removeDirectory jitter_build
} -result {0 10 0 {fall fall 1 rise rise 1}}

test jitter-8.2 {the supply sensitivity sign flipped in a copy fails on the residual} -body {
    set copy [jitter_test::fault_copy jitter_fault_copy dv_sign_flipped.patch]
    set build [jitter_test::with_fit [jitter_test::scratch_build jitter_fault_build] clkinv_2]
    lassign [jitter_test::run_stage $copy $build jitter clkinv_2] code output
    list $code [regexp {clkinv_2/A_Y/rise/residual_pct} $output] \
        [regexp {clkinv_2/A_Y/(rise|fall)/sigma_ps} $output]
} -cleanup {
    removeDirectory jitter_fault_copy
    removeDirectory jitter_fault_build
} -result {1 1 0}

# The model stage runs the internal node with D held low, so the stage
# samples of the cycles that capture D low (Q falls) are compared with it at
# the same slew, a second simulation of the node the noise deck measures.
proc jitter_test::model_delay {short edge slew_ps} {
    foreach row [report::csv_rows [file join $::root build model $short.csv]] {
        if {[dict get $row edge] eq $edge && abs([dict get $row slew_ps] - $slew_ps) < 0.01} {
            return [dict get $row spice_delay_ps]
        }
    }
    error "no $edge model row at $slew_ps ps"
}

test jitter-8.3 {dfxtp_1 passes every gate, its stage delay agrees with the model stage's run} -body {
    set build [jitter_test::with_fit [jitter_test::scratch_build jitter_flop_build] dfxtp_1]
    lassign [jitter_test::run_stage $root $build jitter dfxtp_1] code output
    set text [util::slurp [file join $build check dfxtp_1.jitter.csv]]
    foreach row [report::csv_rows [file join $build jitter dfxtp_1.stage.csv]] {
        dict set stages [dict get $row edge] $row
    }
    set low [dict get $stages fall]
    set direct [jitter_test::model_delay dfxtp_1 [dict get $low stage_edge] 87.803]
    list $code [regexp -all -line {,1,1$} $text] [regexp -all -line {,0,1$} $text] [dict get $low stage_edge] \
        [expr {abs([dict get $low mean_ps] / $direct - 1.0) < 0.02}]
} -cleanup {
    removeDirectory jitter_flop_build
} -result {0 10 0 fall 1}

# The first grouping kept the stage samples by stage edge alone, so the
# dfxtp_1 set mixed the cycles that capture D low and D high in equal parts,
# and its mean was the mean of the two groups.
test jitter-8.6 {the stage samples grouped by stage edge alone agree with the model stage's run} -body {
    set build [jitter_test::with_fit [jitter_test::scratch_build jitter_mixed_build] dfxtp_1]
    jitter_test::run_stage $root $build jitter dfxtp_1
    set means [lmap row [report::csv_rows [file join $build jitter dfxtp_1.stage.csv]] {dict get $row mean_ps}]
    set mixed [expr {[tcl::mathop::+ {*}$means] / [llength $means]}]
    expr {abs($mixed / [jitter_test::model_delay dfxtp_1 fall 87.803] - 1.0) < 0.02}
} -cleanup {
    removeDirectory jitter_mixed_build
} -result 1

test jitter-8.4 {the ground sensitivity sign flipped in a copy fails on the dlclkp_2 fall slope} -body {
    set copy [jitter_test::fault_copy jitter_dg_copy dg_sign_flipped.patch]
    set build [jitter_test::with_fit [jitter_test::scratch_build jitter_dg_build] dlclkp_2]
    lassign [jitter_test::run_stage $copy $build jitter dlclkp_2] code output
    list $code [regexp {dlclkp_2/CLK_GCLK/fall/slope_dg_ps_per_v} $output] \
        [regexp {dlclkp_2/CLK_GCLK/(rise|fall)/sigma_ps} $output]
} -cleanup {
    removeDirectory jitter_dg_copy
    removeDirectory jitter_dg_build
} -result {1 1 0}

test jitter-8.5 {the stage fails by name when the cell has no fit} -body {
    set build [jitter_test::scratch_build jitter_nofit_build]
    lassign [jitter_test::run_stage $root $build jitter clkinv_2] code output
    list $code [string match "*no fit for clkinv_2*" $output]
} -cleanup {
    removeDirectory jitter_nofit_build
} -result {1 1}

# The first release took the same central differences in a deck of its own
# with five points, so its slopes are a second simulation of the small-signal
# slopes. A swapped rail or a factor of two would move them by 100 ps/V or more.
test jitter-8.7 {dfxtp_1 rise small-signal slopes repeat the first release's own deck} -body {
    set first [lindex [report::csv_rows [file join $here cases jitter_small_signal_plain.csv]] 0]
    foreach row [report::csv_rows [file join $root build jitter dfxtp_1.csv]] {
        if {[dict get $row edge] eq "rise"} {
            set now $row
        }
    }
    list [expr {abs([dict get $now small_dt_dv_ps_per_v] - [dict get $first dt_dv_ps_per_v]) < 0.5}] \
         [expr {abs([dict get $now small_dt_dg_ps_per_v] - [dict get $first dt_dg_ps_per_v]) < 0.5}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Earlier method
# ------------------------------------------------------------------------------

# The first release took both slopes as central differences of +-0.01 Vdd and
# judged them against one plain draw of seed 1. The case holds its dfxtp_1
# rise slopes and sampled sigma, and the prediction and interval are worked
# out again from them.
test jitter-9.1 {the small-signal slope on the plain draw puts dfxtp_1 rise inside its interval} -body {
    set row [lindex [report::csv_rows [file join $here cases jitter_small_signal_plain.csv]] 0]
    set variance [jitter::noise_variance 1.8]
    set predicted [jitter::predicted_sigma [expr {[dict get $row dt_dv_ps_per_v] * 1e-12}] \
        [expr {[dict get $row dt_dg_ps_per_v] * 1e-12}] $variance $variance]
    lassign [jitter::interval [expr {[dict get $row sampled_ps] * 1e-12}] [dict get $row samples]] low high
    list [dict get $row cell] [dict get $row edge] [format %.2f [expr {$predicted * 1e12}]] \
        [format %.2f [expr {$low * 1e12}]] [jitter::inside $predicted $low $high]
} -result {dfxtp_1 rise 19.76 19.84 1}

cleanupTests
