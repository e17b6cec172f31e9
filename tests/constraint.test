# ==============================================================================
# constraint.test : pass rules, bisection and constraint tables
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::constraint
package require exalt::table
package require exalt::validate

set here [file dirname [file normalize [info script]]]
set vdd 1.8
deck::configure [kit::header]

# ------------------------------------------------------------------------------
# Pass rules on recorded trial values
# ------------------------------------------------------------------------------

# An outcome dict as constraint::outcome returns it.
proc trial {start final high low {delay none}} {
    return [dict create start $start final $final high $high low $low \
        related 1e-9 data 0.9e-9 delay $delay]
}

test rule-1.1 {still: departure just under the rail share passes} -body {
    constraint::judge still 0 [trial 0.0 0.0 0.1799 -0.05] 0 $vdd
} -result 1

test rule-1.2 {still: departure just over the rail share fails} -body {
    constraint::judge still 0 [trial 0.0 0.0 0.1801 -0.05] 0 $vdd
} -result 0

test rule-1.3 {still from the high rail: just under passes} -body {
    constraint::judge still 1 [trial 1.8 1.8 1.9 1.6201] 0 $vdd
} -result 1

test rule-1.4 {still from the high rail: just over fails} -body {
    constraint::judge still 1 [trial 1.8 1.8 1.9 1.6199] 0 $vdd
} -result 0

# coupling beyond the rail is no departure toward the other rail
test rule-1.5 {still: undershoot below ground is not a departure} -body {
    constraint::judge still 0 [trial 0.0 0.0 0.02 -0.4] 0 $vdd
} -result 1

test rule-2.1 {edge: pushout just under 10 % passes} -body {
    constraint::judge edge 0 [trial 0.0 1.8 1.8 0.0 [expr {1.0999 * 3e-10}]] 3e-10 $vdd
} -result 1

test rule-2.2 {edge: pushout just over 10 % fails} -body {
    constraint::judge edge 0 [trial 0.0 1.8 1.8 0.0 [expr {1.1001 * 3e-10}]] 3e-10 $vdd
} -result 0

test rule-2.3 {edge: final level just inside the new rail passes} -body {
    constraint::judge edge 0 [trial 0.0 1.6201 1.8 0.0 3e-10] 3e-10 $vdd
} -result 1

test rule-2.4 {edge: final level just short of the new rail fails} -body {
    constraint::judge edge 0 [trial 0.0 1.6199 1.8 0.0 3e-10] 3e-10 $vdd
} -result 0

test rule-2.5 {edge falling: final level just inside and just short} -body {
    list [constraint::judge edge 1 [trial 1.8 0.1799 1.8 0.0 3e-10] 3e-10 $vdd] \
         [constraint::judge edge 1 [trial 1.8 0.1801 1.8 0.0 3e-10] 3e-10 $vdd]
} -result {1 0}

test rule-2.6 {edge: no crossing and output left on its rail fails} -body {
    constraint::judge edge 0 [trial 0.0 0.01 0.02 0.0 absent] 3e-10 $vdd
} -result 0

test rule-3.1 {latch: pushout just under and just over 10 %} -body {
    list [constraint::judge latch 1 [trial 1.8 0.0 1.8 0.0 [expr {1.0999 * 2.5e-10}]] 2.5e-10 $vdd] \
         [constraint::judge latch 1 [trial 1.8 0.0 1.8 0.0 [expr {1.1001 * 2.5e-10}]] 2.5e-10 $vdd]
} -result {1 0}

test rule-4.1 {start level just inside its rail is accepted} -body {
    constraint::judge still 0 [trial 0.1799 0.0 0.1799 0.0] 0 $vdd
} -result 1

test rule-4.2 {start level just outside its rail fails the trial} -body {
    constraint::judge still 0 [trial 0.1801 0.0 0.1801 0.0] 0 $vdd
} -returnCodes error -match glob -result {*outside its rail*}

test rule-4.3 {missing level fails} -body {
    constraint::judge still 0 [dict remove [trial 0.0 0.0 0.0 0.0] high] 0 $vdd
} -returnCodes error -match glob -result {*lacks a number for high*}

test rule-4.4 {garbled level fails} -body {
    constraint::judge still 0 [dict replace [trial 0.0 0.0 0.0 0.0] low 0.0V] 0 $vdd
} -returnCodes error -match glob -result {*lacks a number for low*}

test rule-4.5 {an output on the new rail without its crossing fails} -body {
    constraint::judge edge 0 [trial 0.0 1.8 1.8 0.0 absent] 3e-10 $vdd
} -returnCodes error -match glob -result {*crossing is absent*}

test rule-4.6 {a delay before the related edge fails} -body {
    constraint::judge edge 0 [trial 0.0 1.8 1.8 0.0 -1e-11] 3e-10 $vdd
} -returnCodes error -match glob -result {*not a positive time*}

test rule-4.7 {a missing relaxed delay fails} -body {
    constraint::judge edge 0 [trial 0.0 1.8 1.8 0.0 3e-10] absent $vdd
} -returnCodes error -match glob -result {*relaxed delay*}

test rule-4.8 {unknown rule and start level fail} -body {
    list [catch {constraint::judge slow 0 [trial 0.0 0.0 0.0 0.0] 0 $vdd} one] $one \
         [catch {constraint::judge still 2 [trial 0.0 0.0 0.0 0.0] 0 $vdd} two] $two
} -result {1 {unknown pass rule 'slow'} 1 {start level '2' is not 0 or 1}}

# ------------------------------------------------------------------------------
# Outcomes from measurement values
# ------------------------------------------------------------------------------

set values {s_t0 0.0 f_t0 1.8 h_t0 1.8 l_t0 -0.1 rc_t0 1.0e-9 dc_t0 0.9e-9 oc_t0 1.3e-9}

# hand values: 1.3 - 1.0 ns from the related edge, 1.3 - 0.9 ns from the data
test outcome-1.1 {edge delay runs from the related edge} -body {
    format %.4g [dict get [constraint::outcome edge $values {} 0] delay]
} -result 3e-10

test outcome-1.2 {latch delay runs from the constrained edge} -body {
    format %.4g [dict get [constraint::outcome latch $values {} 0] delay]
} -result 4e-10

test outcome-1.3 {an absent crossing is recorded as absent} -body {
    dict get [constraint::outcome edge [dict remove $values oc_t0] {oc_t0} 0] delay
} -result absent

test outcome-1.4 {a missing level fails} -body {
    constraint::outcome still [dict remove $values s_t0] {} 0
} -returnCodes error -result {measurement s_t0 is missing}

