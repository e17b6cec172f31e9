# ==============================================================================
# constraint.tcl : setup, hold, recovery and removal by bisection
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package require exalt::pool
package require exalt::deck
package require exalt::liberty
package require exalt::cells
package require exalt::kit
package provide exalt::constraint 1.0

namespace eval constraint {
    variable steps    12
    variable inner    0.5e-9
    variable outer    2e-9
    variable pushout  10.0
    variable rail     10.0
    variable relax    0.5e-9
    variable tail     0.6e-9
    variable least    18
    variable rules    {edge still latch}

    # ngspice 45 can abort with "timestep too small" at a PWL corner whose
    # distance from the previous corner is a round number of maximum steps
    # (a 2.5 ns ramp at 1 ps), so the step is shortened by an uneven factor,
    # and a deck that still aborts is rerun with the next one.
    variable factors  {0.9871 0.9733 0.9611}

    # timing type -> side on which the constrained pin may move, related edge
    variable types {
        setup_rising     {early rise}
        setup_falling    {early fall}
        recovery_rising  {early rise}
        recovery_falling {early fall}
        hold_rising      {late  rise}
        hold_falling     {late  fall}
        removal_rising   {late  rise}
        removal_falling  {late  fall}
    }

    variable relaxed {}
    variable round   0
    variable count   0
    variable kit_templates {}
}

# ------------------------------------------------------------------------------
# Cell description
# ------------------------------------------------------------------------------

proc constraint::input_pins {cell} {
    set pins {}
    dict for {pin attributes} [dict get $cell pins] {
        if {[dict get $attributes direction] eq "input"} {
            lappend pins $pin
        }
    }
    return $pins
}

# Checks one entry of a cell's constraints section. A case must set every
# input, start the constrained pin on the far side of its table's edge and
# leave the related pin ready for the measured edge.
proc constraint::check_entry {cell id entry} {
    variable types
    variable rules
    set short [cells::short [dict get $cell name]]
    foreach key {pin related timing_type output prepare} {
        if {![dict exists $entry $key]} {
            error "constraint $id of $short has no $key"
        }
    }
    set inputs [input_pins $cell]
    set pin [dict get $entry pin]
    set related [dict get $entry related]
    foreach name [list $pin $related] {
        if {$name ni $inputs} {
            error "constraint $id of $short names $name, which is not an input"
        }
    }
    if {$pin eq $related} {
        error "constraint $id of $short relates $pin to itself"
    }
    if {![dict exists $cell pins [dict get $entry output]]} {
        error "constraint $id of $short watches unknown output [dict get $entry output]"
    }
    set type [dict get $entry timing_type]
    if {![dict exists $types $type]} {
        error "constraint $id of $short has unknown timing_type $type"
    }
    set edge [lindex [dict get $types $type] 1]
    set tables [lsearch -all -inline -regexp [dict keys $entry] {^(rise|fall)$}]
    if {[llength $tables] == 0} {
        error "constraint $id of $short has neither a rise nor a fall table"
    }
    foreach step [dict get $entry prepare] {
        if {[llength $step] != 2 || [lindex $step 0] ni $inputs || [lindex $step 1] ni {0 1}} {
            error "constraint $id of $short has a garbled prepare step '$step'"
        }
    }
    foreach table $tables {
        set cases [dict get $entry $table]
        if {[llength $cases] == 0} {
            error "constraint $id/$table of $short has no case"
        }
        foreach case $cases {
            if {[catch {dict size $case}]} {
                error "constraint $id/$table of $short has a garbled case"
            }
            foreach key {initial start rule} {
                if {![dict exists $case $key]} {
                    error "constraint $id/$table of $short has a case without $key"
                }
            }
            set initial [dict get $case initial]
            foreach input $inputs {
                if {![dict exists $initial $input] || [dict get $initial $input] ni {0 1}} {
                    error "constraint $id/$table of $short leaves $input unset"
                }
            }
            set prepare [case_prepare $entry $case]
            foreach step $prepare {
                if {[llength $step] != 2 || [lindex $step 0] ni $inputs || [lindex $step 1] ni {0 1}} {
                    error "constraint $id/$table of $short has a garbled prepare step '$step'"
                }
            }
            # the pins stand where the preparation leaves them
            set ready $initial
            foreach step $prepare {
                dict set ready [lindex $step 0] [lindex $step 1]
            }
            if {[dict get $ready $pin] != ($table eq "fall")} {
                error "constraint $id/$table of $short starts $pin at [dict get $ready $pin]"
            }
            set level [dict get $ready $related]
            if {$level != ($edge eq "fall")} {
                error "constraint $id/$table of $short leaves $related at $level before its $edge edge"
            }
            if {[dict get $case start] ni {0 1}} {
                error "constraint $id/$table of $short has start level '[dict get $case start]'"
            }
            if {[dict get $case rule] ni $rules} {
                error "constraint $id/$table of $short has unknown rule '[dict get $case rule]'"
            }
        }
    }
    return $tables
}

