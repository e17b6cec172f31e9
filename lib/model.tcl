# ==============================================================================
# model.tcl : closed-form and numerical clock stage models
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package require exalt::pool
package require exalt::deck
package require exalt::cells
package require exalt::kit
package require exalt::table
package require exalt::arcs
package require exalt::fit
package provide exalt::model 1.0

# Equation, figure and table numbers are those of "Timing Uncertainty in
# Sigma-Delta Analog-to-Digital Converters", chapter 6.

namespace eval model {
    variable steps       2000
    # the numerical window is the ramp plus this many times Vdd Ct3 / Isat
    variable reach       4.0
    variable noise_share 0.1
    variable categories  {cm cdbn cdbp cl1 cl2 ct}
    variable parameters  {vt alpha ks kt kr vd0}
    # figures the dissertation gives for its 0.35 um inverter
    variable reference {
        eq6.22_dv   "neglected without a figure"
        eq6.22_dg   "neglected without a figure"
        eq6.24_2    "much smaller than the first term"
        eq6.25_2    "much smaller than the first term"
        eq6.40_k2   "much less than 1"
        eq6.58_V2   "not given"
        eq6.59_2    "below 0.5 %"
        eq6.59_3    "below 1 %"
        eq6.59_4    "below 0.3 %"
        eq6.61_2    "much smaller than (1)"
        eq6.61_3    "below 1 %"
        eq6.65_2    "much smaller than (1)"
        eq6.65_3    "insignificant"
    }
}

# ------------------------------------------------------------------------------
# Fitted stage
# ------------------------------------------------------------------------------

proc model::load {short} {
    set path [util::build fit $short.tcl]
    if {![file exists $path]} {
        error "no fit for $short, run \"tclsh exalt.tcl fit $short\" first"
    }
    set fit [util::read_dict $path]
    validate $fit $path
    return $fit
}

proc model::validate {fit source} {
    variable categories
    variable parameters
    foreach key {vdd networks capacitance pass} {
        if {![dict exists $fit $key]} {
            error "$source has no $key"
        }
    }
    foreach type {n p} {
        foreach key $parameters {
            if {![dict exists $fit networks $type $key]
                || ![string is double -strict [dict get $fit networks $type $key]]} {
                error "$source has no number for $key of network $type"
            }
        }
    }
    foreach edge {fall rise} {
        if {![dict exists $fit capacitance $edge slew]} {
            error "$source has no capacitance slew of the $edge edge"
        }
        foreach region {1 2 3} {
            foreach key $categories {
                if {![dict exists $fit capacitance $edge regions $region $key]
                    || ![string is double -strict [dict get $fit capacitance $edge regions $region $key]]} {
                    error "$source has no $key for region $region of the $edge edge"
                }
            }
        }
    }
    if {[dict get $fit networks n vt] <= 0 || [dict get $fit networks p vt] >= 0} {
        error "$source has VTn [dict get $fit networks n vt] and VTp [dict get $fit networks p vt], signs must be + and -"
    }
}

# Everything one output edge needs at one input slew. Output fall is the
# dissertation's LH input transition and output rise its HL transition.
proc model::setup {fit edge slew} {
    if {$edge ni {fall rise}} {
        error "edge must be fall or rise, not '$edge'"
    }
    set vdd [dict get $fit vdd]
    set tau [deck::full_swing $slew]
    set regions {}
    foreach region {1 2 3} {
        set caps [dict get $fit capacitance $edge regions $region]
        dict set caps share [expr {[dict get $caps cm] / [dict get $caps ct]}]
        dict set regions $region $caps
    }
    set slope [expr {($edge eq "fall" ? 1.0 : -1.0) * $vdd / $tau}]
    return [dict create edge $edge vdd $vdd tau $tau slew $slew slope $slope \
        n [dict get $fit networks n] p [dict get $fit networks p] regions $regions]
}

proc model::value {setup args} {
    return [dict get $setup {*}$args]
}

# Power of a base that may fall below zero, where the device is off.
proc model::power {base exponent} {
    if {$base <= 0} {
        return 0.0
    }
    return [expr {$base ** $exponent}]
}

# ------------------------------------------------------------------------------
# Closed form, eqs. (6.23) to (6.52)
# ------------------------------------------------------------------------------

