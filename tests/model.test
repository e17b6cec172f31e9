# ==============================================================================
# model.test : closed form, numerical solution, sensitivities and term sizes
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::model

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
deck::configure [kit::header]

set scratch [makeDirectory model_build]
set saved_build [expr {[info exists ::env(EXALT_BUILD)] ? $::env(EXALT_BUILD) : ""}]
set ::env(EXALT_BUILD) $scratch
file mkdir [file join $scratch fit]
file copy -force [file join $here cases clkinv_2_fit.tcl] [file join $scratch fit clkinv_2.tcl]
set fit [model::load clkinv_2]

# ------------------------------------------------------------------------------
# Runge-Kutta
# ------------------------------------------------------------------------------

proc discharge {rc t v} {
    return [expr {-$v / $rc}]
}

test model-1.1 {RK4 against an analytic RC discharge} -body {
    lassign [model::rk4 [list discharge 10e-12] 1.8 0.0 50e-12 2000] times values
    set exact [expr {1.8 * exp(-5.0)}]
    set middle [lindex $values 400]
    list [llength $values] [expr {abs([lindex $values end] / $exact - 1) < 1e-9}] \
         [expr {abs($middle / (1.8 * exp(-1.0)) - 1) < 1e-9}]
} -result {2001 1 1}

test model-1.2 {a step count of zero is refused} -body {
    model::rk4 [list discharge 10e-12] 1.8 0.0 50e-12 0
} -returnCodes error -result {step count must be a positive integer, not '0'}

test model-1.3 {a garbled step count is refused} -body {
    model::rk4 [list discharge 10e-12] 1.8 0.0 50e-12 2k
} -returnCodes error -result {step count must be a positive integer, not '2k'}

# ------------------------------------------------------------------------------
# Device laws
# ------------------------------------------------------------------------------

set law {vt 0.5 alpha 1.5 ks 1e-4 kt 0 kr 2e-4 vd0 0.6}
dict set law kt [expr {1e-4 * 1.3 ** 1.5 / (0.6 * 1.3 ** 0.75)}]

test model-2.1 {n network saturated, triode and reverse by hand} -body {
    list [format %.6e [model::nmos $law 1.8 1.8 0.0 1.8]] \
         [format %.6e [model::nmos $law 1.8 0.3 0.0 1.8]] \
         [format %.6e [model::nmos $law 1.8 -0.2 0.0 1.8]] \
         [model::nmos $law 0.4 1.0 0.0 1.8]
} -result [list [format %.6e [expr {1e-4 * 1.3 ** 1.5}]] \
    [format %.6e [expr {[dict get $law kt] * 1.3 ** 0.75 * 0.3}]] \
    [format %.6e [expr {-2e-4 * 1.5 ** 0.75 * 0.2}]] 0.0]

proc same {a b} {
    return [expr {abs($a - $b) <= 1e-12 * abs($b)}]
}

test model-2.2 {p network mirrors the n network about the supply} -body {
    set mirror [dict replace $law vt -0.5]
    list [same [model::pmos $mirror 0.0 0.0 1.8 1.8] [model::nmos $law 1.8 1.8 0.0 1.8]] \
         [same [model::pmos $mirror 0.0 2.0 1.8 1.8] [model::nmos $law 1.8 -0.2 0.0 1.8]] \
         [model::pmos $mirror 1.5 0.0 1.8 1.8]
} -result {1 1 0.0}

# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------

# Hand calculation of eq. (6.51) for the clkinv_2 fit at a 16.5253 ps slew:
# tau = 16.5253 / 0.6 = 27.5422 ps, cm1 = 2.18816 / 6.01611, cm2 = 1.43913 /
# 5.08207, tn = 0.762225 / 1.8 tau. The PMOS of eq. (6.35) is off, because
# 0.9 - (0.5 - cm1) 0.762225 - 0.809732 < 0, so k2p = 0.
test model-3.1 {closed-form fall delay against the hand calculation} -body {
    set tau [expr {16.5253e-12 / 0.6}]
    set cm1 [expr {2.18816e-15 / 6.01611e-15}]
    set cm2 [expr {1.43913e-15 / 5.08207e-15}]
    set tn [expr {0.762225 / 1.8 * $tau}]
    set k2n [expr {3.55206e-4 / 5.08207e-15 * ((1.8 - 0.762225) / 2) ** 1.154957}]
    set rate [expr {3.55206e-4 * (1.8 - 0.762225) ** 1.154957 / 4.64416e-15}]
    set numerator [expr {0.9 + ($cm2 * 1.8 / $tau - $k2n) * ($tau - $tn) + $cm1 * 1.8 / $tau * $tn}]
    set hand [expr {$tau / 2 + $numerator / $rate}]
    set closed [dict get [model::closed [model::setup $fit fall 16.5253e-12]] delay]
    list [format %.2f [expr {$hand * 1e12}]] [expr {abs($closed - $hand) < 0.02e-12}]
} -result {25.68 1}