# The kit's constraint tables must put the related pin's transition on the
# first axis, because the written tables are laid out that way.
proc constraint::kit_axes {name pin related type} {
    variable kit_templates
    if {[dict size $kit_templates] == 0} {
        set library [lindex [liberty::parse [liberty::header_text [kit::liberty_text]]] 0]
        foreach group [liberty::groups [liberty::body $library] lu_table_template] {
            set body [liberty::body $group]
            dict set kit_templates [lindex $group 2 0] \
                [list [liberty::attr $body variable_1 ""] [liberty::attr $body variable_2 ""]]
        }
    }
    set body [kit::cell_body $name]
    foreach timing [liberty::groups [liberty::body [liberty::group $body pin $pin]] timing] {
        set timing_body [liberty::body $timing]
        if {[liberty::attr $timing_body related_pin ""] ne $related
            || [liberty::attr $timing_body timing_type ""] ne $type} {
            continue
        }
        foreach table {rise_constraint fall_constraint} {
            foreach group [liberty::groups $timing_body $table] {
                set template [lindex $group 2 0]
                if {![dict exists $kit_templates $template]
                    || [dict get $kit_templates $template] ne {related_pin_transition constrained_pin_transition}} {
                    error "kit template $template of $pin $type does not put the related pin's transition first"
                }
            }
        }
    }
}

# A case may bring its own preparation, for example to store the value
# opposite to the one its clock edge captures.
proc constraint::case_prepare {entry case} {
    if {[dict exists $case prepare]} {
        return [dict get $case prepare]
    }
    return [dict get $entry prepare]
}

# One search per table, grid point and case. Keys are "id table i j case".
proc constraint::searches {cell load} {
    variable types
    set name [dict get $cell name]
    set searches {}
    dict for {id entry} [dict get $cell constraints] {
        set tables [check_entry $cell $id $entry]
        set pin [dict get $entry pin]
        set related [dict get $entry related]
        set type [dict get $entry timing_type]
        kit_axes $name $pin $related $type
        lassign [kit::constraint_index $name $pin $related $type] first second
        lassign [dict get $types $type] side edge
        foreach table $tables {
            set k 0
            foreach case [dict get $entry $table] {
                set i 0
                foreach related_slew $first {
                    set j 0
                    foreach constrained_slew $second {
                        dict set searches [list $id $table $i $j $k] [dict create \
                            id $id pin $pin related $related timing_type $type table $table \
                            i $i j $j case $k related_slew $related_slew \
                            constrained_slew $constrained_slew side $side edge $edge \
                            initial [dict get $case initial] start [dict get $case start] \
                            rule [dict get $case rule] prepare [case_prepare $entry $case] \
                            output [dict get $entry output] load $load]
                        incr j
                    }
                    incr i
                }
                incr k
            }
        }
    }
    return $searches
}

# ------------------------------------------------------------------------------
# Trial timing
# ------------------------------------------------------------------------------

# Offsets are the constrained pin's 50 % crossing less the related pin's. The
# related edge is placed late enough that the earliest offset of the bracket
# still starts its ramp after the preparation, and the window closes one tail
# after the last ramp the bracket allows, so windows shrink with the bracket.
proc constraint::schedule {search offset bracket {attempt 0}} {
    variable tail
    variable factors
    lassign $bracket early late
    if {$offset < $early - 1e-15 || $offset > $late + 1e-15} {
        error "offset $offset lies outside its bracket $bracket"
    }
    set time $deck::lead
    set changes {}
    foreach step [dict get $search prepare] {
        lassign $step pin value
        set swing [deck::full_swing $deck::fast_slew]
        lappend changes [list $pin $time [expr {$time + $swing}] $value]
        set time [expr {$time + $swing + $deck::fast_settle}]
    }
    set ready $time

    set half_clock [expr {[deck::full_swing [dict get $search related_slew]] / 2.0}]
    set half_data [expr {[deck::full_swing [dict get $search constrained_slew]] / 2.0}]
    set clock [expr {$ready + max($half_clock, $half_data - $early)}]
    set data [expr {$clock + $offset}]
    lappend changes [list [dict get $search related] [expr {$clock - $half_clock}] \
        [expr {$clock + $half_clock}] [expr {[dict get $search edge] eq "rise"}]]
    lappend changes [list [dict get $search pin] [expr {$data - $half_data}] \
        [expr {$data + $half_data}] [expr {[dict get $search table] eq "rise"}]]

    set stop [expr {$clock + max($half_clock, $late + $half_data) + $tail}]
    set step [deck::max_step [expr {min([dict get $search related_slew], [dict get $search constrained_slew])}]]
    set step [expr {$step * [lindex $factors $attempt]}]
    set end [deck::stop_time $stop $step]
    return [dict create ready $ready clock $clock data $data stop $stop end $end step $step \
        changes $changes]
}