proc model::coefficients {setup dv dg} {
    set vdd [value $setup vdd]
    set tau [value $setup tau]
    set vtn [value $setup n vt]
    set vtp [value $setup p vt]
    set an [value $setup n alpha]
    set ap [value $setup p alpha]
    set cm1 [value $setup regions 1 share]
    set ct2 [value $setup regions 2 ct]
    set ct3 [value $setup regions 3 ct]
    if {[value $setup edge] eq "fall"} {
        set on [expr {($vtn + $dg) / $vdd * $tau}]
        set start [expr {$vdd + $dv}]
        set k2p [expr {[value $setup p kr] / $ct2 * [power [expr {$vdd / 2.0 - (0.5 - $cm1) * ($vtn + $dg) + $dv + $vtp}] [expr {$ap / 2.0}]]}]
        set k2n [expr {[value $setup n ks] / $ct2 * [power [expr {($vdd - $dg - $vtn) / 2.0}] $an]}]
        set k3 [expr {-[value $setup n ks] / $ct3 * [power [expr {$vdd - $dg - $vtn}] $an]}]
    } else {
        set on [expr {-($vtp + $dv) / $vdd * $tau}]
        set start $dg
        set k2n [expr {[value $setup n kr] / $ct2 * [power [expr {$vdd / 2.0 + (0.5 - $cm1) * ($vtp + $dv) - $dg - $vtn}] [expr {$an / 2.0}]]}]
        set k2p [expr {-[value $setup p ks] / $ct2 * [power [expr {($vdd + $dv + $vtp) / 2.0}] $ap]}]
        set k3 [expr {[value $setup p ks] / $ct3 * [power [expr {$vdd + $dv + $vtp}] $ap]}]
    }
    if {$on < 0 || $on > $tau} {
        error "turn-on time [expr {$on * 1e12}] ps lies outside the input ramp"
    }
    return [dict create on $on start $start k2n $k2n k2p $k2p k3 $k3]
}

# Straight pieces {from to level slope} of eqs. (6.26), (6.43) or (6.44) and (6.47).
proc model::pieces {setup {dv 0.0} {dg 0.0}} {
    set tau [value $setup tau]
    set slope [value $setup slope]
    set cm1 [value $setup regions 1 share]
    set cm2 [value $setup regions 2 share]
    set coefficients [coefficients $setup $dv $dg]
    dict with coefficients {}
    set at_on [expr {$start + $cm1 * $slope * $on}]
    if {[value $setup edge] eq "fall"} {
        set second [expr {$cm2 * $slope - $k2n - $cm1 * $slope * $on * $k2p}]
    } else {
        set second [expr {$cm2 * $slope - $k2p - $cm1 * $slope * $on * $k2n}]
    }
    set at_tau [expr {$at_on + $second * ($tau - $on)}]
    return [list [list 0.0 $on $start [expr {$cm1 * $slope}]] \
                 [list $on $tau $at_on $second] \
                 [list $tau Inf $at_tau $k3]]
}

# First time the pieces cross level in the edge's direction, and the region.
proc model::crossing {pieces level edge} {
    set region 0
    foreach piece $pieces {
        incr region
        lassign $piece from to start slope
        if {$slope == 0} {
            continue
        }
        set time [expr {$from + ($level - $start) / $slope}]
        if {$edge eq "fall" && $slope > 0 || $edge eq "rise" && $slope < 0} {
            continue
        }
        if {$time >= $from && ($to eq "Inf" || $time <= $to)} {
            return [list $time $region]
        }
    }
    error "closed form never crosses $level V on the $edge edge"
}

# Region of a half-supply crossing that lies delay after the input's 50 %
# point: 1 before the switching device turns on, 2 until the ramp ends, 3
# after it.
proc model::region {setup delay} {
    set tau [value $setup tau]
    set time [expr {$tau / 2.0 + $delay}]
    if {$time <= [dict get [coefficients $setup 0.0 0.0] on]} {
        return 1
    }
    if {$time <= $tau} {
        return 2
    }
    return 3
}

# Delay and slew from the closed-form waveform, with the region of the delay.
proc model::closed {setup {dv 0.0} {dg 0.0}} {
    set vdd [value $setup vdd]
    set pieces [pieces $setup $dv $dg]
    set edge [value $setup edge]
    lassign [crossing $pieces [expr {[deck::threshold output] * $vdd}] $edge] middle region
    lassign [crossing $pieces [expr {[deck::threshold low] * $vdd}] $edge] low
    lassign [crossing $pieces [expr {[deck::threshold high] * $vdd}] $edge] high
    set slew [expr {abs($high - $low) / [deck::threshold derate]}]
    return [dict create delay [expr {$middle - [value $setup tau] / 2.0}] slew $slew region $region]
}

