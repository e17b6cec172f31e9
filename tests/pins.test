# ==============================================================================
# pins.test : pin and receiver capacitance from source charge
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::pins
package require exalt::liberty

set here [file dirname [file normalize [info script]]]
set pins_cases [file join $here cases]
if {![info exists ::env(EXALT_WORKERS)]} {
    set ::env(EXALT_WORKERS) 1
}
deck::configure [kit::header]
set cell [cells::load clkinv_2]

test pins-1.1 {charge over swing against a hand calculation} -body {
    # 9 fC into the pin over 1.8 V is 5 fF; 8.1 fC back out is 4.5 fF
    set result [pins::capacitances $cell {q_a_rise -9e-15 q_a_fall 8.1e-15}]
    lmap key {rise fall capacitance} {format %.3f [expr {[dict get $result A $key] * 1e15}]}
} -result {5.000 4.500 4.750}

test pins-1.2 {a rising edge that returns charge is refused} -body {
    pins::capacitances $cell {q_a_rise 9e-15 q_a_fall 8.1e-15}
} -returnCodes error -match glob -result {*rise charge 9e-15 has the wrong sign}

test pins-1.3 {a missing charge fails} -body {
    pins::capacitances $cell {q_a_rise -9e-15}
} -returnCodes error -match glob -result {*q_a_fall*}

test pins-1.4 {a rest state that misses an input is refused} -body {
    pins::job [dict set cell rest {}]
} -returnCodes error -result {clkinv_2: rest state has no value for A}

test pins-1.5 {the written deck measures both edges of every input} -body {
    lassign [pins::job [cells::load dfxtp_1]] inputs job
    list $inputs [lsort [dict get $job expect]]
} -result {{CLK D} {q_clk_fall q_clk_rise q_d_fall q_d_rise sin_clk_fall sin_clk_rise sin_d_fall sin_d_rise tin_clk_fall tin_clk_rise tin_d_fall tin_d_rise}}

# ------------------------------------------------------------------------------
# Receiver capacitance
# ------------------------------------------------------------------------------

proc pins_receiver_charges {} {
    return {
        q1_a_rise_p0 -3.6e-15 q2_a_rise_p0 -5.4e-15 q1_a_fall_p0 2.7e-15  q2_a_fall_p0 4.5e-15
        q1_a_rise_p1 -4.5e-15 q2_a_rise_p1 -3.6e-15 q1_a_fall_p1 2.88e-15 q2_a_fall_p1 5.04e-15
    }
}

proc pins_femto {values} {
    return [lmap value $values {format %.3f [expr {$value * 1e15}]}]
}

# Half of 1.8 V is 0.9 V on either side of the threshold. 3.6 fC into the pin
# before it is 4 fF and 5.4 fC after it 6 fF. Falling, 2.7 fC and 4.5 fC come
# back out, 3 fF and 5 fF.
test pins-2.1 {C1 and C2 against a hand calculation, both edges and slews} -body {
    set result [pins::receiver $cell [pins_receiver_charges] {1e-10 5e-10}]
    list [pins_femto [dict get $result A rise c1]] [pins_femto [dict get $result A rise c2]] \
         [pins_femto [dict get $result A fall c1]] [pins_femto [dict get $result A fall c2]] \
         [dict get $result A rise slews]
} -result {{4.000 5.000} {6.000 4.000} {3.000 3.200} {5.000 5.600} {1e-10 5e-10}}

# With a 40 % threshold a rise covers 0.72 V before it and 1.08 V after it,
# and a fall the other way round: 3.6 / 0.72 = 5, 5.4 / 1.08 = 5,
# 2.7 / 1.08 = 2.5 and 4.5 / 0.72 = 6.25 fF.
test pins-2.2 {the threshold share runs the other way on a falling edge} -body {
    set header [dict replace [kit::header] input_threshold_pct_rise 40 input_threshold_pct_fall 40]
    deck::configure $header
    set result [pins::receiver $cell [pins_receiver_charges] {1e-10 5e-10}]
    deck::configure [kit::header]
    list [lindex [pins_femto [dict get $result A rise c1]] 0] [lindex [pins_femto [dict get $result A rise c2]] 0] \
         [lindex [pins_femto [dict get $result A fall c1]] 0] [lindex [pins_femto [dict get $result A fall c2]] 0]
} -cleanup {
    deck::configure [kit::header]
} -result {5.000 5.000 2.500 6.250}

test pins-2.3 {a missing charge fails} -body {
    pins::receiver $cell [dict remove [pins_receiver_charges] q2_a_fall_p1] {1e-10 5e-10}
} -returnCodes error -result {receiver charge q2_a_fall_p1 is missing}