# The relaxed trial moves the constrained pin well clear of the related edge
# on the side where it may move.
proc constraint::far_offset {search} {
    variable relax
    set span [expr {([deck::full_swing [dict get $search related_slew]]
                     + [deck::full_swing [dict get $search constrained_slew]]) / 2.0 + $relax}]
    if {[dict get $search side] eq "early"} {
        return [expr {-$span}]
    }
    return $span
}

# ------------------------------------------------------------------------------
# Deck for a list of trials
# ------------------------------------------------------------------------------

# Every input gets one PWL source with the same number of change slots in
# every trial, so one netlist serves trials of different searches. Unused
# slots sit past the end of the run and keep the last level.
proc constraint::pin_params {pins trial slots vdd attempt} {
    lassign $trial search offset bracket
    set timing [schedule $search $offset $bracket $attempt]
    set params {}
    foreach pin $pins {
        set net [string tolower $pin]
        set level [dict get $search initial $pin]
        set mine {}
        foreach change [dict get $timing changes] {
            if {[lindex $change 0] eq $pin} {
                lappend mine [lrange $change 1 end]
            }
        }
        set mine [lsort -real -index 0 $mine]
        set last 0.0
        foreach change $mine {
            if {[lindex $change 0] < $last} {
                error "$pin changes again before its last ramp ends"
            }
            set last [lindex $change 1]
        }
        lappend params ${net}_l0 [expr {$level * $vdd}]
        set spare [expr {[dict get $timing end] + 1e-9}]
        for {set k 1} {$k <= [dict get $slots $pin]} {incr k} {
            if {$k <= [llength $mine]} {
                lassign [lindex $mine $k-1] start end level
            } else {
                set start [expr {$spare + $k * 1e-9}]
                set end [expr {$start + 1e-11}]
            }
            lappend params ${net}_s$k $start ${net}_e$k $end ${net}_l$k [expr {$level * $vdd}]
        }
    }
    return [list $params $timing]
}

proc constraint::pin_sources {pins slots} {
    set lines {}
    foreach pin $pins {
        set net [string tolower $pin]
        set points [list 0 "'${net}_l0'"]
        for {set k 1} {$k <= [dict get $slots $pin]} {incr k} {
            set before ${net}_l[expr {$k - 1}]
            lappend points "'${net}_s$k'" "'$before'" "'${net}_e$k'" "'${net}_l$k'"
        }
        lappend lines "v$net $net vgnd pwl([join $points])"
    }
    return [join $lines \n]
}

# Measurements of trial n: output level where the trial starts (s) and at its
# stop (f), the output's extremes in between (h, l), both input crossings and
# slews, and the output's crossing toward the other rail (oc), which a failing
# trial may lack.
proc constraint::trial_lines {search timing n} {
    set vdd $deck::vdd
    set mid [format %.6g [expr {[deck::threshold input] * $vdd}]]
    set out_mid [format %.6g [expr {[deck::threshold output] * $vdd}]]
    set low [format %.6g [expr {[deck::threshold low] * $vdd}]]
    set high [format %.6g [expr {[deck::threshold high] * $vdd}]]
    set output [string tolower [dict get $search output]]
    set ready [util::spice_number [dict get $timing ready]]
    set stop [util::spice_number [dict get $timing stop]]
    set step [util::spice_number [dict get $timing step]]
    set suffix _t$n

    set lines [list "tran $step [util::spice_number [dict get $timing end]] 0 $step"]
    lappend lines "meas tran s$suffix find v($output) at=$ready"
    lappend lines "meas tran f$suffix find v($output) at=$stop"
    lappend lines "meas tran h$suffix max v($output) from=$ready to=$stop"
    lappend lines "meas tran l$suffix min v($output) from=$ready to=$stop"
    set expect [list s$suffix f$suffix h$suffix l$suffix]
    set echo {}
    foreach {tag net direction time slew} [list \
            r [string tolower [dict get $search related]] [dict get $search edge] \
            [dict get $timing clock] [dict get $search related_slew] \
            d [string tolower [dict get $search pin]] [dict get $search table] \
            [dict get $timing data] [dict get $search constrained_slew]] {
        lappend lines "meas tran ${tag}c$suffix when v($net)=$mid $direction=1 td=$ready"
        if {$direction eq "rise"} {
            lappend lines "meas tran ${tag}s$suffix trig v($net) val=$low rise=1 td=$ready targ v($net) val=$high rise=1 td=$ready"
        } else {
            lappend lines "meas tran ${tag}s$suffix trig v($net) val=$high fall=1 td=$ready targ v($net) val=$low fall=1 td=$ready"
        }
        lappend expect ${tag}c$suffix ${tag}s$suffix
        dict set echo ${tag}c$suffix $time
        dict set echo ${tag}s$suffix [expr {$slew * [deck::threshold derate]}]
    }
    set optional {}
    if {[dict get $search rule] ne "still"} {
        set direction [expr {[dict get $search start] ? "fall" : "rise"}]
        lappend lines "meas tran oc$suffix when v($output)=$out_mid $direction=1 td=$ready"
        lappend expect oc$suffix
        lappend optional oc$suffix
    }
    return [list $lines $expect $optional $echo]
}

