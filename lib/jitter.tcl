# ==============================================================================
# jitter.tcl : supply-noise jitter prediction and sampled check
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package require exalt::pool
package require exalt::deck
package require exalt::table
package require exalt::cells
package require exalt::kit
package require exalt::check
package require exalt::model
package provide exalt::jitter 1.0

namespace eval jitter {
    variable samples     200
    variable noise_limit 0.1
    variable spread      3.0
    variable seed        1
    variable second_seed 2
    variable rounds      20
    variable small_shift 0.01
    variable confidence  0.95
    variable residual    0.20
    variable slope_share 0.10
    variable target_slew 0.1e-9
    variable ramp        20e-12
    variable reruns      2
    variable iterations  500
    variable bisections  200
    variable lowpass_steps {10e-12 30e-12 100e-12 300e-12 1e-9 3e-9 10e-9}
}

# ------------------------------------------------------------------------------
# Gamma and chi-square
# ------------------------------------------------------------------------------

# Lanczos approximation, g = 7, nine terms. Only a >= 0.5 is needed here.
proc jitter::ln_gamma {x} {
    if {![util::is_number $x] || $x < 0.5} {
        error "ln_gamma needs a number of at least 0.5, got '$x'"
    }
    set coefficients {
        0.99999999999980993   676.5203681218851    -1259.1392167224028
        771.32342877765313   -176.61502916214059    12.507343278686905
        -0.13857109526572012  9.9843695780195716e-6 1.5056327351493116e-7
    }
    set x [expr {$x - 1.0}]
    set sum [lindex $coefficients 0]
    for {set i 1} {$i < 9} {incr i} {
        set sum [expr {$sum + [lindex $coefficients $i] / ($x + $i)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2.0 * acos(-1.0)) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

# Regularised lower incomplete gamma P(a, x): series below a + 1, Lentz's
# continued fraction for the upper tail above it.
proc jitter::gamma_p {a x} {
    variable iterations
    if {![util::is_number $a] || ![util::is_number $x] || $a <= 0} {
        error "gamma_p needs a > 0 and a number x, got a '$a' x '$x'"
    }
    if {$x <= 0} {
        return 0.0
    }
    set front [expr {exp(-$x + $a * log($x) - [ln_gamma $a])}]

    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum $term
        set denominator $a
        for {set i 0} {$i < $iterations} {incr i} {
            set denominator [expr {$denominator + 1.0}]
            set term [expr {$term * $x / $denominator}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-15} {
                return [expr {$sum * $front}]
            }
        }
        error "gamma_p series did not converge for a $a x $x"
    }

    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set fraction $d
    for {set i 1} {$i <= $iterations} {incr i} {
        set an [expr {-$i * ($i - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} { set d $tiny }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} { set c $tiny }
        set d [expr {1.0 / $d}]
        set delta [expr {$d * $c}]
        set fraction [expr {$fraction * $delta}]
        if {abs($delta - 1.0) < 1e-15} {
            return [expr {1.0 - $front * $fraction}]
        }
    }
    error "gamma_p continued fraction did not converge for a $a x $x"
}

proc jitter::chi2_cdf {x dof} {
    return [gamma_p [expr {$dof / 2.0}] [expr {$x / 2.0}]]
}

# Bisection on the cdf. The upper end is doubled until it brackets p.
proc jitter::chi2_quantile {p dof} {
    variable bisections
    if {![util::is_number $p] || $p <= 0 || $p >= 1} {
        error "chi-square quantile needs 0 < p < 1, got '$p'"
    }
    if {![string is integer -strict $dof] || $dof < 1} {
        error "chi-square quantile needs a positive integer dof, got '$dof'"
    }
    set low 0.0
    set high [expr {$dof + 10.0 * sqrt(2.0 * $dof) + 10.0}]
    for {set i 0} {[chi2_cdf $high $dof] < $p} {incr i} {
        if {$i >= 60} {
            error "chi-square quantile $p of $dof dof not bracketed"
        }
        set low $high
        set high [expr {2.0 * $high}]
    }
    for {set i 0} {$i < $bisections && $high - $low > 1e-13 * $high} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[chi2_cdf $middle $dof] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Confidence interval of a population sigma from a sample sigma s of n values.
proc jitter::interval {s n {confidence 0.95}} {
    if {![util::is_number $s] || $s < 0} {
        error "interval needs a sample sigma, got '$s'"
    }
    if {![string is integer -strict $n] || $n < 2} {
        error "interval needs at least two samples, got '$n'"
    }
    set tail [expr {(1.0 - $confidence) / 2.0}]
    set dof [expr {$n - 1}]
    set low [expr {$s * sqrt($dof / [chi2_quantile [expr {1.0 - $tail}] $dof])}]
    set high [expr {$s * sqrt($dof / [chi2_quantile $tail $dof])}]
    return [list $low $high]
}

# ------------------------------------------------------------------------------
# Truncated Gaussian noise
# ------------------------------------------------------------------------------

proc jitter::normal_cdf {z} {
    set half [expr {0.5 * [gamma_p 0.5 [expr {$z * $z / 2.0}]]}]
    return [expr {$z >= 0 ? 0.5 + $half : 0.5 - $half}]
}

# Sigma of a Gaussian truncated at c sigma, as a share of the untruncated sigma.
proc jitter::truncation_factor {c} {
    set density [expr {exp(-$c * $c / 2.0) / sqrt(2.0 * acos(-1.0))}]
    set mass [expr {2.0 * [normal_cdf $c] - 1.0}]
    return [expr {sqrt(1.0 - 2.0 * $c * $density / $mass)}]
}

# Box-Muller from Tcl's seeded rand(), with draws beyond the limit rejected
# and values rounded to 1 uV.
proc jitter::gaussian_sequence {count sigma limit seed} {
    if {![string is integer -strict $count] || $count < 1} {
        error "noise sequence needs a positive count, got '$count'"
    }
    if {$sigma <= 0 || $limit <= 0} {
        error "noise sequence needs a positive sigma and limit"
    }
    expr {srand($seed)}
    set two_pi [expr {2.0 * acos(-1.0)}]
    set values {}
    set draws 0
    while {[llength $values] < $count} {
        if {[incr draws] > 2 * $count + 100} {
            error "noise sequence rejected too many draws"
        }
        set radius [expr {sqrt(-2.0 * log(rand()))}]
        set value [expr {$sigma * $radius * cos($two_pi * rand())}]
        if {abs($value) > $limit} {
            continue
        }
        lappend values [expr {round($value * 1e6) / 1e6}]
    }
    return $values
}

# Supply and ground shift pairs, drawn alternately from one seeded stream.
proc jitter::noise_pairs {count vdd {seed {}}} {
    variable noise_limit
    variable spread
    if {$seed eq ""} {
        set seed $jitter::seed
    }
    set limit [expr {$noise_limit * $vdd}]
    set values [gaussian_sequence [expr {2 * $count}] [expr {$limit / $spread}] $limit $seed]
    set pairs {}
    foreach {dv dg} $values {
        lappend pairs [list $dv $dg]
    }
    return $pairs
}

# Population variance of each rail's noise.
proc jitter::noise_variance {vdd} {
    variable noise_limit
    variable spread
    set sigma [expr {$noise_limit * $vdd / $spread * [truncation_factor $spread]}]
    return [expr {$sigma * $sigma}]
}

# ------------------------------------------------------------------------------
# Moment-matched pairs
# ------------------------------------------------------------------------------

# Means and sample covariance {mean_v mean_g var_v cov var_g} of (dV, dG)
# pairs, over n - 1 as util::sigma takes it.
proc jitter::covariance {pairs} {
    set count [llength $pairs]
    if {$count < 3} {
        error "covariance needs at least three pairs, got $count"
    }
    set sum_v 0.0
    set sum_g 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "noise pair '$pair' is not a (dV, dG) pair"
        }
        lassign $pair v g
        numbers $pair "noise pair"
        set sum_v [expr {$sum_v + $v}]
        set sum_g [expr {$sum_g + $g}]
    }
    set mean_v [expr {$sum_v / $count}]
    set mean_g [expr {$sum_g / $count}]
    set vv 0.0
    set vg 0.0
    set gg 0.0
    foreach pair $pairs {
        lassign $pair v g
        set v [expr {$v - $mean_v}]
        set g [expr {$g - $mean_g}]
        set vv [expr {$vv + $v * $v}]
        set vg [expr {$vg + $v * $g}]
        set gg [expr {$gg + $g * $g}]
    }
    set dof [expr {$count - 1.0}]
    return [list $mean_v $mean_g [expr {$vv / $dof}] [expr {$vg / $dof}] [expr {$gg / $dof}]]
}

# Symmetric inverse square root of the covariance [[a b] [b c]], as {p q r}
# for [[p q] [q r]]. sqrt(S) is (S + sqrt(det S) I) / sqrt(trace + 2 sqrt(det S)).
proc jitter::inverse_root {a b c} {
    set determinant [expr {$a * $c - $b * $b}]
    if {$a <= 0 || $c <= 0 || $determinant <= 0} {
        error "noise pairs with covariance $a $b $c cannot be decorrelated"
    }
    set root [expr {sqrt($determinant)}]
    set norm [expr {sqrt($a + $c + 2.0 * $root)}]
    set p [expr {($a + $root) / $norm}]
    set q [expr {$b / $norm}]
    set r [expr {($c + $root) / $norm}]
    set inverse [expr {$p * $r - $q * $q}]
    return [list [expr {$r / $inverse}] [expr {-$q / $inverse}] [expr {$p / $inverse}]]
}

# Pairs shifted to zero mean, decorrelated and scaled so that their sample
# covariance is the population's: variance on each rail and nothing between.
proc jitter::matched {pairs variance} {
    lassign [covariance $pairs] mean_v mean_g a b c
    lassign [inverse_root $a $b $c] p q r
    set scale [expr {sqrt($variance)}]
    set result {}
    foreach pair $pairs {
        lassign $pair v g
        set v [expr {$v - $mean_v}]
        set g [expr {$g - $mean_g}]
        lappend result [list [expr {$scale * ($p * $v + $q * $g)}] [expr {$scale * ($q * $v + $r * $g)}]]
    }
    return $result
}

# Positions of the pairs with either rail beyond the limit.
proc jitter::beyond {pairs limit} {
    set positions {}
    set k 0
    foreach pair $pairs {
        lassign $pair v g
        if {abs($v) > $limit || abs($g) > $limit} {
            lappend positions $k
        }
        incr k
    }
    return $positions
}

# One pair per measured edge, from the seeded stream in edge order, with the
# pairs of each output edge matched on their own. A pair that matching pushes
# past the truncation is replaced by the next unused pair of the stream and
# the set is matched again.
proc jitter::matched_pairs {edges vdd {seed {}}} {
    variable noise_limit
    variable spread
    variable rounds
    if {$seed eq ""} {
        set seed $jitter::seed
    }
    set count [llength $edges]
    if {$count == 0} {
        error "matched noise needs at least one edge"
    }
    set limit [expr {$noise_limit * $vdd}]
    set variance [noise_variance $vdd]
    set stream [noise_pairs [expr {2 * $count}] $vdd $seed]
    set pairs [lrange $stream 0 [expr {$count - 1}]]
    set next $count

    set positions {}
    set index 0
    foreach edge $edges {
        dict lappend positions $edge $index
        incr index
    }
    dict for {edge places} $positions {
        set group {}
        foreach place $places {
            lappend group [lindex $pairs $place]
        }
        for {set round 0} {1} {incr round} {
            if {$round >= $rounds} {
                error "$edge noise pairs still lie beyond [format %.4g $limit] V after $rounds rounds of matching"
            }
            set adjusted [matched $group $variance]
            set outside [beyond $adjusted $limit]
            if {[llength $outside] == 0} {
                break
            }
            foreach k $outside {
                if {$next >= [llength $stream]} {
                    error "$edge noise pairs used up the stream of [llength $stream] pairs"
                }
                lset group $k [lindex $stream $next]
                incr next
            }
        }
        foreach place $places pair $adjusted {
            lset pairs $place $pair
        }
    }
    return $pairs
}

# ------------------------------------------------------------------------------
# Sensitivity, prediction and checks
# ------------------------------------------------------------------------------

proc jitter::central {minus plus step} {
    foreach value [list $minus $plus $step] {
        if {![util::is_number $value]} {
            error "central difference of a non-number '$value'"
        }
    }
    if {$step <= 0} {
        error "central difference needs a positive step"
    }
    return [expr {($plus - $minus) / (2.0 * $step)}]
}

proc jitter::predicted_sigma {dv dg var_v var_g} {
    return [expr {sqrt($dv * $dv * $var_v + $dg * $dg * $var_g)}]
}

proc jitter::numbers {values what} {
    foreach value $values {
        if {![util::is_number $value]} {
            error "$what holds a non-number '$value'"
        }
    }
    return $values
}

proc jitter::count_check {values least what} {
    numbers $values $what
    if {[llength $values] < $least} {
        error "$what has [llength $values] samples, fewer than $least"
    }
    return [llength $values]
}

proc jitter::centred {values} {
    set average [util::mean $values]
    set result {}
    foreach value $values {
        lappend result [expr {$value - $average}]
    }
    return $result
}

# The prediction is centred too, because the simulated deviations are taken
# from the sample mean rather than from the nominal delay.
proc jitter::residual_share {delays supply ground dv dg} {
    if {[llength $supply] != [llength $delays] || [llength $ground] != [llength $delays]} {
        error "residual needs one noise pair per delay"
    }
    set predicted {}
    foreach v $supply g $ground {
        lappend predicted [expr {$dv * $v + $dg * $g}]
    }
    set sum_residual 0.0
    set sum_sampled 0.0
    foreach deviation [centred $delays] expected [centred $predicted] {
        set sum_residual [expr {$sum_residual + ($deviation - $expected) ** 2}]
        set sum_sampled [expr {$sum_sampled + $deviation ** 2}]
    }
    if {$sum_sampled <= 0} {
        error "residual share of delays that do not vary"
    }
    return [expr {sqrt($sum_residual / $sum_sampled)}]
}

# Least-squares slopes of the sampled delays on the two rails, a second
# estimate of the sensitivities from the noise run itself.
proc jitter::regression {delays supply ground} {
    set t [centred $delays]
    set v [centred $supply]
    set g [centred $ground]
    foreach sum {vv gg vg tv tg} {
        set $sum 0.0
    }
    foreach ti $t vi $v gi $g {
        set vv [expr {$vv + $vi * $vi}]
        set gg [expr {$gg + $gi * $gi}]
        set vg [expr {$vg + $vi * $gi}]
        set tv [expr {$tv + $ti * $vi}]
        set tg [expr {$tg + $ti * $gi}]
    }
    set determinant [expr {$vv * $gg - $vg * $vg}]
    if {$determinant <= 0} {
        error "regression on rail noise that does not vary"
    }
    return [list [expr {($tv * $gg - $tg * $vg) / $determinant}] \
                 [expr {($tg * $vv - $tv * $vg) / $determinant}]]
}

# One output edge: sample sigma and its interval, the prediction and the
# per-sample residual.
proc jitter::evaluate {delays supply ground dv dg var_v var_g} {
    variable samples
    variable confidence
    set n [count_check $delays $samples "delay list"]
    count_check $supply $samples "supply noise list"
    count_check $ground $samples "ground noise list"
    set s [util::sigma $delays]
    lassign [interval $s $n $confidence] low high
    set predicted [predicted_sigma $dv $dg $var_v $var_g]
    set share [residual_share $delays $supply $ground $dv $dg]
    lassign [regression $delays $supply $ground] fit_dv fit_dg
    set result [dict merge [verdict $predicted $low $high $share] [slope_check $dv $dg $fit_dv $fit_dg]]
    dict set result pass [expr {[dict get $result pass] && [dict get $result dv_close] \
        && [dict get $result dg_close]}]
    return [dict merge $result [dict create samples $n \
        sampled $s low $low high $high predicted $predicted share $share \
        fit_dv $fit_dv fit_dg $fit_dg mean [util::mean $delays]]]
}

proc jitter::inside {predicted low high} {
    return [expr {$predicted >= $low && $predicted <= $high}]
}

proc jitter::verdict {predicted low high share} {
    variable residual
    set inside [inside $predicted $low $high]
    set close [expr {$share <= $residual}]
    return [dict create inside $inside close $close pass [expr {$inside && $close}]]
}

# Each static slope must lie within a share of the larger least-squares slope
# of the same samples, so the sign of the smaller sensitivity is seen too.
proc jitter::slope_check {dv dg fit_dv fit_dg} {
    variable slope_share
    numbers [list $dv $dg $fit_dv $fit_dg] "slope check"
    set bound [expr {$slope_share * max(abs($fit_dv), abs($fit_dg))}]
    return [dict create slope_bound $bound dv_close [expr {abs($dv - $fit_dv) <= $bound}] \
        dg_close [expr {abs($dg - $fit_dg) <= $bound}]]
}

# ------------------------------------------------------------------------------
# Point and stimulus
# ------------------------------------------------------------------------------

proc jitter::nearest {values target {scale linear}} {
    if {[llength $values] == 0} {
        error "nearest of an empty list"
    }
    set best {}
    foreach value $values {
        if {$scale eq "log"} {
            set distance [expr {abs(log($value / $target))}]
        } else {
            set distance [expr {abs($value - $target)}]
        }
        if {$best eq "" || $distance < $best_distance} {
            set best $value
            set best_distance $distance
        }
    }
    return $best
}

# Slew: the kit's index midpoint nearest 0.1 ns. Load: the index midpoint
# nearest the geometric centre of the arc's load range.
proc jitter::point {name related output} {
    variable target_slew
    lassign [kit::arc_index $name $related $output] slews loads
    set slew [nearest [table::midpoints $slews] $target_slew]
    set centre [expr {sqrt([lindex $loads 0] * [lindex $loads end])}]
    set load [nearest [table::midpoints $loads] $centre log]
    return [list $slew $load]
}

# Arcs driven from the pin of the cell's clock input stage.
proc jitter::clock_arcs {cell} {
    set input [dict get $cell stage input]
    set ids {}
    dict for {id arc} [dict get $cell arcs] {
        if {[dict get $arc related] eq $input} {
            lappend ids $id
        }
    }
    if {[llength $ids] == 0} {
        error "[cells::short [dict get $cell name]] has no arc from its stage input $input"
    }
    return $ids
}

# The variant's steps, repeated. Fast changes that leave a pin where it is
# are dropped. Each measured edge is preceded by a noise step, a quiet
# time and then the input ramp.
proc jitter::timeline {initial steps slew window repeats} {
    variable ramp
    set levels $initial
    set time $deck::lead
    set events {}
    for {set repeat 0} {$repeat < $repeats} {incr repeat} {
        foreach step $steps {
            lassign $step pin value edge
            if {![dict exists $levels $pin]} {
                error "pin $pin changes but has no initial value"
            }
            set same [expr {[dict get $levels $pin] == $value}]
            if {$edge in {- settle}} {
                if {$same} {
                    continue
                }
                set swing [deck::full_swing $deck::fast_slew]
                set wait $deck::fast_settle
                if {$edge eq "settle"} {
                    set wait [expr {max($wait, $window)}]
                }
                set event [dict create pin $pin value $value edge - repeat $repeat \
                    start $time swing $swing end [expr {$time + $swing}] \
                    stop [expr {$time + $swing + $wait}]]
            } else {
                if {$same} {
                    error "measured step $step does not move $pin"
                }
                set swing [deck::full_swing $slew]
                set start [expr {$time + $ramp + $window}]
                set event [dict create pin $pin value $value edge $edge repeat $repeat \
                    noise $time start $start swing $swing end [expr {$start + $swing}] \
                    stop [expr {$start + $swing + $window}]]
            }
            dict set levels $pin $value
            lappend events $event
            set time [dict get $event stop]
        }
    }
    return [dict create events $events stop $time]
}

proc jitter::measured {events} {
    set result {}
    foreach event $events {
        if {[dict get $event edge] ne "-"} {
            lappend result $event
        }
    }
    return $result
}

# Corner times keep twelve digits. Rounded to six (0.1 ps late in a run), a
# clock corner near 281 ns ended the dfxtp_1 transient with a too-small
# timestep.
proc jitter::pwl_line {name nodes points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs "[format %.12e $time] [util::spice_number $value]"
    }
    set lines {}
    for {set i 0} {$i < [llength $pairs]} {incr i 4} {
        lappend lines [join [lrange $pairs $i [expr {$i + 3}]] "  "]
    }
    return "$name $nodes pwl([join $lines "\n+ "])"
}

# Inputs are driven from node 0, not from the cell's ground, so that a ground
# shift reaches the cell only through its rails.
proc jitter::sources {initial events} {
    set vdd $deck::vdd
    set lines {}
    foreach pin [dict keys $initial] {
        set level [expr {[dict get $initial $pin] * $vdd}]
        set points [list 0 $level]
        foreach event $events {
            if {[dict get $event pin] ne $pin} {
                continue
            }
            set next [expr {[dict get $event value] * $vdd}]
            lappend points [dict get $event start] $level [dict get $event end] $next
            set level $next
        }
        set net [string tolower $pin]
        lappend lines [pwl_line v$net "$net 0" $points]
    }
    return [join $lines \n]
}

# One noise pair per measured edge, stepped in at that edge's noise time.
proc jitter::rails {events pairs} {
    variable ramp
    set vdd $deck::vdd
    set edges [measured $events]
    if {[llength $edges] != [llength $pairs]} {
        error "[llength $pairs] noise pairs for [llength $edges] measured edges"
    }
    set supply [list 0 $vdd]
    set ground [list 0 0.0]
    set previous {0.0 0.0}
    foreach event $edges pair $pairs {
        set time [dict get $event noise]
        lassign $previous old_v old_g
        lassign $pair dv dg
        lappend supply $time [expr {$vdd + $old_v}] [expr {$time + $ramp}] [expr {$vdd + $dv}]
        lappend ground $time $old_g [expr {$time + $ramp}] $dg
        set previous $pair
    }
    return [join [list [pwl_line vsupply "vpwr 0" $supply] [pwl_line vground "vgnd 0" $ground]] \n]
}

# The target edge defaults to the event's output edge.
proc jitter::delay_line {name input output event {edge {}}} {
    set vdd $deck::vdd
    if {$edge eq ""} {
        set edge [dict get $event edge]
    }
    set input_level [format %.6g [expr {[deck::threshold input] * $vdd}]]
    set output_level [format %.6g [expr {[deck::threshold output] * $vdd}]]
    set direction [expr {[dict get $event value] ? "rise" : "fall"}]
    set td [util::spice_number [dict get $event start]]
    return "meas tran $name trig v($input) val=$input_level $direction=1 td=$td\
        targ v($output) val=$output_level $edge=1 td=$td"
}

# ------------------------------------------------------------------------------
# Static shifts
# ------------------------------------------------------------------------------

# Fourth moment over second of the truncated rail noise, from the truncation
# point c in units of the untruncated sigma.
proc jitter::kurtosis_ratio {c} {
    set density [expr {exp(-$c * $c / 2.0) / sqrt(2.0 * acos(-1.0))}]
    set mass [expr {2.0 * [normal_cdf $c] - 1.0}]
    set second [expr {1.0 - 2.0 * $c * $density / $mass}]
    set fourth [expr {3.0 - 2.0 * ($c ** 3 + 3.0 * $c) * $density / $mass}]
    return [expr {$fourth / $second}]
}

# The slope of the best linear predictor of the delay over both rails is
# E[d t] / E[d^2]. A three-point rule whose nodes and weights match the
# truncated law's moments up to the fourth gives it for every delay that is
# cubic in each rail, cross terms included, so each slope is a central
# difference at the outer nodes weighted over the other rail's nodes.
proc jitter::shift_step {vdd} {
    variable noise_limit
    variable spread
    set sigma [expr {$noise_limit * $vdd / $spread}]
    return [expr {$sigma * sqrt([kurtosis_ratio $spread])}]
}

proc jitter::node_weights {vdd} {
    set h [shift_step $vdd]
    set outer [expr {[noise_variance $vdd] / (2.0 * $h * $h)}]
    return [list [expr {-$h}] $outer 0.0 [expr {1.0 - 2.0 * $outer}] $h $outer]
}

# The 3 by 3 rule, then the four small-signal points of +-0.01 Vdd on one
# rail at a time.
proc jitter::shift_points {vdd} {
    variable small_shift
    set points {}
    foreach {dv weight_v} [node_weights $vdd] {
        foreach {dg weight_g} [node_weights $vdd] {
            lappend points [point_label $dv $dg] $dv $dg
        }
    }
    set h [expr {$small_shift * $vdd}]
    lappend points small_vm -$h 0.0 small_vp $h 0.0 small_gm 0.0 -$h small_gp 0.0 $h
    return $points
}

proc jitter::point_label {dv dg} {
    set sign {{value} {expr {$value < 0 ? "m" : ($value > 0 ? "p" : "0")}}}
    return "v[apply $sign $dv]_g[apply $sign $dg]"
}

# Weighted central differences on the 3 by 3 node grid.
proc jitter::slopes {delays vdd} {
    set h [shift_step $vdd]
    set dv 0.0
    set dg 0.0
    foreach {node weight} [node_weights $vdd] {
        set dv [expr {$dv + $weight * [central [dict get $delays [point_label -$h $node]] \
                                                [dict get $delays [point_label $h $node]] $h]}]
        set dg [expr {$dg + $weight * [central [dict get $delays [point_label $node -$h]] \
                                                [dict get $delays [point_label $node $h]] $h]}]
    }
    return [list $dv $dg]
}

# Local slopes at nominal rails, by central differences of +-0.01 Vdd.
proc jitter::small_slopes {delays vdd} {
    variable small_shift
    set h [expr {$small_shift * $vdd}]
    return [list [central [dict get $delays small_vm] [dict get $delays small_vp] $h] \
                 [central [dict get $delays small_gm] [dict get $delays small_gp] $h]]
}

proc jitter::static_job {cell id slew load window} {
    set name [dict get $cell name]
    set arc [dict get $cell arcs $id]
    set variant [lindex [dict values [dict get $arc variants]] 0]
    set input [string tolower [dict get $arc related]]
    set output [string tolower [dict get $arc output]]
    set vdd $deck::vdd

    set timeline [timeline [dict get $variant initial] [dict get $variant steps] $slew $window 1]
    set events [dict get $timeline events]
    set step [deck::max_step $slew]
    set stop [deck::stop_time [dict get $timeline stop] $step]
    set first [lindex [measured $events] 0]

    set control {}
    set expect {}
    set optional {}
    set echo {}
    set n 0
    foreach {label dv dg} [shift_points $vdd] {
        lappend control "* point $n $label"
        lappend control {*}[deck::alter_lines [list dv $dv dg $dg]]
        lappend control "tran [util::spice_number $step] [util::spice_number $stop] 0 [util::spice_number $step]"
        set at [util::spice_number [dict get $first start]]
        lappend control "meas tran supply_p$n find v(vpwr) at=$at" "meas tran ground_p$n find v(vgnd) at=$at"
        lappend expect supply_p$n ground_p$n
        dict set echo supply_p$n [expr {$vdd + $dv}]
        dict set echo ground_p$n $dg
        foreach event [measured $events] {
            set edge [dict get $event edge]
            set td [util::spice_number [dict get $event start]]
            # settling is judged between the shifted rails, which a large shift
            # moves past the nominal 5 % and 95 % levels
            set share [expr {$edge eq "rise" ? 0.95 : 0.05}]
            set settle [expr {$dg + $share * ($vdd + $dv - $dg)}]
            lappend control [delay_line delay_${edge}_p$n $input $output $event]
            lappend control "meas tran level_${edge}_p$n find v($output) at=$td"
            lappend control "meas tran settle_${edge}_p$n when v($output)=[format %.6g $settle] $edge=1 td=$td"
            lappend expect delay_${edge}_p$n level_${edge}_p$n settle_${edge}_p$n
            lappend optional settle_${edge}_p$n
        }
        incr n
    }

    set fields [dict merge [deck::common] [dict create cell $name arc $id \
        subckts [deck::subckt $name] \
        sources [sources [dict get $variant initial] $events] \
        instance [deck::instance xdut $name {}] output $output \
        load [util::spice_number $load] points [join $control \n]]]
    set text [deck::fill static_shift.sp $fields]
    set job [pool::job "[cells::short $name] $id static shifts" $text $expect \
        optional $optional echo $echo steps [expr {round($n * $stop / $step)}]]
    return [list $job $events]
}

# Returns label -> edge -> {delay level settle}, settle relative to the
# input ramp start or empty when the output never got there.
proc jitter::static_results {values events} {
    set vdd $deck::vdd
    set results {}
    set n 0
    foreach {label dv dg} [shift_points $vdd] {
        foreach event [measured $events] {
            set edge [dict get $event edge]
            foreach key {delay level} {
                set name ${key}_${edge}_p$n
                if {![dict exists $values $name]} {
                    error "static shift $label: $name is missing"
                }
                numbers [list [dict get $values $name]] $name
            }
            set level [dict get $values level_${edge}_p$n]
            if {$edge eq "rise" && $level > 0.1 * $vdd || $edge eq "fall" && $level < 0.9 * $vdd} {
                error "static shift $label: output starts at $level V before its $edge edge"
            }
            set settle {}
            if {[dict exists $values settle_${edge}_p$n]} {
                set settle [expr {[dict get $values settle_${edge}_p$n] - [dict get $event start]}]
            }
            dict set results $label $edge [dict create delay [dict get $values delay_${edge}_p$n] \
                level $level settle $settle]
        }
        incr n
    }
    return $results
}

proc jitter::first_window {load} {
    return [expr {0.5e-9 + $load * 25e3}]
}

# Window of the noise deck from the slowest settling of any shift point.
proc jitter::window {settles} {
    numbers $settles "settle times"
    return [expr {max(0.15e-9, 1.5 * [util::maximum $settles])}]
}

proc jitter::rerun_window {window attempt} {
    variable reruns
    if {$attempt >= $reruns} {
        error "output does not settle after $reruns window doublings"
    }
    return [expr {2.0 * $window}]
}

# Central differences on both rails. Returns the static results, the
# sensitivities per edge and the noise window.
proc jitter::static_shift {cell id slew load} {
    set vdd $deck::vdd
    set window [first_window $load]
    for {set attempt 0} {1} {incr attempt} {
        lassign [static_job $cell $id $slew $load $window] job events
        set values [dict get [lindex [pool::run [list $job]] 0] values]
        set results [static_results $values $events]
        set settles {}
        set missing 0
        dict for {label edges} $results {
            dict for {edge data} $edges {
                if {[dict get $data settle] eq ""} {
                    set missing 1
                } else {
                    lappend settles [dict get $data settle]
                }
            }
        }
        if {!$missing} {
            break
        }
        set window [rerun_window $window $attempt]
    }

    set sensitivity {}
    set nominal [point_label 0.0 0.0]
    foreach edge [dict keys [dict get $results $nominal]] {
        set delay {}
        dict for {label edges} $results {
            dict set delay $label [dict get $edges $edge delay]
        }
        lassign [slopes $delay $vdd] dv dg
        lassign [small_slopes $delay $vdd] small_dv small_dg
        dict set sensitivity $edge [dict create nominal [dict get $delay $nominal] dv $dv dg $dg \
            small_dv $small_dv small_dg $small_dg]
    }
    return [dict create results $results sensitivity $sensitivity window [window $settles]]
}

# ------------------------------------------------------------------------------
# Noise deck
# ------------------------------------------------------------------------------

# The clock stage output as the noise deck names it.
proc jitter::stage_node {cell} {
    set output [dict get $cell stage output]
    if {$output in [deck::ports [dict get $cell name]]} {
        return [string tolower $output]
    }
    return xdut.[string tolower $output]
}

# Both stage kinds invert, so a rising stage input gives a falling stage output.
proc jitter::stage_edge {event} {
    return [expr {[dict get $event value] ? "fall" : "rise"}]
}

# Rail values each measured edge must show at its input ramp.
proc jitter::stepped {events pairs} {
    set vdd $deck::vdd
    set expected {}
    foreach event [measured $events] pair $pairs {
        lassign $pair dv dg
        lappend expected [list [dict get $event start] [expr {$vdd + $dv}] $dg]
    }
    return $expected
}

# expected: one {time supply ground} per measured edge, the rail values the
# deck must show at that time. A stage node adds its delay from the same
# input edge to every sample.
proc jitter::noise_job {cell id slew load events rails expected note {stage {}}} {
    set name [dict get $cell name]
    set arc [dict get $cell arcs $id]
    set variant [lindex [dict values [dict get $arc variants]] 0]
    set input [string tolower [dict get $arc related]]
    set output [string tolower [dict get $arc output]]

    set step [deck::max_step $slew]
    set stop [deck::stop_time [dict get [lindex $events end] stop] $step]
    set saves [list "v($input)" "v($output)" "v(vpwr)" "v(vgnd)"]
    if {$stage ne "" && "v($stage)" ni $saves} {
        lappend saves "v($stage)"
    }
    set measures {}
    set expect {}
    set echo {}
    foreach event [measured $events] expectation $expected {
        set edge [dict get $event edge]
        set suffix ${edge}_s[dict get $event repeat]
        lassign $expectation at supply ground
        set at [util::spice_number $at]
        lappend measures [delay_line delay_$suffix $input $output $event]
        lappend expect delay_$suffix
        if {$stage ne ""} {
            lappend measures [delay_line stage_$suffix $input $stage $event [stage_edge $event]]
            lappend expect stage_$suffix
        }
        lappend measures "meas tran supply_$suffix find v(vpwr) at=$at" \
                         "meas tran ground_$suffix find v(vgnd) at=$at"
        lappend expect supply_$suffix ground_$suffix
        dict set echo supply_$suffix $supply
        dict set echo ground_$suffix $ground
    }

    set fields [dict merge [dict remove [deck::common] vdd] [dict create cell $name arc $id \
        subckts [deck::subckt $name] noise_note $note rails $rails \
        sources [sources [dict get $variant initial] $events] \
        instance [deck::instance xdut $name {}] output $output \
        load [util::spice_number $load] saves [join $saves] \
        step [util::spice_number $step] stop [util::spice_number $stop] \
        measures [join $measures \n]]]
    set text [deck::fill noise.sp $fields]
    return [pool::job "[cells::short $name] $id noise ([llength $expected] edges, $note)" $text $expect \
        echo $echo steps [expr {round($stop / $step)}]]
}

# Per output edge: the delays and the rail values of each sample, in sample
# order, with the stage output's edge. Kind stage takes the stage node's
# delays. They are kept by output edge too, because a flip-flop's stage
# delay depends on the data it captures (dfxtp_1 42.80 ps with D low, 47.36
# ps with D high), and each output edge's pairs are matched on their own.
proc jitter::sample_lists {values events noise {kind delay}} {
    if {[llength $noise] != [llength [measured $events]]} {
        error "[llength $noise] noise pairs for [llength [measured $events]] measured edges"
    }
    set lists {}
    set stages {}
    foreach event [measured $events] pair $noise {
        set edge [dict get $event edge]
        set name ${kind}_${edge}_s[dict get $event repeat]
        if {![dict exists $values $name]} {
            error "noise run: $name is missing"
        }
        if {[dict exists $stages $edge] && [dict get $stages $edge] ne [stage_edge $event]} {
            error "noise run: the $edge output edge follows both stage edges"
        }
        dict set stages $edge [stage_edge $event]
        lassign $pair supply ground
        dict lappend lists $edge [list [dict get $values $name] $supply $ground]
    }
    set result {}
    dict for {edge rows} $lists {
        set delays {}
        set supply {}
        set ground {}
        foreach row $rows {
            lassign $row delay v g
            lappend delays $delay
            lappend supply $v
            lappend ground $g
        }
        dict set result $edge [dict create delays $delays supply $supply ground $ground \
            stage_edge [dict get $stages $edge]]
    }
    return $result
}

# The gated run with moment-matched pairs from the project's seed, which also
# samples the stage node, and a plain draw from the second seed beside it.
proc jitter::noise_runs {cell id slew load window} {
    variable samples
    variable noise_limit
    variable spread
    variable seed
    variable second_seed
    set vdd $deck::vdd
    set variant [lindex [dict values [dict get $cell arcs $id variants]] 0]
    set timeline [timeline [dict get $variant initial] [dict get $variant steps] $slew $window $samples]
    set events [dict get $timeline events]
    set edges {}
    foreach event [measured $events] {
        lappend edges [dict get $event edge]
    }
    set sigma [expr {$noise_limit * $vdd / $spread}]
    set limit [expr {$noise_limit * $vdd}]

    set matched [matched_pairs $edges $vdd $seed]
    set plain [noise_pairs [llength $edges] $vdd $second_seed]
    set jobs {}
    foreach pairs [list $matched $plain] draw [list "seed $seed, moment-matched" "seed $second_seed, plain"] \
            stage [list [stage_node $cell] {}] {
        set note [format "%s, sigma %.4g V, truncated at %.4g V, one pair per measured edge" $draw $sigma $limit]
        lappend jobs [noise_job $cell $id $slew $load $events [rails $events $pairs] \
            [stepped $events $pairs] $note $stage]
    }
    lassign [pool::run $jobs] first second
    set first [dict get $first values]
    return [dict create matched [sample_lists $first $events $matched] \
        stage [sample_lists $first $events $matched stage] \
        plain [sample_lists [dict get $second values] $events $plain]]
}

# ------------------------------------------------------------------------------
# Closed-form prediction
# ------------------------------------------------------------------------------

# Sensitivities of the simplified closed form of the clock stage at the
# jitter slew, with the region in which the closed form crosses half supply
# at nominal rails. A stage that drives a cell pin is taken at the noise
# run's load in place of the fit bench's clkinv_2, and an internal stage
# keeps the cell's own load.
proc jitter::closed_form {cell edge slew load} {
    set short [cells::short [dict get $cell name]]
    if {[dict get $cell stage output] ni [deck::ports [dict get $cell name]]} {
        set load {}
    }
    lassign [model::sensitivity $short $edge $slew $load] dv dg
    set region [dict get [model::closed [model::stage_setup $short $edge $slew $load]] region]
    return [list $dv $dg $region]
}

# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------

proc jitter::ps {value} {
    return [format %.4f [expr {$value * 1e12}]]
}

proc jitter::pct {share} {
    return [format %.2f [expr {100.0 * $share}]]
}

proc jitter::generated {command} {
    return "# generated by \"$command\", git [util::git_revision]"
}

proc jitter::table_csv {rows command} {
    set lines [list [generated $command] [join {
        arc edge slew_ns load_pf delay_ps dt_dv_ps_per_v dt_dg_ps_per_v
        fit_dt_dv_ps_per_v fit_dt_dg_ps_per_v slope_bound_ps_per_v samples predicted_ps sampled_ps
        low_ps high_ps residual_pct small_dt_dv_ps_per_v small_dt_dg_ps_per_v small_signal_ps
        second_sampled_ps second_low_ps second_high_ps second_inside second_residual_pct pass} ,]]
    foreach row $rows {
        set second [dict get $row second]
        lappend lines [join [list [dict get $row arc] [dict get $row edge] \
            [format %.5g [expr {[dict get $row slew] * 1e9}]] \
            [format %.5g [expr {[dict get $row load] * 1e12}]] \
            [ps [dict get $row nominal]] [ps [dict get $row dv]] [ps [dict get $row dg]] \
            [ps [dict get $row fit_dv]] [ps [dict get $row fit_dg]] [ps [dict get $row slope_bound]] \
            [dict get $row samples] [ps [dict get $row predicted]] [ps [dict get $row sampled]] \
            [ps [dict get $row low]] [ps [dict get $row high]] [pct [dict get $row share]] \
            [ps [dict get $row small_dv]] [ps [dict get $row small_dg]] [ps [dict get $row small]] \
            [ps [dict get $second sampled]] [ps [dict get $second low]] [ps [dict get $second high]] \
            [dict get $second inside] [pct [dict get $second share]] [dict get $row pass]] ,]
    }
    return "[join $lines \n]\n"
}

proc jitter::stage_csv {rows command} {
    set lines [list [generated $command] [join {
        arc edge stage_edge samples mean_ps fit_dt_dv_ps_per_v fit_dt_dg_ps_per_v closed_dt_dv_ps_per_v
        closed_dt_dg_ps_per_v closed_region closed_form_ps sampled_ps low_ps high_ps inside} ,]]
    foreach row $rows {
        lappend lines [join [list [dict get $row arc] [dict get $row edge] [dict get $row stage_edge] \
            [dict get $row samples] \
            [ps [dict get $row mean]] [ps [dict get $row fit_dv]] [ps [dict get $row fit_dg]] \
            [ps [dict get $row dv]] [ps [dict get $row dg]] [dict get $row region] [ps [dict get $row closed]] \
            [ps [dict get $row sampled]] [ps [dict get $row low]] [ps [dict get $row high]] \
            [dict get $row inside]] ,]
    }
    return "[join $lines \n]\n"
}

proc jitter::item {name value lower upper pass gate} {
    return [dict create name $name value $value lower $lower upper $upper pass $pass gate $gate]
}

# Gate items fail the stage when missed. The small-signal and closed-form
# predictions are judged the same way, and a miss of either must stand on
# the pending list.
proc jitter::check_items {short rows stage_rows} {
    variable samples
    variable residual
    set items {}
    foreach row $rows {
        set stem $short/[dict get $row arc]/[dict get $row edge]
        set bound [dict get $row slope_bound]
        lappend items [item $stem/samples [dict get $row samples] $samples {} \
            [expr {[dict get $row samples] >= $samples}] 1]
        lappend items [item $stem/sigma_ps [ps [dict get $row predicted]] \
            [ps [dict get $row low]] [ps [dict get $row high]] [dict get $row inside] 1]
        foreach rail {dv dg} {
            set fitted [dict get $row fit_$rail]
            lappend items [item $stem/slope_${rail}_ps_per_v [ps [dict get $row $rail]] \
                [ps [expr {$fitted - $bound}]] [ps [expr {$fitted + $bound}]] [dict get $row ${rail}_close] 1]
        }
        lappend items [item $stem/residual_pct [pct [dict get $row share]] {} [pct $residual] \
            [dict get $row close] 1]
        lappend items [item $stem/small_signal_sigma_ps [ps [dict get $row small]] \
            [ps [dict get $row low]] [ps [dict get $row high]] [dict get $row small_inside] 0]
    }
    foreach row $stage_rows {
        lappend items [item $short/[dict get $row arc]/[dict get $row edge]/closed_form_sigma_ps \
            [ps [dict get $row closed]] [ps [dict get $row low]] [ps [dict get $row high]] \
            [dict get $row inside] 0]
    }
    return $items
}

proc jitter::check_csv {items command} {
    set lines [list [generated $command] "item,value,lower,upper,pass,gate"]
    foreach item $items {
        lappend lines [join [list [dict get $item name] [dict get $item value] \
            [dict get $item lower] [dict get $item upper] [dict get $item pass] [dict get $item gate]] ,]
    }
    return "[join $lines \n]\n"
}

proc jitter::miss_line {item} {
    set lower [dict get $item lower]
    set upper [dict get $item upper]
    if {$lower eq ""} {
        set bound "at most $upper"
    } elseif {$upper eq ""} {
        set bound "at least $lower"
    } else {
        set bound "$lower to $upper"
    }
    return "[dict get $item name] [dict get $item value], bound $bound"
}

# Failure lines: every missed gate, every method miss that no pending row
# lists, and every row that lists a method item which passes. A method miss
# stands as study:miss:jitter/ITEM, so that no jitter row can pass for the
# row of a left-out cell or arc.
proc jitter::verdicts {items rows} {
    set failures {}
    set listed {}
    foreach item $items {
        if {[dict get $item pass]} {
            continue
        }
        if {[dict get $item gate]} {
            lappend failures [miss_line $item]
        } elseif {[check::listed_item $rows jitter/[dict get $item name]]} {
            lappend listed [miss_line $item]
        } else {
            lappend failures "[miss_line $item], on no pending row"
        }
    }
    foreach key [dict keys $rows] {
        if {$key eq "study:miss:*"} {
            continue
        }
        set covers 0
        set misses 0
        foreach item $items {
            if {[dict get $item gate] || ![string match $key study:miss:jitter/[dict get $item name]]} {
                continue
            }
            incr covers
            if {![dict get $item pass]} {
                incr misses
            }
        }
        if {$covers && !$misses} {
            lappend failures "pending row $key lists no miss of this run"
        }
    }
    return [list $failures $listed]
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

proc jitter::run {short} {
    variable samples
    variable confidence
    set cell [cells::load $short]
    deck::configure [kit::header]
    set name [dict get $cell name]
    set variance [noise_variance $deck::vdd]
    set command "tclsh exalt.tcl jitter $short"
    model::load $short

    set rows {}
    set stage_rows {}
    foreach id [clock_arcs $cell] {
        set arc [dict get $cell arcs $id]
        lassign [point $name [dict get $arc related] [dict get $arc output]] slew load
        util::say "$short $id: static shifts at slew [format %.4g [expr {$slew * 1e9}]] ns, load [format %.4g [expr {$load * 1e12}]] pF"
        set static [static_shift $cell $id $slew $load]
        set window [dict get $static window]
        util::say "$short $id: noise runs, window [format %.3g [expr {$window * 1e9}]] ns per edge"
        set runs [noise_runs $cell $id $slew $load $window]

        dict for {edge sensitivity} [dict get $static sensitivity] {
            foreach part {matched plain} {
                if {![dict exists $runs $part $edge]} {
                    error "$short $id: the $part noise run has no $edge samples"
                }
            }
            set data [dict get $runs matched $edge]
            set result [evaluate [dict get $data delays] [dict get $data supply] [dict get $data ground] \
                [dict get $sensitivity dv] [dict get $sensitivity dg] $variance $variance]
            set small [predicted_sigma [dict get $sensitivity small_dv] [dict get $sensitivity small_dg] \
                $variance $variance]
            set data [dict get $runs plain $edge]
            set second [evaluate [dict get $data delays] [dict get $data supply] [dict get $data ground] \
                [dict get $sensitivity dv] [dict get $sensitivity dg] $variance $variance]
            lappend rows [dict merge $result $sensitivity [dict create arc $id edge $edge slew $slew \
                load $load small $small \
                small_inside [inside $small [dict get $result low] [dict get $result high]] \
                second $second]]
        }

        dict for {edge data} [dict get $runs stage] {
            set delays [dict get $data delays]
            set stage_edge [dict get $data stage_edge]
            set n [count_check $delays $samples "$edge stage delay list"]
            set s [util::sigma $delays]
            lassign [interval $s $n $confidence] low high
            lassign [regression $delays [dict get $data supply] [dict get $data ground]] fit_dv fit_dg
            lassign [closed_form $cell $stage_edge $slew $load] dv dg region
            set closed [predicted_sigma $dv $dg $variance $variance]
            lappend stage_rows [dict create arc $id edge $edge stage_edge $stage_edge samples $n \
                mean [util::mean $delays] sampled $s low $low high $high fit_dv $fit_dv fit_dg $fit_dg \
                dv $dv dg $dg region $region closed $closed inside [inside $closed $low $high]]
        }
    }

    util::spit [util::build jitter $short.csv] [table_csv $rows $command]
    util::spit [util::build jitter $short.stage.csv] [stage_csv $stage_rows $command]
    set items [check_items $short $rows $stage_rows]

    foreach row $rows {
        set second [dict get $row second]
        util::say [format "%s %s %s: predicted %.3f ps (small-signal %.3f ps), sampled %.3f ps in \[%.3f, %.3f\], residual %.1f %%; second seed, plain: sampled %.3f ps in \[%.3f, %.3f\]" \
            $short [dict get $row arc] [dict get $row edge] [expr {[dict get $row predicted] * 1e12}] \
            [expr {[dict get $row small] * 1e12}] [expr {[dict get $row sampled] * 1e12}] \
            [expr {[dict get $row low] * 1e12}] [expr {[dict get $row high] * 1e12}] \
            [expr {100.0 * [dict get $row share]}] [expr {[dict get $second sampled] * 1e12}] \
            [expr {[dict get $second low] * 1e12}] [expr {[dict get $second high] * 1e12}]]
    }
    foreach row $stage_rows {
        util::say [format "%s %s %s, stage %s: closed form %.3f ps (crossing in region %d), sampled %.3f ps in \[%.3f, %.3f\] over %d samples" \
            $short [dict get $row arc] [dict get $row edge] [dict get $row stage_edge] [expr {[dict get $row closed] * 1e12}] \
            [dict get $row region] [expr {[dict get $row sampled] * 1e12}] [expr {[dict get $row low] * 1e12}] \
            [expr {[dict get $row high] * 1e12}] [dict get $row samples]]
    }
    # The check file is make's target, so it is written only when every gate holds.
    lassign [verdicts $items [check::pending_rows]] failures listed
    foreach line $listed {
        util::say "$short: listed miss $line"
    }
    set check [util::build check $short.jitter.csv]
    file delete $check
    if {[llength $failures]} {
        error "[llength $failures] jitter check(s) miss:\n    [join $failures "\n    "]"
    }
    util::spit $check [check_csv $items $command]
    return [dict create rows $rows stage $stage_rows]
}

# ------------------------------------------------------------------------------
# Noise step sweep
# ------------------------------------------------------------------------------

# Noise value of a breakpoint sequence at a time, as the PWL source gives it.
proc jitter::pwl_value {values interval time} {
    set position [expr {$time / $interval}]
    set k [expr {int(floor($position))}]
    if {$k < 0 || $k + 1 >= [llength $values]} {
        error "time $time lies outside the noise sequence"
    }
    set f [expr {$position - $k}]
    return [expr {(1.0 - $f) * [lindex $values $k] + $f * [lindex $values $k+1]}]
}

# Rail noise with a fresh value every interval and straight lines between,
# independent of the edges. Each sample is judged against the quasi-static
# prediction from the rail values at its input's 50 % crossing.
proc jitter::lowpass {short {intervals {}}} {
    variable lowpass_steps
    variable noise_limit
    variable spread
    variable seed
    variable samples
    if {$intervals eq ""} {
        set intervals $lowpass_steps
    }
    set cell [cells::load $short]
    deck::configure [kit::header]
    set name [dict get $cell name]
    set vdd $deck::vdd
    set variance [noise_variance $vdd]
    set limit [expr {$noise_limit * $vdd}]

    set rows {}
    foreach id [clock_arcs $cell] {
        set arc [dict get $cell arcs $id]
        set variant [lindex [dict values [dict get $arc variants]] 0]
        lassign [point $name [dict get $arc related] [dict get $arc output]] slew load
        set static [static_shift $cell $id $slew $load]
        set timeline [timeline [dict get $variant initial] [dict get $variant steps] \
            $slew [dict get $static window] $samples]
        set events [dict get $timeline events]
        set stop [expr {[dict get $timeline stop] + 20 * [deck::max_step $slew]}]

        foreach interval $intervals {
            set count [expr {int(ceil($stop / $interval)) + 2}]
            set values [gaussian_sequence [expr {2 * $count}] [expr {$limit / $spread}] $limit $seed]
            set supply_values {}
            set ground_values {}
            set supply_points {}
            set ground_points {}
            set k 0
            foreach {dv dg} $values {
                lappend supply_values $dv
                lappend ground_values $dg
                lappend supply_points [expr {$k * $interval}] [expr {$vdd + $dv}]
                lappend ground_points [expr {$k * $interval}] $dg
                incr k
            }
            set rails [join [list [pwl_line vsupply "vpwr 0" $supply_points] \
                                  [pwl_line vground "vgnd 0" $ground_points]] \n]
            set expected {}
            set pairs {}
            # A control-mode measure reads its at= time to seven digits, so the
            # echo time is rounded the same way before the rails are evaluated.
            foreach event [measured $events] {
                set at [util::spice_number [expr {[dict get $event start] + [dict get $event swing] / 2.0}]]
                set dv [pwl_value $supply_values $interval $at]
                set dg [pwl_value $ground_values $interval $at]
                lappend expected [list $at [expr {$vdd + $dv}] $dg]
                lappend pairs [list $dv $dg]
            }
            set note [format "seed %d, sigma %.4g V, truncated at %.4g V, a new value every %.4g ns" \
                $seed [expr {$limit / $spread}] $limit [expr {$interval * 1e9}]]
            set job [noise_job $cell $id $slew $load $events $rails $expected $note]
            util::say "$short $id: noise step time [format %.4g [expr {$interval * 1e9}]] ns"
            set run [dict get [lindex [pool::run [list $job]] 0] values]

            dict for {edge data} [sample_lists $run $events $pairs] {
                set sensitivity [dict get $static sensitivity $edge]
                set dv [dict get $sensitivity dv]
                set dg [dict get $sensitivity dg]
                set delays [dict get $data delays]
                count_check $delays $samples "$edge delays at step time $interval"
                set quasi {}
                foreach v [dict get $data supply] g [dict get $data ground] {
                    lappend quasi [expr {$dv * $v + $dg * $g}]
                }
                set sampled [util::sigma $delays]
                set quasi_sigma [util::sigma $quasi]
                lappend rows [dict create arc $id edge $edge interval $interval samples [llength $delays] \
                    sampled $sampled quasi $quasi_sigma \
                    static [predicted_sigma $dv $dg $variance $variance] \
                    share [residual_share $delays [dict get $data supply] [dict get $data ground] $dv $dg]]
            }
        }
    }

    set command "echo 'package require exalt::jitter; jitter::lowpass $short' | TCLLIBPATH=lib tclsh"
    set lines [list [generated $command] \
        "arc,edge,step_ns,samples,sampled_ps,quasi_static_ps,static_ps,sampled_over_quasi,residual_pct"]
    foreach row $rows {
        lappend lines [join [list [dict get $row arc] [dict get $row edge] \
            [format %.4g [expr {[dict get $row interval] * 1e9}]] [dict get $row samples] \
            [ps [dict get $row sampled]] [ps [dict get $row quasi]] [ps [dict get $row static]] \
            [format %.3f [expr {[dict get $row sampled] / [dict get $row quasi]}]] \
            [format %.2f [expr {100.0 * [dict get $row share]}]]] ,]
    }
    util::spit [util::build jitter $short.lowpass.csv] "[join $lines \n]\n"
    return $rows
}