# clkinv_2's networks have nearly equal drive (ID0 0.371 and 0.401 mA), so
# exchanging them moves this delay by only about 0.3 ps. That is still well
# outside the 0.02 ps of model-3.1, so a swap cannot pass it.
test model-3.2 {exchanged networks miss the hand value by more than 0.1 ps} -body {
    set swapped $fit
    set n [dict get $fit networks n]
    set p [dict get $fit networks p]
    dict set swapped networks n [dict replace $p vt [expr {-[dict get $p vt]}]]
    dict set swapped networks p [dict replace $n vt [expr {-[dict get $n vt]}]]
    set delay [dict get [model::closed [model::setup $swapped fall 16.5253e-12]] delay]
    expr {abs($delay - 25.682e-12) > 0.1e-12}
} -result 1

test model-3.3 {rise delay of eq. (6.52) against the hand value} -body {
    format %.2f [expr {[dict get [model::closed [model::setup $fit rise 16.5253e-12]] delay] * 1e12}]
} -result 29.19

test model-3.4 {eqs. (6.51) and (6.52) equal the region 3 crossing of the waveform} -body {
    set result {}
    foreach edge {fall rise} {
        set setup [model::setup $fit $edge 16.5253e-12]
        set closed [model::closed $setup]
        lappend result [dict get $closed region] \
            [expr {abs([model::full_delay $setup] - [dict get $closed delay]) < 1e-18}]
    }
    set result
} -result {3 1 3 1}

test model-3.5 {an unknown edge is refused} -body {
    model::setup $fit up 16.5253e-12
} -returnCodes error -result {edge must be fall or rise, not 'up'}

# ------------------------------------------------------------------------------
# Numerical solution
# ------------------------------------------------------------------------------

# With no coupling, an off p network and an n network that stays saturated to
# the 20 % level, eq. (6.22) integrates by hand: during the ramp Vout = Vdd -
# Ks tau (Vdd t / tau - VT)^(alpha + 1) / (Ct Vdd (alpha + 1)), after it a
# straight line of slope -Ks (Vdd - VT)^alpha / Ct.
proc saturated_setup {} {
    set caps {cm 0.0 cdbn 0.0 cdbp 0.0 cl1 2.5e-15 cl2 2.5e-15 ct 5e-15}
    set regions {}
    foreach region {1 2 3} {
        dict set regions $region $caps
    }
    set n {vt 0.5 alpha 1.5 ks 1e-4 kt 0 kr 0.0 vd0 0.1}
    dict set n kt [expr {1e-4 * 1.3 ** 1.5 / (0.1 * 1.3 ** 0.75)}]
    set p {vt -0.5 alpha 1.5 ks 0.0 kt 0.0 kr 0.0 vd0 0.1}
    set fit [dict create vdd 1.8 networks [dict create n $n p $p] pass 1 \
        capacitance [dict create fall [dict create regions $regions] rise [dict create regions $regions]]]
    return [model::setup $fit fall 12e-12]
}

test model-4.1 {numerical delay and slew against the hand integration} -body {
    set tau 20e-12
    set drop [expr {1e-4 * $tau * 1.3 ** 2.5 / (5e-15 * 1.8 * 2.5)}]
    set slope [expr {1e-4 * 1.3 ** 1.5 / 5e-15}]
    set delay [expr {$tau + (1.8 - $drop - 0.9) / $slope - $tau / 2}]
    set slew [expr {0.6 * 1.8 / $slope}]
    set numerical [model::numerical [saturated_setup]]
    list [format %.2f [expr {$delay * 1e12}]] \
         [expr {abs([dict get $numerical delay] - $delay) < 0.01e-12}] \
         [expr {abs([dict get $numerical slew] - $slew) < 0.01e-12}]
} -result {34.58 1 1}