# trials: list of {search offset bracket}, all of one cell and one output load.
proc constraint::job {cell trials label {attempt 0}} {
    set name [dict get $cell name]
    set pins [input_pins $cell]
    set vdd $deck::vdd
    set first [lindex $trials 0 0]
    set output [string tolower [dict get $first output]]
    set load [dict get $first load]

    set slots {}
    foreach pin $pins {
        dict set slots $pin 0
    }
    foreach trial $trials {
        lassign $trial search offset bracket
        if {[string tolower [dict get $search output]] ne $output || [dict get $search load] != $load} {
            error "trials of one deck must share the output and its load"
        }
        set count {}
        foreach change [dict get [schedule $search $offset $bracket] changes] {
            dict incr count [lindex $change 0]
        }
        dict for {pin used} $count {
            dict set slots $pin [expr {max([dict get $slots $pin], $used)}]
        }
    }

    set control {}
    set expect {}
    set optional {}
    set echo {}
    set total 0
    set n 0
    foreach trial $trials {
        lassign $trial search offset bracket
        lassign [pin_params $pins $trial $slots $vdd $attempt] params timing
        if {$n == 0} {
            set defaults $params
        }
        lappend control "* trial $n: [dict get $search id] [dict get $search table] point [dict get $search i] [dict get $search j] case [dict get $search case], offset [util::spice_number $offset]"
        lappend control {*}[deck::alter_lines $params]
        lassign [trial_lines $search $timing $n] lines names maybe values
        lappend control {*}$lines
        lappend expect {*}$names
        lappend optional {*}$maybe
        set echo [dict merge $echo $values]
        set total [expr {$total + [dict get $timing end] / [dict get $timing step]}]
        incr n
    }

    set fields [dict merge [deck::common] [dict create \
        cell $name label $label subckts [deck::subckt $name] \
        params [deck::param_line $defaults] sources [pin_sources $pins $slots] \
        instance [deck::instance xdut $name {}] output $output \
        load [util::spice_number $load] trials [join $control \n]]]
    set text [deck::fill constraint.sp $fields]
    return [pool::job "[cells::short $name] constraints $label ([llength $trials] trials)" $text \
        $expect optional $optional echo $echo steps [expr {round($total)}]]
}

# ------------------------------------------------------------------------------
# Pass rules
# ------------------------------------------------------------------------------

proc constraint::measured {values name} {
    if {![dict exists $values $name]} {
        error "measurement $name is missing"
    }
    set value [dict get $values $name]
    if {![util::is_number $value]} {
        error "measurement $name is garbled: '$value'"
    }
    return $value
}

# Outcome of trial n from a deck's values. The delay runs from the related
# edge (rule edge) or the constrained pin's edge (rule latch) to the output's
# crossing, and is "absent" when the output never crossed.
proc constraint::outcome {rule values absent n} {
    set suffix _t$n
    set result {}
    foreach {key name} {start s final f high h low l related rc data dc} {
        dict set result $key [measured $values $name$suffix]
    }
    if {$rule eq "still"} {
        dict set result delay none
        return $result
    }
    if {"oc$suffix" in $absent} {
        dict set result delay absent
        return $result
    }
    set crossing [measured $values oc$suffix]
    set reference [expr {$rule eq "latch" ? [dict get $result data] : [dict get $result related]}]
    dict set result delay [expr {$crossing - $reference}]
    return $result
}

