# ==============================================================================
# constraint.test : pass rules, bisection and constraint tables
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::constraint
package require exalt::table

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
set fast [dict get $searches {D_setup rise 0 0 0}]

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
    set hold [dict get $searches {D_hold rise 2 2 0}]
    list [format %.4e [constraint::far_offset $fast]] [format %.4e [constraint::far_offset $hold]]
} -result {-5.1667e-10 3.0000e-09}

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
# Second simulation of the built dfxtp_1 tables
# ------------------------------------------------------------------------------

# Reads the written Liberty text of dfxtp_1, turns one setup and one hold value
# back into offsets and simulates 2 ps either side in a fresh deck whose
# windows come from a fixed 2 ns bracket, so the cache never serves it. The
# cell must work just inside each value and fail just outside it. It needs
# build/constraints/dfxtp_1.tcl from the constraints stage.
# The table of one constraint in a pin group's body, as {related constrained
# rows} in ns.
proc constraint_table {pin_body related type table} {
    foreach timing [liberty::groups $pin_body timing] {
        set body [liberty::body $timing]
        if {[liberty::attr $body related_pin ""] eq $related && [liberty::attr $body timing_type ""] eq $type} {
            return [liberty::table [liberty::group $body $table]]
        }
    }
    error "no $type $table from $related"
}

proc written {text type table} {
    set pin [lindex [liberty::parse "pin (D) \{\n$text\n\}"] 0]
    set rows [lindex [constraint_table [liberty::body $pin] CLK $type $table] 2]
    return [expr {[lindex $rows 0 0] * 1e-9}]
}

test second-1.1 {dfxtp_1 works inside its setup and hold and fails 2 ps outside} -body {
    set text [constraint::timing_text dfxtp_1 D]
    set setup [written $text setup_rising rise_constraint]
    set hold [written $text hold_rising fall_constraint]
    set setup_search [dict get $searches {D_setup rise 0 0 0}]
    set hold_search [dict get $searches {D_hold fall 0 0 0}]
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

# ------------------------------------------------------------------------------
# Probe points between the grid points
# ------------------------------------------------------------------------------

# The written table of one constraint in the built per-cell file.
proc written_table {short pin related type table} {
    set name [dict get [cells::load $short] name]
    set library [lindex [liberty::parse [util::slurp [util::build lib cells $name.lib]]] 0]
    set cell [liberty::group [liberty::body $library] cell $name]
    set pin_group [liberty::group [liberty::body $cell] pin $pin]
    return [constraint_table [liberty::body $pin_group] $related $type ${table}_constraint]
}

# Each probe point is compared with the built table by bilinear interpolation
# against max(5 %, 2 ps), the bound of the delay tables. The misses are the
# known gap between grid points and stand on the pending list.
test probe-1.1 {the built constraint tables hold at the probe points} -body {
    set misses {}
    foreach line [split [util::slurp [file join $here cases constraint_probe_cases.csv]] \n] {
        if {$line eq "" || [string index $line 0] eq "#" || [string match cell,* $line]} {
            continue
        }
        lassign [split $line ,] short id table related constrained searched source
        set entry [dict get [cells::load $short] constraints $id]
        lassign [written_table $short [dict get $entry pin] [dict get $entry related] \
            [dict get $entry timing_type] $table] first second rows
        set written [expr {1e3 * [table::lookup $first $second $rows $related $constrained]}]
        set bound [expr {max(0.05 * abs($searched), 2.0)}]
        if {abs($written - $searched) > $bound} {
            lappend misses [format "%s/%s/%s at %s/%s ns: %.1f ps written, %.1f ps searched, bound %.1f ps" \
                $short $id $table $related $constrained $written $searched $bound]
        }
    }
    set misses
} -result {}

cleanupTests