test pins-2.4 {a garbled charge fails, text or nan} -body {
    list [catch {pins::receiver $cell [dict replace [pins_receiver_charges] q1_a_rise_p0 abc] {1e-10 5e-10}} message] $message \
         [catch {pins::receiver $cell [dict replace [pins_receiver_charges] q1_a_rise_p0 nan] {1e-10 5e-10}}]
} -result {1 {receiver charge q1_a_rise_p0 is 'abc'} 1}

test pins-2.5 {a segment charge of the wrong sign fails, before or after the threshold} -body {
    list [catch {pins::receiver $cell [dict replace [pins_receiver_charges] q1_a_rise_p1 4.5e-15] {1e-10 5e-10}}] \
         [catch {pins::receiver $cell [dict replace [pins_receiver_charges] q2_a_fall_p0 -4.5e-15] {1e-10 5e-10}}]
} -result {1 1}

# dfxtp_1 rests with CLK and D low. At 0.1 ns the full swing is 0.166667 ns,
# so the CLK rise starts at the 0.1 ns lead and crosses half supply at
# 0.183333 ns. Its settle ends at 0.766667 ns, where the CLK fall starts and
# crosses at 0.85 ns.
test pins-2.6 {the deck splits each edge at the planned crossing and echoes it} -body {
    set job [pins::receiver_job [cells::load dfxtp_1] {1e-10 2e-10}]
    set deck [dict get $job deck]
    regexp {meas tran q1_clk_rise_p0 integ i\(vclk\) from=(\S+) to=(\S+)} $deck -> from middle
    regexp {meas tran q2_clk_rise_p0 integ i\(vclk\) from=(\S+) to=(\S+)} $deck -> again stop
    list $from $middle $again $stop [dict get $job echo tin_clk_fall_p0] [dict get $job echo sin_d_rise_p1]
} -result {1.000000000e-10 1.833333333e-10 1.833333333e-10 7.666666667e-10 8.500000000e-10 2e-10}

test pins-2.7 {both segments of every pin and edge are expected at every slew} -body {
    set job [pins::receiver_job [cells::load dfxtp_1] {1e-10 2e-10}]
    set names [lsort [dict get $job expect]]
    list [llength $names] [lsearch -all -inline $names q*_p1]
} -result {32 {q1_clk_fall_p1 q1_clk_rise_p1 q1_d_fall_p1 q1_d_rise_p1 q2_clk_fall_p1 q2_clk_rise_p1 q2_d_fall_p1 q2_d_rise_p1}}

test pins-2.8 {a rest state that misses an input is refused by the receiver deck} -body {
    pins::receiver_job [dict set cell rest {}] {1e-10}
} -returnCodes error -result {clkinv_2: rest state has no value for A}

test pins-2.9 {receiver slews are the kit's seven index values of the first arc} -body {
    set slews [pins::receiver_slews $cell]
    list [llength $slews] [format %.4g [lindex $slews 0]] [format %.4g [lindex $slews end]]
} -result {7 1e-11 1.5e-09}

# ------------------------------------------------------------------------------
# ECSM receiver groups
# ------------------------------------------------------------------------------

# Runs body with a scratch build folder holding the given pins file text.
proc pins_with_file {text body} {
    set scratch [file join [tcltest::temporaryDirectory] pins_build]
    file delete -force $scratch
    file mkdir [file join $scratch pins] [file join $scratch kit]
    if {[file exists [util::build kit header.tcl]]} {
        file copy [util::build kit header.tcl] [file join $scratch kit header.tcl]
    }
    if {$text ne ""} {
        util::spit [file join $scratch pins clkinv_2.tcl] $text
    }
    set saved [expr {[info exists ::env(EXALT_BUILD)] ? $::env(EXALT_BUILD) : ""}]
    set ::env(EXALT_BUILD) $scratch
    set code [catch {uplevel 1 $body} result]
    if {$saved eq ""} {
        unset ::env(EXALT_BUILD)
    } else {
        set ::env(EXALT_BUILD) $saved
    }
    file delete -force $scratch
    return -code $code $result
}

# The case library was written by hand from receiver_inv.pins.tcl: 1e-11 s
# is 0.01 ns, 3.6e-15 F is 0.0036 pF, and each edge ends its first segment
# at 50 % of the swing.
test pins-3.1 {receiver groups in ns and pF match the hand-written case library} -body {
    set text [pins_with_file [util::slurp [file join $pins_cases receiver_inv.pins.tcl]] {
        pins::ecsm_capacitance_text clkinv_2 A
    }]
    list [regexp -all {ecsm_capacitance \((rise|fall)\)} $text] \
         [expr {[string first $text [util::slurp [file join $pins_cases receiver_inv.lib]]] >= 0}]
} -result {4 1}