test outcome-1.5 {a garbled level fails} -body {
    constraint::outcome still [dict replace $values h_t0 nan] {} 0
} -returnCodes error -result {measurement h_t0 is garbled: 'nan'}

test outcome-1.6 {a crossing that is neither present nor absent fails} -body {
    constraint::outcome edge [dict remove $values oc_t0] {} 0
} -returnCodes error -result {measurement oc_t0 is missing}

test outcome-2.1 {a clean relaxed trial has no problem} -body {
    constraint::relaxed_problem 0 [trial 0.0 1.8 1.8 0.0 2.5e-10] $vdd
} -result {}

test outcome-2.2 {a relaxed trial that never switches is refused} -body {
    list [constraint::relaxed_problem 0 [trial 0.0 0.0 0.0 0.0 absent] $vdd] \
         [constraint::relaxed_problem 0 [trial 0.0 1.8 1.8 0.0 absent] $vdd]
} -result {{ends at 0.0 V, short of the other rail} {has no positive delay ('absent')}}

# ------------------------------------------------------------------------------
# Bisection on made-up monotone pass functions
# ------------------------------------------------------------------------------

# boundaries: key -> {side boundary}. An early search passes at or before its
# boundary, a late one at or after it.
proc made_up {boundaries requests} {
    incr ::calls
    lappend ::sizes [llength $requests]
    set records {}
    foreach request $requests {
        lassign $request key offset bracket
        lassign [dict get $boundaries $key] side boundary
        lassign $bracket early late
        if {$offset < $early || $offset > $late} {
            error "offset $offset outside bracket $bracket"
        }
        if {$side eq "early"} {
            set pass [expr {$offset <= $boundary}]
        } else {
            set pass [expr {$offset >= $boundary}]
        }
        lappend records [dict create pass $pass]
    }
    return $records
}

proc search {boundaries} {
    set ::calls 0
    set ::sizes {}
    set sides {}
    dict for {key entry} $boundaries {
        dict set sides $key [lindex $entry 0]
    }
    return [constraint::bisect $sides [list made_up $boundaries]]
}

# the found value lies on the passing side within one step of the boundary
proc brackets {found side boundary width} {
    set pass [dict get $found pass]
    set fail [dict get $found fail]
    set ok [expr {abs($pass - $fail) <= $width / 4096.0 * 1.000001}]
    if {$side eq "early"} {
        return [expr {$ok && $pass <= $boundary && $fail > $boundary}]
    }
    return [expr {$ok && $pass >= $boundary && $fail < $boundary}]
}

test bisect-1.1 {setup-like boundary inside the first bracket} -body {
    set found [dict get [search {a {early -123.4e-12}}] a]
    list [dict get $found status] [brackets $found early -123.4e-12 1e-9] \
        [llength [dict get $found trials]] $::calls
} -result {ok 1 14 13}

test bisect-1.2 {hold-like boundary inside the first bracket} -body {
    set found [dict get [search {a {late 0.3e-9}}] a]
    list [dict get $found status] [brackets $found late 0.3e-9 1e-9] \
        [llength [dict get $found trials]]
} -result {ok 1 14}

test bisect-1.3 {setup-like boundary past +0.5 ns widens once} -body {
    set found [dict get [search {a {early 1.2e-9}}] a]
    list [dict get $found status] [brackets $found early 1.2e-9 1.5e-9] \
        [llength [dict get $found trials]] $::calls
} -result {ok 1 15 14}

test bisect-1.4 {hold-like boundary before -0.5 ns widens once} -body {
    set found [dict get [search {a {late -1.7e-9}}] a]
    list [dict get $found status] [brackets $found late -1.7e-9 1.5e-9]
} -result {ok 1}

test bisect-1.5 {boundary just inside the widened bracket} -body {
    set result [search {a {early 1.9999e-9} b {late -1.9999e-9}}]
    list [dict get $result a status] [dict get $result b status]
} -result {ok ok}

test bisect-1.6 {boundary just past the widened bracket fails by name} -body {
    set result [search {a {early 2.0001e-9} b {late 2.0001e-9} c {early -2.0001e-9}}]
    list [dict get $result a reason] [dict get $result b reason] [dict get $result c reason]
} -result {{passes at both ends of the widened bracket (0.5 ns and 2 ns)} {fails at both ends of the widened bracket (0.5 ns and 2 ns)} {fails at both ends of the widened bracket (-0.5 ns and -2 ns)}}

test bisect-1.7 {a search that passes only on the wrong side fails by name} -body {
    set boundaries {a {late 0.0}}
    set result [constraint::bisect {a early} [list made_up $boundaries]]
    list [dict get $result a status] [dict get $result a reason]
} -result {failed {passes only on the wrong side of the related edge (-0.5 ns fails, 0.5 ns passes)}}

test bisect-1.8 {searches advance together, one call per step} -body {
    search {a {early -2e-11} b {late 1.1e-9} c {early 3e-9} d {late -4e-11}}
    list $::calls $::sizes
} -result {14 {8 2 3 3 3 3 3 3 3 3 3 3 3 3}}

test bisect-1.9 {a record without pass or fail stops the search} -body {
    constraint::bisect {a early} {apply {{requests} {lmap r $requests {dict create pass maybe}}}}
} -returnCodes error -match glob -result {*has no pass or fail*}

test bisect-1.10 {an evaluation that loses a trial stops the search} -body {
    constraint::bisect {a early} {apply {{requests} {list [dict create pass 1]}}}
} -returnCodes error -result {evaluation returned 1 records for 2 trials}

proc predicted_search {boundaries brackets} {
    set ::calls 0
    set ::sizes {}
    set sides {}
    dict for {key entry} $boundaries {
        dict set sides $key [lindex $entry 0]
    }
    return [constraint::bisect $sides [list made_up $boundaries] $brackets]
}

# 30 ps / 2^7 = 0.234 ps, the first count of steps under 1 ns / 4096
test bisect-2.1 {a straddling predicted bracket needs seven steps} -body {
    set found [dict get [predicted_search {a {early -123.4e-12}} {a {-140e-12 -110e-12}}] a]
    list [dict get $found status] [brackets $found early -123.4e-12 1e-9] [llength [dict get $found trials]]
} -result {ok 1 9}