# Returns 1 when the trial passes. Rule still: the output never leaves its
# starting rail by more than the rail share. Rules edge and latch: the output
# ends at the other rail and its delay exceeds the relaxed trial's by at most
# the pushout share.
proc constraint::judge {rule start outcome relaxed vdd} {
    variable pushout
    variable rail
    if {$start ni {0 1}} {
        error "start level '$start' is not 0 or 1"
    }
    foreach key {start final high low} {
        if {![dict exists $outcome $key] || ![util::is_number [dict get $outcome $key]]} {
            error "trial outcome lacks a number for $key"
        }
    }
    set band [expr {$rail / 100.0 * $vdd}]
    set level [dict get $outcome start]
    if {abs($level - $start * $vdd) > $band} {
        error "output starts at $level V, outside its rail"
    }
    switch -- $rule {
        still {
            if {$start} {
                set departure [expr {$vdd - [dict get $outcome low]}]
            } else {
                set departure [dict get $outcome high]
            }
            return [expr {$departure <= $band}]
        }
        edge - latch {
            if {abs([dict get $outcome final] - (1 - $start) * $vdd) > $band} {
                return 0
            }
            if {![dict exists $outcome delay]} {
                error "trial outcome lacks its delay"
            }
            set delay [dict get $outcome delay]
            if {$delay eq "absent"} {
                error "output ends at the other rail but its crossing is absent"
            }
            if {![util::is_number $delay] || $delay <= 0} {
                error "delay '$delay' is not a positive time"
            }
            if {![util::is_number $relaxed] || $relaxed <= 0} {
                error "relaxed delay '$relaxed' is not a positive time"
            }
            return [expr {$delay <= (1.0 + $pushout / 100.0) * $relaxed}]
        }
        default {
            error "unknown pass rule '$rule'"
        }
    }
}

# The relaxed trial sets the reference delay, so it must start on its rail,
# end on the other one and have crossed in between.
proc constraint::relaxed_problem {start outcome vdd} {
    variable rail
    set band [expr {$rail / 100.0 * $vdd}]
    if {abs([dict get $outcome start] - $start * $vdd) > $band} {
        return "starts at [dict get $outcome start] V, outside its rail"
    }
    if {abs([dict get $outcome final] - (1 - $start) * $vdd) > $band} {
        return "ends at [dict get $outcome final] V, short of the other rail"
    }
    set delay [dict get $outcome delay]
    if {![util::is_number $delay] || $delay <= 0} {
        return "has no positive delay ('$delay')"
    }
    return ""
}

# ------------------------------------------------------------------------------
# Lock-step bisection
# ------------------------------------------------------------------------------

proc constraint::nanoseconds {value} {
    return "[format %.4g [expr {$value * 1e9}]] ns"
}