proc pins_scratch {} {
    set folder [file join [tcltest::temporaryDirectory] pins_scratch]
    file mkdir $folder
    return $folder
}

proc pins_sta_read {path} {
    set script [file join [pins_scratch] read.tcl]
    util::spit $script "read_liberty {$path}\nputs \"cells \[llength \[get_lib_cells exalt_receiver_case/*\]\]\"\n"
    return [string trim [exec sta -no_init -no_splash -exit $script 2>@1]]
}

# OpenSTA reads groups it does not model without a message, so this shows the
# text is sound Liberty, not that OpenSTA uses the values.
test pins-3.2 {OpenSTA reads the case library with no warning or error} -body {
    pins_sta_read [file join $pins_cases receiver_inv.lib]
} -result {cells 1}

test pins-3.3 {OpenSTA refuses the case library with one group left open} -body {
    set text [util::slurp [file join $pins_cases receiver_inv.lib]]
    set broken [file join [pins_scratch] receiver_broken.lib]
    util::spit $broken [string map {"ecsm_capacitance (fall) \{\n                threshold_pct : 50;" "ecsm_capacitance (fall)\n                threshold_pct : 50;"} $text]
    pins_sta_read $broken
} -returnCodes error -match glob -result {*syntax error*}

test pins-3.4 {a pin without receiver tables fails} -body {
    pins_with_file "A {rise 4.5e-15 fall 4.4e-15 capacitance 4.45e-15}\n" {
        pins::ecsm_capacitance_text clkinv_2 A
    }
} -returnCodes error -match glob -result {*has no receiver capacitance of A}

test pins-3.5 {a short, garbled or unordered receiver table fails} -body {
    set good [util::slurp [file join $pins_cases receiver_inv.pins.tcl]]
    set codes {}
    foreach {key value} {c1 {3.0e-15 3.2e-15} c1 {3.0e-15 abc 3.3e-15} slews {1e-11 1e-9 1e-10}} {
        set bad $good
        dict set bad A receiver fall $key $value
        lappend codes [catch {pins_with_file $bad {
            pins::ecsm_capacitance_text clkinv_2 A
        }} message]
        lappend codes [lindex [split $message :] end]
    }
    set codes
} -result {1 { c1 has 2 values for 3 slews} 1 { c1 holds 'abc'} 1 { slews do not rise at position 2}}

test pins-3.6 {a missing pins file fails} -body {
    pins_with_file "" {
        pins::ecsm_capacitance_text clkinv_2 A
    }
} -returnCodes error -match glob -result {missing file*}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

# A clkinv_2 at 1.0 ns input slew drives a clkinv_2 with its output open, and
# a copy of it drives linear loads of 2 to 6 fF. The load that gives the same
# driver 50 % crossing is the receiver's equivalent capacitance up to the
# threshold. C1 is measured by the stage's own deck at the driver's output
# slew of each edge.
proc pins_linear_equivalent {values edge loads} {
    set target [dict get $values rcv_$edge]
    for {set n 1} {$n < [llength $loads]} {incr n} {
        set before [dict get $values lin_${edge}_p[expr {$n - 1}]]
        set after [dict get $values lin_${edge}_p$n]
        if {$before <= $target && $target <= $after} {
            set low [lindex $loads $n-1]
            set high [lindex $loads $n]
            return [expr {$low + ($high - $low) * ($target - $before) / ($after - $before)}]
        }
    }
    error "the $edge crossing $target lies outside the linear sweep"
}