test model-4.2 {a window too short for the 20 % level fails} -body {
    set saved $model::reach
    set model::reach 0.2
    set code [catch {model::numerical [saturated_setup]} message]
    set model::reach $saved
    list $code $message
} -result {1 {numerical solution never crosses 0.9 V on the fall edge}}

# ------------------------------------------------------------------------------
# Simplified delay and sensitivities
# ------------------------------------------------------------------------------

# Hand calculation of eqs. (6.63) and (6.64) at the capacitance slew of 10 ps,
# tau = 16.6667 ps: nu = Ksn (Vdd - VTn)^alpha_n / Ct3 and dt/dV = 1 / nu.
test model-5.1 {dt/dV of the fall edge by hand} -body {
    set nu [expr {3.55206e-4 * (1.8 - 0.762225) ** 1.154957 / 4.64416e-15}]
    lassign [model::sensitivity clkinv_2 fall] dtdv dtdg
    list [format %.3f [expr {$dtdv * 1e12}]] [expr {abs($dtdv * $nu - 1) < 1e-5}]
} -result {12.526 1}

test model-5.2 {sensitivities match differences of eqs. (6.62) and (6.66)} -body {
    set result {}
    foreach edge {fall rise} {
        set setup [model::setup $fit $edge [dict get $fit capacitance $edge slew]]
        lassign [model::sensitivity clkinv_2 $edge] dtdv dtdg
        set step 1e-3
        set by_v [expr {([model::simplified $setup $step 0.0] - [model::simplified $setup -$step 0.0]) / (2 * $step)}]
        set by_g [expr {([model::simplified $setup 0.0 $step] - [model::simplified $setup 0.0 -$step]) / (2 * $step)}]
        lappend result [expr {abs($by_v / $dtdv - 1) < 1e-6}] [expr {abs($by_g / $dtdg - 1) < 1e-6}]
    }
    set result
} -result {1 1 1 1}

test model-5.3 {signs: supply slows the fall, ground speeds the rise} -body {
    lassign [model::sensitivity clkinv_2 fall] fall_v fall_g
    lassign [model::sensitivity clkinv_2 rise] rise_v rise_g
    list [expr {$fall_v > 0}] [expr {$fall_g > 0}] [expr {$rise_v < 0}] [expr {$rise_g < 0}]
} -result {1 1 1 1}

# At a 9 fF load the region 3 capacitance of the fall edge becomes cm + cdbn +
# cdbp + 9 fF = 0.72636 + 0.02300 + 0.60271 + 9 = 10.35207 fF in place of
# 4.64416 fF, and dt/dV = Ct3 / (Ksn (Vdd - VTn)^alpha_n) as in model-5.1.
test model-5.4 {dt/dV of the fall edge at a linear load by hand} -body {
    set nu [expr {3.55206e-4 * (1.8 - 0.762225) ** 1.154957 / 10.35207e-15}]
    lassign [model::sensitivity clkinv_2 fall {} 9e-15] dtdv
    list [format %.2f [expr {$dtdv * 1e12}]] [expr {abs($dtdv * $nu - 1) < 1e-5}]
} -result {27.92 1}

test model-5.5 {the loaded fit keeps cm and the device terms and drops the load gates} -body {
    set caps [dict get [model::loaded $fit 9e-15] capacitance rise regions 2]
    set before [dict get $fit capacitance rise regions 2]
    list [expr {[dict get $caps cm] == [dict get $before cm]}] [dict get $caps cl1] [dict get $caps cl2] \
        [format %.6e [expr {[dict get $caps ct] - [dict get $caps cm] - [dict get $caps cdbn] - [dict get $caps cdbp]}]]
} -result {1 0.0 9e-15 9.000000e-15}

test model-5.6 {a garbled load fails} -body {
    model::loaded $fit 9fF
} -returnCodes error -result {load must be a capacitance of at least 0 F, not '9fF'}

# ------------------------------------------------------------------------------
# Term sizes
# ------------------------------------------------------------------------------

proc term_row {rows name} {
    foreach row $rows {
        if {[dict get $row term] eq $name} {
            return $row
        }
    }
    error "no term $name"
}