test bisect-2.2 {a predicted bracket that passes at both ends steps out by four widths} -body {
    set found [dict get [predicted_search {a {early -50e-12}} {a {-140e-12 -110e-12}}] a]
    set width [expr {abs([dict get $found pass] - [dict get $found fail])}]
    list [dict get $found status] [expr {[dict get $found pass] <= -50e-12 && [dict get $found fail] > -50e-12}] \
        [expr {$width <= 1e-9 / 4096 * 1.000001}] [format %.4g [dict get [lindex [dict get $found trials] 2] offset]]
} -result {ok 1 1 1e-11}

test bisect-2.3 {a hold far from its prediction falls back to the inner bracket} -body {
    set found [dict get [predicted_search {a {late 0.4e-9}} {a {-20e-12 10e-12}}] a]
    list [dict get $found status] [expr {[dict get $found pass] >= 0.4e-9 && [dict get $found fail] < 0.4e-9}] \
        [lrange [lmap trial [dict get $found trials] {dict get $trial offset}] 2 3]
} -result {ok 1 {1.3e-10 5e-10}}

test bisect-2.4 {an empty predicted bracket fails} -body {
    predicted_search {a {early 0}} {a {1e-11 1e-11}}
} -returnCodes error -result {search a has an empty bracket}

test bisect-1.11 {unknown side} -body {
    constraint::bisect {a sideways} {made_up {}}
} -returnCodes error -result {search a has unknown side 'sideways'}

# ------------------------------------------------------------------------------
# Values, worst case and sign
# ------------------------------------------------------------------------------

test value-1.1 {worst of two cases, both orders} -body {
    list [constraint::worst {1e-10 2e-10}] [constraint::worst {2e-10 1e-10}] \
         [constraint::worst {-3e-11 -1e-11}] [constraint::worst {-1e-11 -3e-11}]
} -result {2e-10 2e-10 -1e-11 -1e-11}

test value-1.2 {worst of no cases fails} -body {
    constraint::worst {}
} -returnCodes error -result {maximum of an empty list}

test value-1.3 {setup counts before the related edge, hold after it} -body {
    list [constraint::value early -5e-11] [constraint::value late 3e-11] \
         [constraint::value early 2e-11] [constraint::value late -4e-11]
} -result {5e-11 3e-11 -2e-11 -4e-11}

# ------------------------------------------------------------------------------
# Trial timing
# ------------------------------------------------------------------------------

set cell [cells::load dfxtp_1]
set load [constraint::output_load $cell]
set searches [constraint::searches $cell $load]
# search of one table and case at grid position i j of the kit's index
proc grid_search {searches id table i j} {
    set entry [dict get $::cell constraints $id]
    lassign [kit::constraint_index [dict get $::cell name] [dict get $entry pin] [dict get $entry related] \
        [dict get $entry timing_type]] first second
    return [dict get $searches [list $id $table 0 [lindex $first $i] [lindex $second $j]]]
}
set fast [grid_search $searches D_setup rise 0 0]

test schedule-1.1 {data and clock crossings differ by the offset} -body {
    set timing [constraint::schedule $fast -7e-11 {-0.5e-9 0.5e-9}]
    format %.6e [expr {[dict get $timing data] - [dict get $timing clock]}]
} -result -7.000000e-11

# hand values with 0.01 ns edges (8.333 ps half swing) and a 0.6 ns tail: the
# related edge sits 0.5083 ns after the preparation for the first bracket and
# 0.01833 ns for a 20 ps one, and the stop follows by as much again plus the tail.
test schedule-1.2 {the window shrinks with the bracket} -body {
    set wide [constraint::schedule $fast 0 {-0.5e-9 0.5e-9}]
    set narrow [constraint::schedule $fast 0 {-1e-11 1e-11}]
    list [format %.4f [expr {([dict get $wide stop] - [dict get $wide ready]) * 1e9}]] \
         [format %.4f [expr {([dict get $narrow stop] - [dict get $narrow ready]) * 1e9}]]
} -result {1.6167 0.6367}

test schedule-1.3 {the earliest data edge starts after the preparation} -body {
    set timing [constraint::schedule $fast -0.5e-9 {-0.5e-9 0.5e-9}]
    set data_change [lindex [dict get $timing changes] end]
    format %.3e [expr {[lindex $data_change 1] - [dict get $timing ready]}]
} -result 0.000e+00

test schedule-1.4 {an offset outside its bracket fails} -body {
    constraint::schedule $fast 0.6e-9 {-0.5e-9 0.5e-9}
} -returnCodes error -match glob -result {*outside its bracket*}

test schedule-1.5 {relaxed trials lie beyond both ramps on the passing side} -body {
    set hold [grid_search $searches D_hold rise 2 2]
    list [format %.4e [constraint::far_offset $fast]] [format %.4e [constraint::far_offset $hold]]
} -result {-5.1667e-10 3.0000e-09}

# The same trials at the 2 ps step and at the step of the delay decks (a
# fiftieth of the 0.01 ns ramp's full swing): relaxed trials at the fastest
# and slowest kit slews and one setup trial 60 ps before the fast edge. The
# delays must agree within 0.1 ps.
test step-1.1 {the 2 ps step moves constraint delays by less than 0.1 ps} -body {
    set slow [grid_search $searches D_setup rise 2 2]
    set trials {}
    foreach search [list $fast $slow] {
        set far [constraint::far_offset $search]
        lappend trials [list $search $far [list $far $far]]
    }
    lappend trials [list $fast -60e-12 {-1e-10 1e-10}]
    set delays {}
    foreach largest [list $constraint::largest [deck::max_step 0.01e-9]] {
        set saved $constraint::largest
        set constraint::largest $largest
        set job [constraint::job $cell $trials "step $largest"]
        set constraint::largest $saved
        set run [lindex [pool::run [list $job]] 0]
        lappend delays [lmap n {0 1 2} {
            dict get [constraint::outcome edge [dict get $run values] [dict get $run absent] $n] delay
        }]
    }
    lassign $delays coarse fine
    set far {}
    foreach a $coarse b $fine {
        if {abs($a - $b) > 0.1e-12} {
            lappend far [format "%.3f ps against %.3f ps" [expr {$a * 1e12}] [expr {$b * 1e12}]]
        }
    }
    list [llength $coarse] $far
} -result {3 {}}