# Eqs. (6.51) and (6.52), which hold when the output crosses half supply after
# the input ramp (region 3).
proc model::full_delay {setup {dv 0.0} {dg 0.0}} {
    set vdd [value $setup vdd]
    set tau [value $setup tau]
    set slope [value $setup slope]
    set cm1 [value $setup regions 1 share]
    set cm2 [value $setup regions 2 share]
    set coefficients [coefficients $setup $dv $dg]
    dict with coefficients {}
    if {[value $setup edge] eq "fall"} {
        set numerator [expr {$vdd / 2.0 + $dv + ($cm2 * $slope - $k2n) * ($tau - $on)
                             + $cm1 * $slope * $on * (1 - $k2p * ($tau - $on))}]
        return [expr {$tau / 2.0 + $numerator / -$k3}]
    }
    set numerator [expr {$vdd / 2.0 - $dg - ($cm2 * $slope - $k2p) * ($tau - $on)
                         - $cm1 * $slope * $on * (1 - $k2n * ($tau - $on))}]
    return [expr {$tau / 2.0 + $numerator / $k3}]
}

# ------------------------------------------------------------------------------
# Simplified delay, eqs. (6.62) to (6.68)
# ------------------------------------------------------------------------------

proc model::simplified_terms {setup} {
    set vdd [value $setup vdd]
    set tau [value $setup tau]
    set cm2 [value $setup regions 2 share]
    set ct2 [value $setup regions 2 ct]
    set ct3 [value $setup regions 3 ct]
    if {[value $setup edge] eq "fall"} {
        set ks [value $setup n ks]
        set alpha [value $setup n alpha]
        set overdrive [expr {$vdd - [value $setup n vt]}]
    } else {
        set ks [value $setup p ks]
        set alpha [value $setup p alpha]
        set overdrive [expr {$vdd + [value $setup p vt]}]
    }
    set level [expr {$vdd * (0.5 + $cm2) - $ks * $tau / $ct2 * $overdrive ** ($alpha + 1) / (2.0 ** $alpha * $vdd)}]
    set rate [expr {$ks / $ct3 * $overdrive ** $alpha}]
    return [dict create level $level rate $rate alpha $alpha overdrive $overdrive]
}

proc model::simplified {setup {dv 0.0} {dg 0.0}} {
    set terms [simplified_terms $setup]
    dict with terms {}
    set tau [value $setup tau]
    if {[value $setup edge] eq "fall"} {
        return [expr {$tau / 2.0 + ($level + $dv) / $rate * (1 + $alpha * $dg / $overdrive)}]
    }
    return [expr {$tau / 2.0 + ($level - $dg) / $rate * (1 - $alpha * $dv / $overdrive)}]
}

# The fit with the next stage's gates (cl1, cl2) swapped for a linear load
# capacitance, for a stage whose output is a cell pin.
proc model::loaded {fit load} {
    if {![string is double -strict $load] || $load < 0} {
        error "load must be a capacitance of at least 0 F, not '$load'"
    }
    foreach edge {fall rise} {
        foreach region {1 2 3} {
            set caps [dict get $fit capacitance $edge regions $region]
            dict set caps ct [expr {[dict get $caps ct] - [dict get $caps cl1] - [dict get $caps cl2] + $load}]
            dict set caps cl1 0.0
            dict set caps cl2 $load
            dict set fit capacitance $edge regions $region $caps
        }
    }
    return $fit
}

# One edge of a cell's fitted stage. The slew defaults to the one the
# capacitances were taken at, and the load to the fit bench's own.
proc model::stage_setup {short edge {slew {}} {load {}}} {
    deck::configure [kit::header]
    set fit [load $short]
    if {$slew eq ""} {
        set slew [dict get $fit capacitance $edge slew]
    }
    if {$load ne ""} {
        set fit [loaded $fit $load]
    }
    return [setup $fit $edge $slew]
}

# Supply and ground sensitivities of the simplified delay in s/V.
proc model::sensitivity {short edge {slew {}} {load {}}} {
    set setup [stage_setup $short $edge $slew $load]
    set terms [simplified_terms $setup]
    dict with terms {}
    if {$edge eq "fall"} {
        return [list [expr {1.0 / $rate}] [expr {$level * $alpha / ($overdrive * $rate)}]]
    }
    return [list [expr {-$level * $alpha / ($overdrive * $rate)}] [expr {-1.0 / $rate}]]
}

# ------------------------------------------------------------------------------
# Numerical solution of eq. (6.22)
# ------------------------------------------------------------------------------

# Classic fourth-order Runge-Kutta with a fixed step count. derivative is a
# command prefix called with t and y. Returns the times and values.
proc model::rk4 {derivative y0 t0 t1 count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "step count must be a positive integer, not '$count'"
    }
    set h [expr {($t1 - $t0) / double($count)}]
    set t $t0
    set y $y0
    set times [list $t]
    set values [list $y]
    for {set i 0} {$i < $count} {incr i} {
        set k1 [{*}$derivative $t $y]
        set k2 [{*}$derivative [expr {$t + $h / 2}] [expr {$y + $h / 2 * $k1}]]
        set k3 [{*}$derivative [expr {$t + $h / 2}] [expr {$y + $h / 2 * $k2}]]
        set k4 [{*}$derivative [expr {$t + $h}] [expr {$y + $h * $k3}]]
        set y [expr {$y + $h / 6 * ($k1 + 2 * $k2 + 2 * $k3 + $k4)}]
        set t [expr {$t0 + ($i + 1) * $h}]
        lappend times $t
        lappend values $y
    }
    return [list $times $values]
}