# Hand calculation of term (2) of eq. (6.61): (VTn + dG)(cm1 - cm2) over
# Vdd (1/2 + cm2). cm1 - cm2 is positive, so it is largest at dG = +0.18 V,
# and as it does not depend on dV the first such corner is named.
test model-6.1 {term (2) of eq. (6.61) by hand, nominal and at its corner} -body {
    set cm1 [expr {2.18816e-15 / 6.01611e-15}]
    set cm2 [expr {1.43913e-15 / 5.08207e-15}]
    set nominal [expr {100 * ($cm1 - $cm2) * 0.762225 / (1.8 * (0.5 + $cm2))}]
    set corner [expr {100 * ($cm1 - $cm2) * (0.762225 + 0.18) / (1.8 * (0.5 + $cm2))}]
    set row [term_row [model::terms [model::setup $fit fall 16.5253e-12]] eq6.61_2]
    list [format %.3f $nominal] [format %.3f $corner] [dict get $row corner] \
         [expr {abs([dict get $row nominal] - $nominal) < 1e-3}] [expr {abs([dict get $row at_corner] - $corner) < 1e-3}]
} -result {4.355 5.383 -0.18/+0.18 1 1}

# The coupling of a supply step is the same at both dG corners, so the first
# of the four, dV = -0.18 V and dG = -0.18 V, is named.
test model-6.2 {the supply coupling of eq. (6.22) takes the largest region in either order} -body {
    set setup [saturated_setup]
    dict set setup regions 1 cl1 1.0e-15
    dict set setup regions 3 cl1 4.0e-15
    set forward [term_row [model::terms $setup] eq6.22_dv]
    set first [dict get $setup regions 1]
    dict set setup regions 1 [dict get $setup regions 3]
    dict set setup regions 3 $first
    set backward [term_row [model::terms $setup] eq6.22_dv]
    set hand [expr {100 * 4.0 / 5.0 * 0.18 / 0.9}]
    list [format %.3f [dict get $forward at_corner]] [format %.3f [dict get $backward at_corner]] \
         [format %.3f $hand] [dict get $forward corner] [dict get $forward nominal]
} -result {-16.000 -16.000 16.000 -0.18/-0.18 0.0}

test model-6.3 {the fall edge reports the LH terms, the rise edge the HL terms} -body {
    set names {}
    foreach edge {fall rise} {
        lappend names [lmap row [model::terms [model::setup $fit $edge 16.5253e-12]] {dict get $row term}]
    }
    set names
} -result {{eq6.22_dg eq6.22_dv eq6.24_2 eq6.40_k2 eq6.58_V2 eq6.59_2 eq6.59_3 eq6.59_4 eq6.61_2 eq6.61_3} {eq6.22_dg eq6.22_dv eq6.25_2 eq6.40_k2 eq6.58_V2 eq6.59_2 eq6.59_3 eq6.59_4 eq6.65_2 eq6.65_3}}

# Hand calculation of the region 1 term that eq. (6.26) drops from eq. (6.24),
# at t = tn and nominal rails, against the kept cm1 Vdd / tau:
# Krp tau (Vdd - (1 - cm1) VTn + VTp)^(alphap / 2) VTn / (Ct1 Vdd). With cm1 =
# 0.363716 the base is 1.8 - 0.484992 - 0.809732 = 0.505276 V, its power
# 0.809472 is 0.575400, and 6.24551e-4 x 27.5422e-12 x 0.575400 x 0.762225 /
# (6.016112e-15 x 1.8) = 0.6967.
test model-6.4 {the dropped region 1 term by hand, and the rise edge differs} -body {
    set tau [expr {16.5253e-12 / 0.6}]
    set cm1 [expr {2.1881577e-15 / 6.016112406e-15}]
    set base [expr {1.8 - (1 - $cm1) * 0.7622252 - 0.8097317}]
    set hand [expr {6.24551e-4 * $tau * $base ** (1.6189441 / 2) * 0.7622252 / (6.016112406e-15 * 1.8)}]
    set fall [term_row [model::terms [model::setup $fit fall 16.5253e-12]] eq6.24_2]
    set rise [term_row [model::terms [model::setup $fit rise 16.5253e-12]] eq6.25_2]
    list [format %.4f $hand] [expr {abs([dict get $fall nominal] - $hand) < 1e-4}] \
         [expr {abs([dict get $rise nominal] - $hand) > 0.05}]
} -result {0.6967 1 1}

