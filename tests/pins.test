# ==============================================================================
# pins.test : pin capacitance from charge over swing
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::pins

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

cleanupTests