# sides: key -> early (passes while the constrained pin moves early enough)
# or late. evaluate is a command prefix that takes a list of {key offset
# bracket} and returns one record per request, each a dict with pass. Every
# search advances on the same call, so each call is one step of decks.
# Returns key -> {status ok|failed reason pass fail trials}.
proc constraint::bisect {sides evaluate} {
    variable steps
    variable inner
    variable outer
    set state {}
    dict for {key side} $sides {
        if {$side ni {early late}} {
            error "search $key has unknown side '$side'"
        }
        dict set state $key [dict create status open side $side trials {}]
    }

    # bracket ends
    set requests {}
    dict for {key side} $sides {
        lappend requests [list $key -$inner [list -$inner $inner]] [list $key $inner [list -$inner $inner]]
    }
    set state [record $state $requests [{*}$evaluate $requests]]
    set requests {}
    dict for {key search} $state {
        lassign [dict get $search trials] early late
        set passes [list [dict get $early pass] [dict get $late pass]]
        if {[dict get $search side] eq "late"} {
            set passes [lreverse $passes]
        }
        # passes now reads {near side, far side} as seen from the passing side
        set near [expr {[dict get $search side] eq "early" ? -$inner : $inner}]
        set far [expr {-$near}]
        switch -- $passes {
            {1 0} {
                dict set state $key pass $near
                dict set state $key fail $far
            }
            {1 1} {
                dict set state $key pass $far
                set wide [expr {$far > 0 ? $outer : -$outer}]
                dict set state $key wide $wide
                lappend requests [list $key $wide [lsort -real [list $far $wide]]]
            }
            {0 0} {
                dict set state $key fail $near
                set wide [expr {$near > 0 ? $outer : -$outer}]
                dict set state $key wide $wide
                lappend requests [list $key $wide [lsort -real [list $near $wide]]]
            }
            {0 1} {
                dict set state $key status failed
                dict set state $key reason "passes only on the wrong side of the related edge ([nanoseconds $near] fails, [nanoseconds $far] passes)"
            }
        }
    }

    # one widening
    if {[llength $requests]} {
        set state [record $state $requests [{*}$evaluate $requests]]
        foreach request $requests {
            set key [lindex $request 0]
            set wide [dict get $state $key wide]
            set last [lindex [dict get $state $key trials] end]
            if {[dict exists $state $key pass]} {
                if {[dict get $last pass]} {
                    dict set state $key status failed
                    dict set state $key reason "passes at both ends of the widened bracket ([nanoseconds [dict get $state $key pass]] and [nanoseconds $wide])"
                } else {
                    dict set state $key fail $wide
                }
            } else {
                if {[dict get $last pass]} {
                    dict set state $key pass $wide
                } else {
                    dict set state $key status failed
                    dict set state $key reason "fails at both ends of the widened bracket ([nanoseconds [dict get $state $key fail]] and [nanoseconds $wide])"
                }
            }
        }
    }

    for {set step 0} {$step < $steps} {incr step} {
        set requests {}
        dict for {key search} $state {
            if {[dict get $search status] ne "open"} {
                continue
            }
            set pass [dict get $search pass]
            set fail [dict get $search fail]
            set middle [expr {($pass + $fail) / 2.0}]
            lappend requests [list $key $middle [lsort -real [list $pass $fail]]]
        }
        if {[llength $requests] == 0} {
            break
        }
        set state [record $state $requests [{*}$evaluate $requests]]
        foreach request $requests {
            lassign $request key middle
            if {[dict get [lindex [dict get $state $key trials] end] pass]} {
                dict set state $key pass $middle
            } else {
                dict set state $key fail $middle
            }
        }
    }

    set result {}
    dict for {key search} $state {
        if {[dict get $search status] eq "open"} {
            dict set search status ok
        }
        dict unset search wide
        dict set result $key $search
    }
    return $result
}

proc constraint::record {state requests records} {
    if {[llength $records] != [llength $requests]} {
        error "evaluation returned [llength $records] records for [llength $requests] trials"
    }
    foreach request $requests record $records {
        lassign $request key offset
        if {![dict exists $record pass] || [dict get $record pass] ni {0 1}} {
            error "trial of $key at [nanoseconds $offset] has no pass or fail"
        }
        dict set record offset $offset
        set trials [dict get $state $key trials]
        lappend trials $record
        dict set state $key trials $trials
    }
    return $state
}

# A setup or recovery value is how long before the related edge the
# constrained pin must settle, a hold or removal value how long after it it
# must stay, so the passing offset changes sign only for the early side.
proc constraint::value {side offset} {
    if {$side eq "early"} {
        return [expr {-$offset}]
    }
    return $offset
}

# The written value at a grid point is the most demanding of its cases.
proc constraint::worst {values} {
    return [util::maximum $values]
}

# ------------------------------------------------------------------------------
# Running trials in ngspice
# ------------------------------------------------------------------------------

# Runs the requested trials plus the relaxed trial of every edge or latch
# search that has none yet, all split into decks of at least the least count.
proc constraint::evaluate {cell searches requests} {
    variable relaxed
    variable round
    variable least
    variable count

    set trials {}
    set kinds {}
    foreach request $requests {
        lassign $request key offset bracket
        set search [dict get $searches $key]
        if {[dict get $search rule] ne "still" && ![dict exists $relaxed $key]
            && [list relaxed $key] ni $kinds} {
            set far [far_offset $search]
            lappend trials [list $search $far [list $far $far]]
            lappend kinds [list relaxed $key]
        }
    }
    foreach request $requests {
        lassign $request key offset bracket
        lappend trials [list [dict get $searches $key] $offset $bracket]
        lappend kinds [list request $key]
    }

    set groups [deck::split_points $trials $least [pool::workers]]
    util::say "[cells::short [dict get $cell name]] constraints step $round: [llength $trials] trials in [llength $groups] decks"
    set outcomes [run_groups $cell $groups "step $round"]
    incr round
    incr count [llength $trials]

    set results {}
    set index 0
    foreach group $groups outcome $outcomes {
        set values [dict get $outcome values]
        set absent [dict get $outcome absent]
        set n 0
        foreach trial $group {
            lappend results [lindex $kinds $index] [outcome [dict get [lindex $trial 0] rule] $values $absent $n]
            incr n
            incr index
        }
    }

    set vdd $deck::vdd
    foreach {kind result} $results {
        lassign $kind what key
        if {$what ne "relaxed"} {
            continue
        }
        set search [dict get $searches $key]
        set problem [relaxed_problem [dict get $search start] $result $vdd]
        if {$problem ne ""} {
            error "relaxed trial of [describe $search] $problem"
        }
        dict set result offset [far_offset $search]
        dict set relaxed $key $result
    }

    set records {}
    foreach {kind result} $results {
        lassign $kind what key
        if {$what ne "request"} {
            continue
        }
        set search [dict get $searches $key]
        set reference 0
        if {[dict get $search rule] ne "still"} {
            set reference [dict get $relaxed $key delay]
        }
        if {[catch {judge [dict get $search rule] [dict get $search start] $result $reference $vdd} passed]} {
            error "trial of [describe $search]: $passed"
        }
        dict set result pass $passed
        lappend records $result
    }
    return $records
}