# V2p of eq. (6.58) by hand: 0.9 - (0.5 - 0.363716) 0.762225 - 0.809732 =
# -0.013611 V, so k2p is 0 at nominal rails. At dV = +0.18 V and dG = -0.18 V
# it is 0.9 - 0.136284 x 0.582225 + 0.18 - 0.809732 = +0.190920 V, its highest
# value and the corner where k2p tau is largest.
test model-6.5 {V2 and k2 tau at nominal rails and at their named corners} -body {
    set rows [model::terms [model::setup $fit fall 16.5253e-12]]
    set v2 [term_row $rows eq6.58_V2]
    set k2 [term_row $rows eq6.40_k2]
    set tau [expr {16.5253e-12 / 0.6}]
    set ct2 [dict get $fit capacitance fall regions 2 ct]
    set hand [expr {6.24551e-4 / $ct2 * 0.190920 ** (1.6189441 / 2) * $tau}]
    list [format %.6f [dict get $v2 nominal]] [dict get $k2 nominal] [dict get $k2 corner] \
         [expr {abs([dict get $k2 at_corner] - $hand) < 1e-3 * $hand}] [dict get $v2 corner] \
         [format %.6f [dict get $v2 at_corner]]
} -result {-0.013611 0.0 +0.18/-0.18 1 +0.18/-0.18 0.190920}

# Hand calculation of term (2) of eq. (6.65) as eq. (6.52) gives it,
# (VTp + dV)(cm2 - cm1) over Vdd (1/2 + cm2), on the rise edge: cm1 = 1.03931 /
# 6.31148 = 0.164670, cm2 = 1.64206 / 6.53373 = 0.251321, so -0.809732 x
# 0.086651 / (1.8 x 0.751321) = -5.188 %. The printed sign would give +5.188 %.
# A supply rise speeds the pull-up, so term (2) of eq. (6.59) is negative at
# dV = +0.18 V.
test model-6.10 {rise edge terms by hand, with the sign of their effect on the delay} -body {
    set cm1 [expr {1.03931481e-15 / 6.31148154e-15}]
    set cm2 [expr {1.6420632e-15 / 6.533726644e-15}]
    set hand [expr {100 * -0.8097317 * ($cm2 - $cm1) / (1.8 * (0.5 + $cm2))}]
    set rows [model::terms [model::setup $fit rise 16.5253e-12]]
    set second [term_row $rows eq6.59_2]
    list [format %.3f $hand] [expr {abs([dict get [term_row $rows eq6.65_2] nominal] - $hand) < 1e-3}] \
         [dict get $second corner] [expr {[dict get $second at_corner] < 0}]
} -result {-5.188 1 +0.18/-0.18 1}

test model-6.6 {the largest term is picked in either order, the first of equal ones} -body {
    list [model::largest {{a 1.0} {b -3.0} {c 2.0}}] [model::largest {{c 2.0} {b -3.0} {a 1.0}}] \
         [model::largest {{a -2.0} {b 2.0}}]
} -result {{b -3.0} {b -3.0} {a -2.0}}

test model-6.9 {the greatest value is picked in either order} -body {
    list [model::largest {{a 1.0} {b -3.0} {c 2.0}} value] [model::largest {{c 2.0} {b -3.0} {a 1.0}} value] \
         [catch {model::largest {{a 1.0}} sign} message] $message
} -result {{c 2.0} {c 2.0} 1 {largest by 'sign', not magnitude or value}}

test model-6.7 {a garbled term value fails, and no corner fails} -body {
    list [catch {model::largest {{a 1.0} {b nan?}}} message] $message \
         [catch {model::largest {}} message] $message
} -result {1 {term value 'nan?' at corner b is not a number} 1 {no corner to pick a largest term from}}

test model-6.8 {a term file without a key fails} -body {
    util::spit [file join $scratch model dlxtp_1.terms.tcl] \
        "cell x\nrows {{edge fall slew 1e-11 terms {{term eq6.22_dv quantity q unit % nominal 0}}}}\n"
    set code [catch {model::terms_csv} message]
    file delete [file join $scratch model dlxtp_1.terms.tcl]
    list $code $message
} -returnCodes ok -match glob -result {1 {*dlxtp_1.terms.tcl has a term without corner}}

# ------------------------------------------------------------------------------
# Region of a crossing
# ------------------------------------------------------------------------------