proc pins_second_simulation {} {
    set cell [cells::load clkinv_2]
    set loads {2.0e-15 2.5e-15 3.0e-15 3.5e-15 4.0e-15 4.5e-15 5.0e-15 5.5e-15 6.0e-15}
    set text [string map [list {{models}} [util::kit_path models] {{subckt}} [deck::subckt sky130_fd_sc_hd__clkinv_2]] \
        [util::slurp [file join $::pins_cases receiver_linear.sp]]]
    set expect {rcv_fall rcv_rise slew_fall slew_rise}
    set echo {}
    set n 0
    foreach load $loads {
        lappend expect lin_fall_p$n lin_rise_p$n cl_p$n
        dict set echo cl_p$n $load
        incr n
    }
    set values [dict get [lindex [pool::run [list [pool::job "receiver linear case" $text $expect echo $echo]]] 0] values]

    # the driver's falling output is a falling edge at the receiver input
    set slews [list [dict get $values slew_fall] [dict get $values slew_rise]]
    set charges [dict get [lindex [pool::run [list [pins::receiver_job $cell $slews]]] 0] values]
    set receiver [dict get [pins::receiver $cell $charges $slews] A]
    lassign [pins::job $cell] inputs job
    set full [dict get [pins::capacitances $cell [dict get [lindex [pool::run [list $job]] 0] values]] A]

    set result {}
    foreach edge {fall rise} point {0 1} {
        dict set result $edge [dict create \
            slew [lindex $slews $point] \
            linear [pins_linear_equivalent $values $edge $loads] \
            c1 [lindex [dict get $receiver $edge c1] $point] \
            full [dict get $full $edge]]
    }
    return $result
}

test pins-4.1 {C1 matches the linear load with the same driver crossing within 10 %, edge by edge} -body {
    set ::pins_second [pins_second_simulation]
    set report {}
    dict for {edge data} $::pins_second {
        puts [format "    %s: driver output slew %.2f ps, linear equivalent %.3f fF, C1 %.3f fF, full swing %.3f fF" \
            $edge [expr {[dict get $data slew] * 1e12}] [expr {[dict get $data linear] * 1e15}] \
            [expr {[dict get $data c1] * 1e15}] [expr {[dict get $data full] * 1e15}]]
        lappend report [expr {abs([dict get $data c1] - [dict get $data linear]) <= 0.10 * [dict get $data linear]}]
    }
    set report
} -result {1 1}

test pins-4.2 {C1 of the two edges differ by more than the agreement, so a swap would show} -body {
    set fall [dict get $::pins_second fall c1]
    set rise [dict get $::pins_second rise c1]
    expr {abs($fall - $rise) > 0.10 * min($fall, $rise)}
} -result 1

test pins-4.3 {on the falling edge C1 is nearer the linear equivalent than the full-swing figure} -body {
    set data [dict get $::pins_second fall]
    expr {abs([dict get $data c1] - [dict get $data linear]) < abs([dict get $data full] - [dict get $data linear])}
} -result 1

# ------------------------------------------------------------------------------
# Second simulation of a written pin capacitance
# ------------------------------------------------------------------------------

# A deck of its own drives clkinv_2 A with a 0.5 ns ramp, five times the pins
# stage's, and integrates the source current for 1 ns after each ramp. The
# charge over the full swing does not depend on the ramp, so the mean of both
# edges must match the written capacitance within 5 %. It reads the per-cell
# file that the sample build writes.
test pins-5.1 {clkinv_2 A capacitance agrees with a second simulation at another ramp} -body {
    set name sky130_fd_sc_hd__clkinv_2
    set text [util::slurp [util::build lib cells $name.lib]]
    set library [lindex [liberty::parse $text] 0]
    set pin [liberty::group [liberty::body [liberty::group [liberty::body $library] cell $name]] pin A]
    set written [expr {[liberty::attr [liberty::body $pin] capacitance] * 1e-12}]

    set vdd $deck::vdd
    set deck [join [list "* clkinv_2 A charge over swing at a 0.5 ns ramp" \
        ".lib [util::kit_path models] tt" ".temp $deck::temp" ".option num_threads=1 reltol=1e-4" \
        [deck::subckt $name] "vsupply vpwr 0 $vdd" "vground vgnd 0 0" \
        "va a vgnd pwl(0 0 0.2n 0 1.0333n $vdd 2.5n $vdd 3.3333n 0 5n 0)" \
        [deck::instance xdut $name {}] \
        ".control" "tran 1p 5n 0 1p" \
        "meas tran q_rise integ i(va) from=0.2n to=2.0333n" \
        "meas tran q_fall integ i(va) from=2.5n to=4.3333n" ".endc" ".end"] \n]
    set run [lindex [pool::run [list [pool::job "clkinv_2 A second simulation" $deck {q_rise q_fall}]]] 0]
    set charge [expr {(abs([dict get $run values q_rise]) + abs([dict get $run values q_fall])) / 2.0}]
    set second [expr {$charge / $vdd}]
    set share [expr {abs($written - $second) / $second}]
    puts [format "pins-5.1: %.3f fF written, %.3f fF in the second simulation" [expr {$written * 1e15}] [expr {$second * 1e15}]]
    expr {$share <= 0.05}
} -result 1

file delete -force [file join [tcltest::temporaryDirectory] pins_scratch]
cleanupTests