# Drain-source current of the n network, eq. (6.9), with its reverse region.
proc model::nmos {parameters gate drain source vdd} {
    set vt [dict get $parameters vt]
    if {$drain >= $source} {
        return [fit::forward $parameters [expr {$gate - $source - $vt}] [expr {$drain - $source}] $vdd]
    }
    set overdrive [expr {$gate - $drain - $vt}]
    if {$overdrive <= 0} {
        return 0.0
    }
    return [expr {-[dict get $parameters kr] * $overdrive ** ([dict get $parameters alpha] / 2.0) * ($source - $drain)}]
}

# Source-drain current of the p network, eq. (6.10), with its reverse region.
proc model::pmos {parameters gate drain source vdd} {
    set vt [dict get $parameters vt]
    if {$drain <= $source} {
        return [fit::forward $parameters [expr {$source - $gate + $vt}] [expr {$source - $drain}] $vdd]
    }
    set overdrive [expr {$drain - $gate + $vt}]
    if {$overdrive <= 0} {
        return 0.0
    }
    return [expr {-[dict get $parameters kr] * $overdrive ** ([dict get $parameters alpha] / 2.0) * ($drain - $source)}]
}

proc model::input {setup t} {
    set vdd [value $setup vdd]
    set fraction [expr {min(1.0, max(0.0, $t / [value $setup tau]))}]
    if {[value $setup edge] eq "fall"} {
        return [expr {$vdd * $fraction}]
    }
    return [expr {$vdd * (1 - $fraction)}]
}

# dVout/dt of eq. (6.22) with static rail shifts, so the coupling terms of the
# rails vanish. The capacitances follow the three regions of the transient.
proc model::derivative {setup on dv dg t vout} {
    set vdd [value $setup vdd]
    set tau [value $setup tau]
    set region [expr {$t < $on ? 1 : ($t < $tau ? 2 : 3)}]
    set caps [value $setup regions $region]
    set vin [input $setup $t]
    set ramp [expr {$t < $tau ? [value $setup slope] : 0.0}]
    set pull_down [nmos [value $setup n] $vin $vout $dg $vdd]
    set pull_up [pmos [value $setup p] $vin $vout [expr {$vdd + $dv}] $vdd]
    return [expr {([dict get $caps cm] * $ramp + $pull_up - $pull_down) / [dict get $caps ct]}]
}

proc model::numerical {setup {dv 0.0} {dg 0.0}} {
    variable steps
    variable reach
    set vdd [value $setup vdd]
    set tau [value $setup tau]
    set edge [value $setup edge]
    set type [expr {$edge eq "fall" ? "n" : "p"}]
    set saturation [expr {[value $setup $type ks] * ($vdd - abs([value $setup $type vt])) ** [value $setup $type alpha]}]
    set stop [expr {$tau + $reach * $vdd * [value $setup regions 3 ct] / $saturation}]
    set coefficients [coefficients $setup $dv $dg]
    dict with coefficients {}
    lassign [rk4 [list [namespace current]::derivative $setup $on $dv $dg] $start 0.0 $stop $steps] times values
    set middle [sampled_crossing $times $values [expr {[deck::threshold output] * $vdd}] $edge]
    set low [sampled_crossing $times $values [expr {[deck::threshold low] * $vdd}] $edge]
    set high [sampled_crossing $times $values [expr {[deck::threshold high] * $vdd}] $edge]
    return [dict create delay [expr {$middle - $tau / 2.0}] \
        slew [expr {abs($high - $low) / [deck::threshold derate]}] stop $stop]
}

proc model::sampled_crossing {times values level edge} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        set before [lindex $values $i-1]
        set after [lindex $values $i]
        if {$edge eq "fall" && $before > $level && $after <= $level
            || $edge eq "rise" && $before < $level && $after >= $level} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($level - $before) / ($after - $before) * ($t1 - $t0)}]
        }
    }
    error "numerical solution never crosses $level V on the $edge edge"
}

# ------------------------------------------------------------------------------
# Term sizes
# ------------------------------------------------------------------------------