# Decks that finished stay in the cache, so only the aborted ones are rebuilt
# with the next step factor.
proc constraint::run_groups {cell groups label} {
    variable factors
    set outcomes {}
    set pending {}
    for {set part 0} {$part < [llength $groups]} {incr part} {
        lappend pending $part
    }
    for {set attempt 0} {[llength $pending]} {incr attempt} {
        set jobs {}
        foreach part $pending {
            lappend jobs [job $cell [lindex $groups $part] "$label part $part" $attempt]
        }
        if {![catch {pool::run $jobs} results]} {
            foreach part $pending result $results {
                dict set outcomes $part $result
            }
            break
        }
        if {$attempt + 1 >= [llength $factors] || ![string match "*Timestep too small*" $results]} {
            error $results
        }
        set failed {}
        foreach part $pending job $jobs {
            if {[pool::cached [pool::key [dict get $job deck]]] eq ""} {
                lappend failed $part
            } else {
                dict set outcomes $part [lindex [pool::run [list $job]] 0]
            }
        }
        util::say "[llength $failed] decks of $label aborted on a time step, rerun with step factor [lindex $factors $attempt+1]"
        set pending $failed
    }
    set ordered {}
    for {set part 0} {$part < [llength $groups]} {incr part} {
        lappend ordered [dict get $outcomes $part]
    }
    return $ordered
}

proc constraint::describe {search} {
    return [format "%s %s %s (related %s, constrained %s, case %d)" \
        [dict get $search pin] [dict get $search timing_type] [dict get $search table] \
        [nanoseconds [dict get $search related_slew]] [nanoseconds [dict get $search constrained_slew]] \
        [dict get $search case]]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# Collects each entry's tables from the finished searches. A grid point with a
# failed case has no value, and its table is left out with the reason.
proc constraint::tables {cell searches outcome} {
    set name [dict get $cell name]
    set result {}
    set failures {}
    dict for {id entry} [dict get $cell constraints] {
        set pin [dict get $entry pin]
        set related [dict get $entry related]
        set type [dict get $entry timing_type]
        lassign [kit::constraint_index $name $pin $related $type] first second
        set data [dict create pin $pin related $related timing_type $type \
            related_index $first constrained_index $second searches {}]
        foreach table {rise fall} {
            if {![dict exists $entry $table]} {
                continue
            }
            set rows {}
            set complete 1
            for {set i 0} {$i < [llength $first]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $second]} {incr j} {
                    set candidates {}
                    for {set k 0} {$k < [llength [dict get $entry $table]]} {incr k} {
                        set key [list $id $table $i $j $k]
                        set search [dict get $searches $key]
                        set found [dict get $outcome $key]
                        set summary [dict create related_slew [dict get $search related_slew] \
                            constrained_slew [dict get $search constrained_slew] \
                            rule [dict get $search rule] side [dict get $search side] \
                            status [dict get $found status] trials [dict get $found trials]]
                        if {[dict exists $found relaxed]} {
                            dict set summary relaxed [dict get $found relaxed]
                        }
                        if {[dict get $found status] eq "ok"} {
                            set value [value [dict get $search side] [dict get $found pass]]
                            dict set summary value $value
                            dict set summary pass [dict get $found pass]
                            dict set summary fail [dict get $found fail]
                            lappend candidates $value
                        } else {
                            dict set summary reason [dict get $found reason]
                            lappend failures "$pin $type ${table}_constraint: [describe $search] [dict get $found reason]"
                            set complete 0
                        }
                        dict set data searches [list $table $i $j $k] $summary
                    }
                    if {[llength $candidates] == [llength [dict get $entry $table]]} {
                        lappend row [worst $candidates]
                    }
                }
                lappend rows $row
            }
            if {$complete} {
                dict set data ${table}_constraint $rows
            }
        }
        dict set result $id $data
    }
    return [list $result $failures]
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