# A still rule judges the output's largest departure, which a coarse step
# could clip. Three dlxtp_1 hold trials (GATE and D at 0.01 ns) straddle the
# 0.18 V band near -137.6 ps, and the offset where the departure reaches the
# band, interpolated between them, must move by less than 0.1 ps.
test step-1.2 {the 2 ps step moves a still-rule boundary by less than 0.1 ps} -body {
    set latch [cells::load dlxtp_1]
    set still [dict get [constraint::searches $latch [constraint::output_load $latch] \
        [dict create D_hold {{1e-11 1e-11}}]] {D_hold rise 0 1e-11 1e-11}]
    set offsets {-137e-12 -137.5e-12 -138e-12}
    set trials [lmap offset $offsets {list $still $offset {-2e-10 2e-10}}]
    set band [expr {$constraint::rail / 100.0 * $vdd}]
    set boundaries {}
    foreach largest [list $constraint::largest [deck::max_step 0.01e-9]] {
        set saved $constraint::largest
        set constraint::largest $largest
        set job [constraint::job $latch $trials "still step $largest"]
        set constraint::largest $saved
        set values [dict get [lindex [pool::run [list $job]] 0] values]
        set departures [lmap n {0 1 2} {dict get $values h_t$n}]
        set found {}
        foreach a [lrange $offsets 0 end-1] b [lrange $offsets 1 end] \
                da [lrange $departures 0 end-1] db [lrange $departures 1 end] {
            if {$da <= $band && $db > $band} {
                set found [expr {$a + ($b - $a) * ($band - $da) / ($db - $da)}]
            }
        }
        if {$found eq ""} {
            error "departures $departures do not cross the band at step $largest"
        }
        lappend boundaries $found
    }
    lassign $boundaries coarse fine
    expr {abs($coarse - $fine) < 0.1e-12}
} -result 1

# ------------------------------------------------------------------------------
# Cell descriptions
# ------------------------------------------------------------------------------

proc entry_with {changes} {
    set entry [dict get $::cell constraints D_setup]
    foreach {key value} $changes {
        dict set entry $key $value
    }
    return $entry
}

test entry-1.1 {the dfxtp_1 entries are accepted} -body {
    list [constraint::check_entry $cell D_setup [dict get $cell constraints D_setup]] \
         [dict size $searches]
} -result {{rise fall} 36}

test entry-1.2 {a missing key fails} -body {
    constraint::check_entry $cell D_setup [dict remove [entry_with {}] output]
} -returnCodes error -result {constraint D_setup of dfxtp_1 has no output}

test entry-1.3 {a rise table must start the pin low} -body {
    constraint::check_entry $cell D_setup [entry_with {rise {{initial {CLK 0 D 1} start 0 rule edge}}}]
} -returnCodes error -result {constraint D_setup/rise of dfxtp_1 starts D at 1}

test entry-1.4 {the related pin must be ready for its edge} -body {
    constraint::check_entry $cell D_setup [entry_with {prepare {{CLK 1}}}]
} -returnCodes error -result {constraint D_setup/rise of dfxtp_1 leaves CLK at 1 before its rise edge}

test entry-1.5 {an unknown rule or an unset input fails} -body {
    list [catch {constraint::check_entry $cell D_setup [entry_with {fall {{initial {CLK 0 D 1} start 1 rule soft}}}]} one] $one \
         [catch {constraint::check_entry $cell D_setup [entry_with {fall {{initial {D 1} start 1 rule edge}}}]} two] $two
} -result {1 {constraint D_setup/fall of dfxtp_1 has unknown rule 'soft'} 1 {constraint D_setup/fall of dfxtp_1 leaves CLK unset}}

test entry-1.6 {a garbled case or an output as constrained pin fails} -body {
    list [catch {constraint::check_entry $cell D_setup [entry_with {rise {{initial {CLK 0 D 0} start}}}]} one] $one \
         [catch {constraint::check_entry $cell D_setup [entry_with {pin Q}]} two] $two
} -result {1 {constraint D_setup/rise of dfxtp_1 has a garbled case} 1 {constraint D_setup of dfxtp_1 names Q, which is not an input}}