# Every term the dissertation neglects, at one rail corner. Each share is
# signed as its effect on the delay, so a positive share lengthens it. Eq.
# (6.59) is written for LH only, and its HL mirror swaps n and p. Term (2) of
# eq. (6.65) is taken as eq. (6.52) gives it, (VTp + dV)(cm2 - cm1), which is
# the printed term with its sign reversed. The coupling terms of eq. (6.22)
# are the voltage a rail shift couples onto the output through the worst
# region, as a share of term (1) of eq. (6.61) or (6.65). The term that eq.
# (6.26) drops from eqs. (6.24) and (6.25) is taken at t = tn or tp, where the
# overshoot is largest, as a ratio of sizes to the term kept. Returns term ->
# {value form}.
proc model::term_values {setup dv dg} {
    set vdd [value $setup vdd]
    set tau [value $setup tau]
    set cm1 [value $setup regions 1 share]
    set cm2 [value $setup regions 2 share]
    set ct1 [value $setup regions 1 ct]
    set ct2 [value $setup regions 2 ct]
    set fall [expr {[value $setup edge] eq "fall"}]
    set vtn [value $setup n vt]
    set vtp [value $setup p vt]
    set s [value $setup [expr {$fall ? "n" : "p"}]]
    set r [value $setup [expr {$fall ? "p" : "n"}]]
    set as [dict get $s alpha]
    set ar [dict get $r alpha]
    set coefficients [coefficients $setup $dv $dg]
    set on [dict get $coefficients on]
    set reverse_key [expr {$fall ? "k2p" : "k2n"}]
    set k2 [dict get $coefficients $reverse_key]
    set k2_nominal [dict get [coefficients $setup 0.0 0.0] $reverse_key]
    set main [expr {$vdd * (0.5 + $cm2)}]
    set first [expr {$vdd / 2.0 + $cm2 * $vdd * ($tau - $on) / $tau}]
    # a charge that raises the output delays a fall and speeds a rise
    set sense [expr {$fall ? 1.0 : -1.0}]

    # switching threshold with its rail shift, the rail that moves it, and
    # the noise combinations of eqs. (6.56) and (6.57)
    if {$fall} {
        set threshold [expr {$vtn + $dg}]
        set overdrive [expr {$vdd - $vtn}]
        set own_shift $dg
        set v2 [expr {$vdd / 2.0 - (0.5 - $cm1) * ($vtn + $dg) + $dv + $vtp}]
        set v2_nominal [expr {$vdd / 2.0 - (0.5 - $cm1) * $vtn + $vtp}]
        set combined [expr {$dv - (0.5 - $cm1) * $dg}]
        set reverse_base [expr {$vdd + $dv - (1 - $cm1) * ($vtn + $dg) + $vtp}]
        set stochastic [expr {[dict get $s ks] * $tau / $ct2 * $dg / $vdd * ($overdrive / 2.0) ** $as}]
    } else {
        set threshold [expr {abs($vtp + $dv)}]
        set overdrive [expr {$vdd + $vtp}]
        set own_shift $dv
        set v2 [expr {$vdd / 2.0 + (0.5 - $cm1) * ($vtp + $dv) - $dg - $vtn}]
        set v2_nominal [expr {$vdd / 2.0 + (0.5 - $cm1) * $vtp - $vtn}]
        set combined [expr {(0.5 - $cm1) * $dv - $dg}]
        set reverse_base [expr {$vdd + (1 - $cm1) * ($vtp + $dv) - $dg - $vtn}]
        set stochastic [expr {-[dict get $s ks] * $tau / $ct2 * $dv / $vdd * ($overdrive / 2.0) ** $as}]
    }

    # eq. (6.22) coupling, largest over the three regions
    set couple_supply 0.0
    set couple_ground 0.0
    foreach region {1 2 3} {
        set caps [value $setup regions $region]
        set couple_supply [expr {max($couple_supply, abs([dict get $caps cl1] + [dict get $caps cdbp]) / [dict get $caps ct])}]
        set couple_ground [expr {max($couple_ground, abs([dict get $caps cl2] + [dict get $caps cdbn]) / [dict get $caps ct])}]
    }
    set values {}
    dict set values eq6.22_dv [list [expr {100.0 * $sense * $couple_supply * $dv / $main}] written]
    dict set values eq6.22_dg [list [expr {100.0 * $sense * $couple_ground * $dg / $main}] written]

    # region 1 term dropped by eq. (6.26); cm1 cancels in the ratio
    set dropped [expr {[dict get $r kr] * $tau * [power $reverse_base [expr {$ar / 2.0}]] * $threshold / ($ct1 * $vdd)}]
    dict set values [expr {$fall ? "eq6.24_2" : "eq6.25_2"}] [list $dropped written]

    dict set values eq6.40_k2 [list [expr {$k2 * $tau}] written]
    dict set values eq6.58_V2 [list $v2 written]

    # eq. (6.59)
    set lead [expr {$cm1 * $threshold}]
    set second [expr {$sense * [dict get $s ks] / $ct2 * ($overdrive / 2.0) ** $as * ($tau - $on) * $as * $own_shift / $overdrive}]
    set third [expr {-$lead * $k2_nominal * ($tau - $on)}]
    # the expansion of eqs. (6.56) and (6.57) about V2 is undefined when V2 is
    # not above zero, so the exact change of k2 stands in
    if {$v2_nominal > 0} {
        set fourth [expr {-$lead * [dict get $r kr] * $v2_nominal ** ($ar / 2.0 - 1) * ($tau - $on) * $ar / (2.0 * $ct2) * $combined}]
        set form written
    } else {
        set fourth [expr {-$lead * ($k2 - $k2_nominal) * ($tau - $on)}]
        set form exact
    }
    dict set values eq6.59_2 [list [expr {100.0 * $second / $first}] written]
    dict set values eq6.59_3 [list [expr {100.0 * $third / $first}] written]
    dict set values eq6.59_4 [list [expr {100.0 * $fourth / $first}] $form]

    # eq. (6.61) or (6.65); term (2) carries the signed threshold
    set equation [expr {$fall ? "eq6.61" : "eq6.65"}]
    set signed [expr {$fall ? $vtn + $dg : $vtp + $dv}]
    dict set values ${equation}_2 [list [expr {100.0 * $sense * $signed * ($cm1 - $cm2) / $main}] written]
    dict set values ${equation}_3 [list [expr {100.0 * $stochastic / $main}] written]
    return $values
}

