# ==============================================================================
# arcs.test : point read-back, bounds and refinement choices
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::arcs

deck::configure [kit::header]
set cell [cells::load clkinv_2]
set arc [dict get $cell arcs A_Y]

# Fabricated ngspice values for one clkinv_2 point: the input crosses 50 % at
# 1 ns, the falling output crosses each level 10 ps later per 10 % of travel.
proc point_values {{start 1.8}} {
    set values [dict create tin_k1_p0 1.0e-9 sin_k1_p0 0.1e-9 v0_k1_p0 $start \
                            tin_k2_p0 3.0e-9 sin_k2_p0 0.1e-9 v0_k2_p0 0.0]
    foreach fraction $deck::fractions {
        set tag [deck::fraction_tag $fraction]
        dict set values x${tag}_k1_p0 [expr {1.0e-9 + (1.0 - $fraction) * 100e-12}]
        dict set values x${tag}_k2_p0 [expr {3.0e-9 + $fraction * 80e-12}]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Point read-back
# ------------------------------------------------------------------------------

test arcs-1.1 {delay and slew of both edges against a hand calculation} -body {
    set result [arcs::point_result $arc base {0.1e-9 1e-14 1e-9} 0 [point_values]]
    list [format %.1f [expr {[dict get $result fall delay] * 1e12}]] \
         [format %.1f [expr {[dict get $result fall slew] * 1e12}]] \
         [format %.1f [expr {[dict get $result rise delay] * 1e12}]] \
         [format %.1f [expr {[dict get $result rise slew] * 1e12}]]
} -result {50.0 60.0 40.0 48.0}

test arcs-1.2 {an output that starts at the wrong rail fails} -body {
    arcs::point_result $arc base {0.1e-9 1e-14 1e-9} 0 [point_values 0.2]
} -returnCodes error -match glob -result {Y starts at 0.2 V before its fall edge*}

test arcs-1.3 {the start rail just inside the 10 % rule passes} -body {
    dict exists [arcs::point_result $arc base {0.1e-9 1e-14 1e-9} 0 [point_values 1.63]] fall delay
} -result 1

test arcs-1.4 {a missing crossing is reported for a window rerun} -body {
    set values [dict remove [point_values] x05_k1_p0]
    dict get [arcs::point_result $arc base {0.1e-9 1e-14 1e-9} 0 $values] fall
} -result {missing 0.05}

test arcs-1.5 {a missing input crossing fails} -body {
    arcs::point_result $arc base {0.1e-9 1e-14 1e-9} 0 [dict remove [point_values] tin_k1_p0]
} -returnCodes error -match glob -result {*tin_k1_p0*}

# ------------------------------------------------------------------------------
# Held-out comparison
# ------------------------------------------------------------------------------

test arcs-1.6 {the slowest side state is kept per edge, in either order} -body {
    set sce0 {rise {delay 3.1e-10 slew 1e-10} fall {delay 2.9e-10 slew 9e-11}}
    set sce1 {rise {delay 3.0e-10 slew 1.1e-10} fall {delay 3.2e-10 slew 8e-11}}
    set one [arcs::slowest [arcs::slowest {} {1e-10 1e-15} $sce0] {1e-10 1e-15} $sce1]
    set two [arcs::slowest [arcs::slowest {} {1e-10 1e-15} $sce1] {1e-10 1e-15} $sce0]
    list [dict get $one {1e-10 1e-15} rise delay] [dict get $one {1e-10 1e-15} fall delay] [expr {$one eq $two}]
} -result {3.1e-10 3.2e-10 1}

test arcs-1.7 {a point without a result of one side state fails} -body {
    arcs::complete [dict create {1e-10 1e-15} {sce0 sce1} {5e-10 1e-15} {sce0}] {sce0 sce1}
} -returnCodes error -result {no result of side state sce1 at slew 5e-10 load 1e-15}

test arcs-2.1 {bound is 5 % or 2 ps, whichever is larger} -body {
    list [format %.3e [util::bound 100e-12]] [format %.3e [util::bound 20e-12]] [format %.3e [util::bound -100e-12]]
} -result {5.000e-12 2.000e-12 5.000e-12}

# ------------------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------------------

test arcs-3.1 {curvature of a parabola is its exact bilinear error} -body {
    # y = x^2 on 0, 1, 2: the interval [1, 2] has midpoint error 0.25
    format %.4f [arcs::curvature {0.0 1.0 2.0} {0.0 1.0 4.0} 1]
} -result 0.2500

test arcs-3.2 {the end interval borrows the curvature of its neighbours} -body {
    format %.4f [arcs::curvature {0.0 1.0 2.0 3.0} {0.0 1.0 4.0 9.0} 2]
} -result 0.2500

test arcs-3.3 {splits come back worst first, in either item order} -body {
    set slews {0.0 1.0 2.0 3.0}
    set loads {0.0 1.0}
    # curved along slew only, so only slew intervals split
    set rows {{0.0 0.0} {1.0 1.0} {4.0 4.0} {9.0 9.0}}
    set tables [dict create fall [dict create delay $rows]]
    set mild [dict create edge fall quantity delay slew 0.5 load 0.5 error 0.30 bound 0.25 pass 0]
    set bad  [dict create edge fall quantity delay slew 2.5 load 0.5 error 0.60 bound 0.25 pass 0]
    list [arcs::splits $tables $slews $loads [list $mild $bad]] [arcs::splits $tables $slews $loads [list $bad $mild]]
} -result {{{2 0} {}} {{2 0} {}}}

test arcs-3.4 {a passing item asks for no split} -body {
    set tables [dict create fall [dict create delay {{0.0 0.0} {1.0 1.0} {4.0 4.0}}]]
    set item [dict create edge fall quantity delay slew 0.5 load 0.5 error 0.1 bound 0.25 pass 1]
    arcs::splits $tables {0.0 1.0 2.0} {0.0 1.0} [list $item]
} -result {{} {}}

test arcs-3.5 {the window never drops below its floor} -body {
    set corners [dict create {1e-11 1e-15} 0.0 {1e-11 1e-13} 0.0 {1e-9 1e-15} 0.0 {1e-9 1e-13} 0.0]
    format %.3e [arcs::window $corners {1e-11 1e-9} {1e-15 1e-13} 1e-10 1e-14]
} -result 1.500e-10

cleanupTests