test entry-1.7 {the stage fails on a kit that is not there} -body {
    set build [makeDirectory constraint_nokit]
    set script [file join [file dirname $here] exalt.tcl]
    set status [catch {exec env EXALT_PDK=nokit EXALT_BUILD=$build EXALT_WORKERS=1 \
        [info nameofexecutable] $script constraints dfxtp_1 2>@1} message]
    removeDirectory constraint_nokit
    list $status [string match "*kit file liberty is missing*nokit*" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Reruns of an aborted deck
# ------------------------------------------------------------------------------

# Every deck fails through a stand-in for ngspice, and the count of decks it
# saw shows how often a group was rerun. The real version line is read first,
# because the pool asks the command for it only once.
proc aborted {message} {
    pool::version
    set saved [expr {[info exists ::env(EXALT_BUILD)] ? $::env(EXALT_BUILD) : ""}]
    set build [makeDirectory constraint_abort]
    set count [file join $build count]
    set ::env(EXALT_BUILD) $build
    set ::env(CONSTRAINT_COUNT) $count
    set ::env(CONSTRAINT_MESSAGE) $message
    pool::configure -command [list sh [file join $::here cases constraint_abort.sh]]
    set trial [list [list $::fast -1e-10 {-0.5e-9 0.5e-9}]]
    set status [catch {constraint::run_groups $::cell [list $trial] "abort test"} result]
    pool::configure -command {ngspice -b}
    set decks [llength [split [string trim [util::slurp $count]] \n]]
    if {$saved eq ""} {
        unset ::env(EXALT_BUILD)
    } else {
        set ::env(EXALT_BUILD) $saved
    }
    unset ::env(CONSTRAINT_COUNT) ::env(CONSTRAINT_MESSAGE)
    removeDirectory constraint_abort
    return [list $status $decks [string match "*$message*" $result]]
}

test rerun-1.1 {a deck aborting on a time step is run three times, then fails} -body {
    aborted {doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-24}
} -result {1 3 1}

test rerun-1.2 {any other failure is not rerun} -body {
    aborted {Error: no such vector q}
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Liberty text from a made-up result
# ------------------------------------------------------------------------------

proc with_result {text script} {
    set saved [expr {[info exists ::env(EXALT_BUILD)] ? $::env(EXALT_BUILD) : ""}]
    set build [makeDirectory constraint_build]
    file mkdir [file join $build constraints]
    if {$text ne ""} {
        set channel [open [file join $build constraints dfxtp_1.tcl] w]
        puts -nonewline $channel $text
        close $channel
    }
    set ::env(EXALT_BUILD) $build
    set status [catch {uplevel 1 $script} result options]
    if {$saved eq ""} {
        unset ::env(EXALT_BUILD)
    } else {
        set ::env(EXALT_BUILD) $saved
    }
    removeDirectory constraint_build
    return -options $options $result
}

set made_up [util::slurp [file join $here cases constraint_result.tcl]]

test liberty-1.1 {timing groups in ns, related transition along index_1} -body {
    set text [with_result $made_up {constraint::timing_text dfxtp_1 D}]
    list [regexp {related_pin : "CLK";} $text] \
         [regexp {timing_type : "setup_rising";} $text] \
         [regexp {timing_type : "hold_rising";} $text] \
         [regexp {rise_constraint \("exalt_constraint_3x3"\) \{\s+index_1 \("0.01, 0.5, 1.5"\);\s+index_2 \("0.01, 0.5, 1.5"\);\s+values \("0.05, 0.06, 0.07", \\\s+"-0.025, 0.01, 0.02", \\\s+"-0.04, 0.003, 0.125"\);} $text]
} -result {1 1 1 1}

# the written text is read back with the project's Liberty reader
test liberty-1.2 {hold fall table reads back with its sign} -body {
    set text [with_result $made_up {constraint::timing_text dfxtp_1 D}]
    set pin [lindex [liberty::parse "pin (D) \{\n$text\n\}"] 0]
    set hold [lindex [liberty::groups [liberty::body $pin] timing] 1]
    lindex [liberty::table [liberty::group [liberty::body $hold] fall_constraint]] 2
} -result {{-0.06 -0.07 -0.08} {-0.01 -0.02 -0.03} {0.0 -0.01 -0.02}}

test liberty-1.3 {a pin without constraints gets no timing group} -body {
    with_result $made_up {constraint::timing_text dfxtp_1 CLK}
} -result {}

test liberty-1.4 {template of the tables} -body {
    with_result $made_up {constraint::templates dfxtp_1}
} -result {exalt_constraint_3x3 {variable_1 related_pin_transition variable_2 constrained_pin_transition rows 3 columns 3}}

test liberty-1.5 {a result with failed searches is refused} -body {
    set failed [dict replace $made_up status failed failures {{D setup_rising rise_constraint: search failed}}]
    with_result $failed {constraint::timing_text dfxtp_1 D}
} -returnCodes error -match glob -result {constraints of dfxtp_1 are incomplete*search failed}

test liberty-1.6 {a missing result fails} -body {
    with_result {} {constraint::timing_text dfxtp_1 D}
} -returnCodes error -match glob -result {missing file *dfxtp_1.tcl}

test liberty-1.7 {a garbled result fails} -body {
    with_result "cell \{unclosed\n" {constraint::timing_text dfxtp_1 D}
} -returnCodes error -match glob -result {garbled dictionary*}

# ------------------------------------------------------------------------------
# Held-out constraint points
# ------------------------------------------------------------------------------

test held-1.1 {just inside the bound on either side passes, just past it fails} -body {
    set items {}
    foreach written {-102.0999e-12 -97.9001e-12 -107.1001e-12 -92.8999e-12} {
        lappend items [dict get [constraint::held_out_item x $written -100e-12] pass]
    }
    set items
} -result {1 1 0 0}

test held-1.2 {the 2 ps floor governs a value near zero} -body {
    list [dict get [constraint::held_out_item x 11.9999e-12 10e-12] pass] \
         [dict get [constraint::held_out_item x 12.0001e-12 10e-12] pass] \
         [dict get [constraint::held_out_item x 7.9999e-12 10e-12] pass]
} -result {1 0 0}

test held-1.3 {a written value below the searched one is optimistic} -body {
    list [dict get [constraint::held_out_item x 150e-12 144.7e-12] side] \
         [dict get [constraint::held_out_item x -137.3e-12 -130.7e-12] side]
} -result {pessimistic optimistic}

test held-1.4 {a missing or garbled searched value fails} -body {
    list [catch {constraint::held_out_item x 1e-12 {}} one] $one \
         [catch {constraint::held_out_item x 1e-12 12ps} two] $two
} -result {1 {x: searched value '' is no number} 1 {x: searched value '12ps' is no number}}

test held-1.5 {the worst miss is kept, optimistic or pessimistic, in both orders} -body {
    set low [constraint::held_out_item low -110e-12 -100e-12]
    set high [constraint::held_out_item high 120e-12 100e-12]
    list [dict get [constraint::missed [list $low $high]] worst name] \
         [dict get [constraint::missed [list $high $low]] worst name] \
         [dict get [constraint::missed [list $low $high]] misses]
} -result {high high 2}

# The made-up D_setup rise table has corners 50, 70, -40 and 125 ps, all
# different. Hand values: first interval of both axes (50 + 60 - 25 + 10) / 4,
# last interval of both (10 + 20 + 3 + 125) / 4, and first related interval
# with the last constrained one (60 + 70 + 10 + 20) / 4.
test held-2.1 {interpolation off the grid in both axes and in the last interval} -body {
    set data [util::read_dict [file join $here cases constraint_result.tcl]]
    set tables [dict get $data constraints]
    set values [dict create D_setup [dict create rise [dict create \
        {2.55e-10 2.55e-10} 23.75e-12 {1e-09 1e-09} 39.5e-12 {2.55e-10 1e-09} 41e-12]]]
    set items [dict get [constraint::compare dfxtp_1 $tables $values] D_setup]
    lmap item $items {list [format %.3f [expr {[dict get $item table] * 1e12}]] [dict get $item pass]}
} -result {{23.750 1} {39.500 1} {40.000 1}}

test held-2.2 {each chosen axis gains the failing point's midpoint, in its entry only} -body {
    set axes [dict create D_setup {{1e-11 5e-10 1.5e-09} {1e-11 5e-10 1.5e-09}} \
                          D_hold  {{1e-11 5e-10 1.5e-09} {1e-11 5e-10 1.5e-09}}]
    constraint::refine $axes [dict create D_setup {{2.55e-10 1e-09 1 0} {1e-09 2.55e-10 1 1}}]
} -result {D_setup {{1e-11 2.55e-10 5e-10 1e-09 1.5e-09} {1e-11 2.55e-10 5e-10 1.5e-09}} D_hold {{1e-11 5e-10 1.5e-09} {1e-11 5e-10 1.5e-09}}}

# A start point must equal the midpoint that refinement would compute, so a
# held-out search there serves the refined grid under the same key.
test held-2.8 {the start grid halves the kit's first interval and its first half} -body {
    set axis [constraint::start_axis {1e-11 5e-10 1.5e-09}]
    set middle [expr {(1e-11 + 5e-10) / 2.0}]
    list $axis [expr {[lindex $axis 1] == [lindex [table::midpoints [list 1e-11 $middle]] 0]}] \
         [lmap value [constraint::start_axis {1e-11 1e-10 5e-10 2e-09}] {format %.4g $value}]
} -result {{1e-11 1.325e-10 2.55e-10 5e-10 1.5e-09} 1 {1e-11 3.25e-11 5.5e-11 1e-10 5e-10 2e-09}}

test held-2.9 {a short, garbled, falling or repeating kit index fails} -body {
    list [catch {constraint::start_axis {1e-11}} one] $one \
         [catch {constraint::start_axis {1e-11 0.5ns 1.5e-09}} two] $two \
         [catch {constraint::start_axis {1.5e-09 5e-10 1e-11}} three] $three \
         [catch {constraint::start_axis {1e-11 1e-11 5e-10}} four] $four
} -result {1 {constraint index '1e-11' has fewer than two values} 1 {constraint index '1e-11 0.5ns 1.5e-09' holds '0.5ns', which is no number} 1 {constraint index '1.5e-09 5e-10 1e-11' does not rise} 1 {constraint index '1e-11 1e-11 5e-10' does not rise}}

set grid_axes [dict create D_setup {{1e-11 5e-10 1.5e-09} {1e-11 5e-10 1.5e-09}}]
proc failing_at {x y} {
    set item [constraint::held_out_item dfxtp_1/D_setup/rise/x 0 20e-12]
    dict set item point [list $x $y]
    return $item
}

test held-2.10 {every searched point off the grid is compared, once, in order} -body {
    set axes [dict create D_setup {{1e-11 5e-10 1e-09 1.5e-09} {1e-11 5e-10 1.5e-09}}]
    set found {}
    foreach key {{D_setup rise 0 1e-09 1e-09} {D_setup rise 0 1e-11 5e-10} {D_setup rise 0 2.55e-10 2.55e-10}
                 {D_setup rise 1 2.55e-10 2.55e-10} {D_setup rise 0 1e-09 5e-10} {D_setup fall 0 7.5e-10 1e-09}} {
        dict set found $key {status ok}
    }
    constraint::off_grid_sets $axes $found
} -result {D_setup {rise {{2.55e-10 2.55e-10} {1e-09 1e-09}} fall {{7.5e-10 1e-09}}}}

test held-2.11 {a search of an unknown entry fails} -body {
    constraint::off_grid_sets {} {{D_setup rise 0 1e-09 1e-09} {status ok}}
} -returnCodes error -result {search D_setup rise 0 1e-09 1e-09 belongs to no constraint entry}

test held-2.14 {a failed search at a compared point stops the stage by name} -body {
    set found [dict create {D_setup rise 0 2.55e-10 2.55e-10} \
        {status failed reason {fails at both ends of the widened bracket (-2 ns and 2 ns)}}]
    constraint::values_at $cell $found [dict create D_setup [dict create rise {{2.55e-10 2.55e-10}}]]
} -returnCodes error -result {search of D setup_rising rise at 0.255ns/0.255ns failed: fails at both ends of the widened bracket (-2 ns and 2 ns)}

# The point 1.0/1.0 ns was held out on the kit's grid. Once 1.0 ns joins the
# related axis it lies on that grid line, so only the constrained axis can
# bring it inside, and the same for a point on a constrained grid line.
test held-2.12 {a failing point on a grid line refines the other axis without edge searches} -body {
    set axes [dict create D_setup {{1e-11 5e-10 1e-09 1.5e-09} {1e-11 5e-10 1e-09 1.5e-09}}]
    set items [dict create D_setup [list [failing_at 1e-09 7.5e-10] [failing_at 7.5e-10 1e-09] \
        [failing_at 7.5e-10 7.5e-10] [dict replace [failing_at 2.55e-10 2.55e-10] pass 1]]]
    lassign [constraint::line_choices $axes $items] crossed choices
    list [lmap item [dict get $crossed D_setup] {dict get $item point}] $choices
} -result {{{7.5e-10 7.5e-10}} {D_setup {{1e-09 7.5e-10 0 1} {7.5e-10 1e-09 1 0}}}}

test held-2.13 {a failing point on the grid fails} -body {
    constraint::line_choices [dict create D_setup {{1e-11 5e-10} {1e-11 5e-10}}] \
        [dict create D_setup [list [failing_at 5e-10 1e-11]]]
} -returnCodes error -result {held-out point dfxtp_1/D_setup/rise/x lies on the grid}


test held-2.4 {a failing point brings the four edge points beside it, once each} -body {
    constraint::edge_points $grid_axes [dict create D_setup [list [failing_at 2.55e-10 2.55e-10] [failing_at 2.55e-10 1e-09]]]
} -result {D_setup {rise {{2.55e-10 1e-11} {2.55e-10 5e-10} {1e-11 2.55e-10} {5e-10 2.55e-10} {2.55e-10 1.5e-09} {1e-11 1e-09} {5e-10 1e-09}}}}

# On the made-up D_setup rise table the related edges of (0.255, 0.255) read
# 12.5 and 35 ps by interpolation and the constrained ones 55 and -7.5 ps.
proc choose {related_errors constrained_errors} {
    set data [util::read_dict [file join $::here cases constraint_result.tcl]]
    set edge {}
    foreach point {{2.55e-10 1e-11} {2.55e-10 5e-10}} written {12.5e-12 35e-12} error $related_errors {
        dict set edge D_setup rise $point [expr {$written - $error}]
    }
    foreach point {{1e-11 2.55e-10} {5e-10 2.55e-10}} written {55e-12 -7.5e-12} error $constrained_errors {
        dict set edge D_setup rise $point [expr {$written - $error}]
    }
    set choices [constraint::failing_axes $::grid_axes [dict get $data constraints] \
        [dict create D_setup [list [failing_at 2.55e-10 2.55e-10]]] $edge]
    return [lrange [lindex [dict get $choices D_setup] 0] 2 3]
}

test held-2.5 {the axis whose edges err past half the bound is refined alone, either axis} -body {
    list [choose {1.1e-12 0} {0 0.9e-12}] [choose {0 0.9e-12} {0 1.1e-12}]
} -result {{1 0} {0 1}}

test held-2.6 {both axes are refined when both edges err or neither does} -body {
    list [choose {1.1e-12 0} {0 -1.1e-12}] [choose {0.9e-12 0} {0 -0.9e-12}]
} -result {{1 1} {1 1}}

test held-2.7 {a missing edge search fails} -body {
    set data [util::read_dict [file join $here cases constraint_result.tcl]]
    constraint::failing_axes $grid_axes [dict get $data constraints] \
        [dict create D_setup [list [failing_at 2.55e-10 2.55e-10]]] {}
} -returnCodes error -result {no edge search of D_setup rise at 0.255ns/0.01ns}

test held-2.3 {a left-out constraint is not written} -body {
    set data [util::read_dict [file join $here cases constraint_result.tcl]]
    dict set data left_out D_hold {misses 1 worst {}}
    set text [with_result $data {constraint::timing_text dfxtp_1 D}]
    list [string match *setup_rising* $text] [string match *hold_rising* $text]
} -result {1 0}

# A made-up D_setup rise table that is a V along the related slew, 10 ps at
# its kink 0.055 ns past the 0.5 ns grid point and rising 34 ps per ns either
# side. Every interval midpoint is within 1.87 ps, but at the kink the table
# gives 13.53 ps, 3.53 ps off. Midpoint checks cannot see such a kink, and
# this case stands on the pending list as a miss.
proc kinked {x} {
    return [expr {10e-12 + 34e-12 * abs($x - 0.555e-9) / 1e-9}]
}

test held-5.1 {a table that holds at every midpoint holds at a kink between them} -body {
    set first {1e-11 5e-10 1.5e-09}
    set second {1e-11 1.5e-09}
    set rows [lmap x $first {list [kinked $x] [kinked $x]}]
    set tables [dict create D_setup [dict create related_index $first constrained_index $second \
        rise_constraint $rows]]
    set points {}
    foreach x [concat [table::midpoints $first] 0.555e-9] {
        dict set points [list $x 7.55e-10] [kinked $x]
    }
    set items [dict get [constraint::compare dfxtp_1 $tables [dict create D_setup [dict create rise $points]]] D_setup]
    lmap item $items {
        if {[dict get $item pass]} continue
        format "%s %.2f ps against %.2f ps" [dict get $item name] [expr {[dict get $item error] * 1e12}] \
            [expr {[dict get $item bound] * 1e12}]
    }
} -result {}

# ------------------------------------------------------------------------------
# Read-back of the written tables
# ------------------------------------------------------------------------------

# Library body around the D pin text of dfxtp_1.
proc pin_library {text} {
    set library "library (x) \{\ncell (sky130_fd_sc_hd__dfxtp_1) \{\npin (D) \{\n$text\n\}\n\}\n\}\n"
    return [liberty::body [lindex [liberty::parse $library] 0]]
}

# The made-up result with held-out values at two points of the D_setup rise
# table: the first interval of both axes, where the table gives 23.75 ps, and
# the last, where it gives 39.5 ps against 30 ps searched. The D_hold tables
# give (-30 - 40 + 10 + 0) / 4 = -15 ps in the first interval of the rise
# table and (-20 - 30 - 10 - 20) / 4 = -20 ps in the last of the fall table.
proc read_back {changes} {
    set data [util::read_dict [file join $::here cases constraint_result.tcl]]
    dict set data held_out [dict create \
        D_setup [dict create rise [dict create {2.55e-10 2.55e-10} 24e-12 {1e-09 1e-09} 30e-12]] \
        D_hold [dict create rise [dict create {2.55e-10 2.55e-10} -15e-12] \
                            fall [dict create {1e-09 1e-09} -21.5e-12]]]
    foreach {path value} $changes {
        if {$value eq "-"} {
            dict unset data {*}$path
        } else {
            dict set data {*}$path $value
        }
    }
    set cell [cells::load dfxtp_1]
    return [with_result $data {
        validate::constraint_items $cell [pin_library [constraint::timing_text dfxtp_1 D]] 1e-9
    }]
}

test held-4.1 {the written tables are read back and judged at each held-out point} -body {
    lmap item [read_back {}] {
        list [dict get $item name] [format %.2f [expr {[dict get $item table] * 1e12}]] [dict get $item pass]
    }
} -result {{dfxtp_1/D_setup/rise/0.255ns/0.255ns 23.75 1} {dfxtp_1/D_setup/rise/1ns/1ns 39.50 0} {dfxtp_1/D_hold/rise/0.255ns/0.255ns -15.00 1} {dfxtp_1/D_hold/fall/1ns/1ns -20.00 1}}

test held-4.2 {a left-out constraint is not read back} -body {
    lmap item [read_back {left_out {D_setup {misses 1 worst {}}}}] {dict get $item name}
} -result {dfxtp_1/D_hold/rise/0.255ns/0.255ns dfxtp_1/D_hold/fall/1ns/1ns}

test held-4.5 {a left-out constraint still in the written file fails} -body {
    set data [util::read_dict [file join $here cases constraint_result.tcl]]
    dict set data held_out D_hold [dict create rise [dict create {2.55e-10 2.55e-10} -15e-12]]
    set text [with_result $data {constraint::timing_text dfxtp_1 D}]
    dict set data left_out D_setup {misses 1 worst {}}
    with_result $data {
        validate::constraint_items [cells::load dfxtp_1] [pin_library $text] 1e-9
    }
} -returnCodes error -result {constraint D_setup of dfxtp_1 is left out but still written}

test held-4.3 {a written constraint without held-out searches fails} -body {
    read_back {{held_out D_hold} -}
} -returnCodes error -result {constraint D_hold of dfxtp_1 has no held-out searches}

test held-4.4 {a table missing from the written file fails} -body {
    validate::constraint_table [pin_library ""] sky130_fd_sc_hd__dfxtp_1 D CLK setup_rising rise 1e-9
} -returnCodes error -result {0 setup_rising groups from CLK on D of sky130_fd_sc_hd__dfxtp_1}

# ------------------------------------------------------------------------------
# Second simulation of the built dfxtp_1 tables
# ------------------------------------------------------------------------------

# Reads the written Liberty text of dfxtp_1, turns one setup and one hold value
# back into offsets and simulates 2 ps either side in a fresh deck whose
# windows come from a fixed 2 ns bracket, so the cache never serves it. The
# cell must work just inside each value and fail just outside it. It needs
# build/constraints/dfxtp_1.tcl from the constraints stage.
# The first value of one written dfxtp_1 table, in seconds.
proc written {text type table} {
    set rows [lindex [validate::constraint_table [pin_library $text] sky130_fd_sc_hd__dfxtp_1 D CLK \
        $type $table 1e-9] 2]
    return [lindex $rows 0 0]
}

test second-1.1 {dfxtp_1 works inside its setup and hold and fails 2 ps outside} -body {
    set text [constraint::timing_text dfxtp_1 D]
    set setup [written $text setup_rising rise]
    set hold [written $text hold_rising fall]
    set setup_search [grid_search $searches D_setup rise 0 0]
    set hold_search [grid_search $searches D_hold fall 0 0]
    set bracket {-1e-9 1e-9}
    set far [constraint::far_offset $setup_search]
    set late [constraint::far_offset $hold_search]
    set trials [list [list $setup_search $far [list $far $far]] \
                     [list $setup_search [expr {-$setup - 2e-12}] $bracket] \
                     [list $setup_search [expr {-$setup + 2e-12}] $bracket] \
                     [list $hold_search $late [list $late $late]] \
                     [list $hold_search [expr {$hold + 2e-12}] $bracket] \
                     [list $hold_search [expr {$hold - 2e-12}] $bracket]]
    set run [lindex [pool::run [list [constraint::job $cell $trials "second simulation"]]] 0]
    set values [dict get $run values]
    set absent [dict get $run absent]
    # both searches capture with an output edge, each against its own relaxed trial
    set passes {}
    foreach {reference first} {0 1 3 4} {
        set relaxed [dict get [constraint::outcome edge $values $absent $reference] delay]
        set start [dict get [lindex $trials $first 0] start]
        foreach n [list $first [expr {$first + 1}]] {
            lappend passes [constraint::judge edge $start [constraint::outcome edge $values $absent $n] $relaxed $vdd]
        }
    }
    set passes
} -result {1 0 1 0}

# The same at the first held-out point of the dfxtp_1 setup rise and hold fall
# tables, against the searched value that the held-out gate compared.
proc held_out_search {id table} {
    set data [constraint::result dfxtp_1]
    set points [dict get $data held_out $id $table]
    set point [lindex [lsort -index 0 -real [lsort -index 1 -real [dict keys $points]]] 0]
    set search [dict get [constraint::searches $::cell $::load [dict create $id [list $point]]] \
        [list $id $table 0 {*}$point]]
    return [list $search [dict get $points $point]]
}

test second-1.2 {dfxtp_1 works inside a held-out searched value and fails 2 ps outside} -body {
    lassign [held_out_search D_setup rise] setup_search setup
    lassign [held_out_search D_hold fall] hold_search hold
    set bracket {-1e-9 1e-9}
    set far [constraint::far_offset $setup_search]
    set late [constraint::far_offset $hold_search]
    set trials [list [list $setup_search $far [list $far $far]] \
                     [list $setup_search [expr {-$setup - 2e-12}] $bracket] \
                     [list $setup_search [expr {-$setup + 2e-12}] $bracket] \
                     [list $hold_search $late [list $late $late]] \
                     [list $hold_search [expr {$hold + 2e-12}] $bracket] \
                     [list $hold_search [expr {$hold - 2e-12}] $bracket]]
    set run [lindex [pool::run [list [constraint::job $cell $trials "held-out second simulation"]]] 0]
    set values [dict get $run values]
    set absent [dict get $run absent]
    set passes {}
    foreach {reference first} {0 1 3 4} {
        set relaxed [dict get [constraint::outcome edge $values $absent $reference] delay]
        set start [dict get [lindex $trials $first 0] start]
        foreach n [list $first [expr {$first + 1}]] {
            lappend passes [constraint::judge edge $start [constraint::outcome edge $values $absent $n] $relaxed $vdd]
        }
    }
    set passes
} -result {1 0 1 0}

# ------------------------------------------------------------------------------
# Probe points between the grid points
# ------------------------------------------------------------------------------

# The written table of one constraint in the built per-cell file, in seconds.
proc written_table {short pin related type table} {
    set name [dict get [cells::load $short] name]
    return [validate::constraint_table [validate::library [util::build lib cells $name.lib]] $name \
        $pin $related $type $table 1e-9]
}

proc probe_cases {} {
    set rows {}
    foreach line [split [util::slurp [file join $::here cases constraint_probe_cases.csv]] \n] {
        if {$line eq "" || [string index $line 0] eq "#" || [string match cell,* $line]} {
            continue
        }
        lappend rows [split $line ,]
    }
    return $rows
}

proc probe_misses {written_of} {
    set misses {}
    foreach row [probe_cases] {
        lassign $row short id table related constrained old searched
        set written [{*}$written_of $row]
        set item [constraint::held_out_item "$short/$id/$table" [expr {$written * 1e-12}] [expr {$searched * 1e-12}]]
        if {![dict get $item pass]} {
            lappend misses [format "%s at %s/%s ns: %.1f ps written, %.1f ps searched, %s" \
                "$short/$id/$table" $related $constrained $written $searched [dict get $item side]]
        }
    }
    return $misses
}

proc kit_grid_value {row} {
    return [lindex $row 5]
}

proc built_value {row} {
    lassign $row short id table related constrained
    set entry [dict get [cells::load $short] constraints $id]
    lassign [written_table $short [dict get $entry pin] [dict get $entry related] \
        [dict get $entry timing_type] $table] first second rows
    return [expr {1e12 * [table::lookup $first $second $rows [expr {$related * 1e-9}] [expr {$constrained * 1e-9}]]}]
}

# Each probe point is compared by bilinear interpolation against max(5 %,
# 2 ps). The tables on the kit's 3 by 3 grid miss at 12 of the 13 points, a
# result that stands on the pending list.
test probe-1.1 {the kit-grid constraint tables hold at the probe points} -body {
    probe_misses kit_grid_value
} -result {}

test probe-1.2 {the built constraint tables hold at the probe points} -body {
    probe_misses built_value
} -result {}

# The quarter points of tests/cases/constraint_quarter_cases.csv against the
# built dfxtp_1 tables. The point at 0.0253/0.01 ns misses by 2.11 ps against
# 2 ps (pessimistic) between two held-out midpoints, and stands on the
# pending list.
test probe-1.3 {the built dfxtp_1 tables hold at the quarter-point probes} -body {
    set misses {}
    foreach line [split [util::slurp [file join $here cases constraint_quarter_cases.csv]] \n] {
        if {$line eq "" || [string index $line 0] eq "#" || [string match cell,* $line]} {
            continue
        }
        set row [split $line ,]
        lassign $row short id table related constrained searched
        set written [built_value $row]
        set item [constraint::held_out_item "$short/$id/$table" [expr {$written * 1e-12}] [expr {$searched * 1e-12}]]
        if {![dict get $item pass]} {
            lappend misses [format "%s at %s/%s ns: %.2f ps written, %.2f ps searched, %s" \
                "$short/$id/$table" $related $constrained $written $searched [dict get $item side]]
        }
    }
    set misses
} -result {}

cleanupTests