# What each term's value is, and its unit.
proc model::term_quantity {term edge} {
    set main [expr {$edge eq "fall" ? "(6.61)" : "(6.65)"}]
    switch -glob -- $term {
        eq6.22_*  { return [list "share of term (1) of eq. $main" %] }
        eq6.24_2 - eq6.25_2 { return [list "ratio to the kept term cm1 dVin/dt at the end of region 1" ratio] }
        eq6.40_k2 { return [list "[expr {$edge eq "fall" ? "k2p" : "k2n"}] tau of the reverse network" 1] }
        eq6.58_V2 { return [list "[expr {$edge eq "fall" ? "V2p" : "V2n"}] (the reverse network is off in region 2 below 0 V)" V] }
        eq6.59_*  { return [list "share of term (1) of eq. (6.59)" %] }
        eq6.6[15]_* { return [list "share of term (1) of eq. $main" %] }
    }
    error "unknown term $term"
}

# The entry of largest magnitude, or of greatest value, the first of equal
# ones. entries holds {corner value} pairs.
proc model::largest {entries {by magnitude}} {
    if {$by ni {magnitude value}} {
        error "largest by '$by', not magnitude or value"
    }
    set best {}
    foreach entry $entries {
        lassign $entry corner value
        if {![string is double -strict $value]} {
            error "term value '$value' at corner $corner is not a number"
        }
        set key [expr {$by eq "magnitude" ? abs($value) : $value}]
        if {$best eq "" || $key > $best_key} {
            set best $entry
            set best_key $key
        }
    }
    if {$best eq ""} {
        error "no corner to pick a largest term from"
    }
    return $best
}

