# ==============================================================================
# playback.test : ECSM playback into a clkinv_2
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::playback
package require exalt::arcs
package require exalt::pins

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set ::env(EXALT_WORKERS) 1
deck::configure [kit::header]

proc case_body {file} {
    return [validate::library [file join $::cases $file]]
}

proc case_sets {file} {
    set body [case_body $file]
    lassign [validate::units $body $file] time load
    set arc [dict get [cells::load clkinv_2] arcs A_Y]
    return [playback::arc_sets $body sky130_fd_sc_hd__clkinv_2 $arc $time $load]
}

proc scaled {pairs factor} {
    return [lmap pair $pairs {list [expr {[lindex $pair 0] * $factor}] [lindex $pair 1]}]
}

proc near_list {got want tolerance} {
    foreach a [concat {*}$got] b [concat {*}$want] {
        if {abs($a - $b) > $tolerance} {
            return "$got is not $want"
        }
    }
    return ok
}

# ------------------------------------------------------------------------------
# Waveform construction
# ------------------------------------------------------------------------------

# Rising set 10, 20, 40 ps at 0.1, 0.5, 0.9: the first segment climbs 0.04 per
# ps and meets 0 at 7.5 ps, the last climbs 0.02 per ps and meets 1 at 45 ps.
test playback-1.1 {rising set with both ends extended to the rails} -body {
    set shape [playback::pwl rise {0.1 10e-12 0.5 20e-12 0.9 40e-12}]
    near_list [scaled $shape 1e12] {{7.5 0.0} {10 0.1} {20 0.5} {40 0.9} {45 1.0}} 1e-9
} -result ok

test playback-1.2 {falling set comes back in time order, from the top rail down} -body {
    set shape [playback::pwl fall {0.1 40e-12 0.5 20e-12 0.9 10e-12}]
    near_list [scaled $shape 1e12] {{7.5 1.0} {10 0.9} {20 0.5} {40 0.1} {45 0.0}} 1e-9
} -result ok

test playback-1.3 {a set that runs the wrong way gives no waveform} -body {
    playback::pwl rise {0.1 40e-12 0.5 20e-12 0.9 10e-12}
} -returnCodes error -match glob -result {rise set is not in time order*}

test playback-1.4 {a set with two crossings exchanged gives no waveform} -body {
    playback::pwl fall {0.1 40e-12 0.5 10e-12 0.9 20e-12}
} -returnCodes error -match glob -result {fall set is not in time order*}

test playback-1.5 {one source holds the top rail, falls, then rises back} -body {
    set shapes [dict create \
        fall [playback::pwl fall {0.1 40e-12 0.5 20e-12 0.9 10e-12}] \
        rise [playback::pwl rise {0.1 10e-12 0.5 20e-12 0.9 40e-12}]]
    playback::source_line $shapes
} -result {vdrv drv vgnd pwl(0 1.8 'w1_0' 1.8 'w1_1' 1.62 'w1_2' 0.9 'w1_3' 0.18 'w1_4' 0 'w2_0' 0 'w2_1' 0.18 'w2_2' 0.9 'w2_3' 1.62 'w2_4' 1.8)}

test playback-1.6 {segments start at the lead, keep the set's times and never overlap} -body {
    set shapes [dict create \
        fall [playback::pwl fall {0.1 40e-12 0.5 20e-12 0.9 10e-12}] \
        rise [playback::pwl rise {0.1 10e-12 0.5 20e-12 0.9 40e-12}]]
    set point [dict create slew 0.1e-9 cadd 5e-15 shapes $shapes]
    dict set point window [playback::window $point]
    lassign [playback::segments $point] first second
    set offsets {}
    foreach segment [list $first $second] {
        set params [dict get $segment params]
        lappend offsets [format %.3f [expr {([lindex $params 5] - [dict get $segment reference]) * 1e12}]]
    }
    list [expr {[dict get $first start] == $deck::lead}] $offsets \
        [expr {[lindex [dict get $first params] end] < [dict get $second start]}]
} -result {1 {20.000 20.000} 1}

# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

test playback-2.1 {5 % governs above 40 ps, just inside} -body {
    dict get [playback::item x 104.99e-12 100e-12] pass
} -result 1

test playback-2.2 {5 % governs above 40 ps, just past} -body {
    dict get [playback::item x 105.01e-12 100e-12] pass
} -result 0