# Constraint runs use the smallest load of the kit's arc from the related pin
# to the watched output.
proc constraint::output_load {cell} {
    set name [dict get $cell name]
    set loads {}
    dict for {id entry} [dict get $cell constraints] {
        lassign [kit::arc_index $name [dict get $entry related] [dict get $entry output]] slews index
        lappend loads [lindex $index 0]
    }
    return [util::minimum $loads]
}

proc constraint::run {short} {
    variable relaxed
    variable round
    variable count
    set cell [cells::load $short]
    deck::configure [kit::header]
    set name [dict get $cell name]
    set path [util::build constraints $short.tcl]
    set result [dict create generated "by tclsh exalt.tcl constraints $short, do not edit" \
        cell $name]

    if {[dict size [dict get $cell constraints]] == 0} {
        dict set result status complete
        dict set result trials 0
        dict set result constraints {}
        util::write_dict $path $result
        util::say "$short has no constraint pins"
        return $result
    }

    dict for {id entry} [dict get $cell constraints] {
        check_entry $cell $id $entry
    }
    set load [output_load $cell]
    set searches [searches $cell $load]
    set sides {}
    dict for {key search} $searches {
        dict set sides $key [dict get $search side]
    }
    set relaxed {}
    set round 0
    set count 0
    util::say "$short: [dict size $searches] constraint searches"
    set outcome [bisect $sides [list [namespace current]::evaluate $cell $searches]]
    dict for {key found} $outcome {
        if {[dict exists $relaxed $key]} {
            dict set outcome $key relaxed [dict get $relaxed $key]
        }
    }
    lassign [tables $cell $searches $outcome] constraints failures

    dict set result load $load
    dict set result trials $count
    dict set result decks $round
    dict set result status [expr {[llength $failures] ? "failed" : "complete"}]
    dict set result failures $failures
    dict set result constraints $constraints
    util::write_dict $path $result
    util::say "$short: $count constraint trials in $round steps"
    if {[llength $failures]} {
        error "$short: [llength $failures] constraint searches failed\n    [join $failures "\n    "]"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Liberty text
# ------------------------------------------------------------------------------

proc constraint::result {short} {
    set data [util::read_dict [util::build constraints $short.tcl]]
    foreach key {cell status constraints} {
        if {![dict exists $data $key]} {
            error "constraints of $short have no $key"
        }
    }
    if {[dict get $data status] ne "complete"} {
        error "constraints of $short are incomplete:\n    [join [dict get $data failures] "\n    "]"
    }
    return $data
}

proc constraint::template_name {entry} {
    return "exalt_constraint_[llength [dict get $entry related_index]]x[llength [dict get $entry constrained_index]]"
}

proc constraint::templates {short} {
    set templates {}
    dict for {id entry} [dict get [result $short] constraints] {
        dict set templates [template_name $entry] [dict create \
            variable_1 related_pin_transition variable_2 constrained_pin_transition \
            rows [llength [dict get $entry related_index]] \
            columns [llength [dict get $entry constrained_index]]]
    }
    return $templates
}

proc constraint::time_scale {} {
    set unit [dict get [kit::header] time_unit]
    if {$unit ne "1ns"} {
        error "time_unit $unit is not supported"
    }
    return 1e9
}

proc constraint::timing_text {short pin} {
    set data [result $short]
    set scale [time_scale]
    set groups {}
    dict for {id entry} [dict get $data constraints] {
        if {[dict get $entry pin] ne $pin} {
            continue
        }
        set template [template_name $entry]
        set first [util::scaled [dict get $entry related_index] $scale]
        set second [util::scaled [dict get $entry constrained_index] $scale]
        set lines [list "            timing () \{"]
        lappend lines "                related_pin : \"[dict get $entry related]\";"
        lappend lines "                timing_type : \"[dict get $entry timing_type]\";"
        foreach table {rise_constraint fall_constraint} {
            if {![dict exists $entry $table]} {
                continue
            }
            set rows {}
            foreach row [dict get $entry $table] {
                lappend rows [util::scaled $row $scale]
            }
            lappend lines [liberty::table_text 16 $table $template $first $second $rows]
        }
        lappend lines "            \}"
        lappend groups [join $lines \n]
    }
    return [join $groups \n]
}