# Each term at nominal rails and at the rail corner, of the four with dV and
# dG at 0.1 Vdd in size, where it is largest in size. V2 is taken where it is
# highest, because the reverse network conducts in region 2 only above zero.
# Returns a list of rows.
proc model::terms {setup} {
    variable noise_share
    variable reference
    set noise [expr {$noise_share * [value $setup vdd]}]
    set edge [value $setup edge]
    set nominal [term_values $setup 0.0 0.0]
    set corners {}
    foreach dv [list -$noise $noise] {
        foreach dg [list -$noise $noise] {
            dict set corners [format %+.2f/%+.2f $dv $dg] [term_values $setup $dv $dg]
        }
    }
    set rows {}
    foreach term [lsort [dict keys $nominal]] {
        set entries {}
        dict for {corner values} $corners {
            lappend entries [list $corner [lindex [dict get $values $term] 0]]
        }
        lassign [largest $entries [expr {$term eq "eq6.58_V2" ? "value" : "magnitude"}]] corner at_corner
        lassign [term_quantity $term $edge] quantity unit
        lappend rows [dict create term $term quantity $quantity unit $unit \
            nominal [lindex [dict get $nominal $term] 0] corner $corner at_corner $at_corner \
            form [lindex [dict get $corners $corner $term] 1] reference [dict get $reference $term]]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# ngspice at the stage output
# ------------------------------------------------------------------------------

proc model::stage_job {cell slews} {
    set name [dict get $cell name]
    set bench [fit::bench $cell]
    set input [dict get $bench input]
    set output [dict get $bench output]
    set vdd $deck::vdd
    set control {}
    set expect {}
    set echo {}
    set total 0
    set n 0
    foreach slew $slews {
        set times [fit::edges $slew]
        set swing [dict get $times swing]
        set step [deck::max_step $slew]
        set stop [deck::stop_time [dict get $times stop] $step]
        set total [expr {$total + $stop / $step}]
        set params [list rise_start [dict get $times fall] rise_end [expr {[dict get $times fall] + $swing}] \
                         fall_start [dict get $times rise] fall_end [expr {[dict get $times rise] + $swing}]]
        if {$n == 0} {
            set first $params
        }
        lappend control "* point $n slew [util::spice_number $slew]"
        lappend control {*}[deck::alter_lines $params]
        lappend control "tran [util::spice_number $step] [util::spice_number $stop] 0 [util::spice_number $step]"
        foreach edge {fall rise} {
            set start [dict get $times $edge]
            set suffix _${edge}_p$n
            set direction [expr {$edge eq "fall" ? "rise" : "fall"}]
            lassign [deck::input_lines $input $direction $start $suffix] lines names
            lappend control {*}$lines
            lappend expect {*}$names
            dict set echo sin$suffix $slew
            lappend control "meas tran v0$suffix find v($output) at=[util::spice_number $start]"
            lappend expect v0$suffix
            lassign [deck::crossing_lines $output $edge $start $suffix] lines names
            lappend control {*}$lines
            lappend expect {*}$names
        }
        incr n
    }
    set ramp "v$input $input vgnd pwl(0 0 'rise_start' 0 'rise_end' [format %g $vdd] 'fall_start' [format %g $vdd] 'fall_end' 0)"
    set sources [concat [dict get $bench statics] [list $ramp]]
    set fields [dict merge [deck::common] [dict create cell $name \
        subckts [dict get $bench subckts] params [deck::param_line $first] \
        sources [join $sources \n] instances [dict get $bench instances] \
        points [join $control \n]]]
    set text [deck::fill stage_transient.sp $fields]
    return [pool::job "[cells::short $name] stage transient ([llength $slews] points)" $text $expect \
        echo $echo steps [expr {round($total)}]]
}

proc model::stage_read {values slews} {
    set vdd $deck::vdd
    set result {}
    set n 0
    foreach slew $slews {
        foreach edge {fall rise} {
            set suffix _${edge}_p$n
            set level [dict get $values v0$suffix]
            if {$edge eq "fall" && $level < 0.9 * $vdd || $edge eq "rise" && $level > 0.1 * $vdd} {
                error "stage output starts at $level V before its $edge edge at slew $slew s"
            }
            set tin [dict get $values tin$suffix]
            set crossings {}
            foreach fraction $deck::fractions {
                set name x[deck::fraction_tag $fraction]$suffix
                if {![dict exists $values $name]} {
                    error "stage run has no $name"
                }
                lappend crossings $fraction [expr {[dict get $values $name] - $tin}]
            }
            dict set result $slew $edge [arcs::summarise $edge $crossings]
        }
        incr n
    }
    return $result
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

proc model::error_pct {model direct} {
    if {$direct == 0} {
        error "direct value is zero"
    }
    return [expr {100.0 * ($model - $direct) / abs($direct)}]
}

# Largest error magnitude of one column, with its row.
proc model::worst {rows key} {
    set worst {}
    foreach row $rows {
        if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
            error "row has no number for $key"
        }
        if {$worst eq "" || abs([dict get $row $key]) > abs([dict get $worst $key])} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        error "no rows to pick a worst $key from"
    }
    return $worst
}

proc model::columns {} {
    return {
        edge slew_ps %.3f tau_ps %.3f spice_delay_ps %.3f region %d closed_delay_ps %.3f closed_delay_error_pct %.2f
        closed_region %d numerical_delay_ps %.3f numerical_delay_error_pct %.2f
        simplified_delay_ps %.3f simplified_delay_error_pct %.2f
        spice_slew_ps %.3f closed_slew_ps %.3f closed_slew_error_pct %.2f
        numerical_slew_ps %.3f numerical_slew_error_pct %.2f
    }
}

proc model::csv {short rows} {
    set names {}
    set formats {}
    foreach {name format} [lrange [columns] 1 end] {
        lappend names $name
        lappend formats $format
    }
    set lines [list "# $short.csv : generated by \"tclsh exalt.tcl model $short\"" "edge,[join $names ,]"]
    foreach row $rows {
        set fields [list [dict get $row edge]]
        foreach name $names format $formats {
            lappend fields [format $format [dict get $row $name]]
        }
        lappend lines [join $fields ,]
    }
    return "[join $lines \n]\n"
}

proc model::terms_csv {} {
    set cells {}
    set lines {}
    foreach short [cells::all] {
        set path [util::build model $short.terms.tcl]
        if {![file exists $path]} {
            continue
        }
        lappend cells $short
        set data [util::read_dict $path]
        foreach row [dict get $data rows] {
            if {![dict exists $row terms] || [llength [dict get $row terms]] == 0} {
                error "$path has a row without terms"
            }
            foreach entry [dict get $row terms] {
                foreach key {term quantity unit nominal corner at_corner form reference} {
                    if {![dict exists $entry $key]} {
                        error "$path has a term without $key"
                    }
                }
                dict with entry {}
                lappend lines [format "%s,%s,%.3f,%s,%s,%s,%.4g,%s,%.4g,%s,%s" $short [dict get $row edge] \
                    [expr {[dict get $row slew] * 1e12}] $term $quantity $unit [expr {$nominal + 0.0}] $corner \
                    [expr {$at_corner + 0.0}] $form $reference]
            }
        }
    }
    set header [list "# terms.csv : generated by \"tclsh exalt.tcl model\" for [join $cells]" \
        "cell,edge,slew_ps,term,quantity,unit,nominal,corner_dv_dg_v,at_corner,form,dissertation_0.35um"]
    return "[join [concat $header $lines] \n]\n"
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

proc model::run {short} {
    set cell [cells::load $short]
    deck::configure [kit::header]
    set name [dict get $cell name]
    set fit [load $short]
    if {![dict get $fit pass]} {
        util::say "$short: the alpha-power fit missed its own bound, so these model errors rest on that fit"
    }

    lassign [kit::arc_index $name [dict get $cell stage input] [fit::first_output $cell]] slews
    set heldout [table::midpoints $slews]
    set outcome [lindex [pool::run [list [stage_job $cell $heldout]]] 0]
    set direct [stage_read [dict get $outcome values] $heldout]

    set rows {}
    set term_rows {}
    foreach slew $heldout {
        foreach edge {fall rise} {
            set setup [setup $fit $edge $slew]
            set spice [dict get $direct $slew $edge]
            set closed [closed $setup]
            set numerical [numerical $setup]
            set simplified [simplified $setup]
            set row [dict create edge $edge slew_ps [expr {$slew * 1e12}] \
                tau_ps [expr {[value $setup tau] * 1e12}] \
                spice_delay_ps [expr {[dict get $spice delay] * 1e12}] \
                region [region $setup [dict get $spice delay]] \
                closed_delay_ps [expr {[dict get $closed delay] * 1e12}] \
                closed_delay_error_pct [error_pct [dict get $closed delay] [dict get $spice delay]] \
                closed_region [dict get $closed region] \
                numerical_delay_ps [expr {[dict get $numerical delay] * 1e12}] \
                numerical_delay_error_pct [error_pct [dict get $numerical delay] [dict get $spice delay]] \
                simplified_delay_ps [expr {$simplified * 1e12}] \
                simplified_delay_error_pct [error_pct $simplified [dict get $spice delay]] \
                spice_slew_ps [expr {[dict get $spice slew] * 1e12}] \
                closed_slew_ps [expr {[dict get $closed slew] * 1e12}] \
                closed_slew_error_pct [error_pct [dict get $closed slew] [dict get $spice slew]] \
                numerical_slew_ps [expr {[dict get $numerical slew] * 1e12}] \
                numerical_slew_error_pct [error_pct [dict get $numerical slew] [dict get $spice slew]]]
            lappend rows $row
            lappend term_rows [dict create edge $edge slew $slew terms [terms $setup]]
        }
    }

    set summary [dict create cell $name generated "tclsh exalt.tcl model $short" fit_pass [dict get $fit pass]]
    foreach key {closed_delay_error_pct numerical_delay_error_pct simplified_delay_error_pct
                 closed_slew_error_pct numerical_slew_error_pct} {
        set row [worst $rows $key]
        dict set summary worst $key [dict create value [dict get $row $key] edge [dict get $row edge] \
            slew_ps [dict get $row slew_ps]]
    }
    foreach edge {fall rise} {
        dict set summary sensitivity $edge [sensitivity $short $edge]
    }
    util::write_dict [util::build model $short.tcl] $summary
    util::spit [util::build model $short.csv] [csv $short $rows]
    util::write_dict [util::build model $short.terms.tcl] [dict create cell $name \
        generated "tclsh exalt.tcl model $short" rows $term_rows]
    util::spit [util::build model terms.csv] [terms_csv]

    foreach key {closed_delay_error_pct numerical_delay_error_pct closed_slew_error_pct numerical_slew_error_pct} {
        set worst [dict get $summary worst $key]
        util::say [format "%s: worst %s %.1f %% (%s edge, slew %.1f ps)" $short $key \
            [dict get $worst value] [dict get $worst edge] [dict get $worst slew_ps]]
    }
    return $summary
}