test playback-2.3 {2 ps governs below 40 ps, just inside and just past, both signs} -body {
    list [dict get [playback::item x 21.99e-12 20e-12] pass] [dict get [playback::item x 22.01e-12 20e-12] pass] \
         [dict get [playback::item x 18.01e-12 20e-12] pass] [dict get [playback::item x 17.99e-12 20e-12] pass]
} -result {1 0 1 0}

# ------------------------------------------------------------------------------
# Worst pick
# ------------------------------------------------------------------------------

test playback-3.1 {worst item in either order} -body {
    set small [playback::item small 101e-12 100e-12]
    set large [playback::item large 96e-12 100e-12]
    list [dict get [playback::summary [list $small $large]] worst] \
         [dict get [playback::summary [list $large $small]] worst]
} -result {large large}

test playback-3.2 {the worst is taken against the bound, not in picoseconds} -body {
    set long [playback::item long 1003e-12 1000e-12]
    set short [playback::item short 21.5e-12 20e-12]
    list [dict get [playback::summary [list $long $short]] worst] \
         [dict get [playback::summary [list $short $long]] worst]
} -result {short short}

test playback-3.3 {an order item fails the summary but has no ratio} -body {
    set summary [playback::summary [list [playback::item a 100e-12 100e-12] [playback::order_item b 0]]]
    list [dict get $summary failed] [dict get $summary compared] [dict get $summary worst]
} -result {b 1 a}

# ------------------------------------------------------------------------------
# Held-out points
# ------------------------------------------------------------------------------

test playback-4.1 {six midpoints spread from the first to the last interval} -body {
    playback::axis_points {0 1 2 3 4 5 6 7 8 9 10 11 12} 6
} -result {0.5 2.5 4.5 7.5 9.5 11.5}

test playback-4.2 {fewer intervals than points: the last intervals take one more} -body {
    playback::axis_points {0 3 6 9 12} 6 2
} -result {4.0 5.0 7.0 8.0 10.0 11.0}

test playback-4.3 {intervals below the floor take no point} -body {
    playback::axis_points {0 1 2 4 8 16 32 64 128} 6 2
} -result {3.0 6.0 12.0 24.0 48.0 96.0}

test playback-4.4 {no interval above the floor fails} -body {
    playback::axis_points {0 1 2} 6 5
} -returnCodes error -result {no axis interval lies above 5}

