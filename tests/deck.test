# ==============================================================================
# deck.test : templates, kit subcircuits, timelines and sources
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::deck
package require exalt::kit

deck::configure [kit::header]

# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

test deck-1.1 {a field the template lacks is refused} -body {
    deck::fill capacitance.sp [dict merge [deck::common] {cell x subckts x sources x instance x points x window 3}]
} -returnCodes error -result {template capacitance.sp has no field window}

test deck-1.2 {a field the template needs is refused when missing} -body {
    deck::fill capacitance.sp [dict merge [deck::common] {cell x subckts x sources x instance x}]
} -returnCodes error -result {template capacitance.sp needs field points}

test deck-1.3 {a missing template fails} -body {
    deck::template no_such.sp
} -returnCodes error -result {missing deck template no_such.sp}

# ------------------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------------------

test deck-2.1 {clkinv_2 has five devices in its subcircuit} -body {
    set text [deck::subckt sky130_fd_sc_hd__clkinv_2]
    llength [regexp -all -inline -line {^X\d+ } $text]
} -result 5

test deck-2.2 {node order follows the kit's .subckt line} -body {
    deck::instance xdut sky130_fd_sc_hd__dfxtp_1 {}
} -result {xdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1}

test deck-2.3 {a made-up cell is refused} -body {
    deck::subckt nokit_fd_sc_hd__inv_1
} -returnCodes error -result {cell nokit_fd_sc_hd__inv_1 is not in the kit netlist}

test deck-2.4 {a cell whose name is the prefix of another is cut exactly} -body {
    lindex [split [deck::subckt sky130_fd_sc_hd__clkinv_2] \n] 0
} -result {.subckt sky130_fd_sc_hd__clkinv_2 A VGND VNB VPB VPWR Y}

# ------------------------------------------------------------------------------
# Timelines
# ------------------------------------------------------------------------------

test deck-3.1 {the full swing is the transition over the slew thresholds} -body {
    format %.6e [deck::full_swing 0.6e-9]
} -result 1.000000e-09

test deck-3.2 {maximum step is a fiftieth of the swing, at most 1 ps, just under the round value} -body {
    list [format %.4e [deck::max_step 0.01e-9]] [format %.4e [deck::max_step 1.5e-9]]
} -result {3.3312e-13 9.9937e-13}

test deck-3.3 {a measured edge waits its swing and window, a settle edge its window} -body {
    set timeline [deck::timeline {{CLK 1 settle} {CLK 0 -} {CLK 1 rise}} 0.6e-9 2e-9]
    set events [dict get $timeline events]
    list [format %.4e [dict get [lindex $events 1] start]] \
         [format %.4e [dict get [lindex $events 2] end]] [format %.4e [dict get $timeline stop]]
} -result {2.1167e-09 3.5333e-09 5.5333e-09}

test deck-3.3b {the stop time is padded and lies half a step off the step grid} -body {
    set stop [deck::stop_time 2.39e-9 1e-12]
    list [format %.4e $stop] [format %.2f [expr {fmod($stop / 1e-12, 1.0)}]]
} -result {2.4105e-09 0.50}

test deck-3.4 {a source with a changed pin lacking an initial value is refused} -body {
    deck::sources {A 0} [dict get [deck::timeline {{B 1 rise}} 0.1e-9 1e-9] events]
} -returnCodes error -result {pin B changes but has no initial value}

test deck-3.5 {each pin gets one PWL source with parameter corners} -body {
    deck::sources {A 0} [dict get [deck::timeline {{A 1 fall} {A 0 rise}} 0.1e-9 1e-9] events]
} -result {va a vgnd pwl(0 0.0 'ts1' 0.0 'te1' 1.8 'ts2' 1.8 'te2' 0.0)}

# ------------------------------------------------------------------------------
# Splitting
# ------------------------------------------------------------------------------

test deck-4.1 {points are never split below the least count} -body {
    llength [deck::split_points [lrepeat 49 p] 35]
} -result 1

test deck-4.2 {two full decks when each keeps the least count} -body {
    lmap group [deck::split_points [lrepeat 40 p] 20] {llength $group}
} -result {20 20}

test deck-4.3 {one short of two decks stays one} -body {
    lmap group [deck::split_points [lrepeat 39 p] 20] {llength $group}
} -result 39

test deck-4.5 {a step past the most count is cut into decks of at most that count, for any worker count} -body {
    list [lmap group [deck::split_points [lrepeat 1566 p] 18 2] {llength $group}] \
         [lmap group [deck::split_points [lrepeat 1566 p] 18 8] {llength $group}] \
         [lmap group [deck::split_points [lrepeat 600 p] 18 2] {llength $group}] \
         [lmap group [deck::split_points [lrepeat 601 p] 18 2] {llength $group}]
} -result {{261 261 261 261 261 261} {196 196 196 196 196 196 196 194} {300 300} {201 201 199}}

test deck-4.4 {no points gives no decks} -body {
    deck::split_points {} 20
} -result {}

# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

test deck-5.1 {a header whose rise and fall thresholds differ is refused} -body {
    set header [kit::header]
    dict set header output_threshold_pct_fall 40
    deck::configure $header
} -returnCodes error -match glob -result {*output_threshold_pct_rise and output_threshold_pct_fall differ*} -cleanup {
    deck::configure [kit::header]
}

test deck-5.2 {a threshold outside the crossing fractions is refused} -body {
    set header [kit::header]
    dict set header slew_lower_threshold_pct_rise 15
    dict set header slew_lower_threshold_pct_fall 15
    deck::configure $header
} -returnCodes error -match glob -result {crossing fractions lack the kit's low threshold*} -cleanup {
    deck::configure [kit::header]
}

cleanupTests