# For the fall edge at 16.5253 ps, tau = 27.5422 ps and tn = 0.762225 / 1.8
# tau = 11.6629 ps, so a delay of tn - tau / 2 = -2.1082 ps crosses at tn.
test model-9.1 {a crossing just past the ramp is region 3, at its end region 2} -body {
    set setup [model::setup $fit fall 16.5253e-12]
    set tau [dict get $setup tau]
    list [model::region $setup [expr {$tau / 2 + 1e-15}]] [model::region $setup [expr {$tau / 2}]] \
         [model::region $setup [expr {$tau / 2 - 1e-15}]]
} -result {3 2 2}

test model-9.2 {a crossing before the device turns on is region 1, just after it region 2} -body {
    set setup [model::setup $fit fall 16.5253e-12]
    set tau [dict get $setup tau]
    set on [expr {0.7622252 / 1.8 * $tau}]
    list [model::region $setup [expr {$on - $tau / 2 - 1e-15}]] [model::region $setup [expr {$on - $tau / 2 + 1e-15}]]
} -result {1 2}

# ------------------------------------------------------------------------------
# Worst pick and inputs
# ------------------------------------------------------------------------------

test model-7.1 {the worst error is found in either order} -body {
    set small {edge fall closed_delay_error_pct -12.0}
    set large {edge rise closed_delay_error_pct 30.0}
    list [dict get [model::worst [list $small $large] closed_delay_error_pct] edge] \
         [dict get [model::worst [list $large $small] closed_delay_error_pct] edge]
} -result {rise rise}

test model-7.2 {a negative error larger in size is the worst} -body {
    dict get [model::worst [list {edge fall e 10.0} {edge rise e -40.0}] e] edge
} -result rise

test model-7.3 {a garbled row fails the worst pick} -body {
    model::worst [list {edge fall e 10.0} {edge rise e n/a}] e
} -returnCodes error -result {row has no number for e}

test model-7.4 {no rows, no worst} -body {
    model::worst {} e
} -returnCodes error -result {no rows to pick a worst e from}

test model-7.5 {a missing fit fails} -body {
    model::load dfxtp_1
} -returnCodes error -match glob -result {no fit for dfxtp_1, run*}

test model-7.6 {a garbled fit fails} -body {
    util::spit [file join $scratch fit dlxtp_1.tcl] "vdd 1.8 networks \{n"
    model::load dlxtp_1
} -returnCodes error -match glob -result {garbled dictionary in *}

test model-7.7 {a fit without a capacitance fails} -body {
    set broken [dict remove $fit capacitance]
    model::validate $broken case
} -returnCodes error -result {case has no capacitance}

test model-7.8 {a fit whose thresholds carry the wrong signs fails} -body {
    set broken $fit
    dict set broken networks p vt 0.8
    model::validate $broken case
} -returnCodes error -match glob -result {case has VTn * and VTp 0.8, signs must be + and -}

test model-7.9 {a stage run without a crossing fails} -body {
    set values {v0_fall_p0 1.8 tin_fall_p0 1e-10}
    model::stage_read $values 1e-11
} -returnCodes error -result {stage run has no x05_fall_p0}

test model-7.10 {a stage output that starts at the wrong rail fails} -body {
    model::stage_read {v0_fall_p0 0.2} 1e-11
} -returnCodes error -result {stage output starts at 0.2 V before its fall edge at slew 1e-11 s}

# ------------------------------------------------------------------------------
# Stage run (ngspice through the pool, cached)
# ------------------------------------------------------------------------------

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# The numerical solution against ngspice at the steepest held-out slew checks
# the fitted constants and capacitances together. 25 % is far below the factor
# of 2 of a lost finger or a doubled Ct.
test model-8.1 {numerical delay of clkinv_2 within 25 % of ngspice at the steepest slew} -constraints ngspice -body {
    set cache [file join $root build cache]
    file mkdir $cache
    if {![file exists [file join $scratch cache]]} {
        file link -symbolic [file join $scratch cache] $cache
    }
    model::run clkinv_2
    set result {}
    set lines [lrange [split [string trim [util::slurp [file join $scratch model clkinv_2.csv]]] \n] 1 3]
    set column [lsearch -exact [split [lindex $lines 0] ,] numerical_delay_error_pct]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        lappend result [lindex $fields 0] [expr {abs([lindex $fields $column]) < 25.0}]
    }
    set result
} -result {fall 1 rise 1}

if {$saved_build eq ""} {
    unset ::env(EXALT_BUILD)
} else {
    set ::env(EXALT_BUILD) $saved_build
}
cleanupTests