test playback-4.5 {a value on a grid line or outside the axis fails} -body {
    list [catch {playback::check_inside {1 2 4} 2.0 slew}] [catch {playback::check_inside {1 2 4} 4.5 slew}] \
         [playback::check_inside {1 2 4} 3.0 slew]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Reading the written file
# ------------------------------------------------------------------------------

# At 0.25 ns and 0.041 pF the weights are u = 0.75 and v = 0.7 in the last
# interval of both axes, so the rising 50 % time is
# 0.075 * 0.12 + 0.175 * 0.18 + 0.225 * 0.17 + 0.525 * 0.25 = 0.21 ns, and the
# 5 % time, 0.3 of it at every corner, is 0.063 ns.
test playback-5.1 {interpolated set off the grid in both axes and in the last interval} -body {
    set sets [case_sets playback_inv.ecsm.lib]
    lassign [validate::ecsm_tables [dict get $sets rise]] slews loads tables
    set crossings [playback::interpolate $slews $loads $tables 0.25e-9 0.041e-12]
    list [format %.4f [expr {[playback::crossing_at $crossings 0.5] * 1e9}]] \
         [format %.4f [expr {[playback::crossing_at $crossings 0.05] * 1e9}]]
} -result {0.2100 0.0630}

test playback-5.2 {every set of a faithful file is in order} -body {
    set items [playback::order_items clkinv_2 A_Y [case_sets playback_inv.ecsm.lib]]
    list [llength $items] [dict get [playback::summary $items] failed]
} -result {12 {}}

test playback-5.3 {rise and fall exchanged fail every set of both edges} -body {
    set items [playback::order_items clkinv_2 A_Y [case_sets playback_wrong_way.ecsm.lib]]
    llength [dict get [playback::summary $items] failed]
} -result 12

test playback-5.4 {two crossings exchanged fail that set alone} -body {
    set items [playback::order_items clkinv_2 A_Y [case_sets playback_unordered.ecsm.lib]]
    dict get [playback::summary $items] failed
} -result {clkinv_2/A_Y/rise/order/0.3ns/0.05pF}

test playback-5.5 {voltages written out of order fail the set} -body {
    list [playback::set_ok rise {0.5 2.0 0.2 1.0 0.8 3.0}] [playback::set_ok rise {0.2 1.0 0.5 2.0 0.8 3.0}]
} -result {0 1}

test playback-5.6 {a missing file fails} -body {
    case_body no_such.ecsm.lib
} -returnCodes error -match glob -result {missing written file*}

test playback-5.7 {a file cut off inside a group fails} -body {
    case_body playback_garbled.ecsm.lib
} -returnCodes error -match glob -result {liberty:*}

test playback-5.8 {a waveform with fewer times than voltages fails} -body {
    set text [string map {{values ("0.03, 0.06, 0.1, 0.15, 0.19")} {values ("0.03, 0.06, 0.1, 0.15")}} \
        [util::slurp [file join $cases playback_inv.ecsm.lib]]]
    set body [lindex [liberty::parse $text] 0]
    set arc [dict get [cells::load clkinv_2] arcs A_Y]
    playback::arc_sets [liberty::body $body] sky130_fd_sc_hd__clkinv_2 $arc 1e-9 1e-12
} -returnCodes error -match glob -result {ecsm_waveform rise_0_0 has 4 times for 5 voltages}

# ------------------------------------------------------------------------------
# Stage stops before any deck
# ------------------------------------------------------------------------------

# The stage runs in a scratch build folder holding only the case file, with
# the pool replaced so that any deck would be counted.
proc stage_on {file} {
    set scratch [file join [tcltest::temporaryDirectory] playback_build]
    file delete -force $scratch
    file mkdir [file join $scratch ecsm]
    file copy [file join $::cases $file] [file join $scratch ecsm sky130_fd_sc_hd__clkinv_2.ecsm.lib]
    set saved [expr {[info exists ::env(EXALT_BUILD)] ? $::env(EXALT_BUILD) : ""}]
    set ::env(EXALT_BUILD) $scratch
    set ::decks 0
    rename ::pool::run ::pool::run_saved
    proc ::pool::run {jobs} {
        incr ::decks [llength $jobs]
        error "a deck was built"
    }
    set code [catch {playback::run clkinv_2} message]
    rename ::pool::run {}
    rename ::pool::run_saved ::pool::run
    if {$saved eq ""} {
        unset ::env(EXALT_BUILD)
    } else {
        set ::env(EXALT_BUILD) $saved
    }
    set csv [file join $scratch check clkinv_2.playback.csv]
    set failed {}
    if {[file exists $csv]} {
        foreach line [lrange [split [string trim [util::slurp $csv]] \n] 1 end] {
            if {[string match *,0 $line]} {
                lappend failed [lindex [split $line ,] 0]
            }
        }
    }
    set runs [file exists [file join $scratch runs]]
    file delete -force $scratch
    return [list $code $::decks [llength $failed] $runs]
}

test playback-6.1 {a wrong-way file stops the stage before any deck} -body {
    stage_on playback_wrong_way.ecsm.lib
} -result {1 0 12 0}

test playback-6.2 {a non-monotonic set stops the stage before any deck} -body {
    stage_on playback_unordered.ecsm.lib
} -result {1 0 1 0}

test playback-6.3 {a garbled file stops the stage before any deck} -body {
    stage_on playback_garbled.ecsm.lib
} -result {1 0 0 0}

# ------------------------------------------------------------------------------
# Reading a point back
# ------------------------------------------------------------------------------

proc played_point {} {
    set shapes [dict create \
        fall [playback::pwl fall {0.1 40e-12 0.5 20e-12 0.9 10e-12}] \
        rise [playback::pwl rise {0.1 10e-12 0.5 20e-12 0.9 40e-12}]]
    set point [dict create slew 0.1e-9 cadd 5e-15 shapes $shapes]
    dict set point window [playback::window $point]
    return $point
}

# The falling segment starts at the 0.1 ns lead and its rail corner lies
# 7.5 ps before the reference, so a crossing at 200 ps is 107.5 ps late.
test playback-7.1 {arrival from the reference, and an edge that never settles is short} -body {
    set values {vn0_k1_p0 0.0 vne_k1_p0 1.8 tn50_k1_p0 2e-10 vn0_k2_p0 1.8 vne_k2_p0 1.2}
    set result [playback::played_result [played_point] 0 $values]
    list [format %.3f [expr {[dict get $result fall arrival] * 1e12}]] [dict get $result rise]
} -result {107.500 {short 1}}

test playback-7.2 {a next stage off its rail before the edge fails} -body {
    set values {vn0_k1_p0 0.9 vne_k1_p0 1.8 tn50_k1_p0 2e-10}
    playback::played_result [played_point] 0 $values
} -returnCodes error -match glob -result {*off its rail before the fall edge}

test playback-7.3 {a missing level measurement fails} -body {
    playback::played_result [played_point] 0 {vne_k1_p0 1.8 tn50_k1_p0 2e-10}
} -returnCodes error -match glob -result {*vn0_k1_p0*}

# ------------------------------------------------------------------------------
# Second simulation at one point
# ------------------------------------------------------------------------------

# clkinv_2 driving clkinv_2 at 0.2 ns and 10 fF added. The stage's direct and
# playback decks are compared with the hand-written two-stage deck in
# tests/cases. The playback uses the set measured at exactly this load, so
# the difference is the waveform method alone, without interpolation.
proc second_simulation {} {
    set cell [cells::load clkinv_2]
    set arc [dict get $cell arcs A_Y]
    set slew 0.2e-9
    set cadd 10e-15

    lassign [pins::job $cell] inputs job
    set pins [dict get [pins::capacitances $cell [dict get [lindex [pool::run [list $job]] 0] values]] A]
    set exact [arcs::run_points $cell A_Y $arc [list \
        [list $slew [expr {[dict get $pins fall] + $cadd}] 0.6e-9] \
        [list $slew [expr {[dict get $pins rise] + $cadd}] 0.6e-9]]]
    set point [dict create index 0 slew $slew cadd $cadd]
    foreach edge {fall rise} {
        set crossings [dict get $exact [list $slew [expr {[dict get $pins $edge] + $cadd}]] $edge crossings]
        dict set point crossings $edge $crossings
        dict set point shapes $edge [playback::pwl $edge $crossings]
        dict set point variants $edge base
    }
    dict set point window [playback::window $point]
    lassign [playback::simulate $cell A_Y $arc [list $point]] direct played

    set text [string map [list {{models}} [util::kit_path models] {{subckt}} [deck::subckt sky130_fd_sc_hd__clkinv_2]] \
        [util::slurp [file join $::cases playback_two_stage.sp]]]
    set names {arrival_fall arrival_rise delay_fall delay_rise}
    set hand [dict get [lindex [pool::run [list [pool::job "two-stage case" $text $names]]] 0] values]

    set result {}
    foreach edge {fall rise} {
        dict set result $edge [dict create \
            hand [dict get $hand arrival_$edge] \
            direct [dict get $direct 0 base $edge arrival] \
            playback [dict get $played 0 $edge arrival]]
    }
    return $result
}

test playback-8.1 {stage direct run agrees with the hand deck to 0.5 %, edge by edge} -body {
    set ::second [second_simulation]
    set report {}
    foreach edge {fall rise} {
        set hand [dict get $::second $edge hand]
        set direct [dict get $::second $edge direct]
        puts [format "    %s: hand %.3f ps, stage direct %.3f ps, playback %.3f ps" $edge \
            [expr {$hand * 1e12}] [expr {$direct * 1e12}] [expr {[dict get $::second $edge playback] * 1e12}]]
        lappend report [expr {abs($direct - $hand) <= 0.005 * $hand}]
    }
    set report
} -result {1 1}

test playback-8.2 {playback of the exact set agrees with the hand deck within the gate bound} -body {
    set report {}
    foreach edge {fall rise} {
        set hand [dict get $::second $edge hand]
        lappend report [dict get [playback::item $edge [dict get $::second $edge playback] $hand] pass]
    }
    set report
} -result {1 1}

test playback-8.3 {the two edges differ by more than the agreement, so a swap would show} -body {
    set fall [dict get $::second fall hand]
    set rise [dict get $::second rise hand]
    expr {abs($fall - $rise) > 0.005 * min($fall, $rise)}
} -result 1

cleanupTests
