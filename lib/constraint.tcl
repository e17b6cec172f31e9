# ==============================================================================
# constraint.tcl : setup, hold, recovery and removal by a safeguarded search
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package require exalt::pool
package require exalt::deck
package require exalt::liberty
package require exalt::cells
package require exalt::kit
package require exalt::table
package provide exalt::constraint 1.0

namespace eval constraint {
    # The inner bracket halves to the resolution in twelve steps, and a
    # bracket widened toward the outer one may need up to fourteen.
    variable steps    12
    variable halvings 14
    variable inner    0.5e-9
    variable outer    2e-9
    variable pushout  10.0
    variable rail     10.0
    variable relax    0.5e-9
    variable tail     0.6e-9
    variable least    18
    variable rules    {edge still latch}
    variable rounds   4
    variable predict_abs 15e-12
    variable predict_pct 10.0

    # Trials take a 2 ps largest step at every slew, not the delay decks'
    # 1 ps or a fiftieth of a fast ramp, because the pass rule only compares
    # delays at a 10 % pushout. Each trial then costs about a third as much.
    variable largest  2e-12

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
    if {[dict exists $entry probes]} {
        foreach point [dict get $entry probes] {
            if {[llength $point] != 2 || ![util::is_number [lindex $point 0]] || ![util::is_number [lindex $point 1]]
                || [lindex $point 0] <= 0 || [lindex $point 1] <= 0} {
                error "constraint $id of $short has a garbled probe point '$point'"
            }
        }
    }
    foreach table $tables {
        set cases [dict get $entry $table]
        if {[llength $cases] == 0} {
            error "constraint $id/$table of $short has no case"
        }
        foreach case $cases {
            check_case $case {initial start rule} $inputs "constraint $id/$table of $short"
            set ready [prepared [dict get $case initial] [case_prepare $entry $case] $inputs \
                "constraint $id/$table of $short"]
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

# A case is a dictionary with every key, whose initial levels set every
# input. what names the table in messages.
proc constraint::check_case {case keys inputs what} {
    if {[catch {dict size $case}]} {
        error "$what has a garbled case"
    }
    foreach key $keys {
        if {![dict exists $case $key]} {
            error "$what has a case without $key"
        }
    }
    set initial [dict get $case initial]
    foreach input $inputs {
        if {![dict exists $initial $input] || [dict get $initial $input] ni {0 1}} {
            error "$what leaves $input unset"
        }
    }
}

# The levels the inputs stand at once the preparation steps, each {pin
# level}, have run.
proc constraint::prepared {initial prepare inputs what} {
    set ready $initial
    foreach step $prepare {
        if {[llength $step] != 2 || [lindex $step 0] ni $inputs || [lindex $step 1] ni {0 1}} {
            error "$what has a garbled prepare step '$step'"
        }
        dict set ready [lindex $step 0] [lindex $step 1]
    }
    return $ready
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

# Every grid point crossed with every other, along the two index axes.
proc constraint::grid_points {first second} {
    set points {}
    foreach x $first {
        foreach y $second {
            lappend points [list $x $y]
        }
    }
    return $points
}

# In every cell of the grid the midpoint, the quarter points of the related
# interval at the constrained midpoint and those of the constrained interval
# at the related midpoint, so each lies off the grid in both axes and every
# interval of either axis is seen at a quarter, a half and three quarters of
# its width across the middle of the other.
proc constraint::held_out_points {first second} {
    set points {}
    foreach across [table::quarters $first] {
        lassign $across x_low x_middle x_high
        foreach along [table::quarters $second] {
            lassign $along y_low y_middle y_high
            lappend points [list $x_low $y_middle] [list $x_middle $y_low] [list $x_middle $y_middle] \
                [list $x_middle $y_high] [list $x_high $y_middle]
        }
    }
    return $points
}

# The probe points of every entry in seconds, id -> list of {related
# constrained}. Each must lie on its start grid's span, because refinement
# can only split an interval that holds it, and a coordinate that a halving
# reaches takes the halving's own value, so it is searched once.
proc constraint::probe_points {cell axes} {
    set short [cells::short [dict get $cell name]]
    set probes {}
    dict for {id entry} [dict get $cell constraints] {
        set list {}
        if {[dict exists $entry probes]} {
            foreach point [dict get $entry probes] {
                set point [lmap value $point {expr {$value * 1e-9}}]
                foreach value $point grid [dict get $axes $id] {
                    if {![table::spans $grid $value]} {
                        error "probe point [point_name {*}$point] of $short $id lies outside its grid"
                    }
                }
                lappend list [lmap value $point grid [dict get $axes $id] {table::snap $grid $value}]
            }
        }
        dict set probes $id $list
    }
    return $probes
}

# The sky130 tables bend sharply below about 0.13 ns of either slew, inside
# the kit's first interval, so that interval starts halved and its first
# half halved again. Two rounds of refinement then reach the bend.
proc constraint::start_axis {index} {
    if {[llength $index] < 2} {
        error "constraint index '$index' has fewer than two values"
    }
    set last {}
    foreach value $index {
        if {![util::is_number $value]} {
            error "constraint index '$index' holds '$value', which is no number"
        }
        if {$last ne "" && $value <= $last} {
            error "constraint index '$index' does not rise"
        }
        set last $value
    }
    lassign $index low high
    set middle [expr {($low + $high) / 2.0}]
    set quarter [expr {($low + $middle) / 2.0}]
    return [lsort -real [concat [list [lindex $index 0] $quarter $middle] [lrange $index 1 end]]]
}

# The start grid of each entry: id -> {related constrained}.
proc constraint::start_axes {cell} {
    set name [dict get $cell name]
    set axes {}
    dict for {id entry} [dict get $cell constraints] {
        set index [kit::constraint_index $name [dict get $entry pin] [dict get $entry related] \
            [dict get $entry timing_type]]
        dict set axes $id [list [start_axis [lindex $index 0]] [start_axis [lindex $index 1]]]
    }
    return $axes
}

# One search per table, case and point. points: id -> list of {related
# constrained} slews, by default the kit's grid. Keys are "id table case
# related constrained", so a point searched in one round serves the next.
proc constraint::searches {cell load {points {}}} {
    variable types
    set name [dict get $cell name]
    set searches {}
    dict for {id entry} [dict get $cell constraints] {
        set tables [check_entry $cell $id $entry]
        set pin [dict get $entry pin]
        set related [dict get $entry related]
        set type [dict get $entry timing_type]
        kit_axes $name $pin $related $type
        if {[dict exists $points $id]} {
            set list [dict get $points $id]
        } else {
            set list [grid_points {*}[kit::constraint_index $name $pin $related $type]]
        }
        lassign [dict get $types $type] side edge
        foreach table $tables {
            set k 0
            foreach case [dict get $entry $table] {
                foreach point $list {
                    lassign $point related_slew constrained_slew
                    dict set searches [list $id $table $k $related_slew $constrained_slew] [dict create \
                        id $id pin $pin related $related timing_type $type table $table \
                        case $k related_slew $related_slew \
                        constrained_slew $constrained_slew side $side edge $edge \
                        initial [dict get $case initial] start [dict get $case start] \
                        rule [dict get $case rule] prepare [case_prepare $entry $case] \
                        output [dict get $entry output] load $load]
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

# The preparation steps as fast ramps from the lead on, each followed by the
# fast settling time. Returns {changes ready}.
proc constraint::preparation {steps} {
    set time $deck::lead
    set changes {}
    foreach step $steps {
        lassign $step pin value
        set swing [deck::full_swing $deck::fast_slew]
        lappend changes [list $pin $time [expr {$time + $swing}] $value]
        set time [expr {$time + $swing + $deck::fast_settle}]
    }
    return [list $changes $time]
}

# Offsets are the constrained pin's 50 % crossing less the related pin's. The
# related edge is placed late enough that the earliest offset of the bracket
# still starts its ramp after the preparation, and the window closes one tail
# after the last ramp the bracket allows, so windows shrink with the bracket.
proc constraint::schedule {search offset bracket {attempt 0}} {
    variable tail
    variable largest
    variable factors
    lassign $bracket early late
    if {$offset < $early - 1e-15 || $offset > $late + 1e-15} {
        error "offset $offset lies outside its bracket $bracket"
    }
    lassign [preparation [dict get $search prepare]] changes ready

    set half_clock [expr {[deck::full_swing [dict get $search related_slew]] / 2.0}]
    set half_data [expr {[deck::full_swing [dict get $search constrained_slew]] / 2.0}]
    set clock [expr {$ready + max($half_clock, $half_data - $early)}]
    set data [expr {$clock + $offset}]
    lappend changes [list [dict get $search related] [expr {$clock - $half_clock}] \
        [expr {$clock + $half_clock}] [expr {[dict get $search edge] eq "rise"}]]
    lappend changes [list [dict get $search pin] [expr {$data - $half_data}] \
        [expr {$data + $half_data}] [expr {[dict get $search table] eq "rise"}]]

    set stop [expr {$clock + max($half_clock, $late + $half_data) + $tail}]
    set step [expr {$largest * [lindex $factors $attempt]}]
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
# slots sit past the end of the run and keep the last level. A pin's ramp may
# start where its last one ends only when touching is set.
proc constraint::slot_params {pins search timing slots vdd {touching 1}} {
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
            set start [lindex $change 0]
            if {$start < $last || ($start == $last && !$touching)} {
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
    return $params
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
        lappend lines "meas tran ol$suffix when v($output)=$out_mid $direction=LAST td=$ready"
        lappend expect oc$suffix ol$suffix
        lappend optional oc$suffix ol$suffix
    }
    return [list $lines $expect $optional $echo]
}

# trials: list of {search offset bracket}, all of one cell and one output load.
proc constraint::job {cell trials label {attempt 0}} {
    set parts {}
    foreach trial $trials {
        lassign $trial search offset bracket
        set timing [schedule $search $offset $bracket $attempt]
        set n [llength $parts]
        lappend parts [list $search $timing \
            "* trial $n: [dict get $search id] [dict get $search table] at [nanoseconds [dict get $search related_slew]] and [nanoseconds [dict get $search constrained_slew]] case [dict get $search case], offset [util::spice_number $offset]" \
            [trial_lines $search $timing $n]]
    }
    return [trial_deck $cell $parts constraint.sp constraints $label]
}

# One deck from the trials of a stage. parts: one {search timing comment
# measures} per trial, measures as the stage's trial_lines returns them.
proc constraint::trial_deck {cell parts template what label {touching 1}} {
    set name [dict get $cell name]
    set pins [input_pins $cell]
    set vdd $deck::vdd
    set first [lindex $parts 0 0]
    set output [string tolower [dict get $first output]]
    set load [dict get $first load]

    set slots {}
    foreach pin $pins {
        dict set slots $pin 0
    }
    foreach part $parts {
        lassign $part search timing
        if {[string tolower [dict get $search output]] ne $output || [dict get $search load] != $load} {
            error "trials of one deck must share the output and its load"
        }
        set count {}
        foreach change [dict get $timing changes] {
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
    foreach part $parts {
        lassign $part search timing comment measures
        set params [slot_params $pins $search $timing $slots $vdd $touching]
        if {$n == 0} {
            set defaults $params
        }
        lappend control $comment
        lappend control {*}[deck::alter_lines $params]
        lassign $measures lines names maybe values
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
    set text [deck::fill $template $fields]
    return [pool::job "[cells::short $name] $what $label ([llength $parts] trials)" $text \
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
        if {"ol$suffix" ni $absent} {
            error "measurement ol$suffix is present without oc$suffix"
        }
        dict set result delay absent
        dict set result recrossed 0
        return $result
    }
    set crossing [measured $values oc$suffix]
    set last [measured $values ol$suffix]
    set reference [expr {$rule eq "latch" ? [dict get $result data] : [dict get $result related]}]
    dict set result delay [expr {$crossing - $reference}]
    # a first and a last crossing that differ mean the output fell back between them
    dict set result recrossed [expr {abs($last - $crossing) > 1e-14}]
    return $result
}

# Returns 1 when the trial passes. Rule still: the output never leaves its
# starting rail by more than the rail share. Rules edge and latch: the output
# ends at the other rail and its delay exceeds the relaxed trial's by at most
# the pushout share.
proc constraint::judge {rule start outcome relaxed vdd} {
    if {$start ni {0 1}} {
        error "start level '$start' is not 0 or 1"
    }
    set band [rail_band $start $outcome {start final high low} $vdd]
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
            if {abs([dict get $outcome final] - (1 - $start) * $vdd) > $band || [recrossed $outcome]} {
                return 0
            }
            if {![dict exists $outcome delay]} {
                error "trial outcome lacks its delay"
            }
            set delay [dict get $outcome delay]
            if {$delay eq "absent"} {
                error "output ends at the other rail but its crossing is absent"
            }
            return [within_pushout $delay $relaxed]
        }
        default {
            error "unknown pass rule '$rule'"
        }
    }
}

# The band around a rail that the output must keep, in volts. The outcome
# must hold a number for every key and start inside the band of its rail.
proc constraint::rail_band {start outcome keys vdd} {
    variable rail
    foreach key $keys {
        if {![dict exists $outcome $key] || ![util::is_number [dict get $outcome $key]]} {
            error "trial outcome lacks a number for $key"
        }
    }
    set band [expr {$rail / 100.0 * $vdd}]
    set level [dict get $outcome start]
    if {abs($level - $start * $vdd) > $band} {
        error "output starts at $level V, outside its rail"
    }
    return $band
}

# 1 when the delay exceeds the relaxed trial's by at most the pushout share.
proc constraint::within_pushout {delay relaxed} {
    variable pushout
    if {![util::is_number $delay] || $delay <= 0} {
        error "delay '$delay' is not a positive time"
    }
    if {![util::is_number $relaxed] || $relaxed <= 0} {
        error "relaxed delay '$relaxed' is not a positive time"
    }
    return [expr {$delay <= (1.0 + $pushout / 100.0) * $relaxed}]
}

# The quantity of an edge or latch trial that ends on the other rail with a
# delay: the delay less the pushout share over the relaxed trial's, in
# seconds, which is at most zero exactly when the trial passes and rises
# smoothly toward the point where the output stops switching. A trial that
# misses a level, and every still trial, whose departure from its rail is a
# step, carry none.
proc constraint::quantity {rule start outcome relaxed vdd} {
    variable pushout
    if {$rule eq "still"} {
        return none
    }
    if {$rule ni {edge latch}} {
        error "unknown pass rule '$rule'"
    }
    set band [rail_band $start $outcome {start final high low} $vdd]
    if {abs([dict get $outcome final] - (1 - $start) * $vdd) > $band || [recrossed $outcome]} {
        return none
    }
    set delay [dict get $outcome delay]
    if {![util::is_number $delay]} {
        return none
    }
    within_pushout $delay $relaxed
    return [expr {$delay - (1.0 + $pushout / 100.0) * $relaxed}]
}

# 1 when the output crossed half supply more than once toward its new rail,
# so it fell back after its first crossing.
proc constraint::recrossed {outcome} {
    if {![dict exists $outcome recrossed] || [dict get $outcome recrossed] ni {0 1}} {
        error "trial outcome lacks its crossing count"
    }
    return [dict get $outcome recrossed]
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
    if {[recrossed $outcome]} {
        return "crosses half supply, falls back and crosses again"
    }
    set delay [dict get $outcome delay]
    if {![util::is_number $delay] || $delay <= 0} {
        return "has no positive delay ('$delay')"
    }
    return ""
}

# ------------------------------------------------------------------------------
# Lock-step search
# ------------------------------------------------------------------------------

proc constraint::nanoseconds {value} {
    return "[format %.4g [expr {$value * 1e9}]] ns"
}

# sides: key -> early (passes while the constrained pin moves early enough)
# or late. evaluate is a command prefix that takes a list of {key offset
# bracket} and returns one record per request, each a dict with pass and,
# where the trial carries one, quantity (see constraint::quantity). Every
# search advances on each call, so each call is one step of decks.
# brackets: key -> {low high}, a first bracket predicted for that search.
# A search with no predicted bracket tries both ends of the inner bracket.
# A predicted search tries the bracket's centre first and then the end on
# the side where the centre puts the boundary, so a bracket that straddles
# costs one trial less than both ends. A bracket that does not straddle
# steps out by four of its widths, then to the inner and outer brackets, and
# a search whose ends still agree tries the outer end on the other side
# before it fails. The bracket is then narrowed until it is no wider than
# the resolution, never in more trials than bisection from the same bracket
# (constraint::next_offset). Returns key -> {status ok|failed reason pass
# fail trials secant_steps}.
proc constraint::bisect {sides evaluate {brackets {}}} {
    variable steps
    variable inner
    variable outer
    variable halvings
    set resolution [expr {2.0 * $inner / (1 << $steps)}]
    set state {}
    dict for {key side} $sides {
        if {$side ni {early late}} {
            error "search $key has unknown side '$side'"
        }
        set search [dict create status open side $side trials {} bracket [list -$inner $inner] \
            predicted 0 secant_steps 0]
        if {[dict exists $brackets $key]} {
            lassign [lsort -real [dict get $brackets $key]] low high
            if {!($high > $low)} {
                error "search $key has an empty bracket"
            }
            dict set search bracket [list $low $high]
            dict set search predicted 1
        }
        dict set state $key $search
    }

    # both ends of an inner bracket, the centre of a predicted one
    set requests {}
    dict for {key search} $state {
        lassign [dict get $search bracket] low high
        if {[dict get $search predicted]} {
            lappend requests [list $key [expr {($low + $high) / 2.0}] [list $low $high]]
        } else {
            lappend requests [list $key $low [list $low $high]] [list $key $high [list $low $high]]
        }
    }
    set state [record $state $requests [{*}$evaluate $requests]]
    dict for {key search} $state {
        lassign [dict get $search bracket] low high
        set early [expr {[dict get $search side] eq "early"}]
        if {[dict get $search predicted]} {
            if {[dict get [lindex [dict get $search trials] 0] pass] == $early} {
                dict set state $key end $high
            } else {
                dict set state $key end $low
            }
            continue
        }
        lassign [dict get $search trials] first second
        # the end on the passing side first
        if {$early} {
            lassign [list $low $high [dict get $first pass] [dict get $second pass]] near far near_pass far_pass
        } else {
            lassign [list $high $low [dict get $second pass] [dict get $first pass]] near far near_pass far_pass
        }
        switch -- "$near_pass $far_pass" {
            {1 0} {
                dict set state $key pass $near
                dict set state $key fail $far
            }
            {1 1} {
                dict set state $key pass $far
                dict set state $key origin $far
            }
            {0 0} {
                dict set state $key fail $near
                dict set state $key origin $near
            }
            {0 1} {
                dict set state $key status failed
                dict set state $key reason [wrong_side $near $far]
            }
        }
    }

    # closing, widening and narrowing, every search one trial per call
    while 1 {
        set requests {}
        set kinds {}
        dict for {key search} $state {
            if {[dict get $search status] ne "open"} {
                continue
            }
            set early [expr {[dict get $search side] eq "early"}]
            if {[dict exists $search end]} {
                lappend requests [list $key [dict get $search end] [dict get $search bracket]]
                lappend kinds close
                continue
            }
            if {!([dict exists $search pass] && [dict exists $search fail])} {
                if {[dict exists $search pass]} {
                    set known [dict get $search pass]
                    set direction [expr {$early ? 1 : -1}]
                } else {
                    set known [dict get $search fail]
                    set direction [expr {$early ? -1 : 1}]
                }
                set next [widened $search $known $direction]
                if {$next eq ""} {
                    # ends that agree out to the outer end: the other outer end tells a wrong side
                    dict set state $key known $known
                    set other [expr {-$direction * $outer}]
                    lappend requests [list $key $other [lsort -real [list $other $known]]]
                    lappend kinds check
                    continue
                }
                lappend requests [list $key $next [lsort -real [list $known $next]]]
                lappend kinds widen
                continue
            }
            set pass [dict get $search pass]
            set fail [dict get $search fail]
            if {![dict exists $search left]} {
                set left [needed [expr {abs($pass - $fail)}] $resolution]
                if {[dict exists $search budget]} {
                    set left [expr {max($left, [dict get $search budget])}]
                }
                set left [expr {min($halvings, $left)}]
                dict set state $key left $left
                dict set search left $left
            }
            lassign [next_offset [dict get $search trials] $pass $fail [dict get $search left] $resolution] next secant
            if {$next eq ""} {
                continue
            }
            lappend requests [list $key $next [lsort -real [list $pass $fail]]]
            lappend kinds [expr {$secant ? "secant" : "halve"}]
        }
        if {[llength $requests] == 0} {
            break
        }
        set state [record $state $requests [{*}$evaluate $requests]]
        foreach request $requests kind $kinds {
            lassign $request key next
            set search [dict get $state $key]
            set passed [dict get [lindex [dict get $search trials] end] pass]
            switch -- $kind {
                close {
                    lassign [dict get $search bracket] low high
                    set centre [lindex [dict get $search trials] 0]
                    set middle [expr {($low + $high) / 2.0}]
                    dict unset search end
                    if {[dict get $centre pass] != $passed} {
                        if {$passed} {
                            dict set search pass $next
                            dict set search fail $middle
                        } else {
                            dict set search pass $middle
                            dict set search fail $next
                        }
                        # bisection from the whole bracket would halve it once more
                        dict set search budget [needed [expr {$high - $low}] $resolution]
                    } elseif {$passed} {
                        dict set search pass $next
                        dict set search origin $next
                    } else {
                        dict set search fail $next
                        dict set search origin $next
                    }
                }
                check {
                    set known [dict get $search known]
                    set words [expr {[dict exists $search pass] ? "passes" : "fails"}]
                    dict set search status failed
                    if {$passed != [dict exists $search pass]} {
                        set early [expr {[dict get $search side] eq "early"}]
                        set near [expr {$early ? min($next, $known) : max($next, $known)}]
                        set far [expr {$early ? max($next, $known) : min($next, $known)}]
                        dict set search reason [wrong_side $near $far]
                    } else {
                        dict set search reason "$words at both ends of the widened bracket ([nanoseconds [dict get $search origin]] and [nanoseconds $known])"
                    }
                }
                widen {
                    dict set search [expr {$passed ? "pass" : "fail"}] $next
                }
                secant - halve {
                    dict set search [expr {$passed ? "pass" : "fail"}] $next
                    dict set search left [expr {[dict get $search left] - 1}]
                    if {$kind eq "secant"} {
                        dict incr search secant_steps
                    }
                }
            }
            dict set state $key $search
        }
    }

    set result {}
    dict for {key search} $state {
        if {[dict get $search status] eq "open"} {
            dict set search status ok
        }
        foreach field {bracket predicted origin left budget end known} {
            dict unset search $field
        }
        dict set result $key $search
    }
    return $result
}

proc constraint::wrong_side {near far} {
    return "passes only on the wrong side of the related edge ([nanoseconds $near] fails, [nanoseconds $far] passes)"
}

# Halvings that bring a bracket of this width down to the resolution.
proc constraint::needed {width resolution} {
    if {!($width > 0) || !($resolution > 0)} {
        error "width $width or resolution $resolution is not positive"
    }
    return [expr {max(0, int(ceil(log($width / $resolution) / log(2.0) - 1e-9)))}]
}

# The next offset of a search holding a pass and a fail with left trials,
# as {offset secant}, or {} once the bracket is no wider than resolution or
# no trial is left. Where its two latest trials both carry a quantity, the
# search tries the secant step (constraint::aim) when the worse of its two
# outcomes leaves a bracket that the remaining trials can still halve to the
# resolution, the safe part of the bracket. Otherwise it halves.
proc constraint::next_offset {trials pass fail left resolution} {
    set width [expr {abs($pass - $fail)}]
    if {$left <= 0 || [needed $width $resolution] == 0} {
        return {}
    }
    set target [aim [secant $trials] $pass $fail $resolution]
    if {$target ne ""} {
        set worse [expr {max(abs($target - $pass), abs($fail - $target))}]
        if {1 + [needed $worse $resolution] <= $left} {
            return [list $target 1]
        }
    }
    return [list [expr {($pass + $fail) / 2.0}] 0]
}

# The quantity of a trial record: a number, or none when it carries none.
proc constraint::record_quantity {record} {
    if {![dict exists $record quantity]} {
        return none
    }
    set quantity [dict get $record quantity]
    if {$quantity eq "none" || [util::is_number $quantity]} {
        return $quantity
    }
    error "trial quantity '$quantity' is neither a number nor none"
}

# The offset where the line through the two latest trials' quantities
# crosses zero, or "" when either carries none or the two are level.
proc constraint::secant {trials} {
    if {[llength $trials] < 2} {
        return ""
    }
    lassign [lrange $trials end-1 end] older latest
    set q1 [record_quantity $older]
    set q2 [record_quantity $latest]
    if {$q1 eq "none" || $q2 eq "none" || $q1 == $q2} {
        return ""
    }
    set x1 [dict get $older offset]
    set x2 [dict get $latest offset]
    return [expr {$x2 - $q2 * ($x2 - $x1) / ($q2 - $q1)}]
}

# The trial that a secant estimate suggests inside the bracket pass..fail:
# just across the estimate from the bracket end nearer to it, a quarter of
# the resolution past the estimate and at least half of it from that end, so
# that a good estimate closes the bracket onto that end. "" when the estimate
# lies outside the bracket or the trial would not lie strictly inside.
proc constraint::aim {estimate pass fail resolution} {
    set low [expr {min($pass, $fail)}]
    set high [expr {max($pass, $fail)}]
    if {$estimate eq "" || $estimate < $low || $estimate > $high} {
        return ""
    }
    if {abs($estimate - $pass) <= abs($fail - $estimate)} {
        set near $pass
        set far $fail
    } else {
        set near $fail
        set far $pass
    }
    set direction [expr {$far > $near ? 1.0 : -1.0}]
    set target [expr {$estimate + $direction * $resolution / 4.0}]
    if {$direction * ($target - $near) < $resolution / 2.0} {
        set target [expr {$near + $direction * $resolution / 2.0}]
    }
    if {$direction * ($far - $target) <= 0} {
        return ""
    }
    return $target
}

# Halves the interval between the pass and the fail of every open search
# until it is no wider than resolution, never more than limit times, and
# returns the finished searches. Each request carries the interval as its
# bracket, and value_name names the request's value in the trial records.
proc constraint::halve {state evaluate resolution limit {value_name offset}} {
    dict for {key search} $state {
        if {[dict get $search status] ne "open"} {
            continue
        }
        set width [expr {abs([dict get $search pass] - [dict get $search fail])}]
        set needed [expr {int(ceil(log($width / $resolution) / log(2.0) - 1e-9))}]
        dict set state $key left [expr {min($limit, max(0, $needed))}]
    }
    while 1 {
        set requests {}
        dict for {key search} $state {
            if {[dict get $search status] ne "open" || [dict get $search left] == 0} {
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
        set state [record $state $requests [{*}$evaluate $requests] $value_name]
        foreach request $requests {
            lassign $request key middle
            if {[dict get [lindex [dict get $state $key trials] end] pass]} {
                dict set state $key pass $middle
            } else {
                dict set state $key fail $middle
            }
            dict set state $key left [expr {[dict get $state $key left] - 1}]
        }
    }

    set result {}
    dict for {key search} $state {
        if {[dict get $search status] eq "open"} {
            dict set search status ok
        }
        foreach field {bracket predicted origin left} {
            dict unset search $field
        }
        dict set result $key $search
    }
    return $result
}

# The next offset to try beyond known in the given direction: a predicted
# bracket first steps out by four of its widths, then every search tries the
# inner and the outer bracket's end.
proc constraint::widened {search known direction} {
    variable inner
    variable outer
    set candidates {}
    if {[dict get $search predicted]} {
        lassign [dict get $search bracket] low high
        lappend candidates [expr {[dict get $search origin] + $direction * 4.0 * ($high - $low)}]
    }
    lappend candidates [expr {$direction * $inner}] [expr {$direction * $outer}]
    set beyond {}
    foreach candidate $candidates {
        if {$direction * ($candidate - $known) > 1e-15} {
            lappend beyond $candidate
        }
    }
    if {[llength $beyond] == 0} {
        return {}
    }
    set ordered [lsort -real $beyond]
    return [expr {$direction > 0 ? [lindex $ordered 0] : [lindex $ordered end]}]
}

# Adds each record to its search's trials, with the request's value under
# value_name.
proc constraint::record {state requests records {value_name offset}} {
    if {[llength $records] != [llength $requests]} {
        error "evaluation returned [llength $records] records for [llength $requests] trials"
    }
    foreach request $requests record $records {
        lassign $request key value
        if {![dict exists $record pass] || [dict get $record pass] ni {0 1}} {
            error "trial of $key at [nanoseconds $value] has no pass or fail"
        }
        set quantity [record_quantity $record]
        if {$quantity ne "none" && ($quantity <= 0) != [dict get $record pass]} {
            error "trial of $key at [nanoseconds $value] has quantity $quantity against its pass flag [dict get $record pass]"
        }
        dict set record $value_name $value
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
        dict set result quantity [quantity [dict get $search rule] [dict get $search start] $result $reference $vdd]
        lappend records $result
    }
    return $records
}

# Decks that finished stay in the cache, so only the aborted ones are rebuilt
# with the next step factor. maker builds one deck from a group of trials.
proc constraint::run_groups {cell groups label {maker job}} {
    variable factors
    set outcomes {}
    set pending {}
    for {set part 0} {$part < [llength $groups]} {incr part} {
        lappend pending $part
    }
    for {set attempt 0} {[llength $pending]} {incr attempt} {
        set jobs {}
        foreach part $pending {
            lappend jobs [{*}$maker $cell [lindex $groups $part] "$label part $part" $attempt]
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

# The value of one table at one point: the most demanding of its cases, or
# the reasons of the cases whose search failed.
proc constraint::point_value {entry_cases id table x y found} {
    set candidates {}
    set reasons {}
    for {set k 0} {$k < $entry_cases} {incr k} {
        set key [list $id $table $k $x $y]
        if {![dict exists $found $key]} {
            error "no search of $id $table case $k at [nanoseconds $x] and [nanoseconds $y]"
        }
        set search [dict get $found $key]
        if {[dict get $search status] ne "ok"} {
            lappend reasons [dict get $search reason]
            continue
        }
        lappend candidates [value [dict get $search side] [dict get $search pass]]
    }
    if {[llength $reasons]} {
        return [list {} $reasons]
    }
    return [list [worst $candidates] {}]
}

# Collects each entry's tables on its current axes from the finished
# searches. A grid point with a failed case has no value, and its table is
# left out with the reason.
proc constraint::tables {cell axes searches found} {
    set result {}
    set failures {}
    dict for {id entry} [dict get $cell constraints] {
        lassign [dict get $axes $id] first second
        set data [dict create pin [dict get $entry pin] related [dict get $entry related] \
            timing_type [dict get $entry timing_type] related_index $first constrained_index $second]
        foreach table {rise fall} {
            if {![dict exists $entry $table]} {
                continue
            }
            set cases [llength [dict get $entry $table]]
            set rows {}
            set complete 1
            foreach x $first {
                set row {}
                foreach y $second {
                    lassign [point_value $cases $id $table $x $y $found] value reasons
                    foreach reason $reasons {
                        set search [dict get $searches [list $id $table 0 $x $y]]
                        lappend failures "[dict get $entry pin] [dict get $entry timing_type] ${table}_constraint: [describe $search] $reason"
                        set complete 0
                    }
                    lappend row $value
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
# Held-out points and refinement
# ------------------------------------------------------------------------------

# A setup, recovery, hold or removal written below the searched value lets
# the constrained pin move closer to the clock edge than the cell allows.
proc constraint::held_out_item {name written searched} {
    foreach {what value} [list written $written searched $searched] {
        if {![util::is_number $value]} {
            error "$name: $what value '$value' is no number"
        }
    }
    set error [expr {$written - $searched}]
    set limit [util::bound $searched]
    return [dict create name $name table $written direct $searched error $error bound $limit \
        side [expr {$error < 0 ? "optimistic" : "pessimistic"}] pass [expr {abs($error) <= $limit}]]
}

proc constraint::point_name {x y} {
    return [format "%.4gns/%.4gns" [expr {$x * 1e9}] [expr {$y * 1e9}]]
}

# Searched values at the given points: id -> table -> {{x y} value ...}.
# points: id -> table -> list of {x y}.
proc constraint::values_at {cell found points} {
    set values {}
    dict for {id tableset} $points {
        set entry [dict get $cell constraints $id]
        dict for {table list} $tableset {
            set cases [llength [dict get $entry $table]]
            foreach point $list {
                lassign $point x y
                lassign [point_value $cases $id $table $x $y $found] value reasons
                if {[llength $reasons]} {
                    error "search of [dict get $entry pin] [dict get $entry timing_type] $table at [point_name $x $y] failed: [join $reasons {; }]"
                }
                dict set values $id $table [list $x $y] $value
            }
        }
    }
    return $values
}

proc constraint::on_axis {axis value} {
    foreach grid $axis {
        if {abs($grid - $value) <= 1e-9 * abs($grid)} {
            return 1
        }
    }
    return 0
}

# Every searched point that lies off the current grid in at least one axis,
# as id -> table -> list of {x y}. Besides this round's held-out points these
# are earlier held-out and edge points, which a refinement of one axis leaves
# on a grid line but still between grid points.
proc constraint::off_grid_sets {axes found} {
    set points {}
    foreach key [dict keys $found] {
        lassign $key id table k x y
        if {$k != 0} {
            continue
        }
        if {![dict exists $axes $id]} {
            error "search $key belongs to no constraint entry"
        }
        lassign [dict get $axes $id] first second
        if {[on_axis $first $x] && [on_axis $second $y]} {
            continue
        }
        set list [expr {[dict exists $points $id $table] ? [dict get $points $id $table] : {}}]
        dict set points $id $table [concat $list [list [list $x $y]]]
    }
    dict for {id tableset} $points {
        dict for {table list} $tableset {
            dict set points $id $table [lsort -real -index 0 [lsort -real -index 1 $list]]
        }
    }
    return $points
}

# The failing items as a list of {id item}.
proc constraint::failing {items} {
    set list {}
    dict for {id entries} $items {
        foreach item $entries {
            if {![dict get $item pass]} {
                lappend list [list $id $item]
            }
        }
    }
    return $list
}

# A failing point on a grid line of one axis lies inside an interval of the
# other, so that axis gains the interval's midpoint without edge searches. Returns
# {crossed choices}: the failing items off the grid in both axes, and id ->
# list of {x y related constrained} for the rest.
proc constraint::line_choices {axes items} {
    set crossed {}
    set choices {}
    foreach pair [failing $items] {
        lassign $pair id item
        lassign [dict get $axes $id] first second
        lassign [dict get $item point] x y
        set related [expr {![on_axis $first $x]}]
        set constrained [expr {![on_axis $second $y]}]
        if {$related && $constrained} {
            dict lappend crossed $id $item
        } elseif {$related || $constrained} {
            dict lappend choices $id [list $x $y $related $constrained]
        } else {
            error "held-out point [dict get $item name] lies on the grid"
        }
    }
    return [list $crossed $choices]
}

# Compares the tables with the held-out values by bilinear interpolation, as
# OpenSTA reads them. Returns id -> list of items.
proc constraint::compare {short tables values} {
    set items {}
    dict for {id tableset} $values {
        set data [dict get $tables $id]
        dict for {table points} $tableset {
            set rows [dict get $data ${table}_constraint]
            dict for {point searched} $points {
                lassign $point x y
                set written [table::lookup [dict get $data related_index] [dict get $data constrained_index] $rows $x $y]
                set item [held_out_item "$short/$id/$table/[point_name $x $y]" $written $searched]
                dict set item point $point
                dict lappend items $id $item
            }
        }
    }
    return $items
}

# Beside a failing held-out point lie four edge points, each at one of its
# coordinates and a grid value of the other axis: two along the related axis
# and two along the constrained one. Returns {table related constrained}.
proc constraint::edges_of {axes id item} {
    lassign [dict get $axes $id] first second
    lassign [dict get $item point] x y
    set i [table::holding $first $x]
    set j [table::holding $second $y]
    if {$i < 0 || $j < 0} {
        error "held-out point [dict get $item name] lies inside no grid cell"
    }
    return [list [lindex [split [dict get $item name] /] 2] \
        [list [list $x [lindex $second $j]] [list $x [lindex $second $j+1]]] \
        [list [list [lindex $first $i] $y] [list [lindex $first $i+1] $y]]]
}

# Edge points of every failing point. Returns id -> table -> list of {x y}.
proc constraint::edge_points {axes items} {
    set edges {}
    foreach pair [failing $items] {
        lassign $pair id item
        lassign [edges_of $axes $id $item] table related constrained
        set known [expr {[dict exists $edges $id $table] ? [dict get $edges $id $table] : {}}]
        foreach point [concat $related $constrained] {
            if {$point ni $known} {
                lappend known $point
            }
        }
        dict set edges $id $table $known
    }
    return $edges
}

# The error at an edge point is interpolation along one axis alone. A
# failing point refines each axis whose edges err by more than half the
# bound, and both axes where neither does, because then the error lies in
# the cross term. Returns id -> list of {x y related constrained}.
proc constraint::failing_axes {axes tables items edge_values} {
    set choices {}
    foreach pair [failing $items] {
        lassign $pair id item
        lassign [dict get $axes $id] first second
        lassign [edges_of $axes $id $item] table related_points constrained_points
        set rows [dict get $tables $id ${table}_constraint]
        set ratios {}
        foreach {axis points} [list related $related_points constrained $constrained_points] {
            set worst 0.0
            foreach point $points {
                if {![dict exists $edge_values $id $table $point]} {
                    error "no edge search of $id $table at [point_name {*}$point]"
                }
                set searched [dict get $edge_values $id $table $point]
                set written [table::lookup $first $second $rows {*}$point]
                set worst [expr {max($worst, abs($written - $searched) / [util::bound $searched])}]
            }
            dict set ratios $axis $worst
        }
        set related [expr {[dict get $ratios related] > 0.5}]
        set constrained [expr {[dict get $ratios constrained] > 0.5}]
        if {!$related && !$constrained} {
            set related 1
            set constrained 1
        }
        lassign [dict get $item point] x y
        dict lappend choices $id [list $x $y $related $constrained]
    }
    return $choices
}

# Each chosen axis of a failing point gains the midpoint of the interval
# that holds the point, split on the axis as it stood before this round.
proc constraint::refine {axes choices} {
    dict for {id list} $choices {
        lassign [dict get $axes $id] first second
        set related_added {}
        set constrained_added {}
        foreach choice $list {
            lassign $choice x y related constrained
            if {$related} {
                lappend related_added [table::split_point $first $x]
            }
            if {$constrained} {
                lappend constrained_added [table::split_point $second $y]
            }
        }
        dict set axes $id [list [lsort -unique -real [concat $first $related_added]] \
            [lsort -unique -real [concat $second $constrained_added]]]
    }
    return $axes
}

# 1 when another round of refinement follows round pass, which missed at
# missed held-out points: refinement goes on while points miss, up to the
# round limit.
proc constraint::more_rounds {missed pass} {
    variable rounds
    foreach value [list $missed $pass] {
        if {![string is integer -strict $value] || $value < 0} {
            error "round count '$value' is not a count"
        }
    }
    return [expr {$missed > 0 && $pass < $rounds}]
}

# id -> worst miss of every constraint whose held-out items (id -> list)
# still miss after round pass, each named as it is left out.
proc constraint::left_out {short items pass} {
    set left_out {}
    dict for {id list} $items {
        set summary [missed $list]
        if {[dict get $summary misses]} {
            dict set left_out $id $summary
            util::say "$short $id is left out: [dict get $summary misses] held-out misses after $pass rounds"
        }
    }
    return $left_out
}

# Names every held-out item that misses its bound and returns their count.
proc constraint::say_misses {items} {
    set missed 0
    foreach item $items {
        if {![dict get $item pass]} {
            incr missed
            util::say [format "  %s written %.1f ps, searched %.1f ps, %s" [dict get $item name] \
                [expr {[dict get $item table] * 1e12}] [expr {[dict get $item direct] * 1e12}] \
                [dict get $item side]]
        }
    }
    return $missed
}

proc constraint::missed {items} {
    return [util::worst_miss $items {name error bound side}]
}

# A first bracket for each search from its own case's values on a grid whose
# every point is found, interpolated as the table would be. A search with no
# such grid gets none.
proc constraint::predicted {axes found searches keys} {
    variable predict_abs
    variable predict_pct
    set brackets {}
    foreach key $keys {
        lassign $key id table k x y
        if {![dict exists $axes $id]} {
            continue
        }
        lassign [dict get $axes $id] first second
        set rows {}
        set complete 1
        foreach row_slew $first {
            set row {}
            foreach column_slew $second {
                set grid_key [list $id $table $k $row_slew $column_slew]
                if {![dict exists $found $grid_key] || [dict get $found $grid_key status] ne "ok"} {
                    set complete 0
                    break
                }
                set point [dict get $found $grid_key]
                lappend row [value [dict get $point side] [dict get $point pass]]
            }
            lappend rows $row
        }
        if {!$complete} {
            continue
        }
        set expected [table::lookup $first $second $rows $x $y]
        set offset [expr {[dict get $searches $key side] eq "early" ? -$expected : $expected}]
        set half [expr {max($predict_abs, $predict_pct / 100.0 * abs($expected))}]
        dict set brackets $key [list [expr {$offset - $half}] [expr {$offset + $half}]]
    }
    return $brackets
}

# Every point of every table of an entry, as id -> list of {x y}.
proc constraint::edge_union {edges} {
    set union {}
    dict for {id tableset} $edges {
        set list {}
        foreach points [dict values $tableset] {
            foreach point $points {
                if {$point ni $list} {
                    lappend list $point
                }
            }
        }
        dict set union $id $list
    }
    return $union
}

# Keys of the searches whose point is in points (id -> list of {x y}).
proc constraint::keys_at {searches points} {
    set keys {}
    foreach key [dict keys $searches] {
        lassign $key id table k x y
        if {[dict exists $points $id] && [list $x $y] in [dict get $points $id]} {
            lappend keys $key
        }
    }
    return $keys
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

# Runs the given searches and adds their outcomes, each with its relaxed
# trial, to found.
proc constraint::search_into {found cell searches sides brackets} {
    variable relaxed
    set outcome [bisect $sides [list [namespace current]::evaluate $cell $searches] $brackets]
    dict for {key search} $outcome {
        if {[dict exists $relaxed $key]} {
            dict set search relaxed [dict get $relaxed $key]
        }
        dict set found $key $search
    }
    return $found
}

# The start grid is searched first from the inner bracket. Every later search,
# held out or added by refinement, starts from a bracket predicted by the grid
# found before it, at the same resolution. A point searched in an earlier
# round is not searched again, so a held-out midpoint that a refinement puts
# on the grid keeps its value.
proc constraint::run {short} {
    variable relaxed
    variable round
    variable count
    variable rounds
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
        dict set result held_out {}
        dict set result left_out {}
        util::write_dict $path $result
        util::say "$short has no constraint pins"
        return $result
    }

    dict for {id entry} [dict get $cell constraints] {
        check_entry $cell $id $entry
    }
    set load [output_load $cell]
    set axes [start_axes $cell]
    set probes [probe_points $cell $axes]
    set found {}
    set relaxed {}
    set round 0
    set count 0
    set failures {}
    set previous {}
    for {set pass 0} {1} {incr pass} {
        set grid {}
        set points {}
        dict for {id axis} $axes {
            dict set grid $id [grid_points {*}$axis]
            dict set points $id [concat [dict get $grid $id] [held_out_points {*}$axis] \
                [dict get $probes $id]]
        }
        set searches [searches $cell $load $points]
        set phases [list [keys_at $searches $points]]
        if {$previous eq ""} {
            set phases [list [keys_at $searches $grid] [keys_at $searches $points]]
        }
        foreach keys $phases {
            set sides {}
            foreach key $keys {
                if {![dict exists $found $key]} {
                    dict set sides $key [dict get $searches $key side]
                }
            }
            set brackets {}
            if {$previous ne ""} {
                set brackets [predicted $previous $found $searches [dict keys $sides]]
            }
            util::say "$short round $pass: [dict size $sides] constraint searches, [dict size $brackets] from predicted brackets"
            if {[dict size $sides]} {
                set found [search_into $found $cell $searches $sides $brackets]
            }
            if {$previous eq ""} {
                set previous $axes
            }
        }
        lassign [tables $cell $axes $searches $found] constraints failures
        if {[llength $failures]} {
            break
        }
        set values [values_at $cell $found [off_grid_sets $axes $found]]
        set items [compare $short $constraints $values]
        set missed [say_misses [concat {*}[dict values $items]]]
        util::say "$short round $pass: $missed of [llength [concat {*}[dict values $items]]] held-out constraint comparisons miss"
        if {![more_rounds $missed $pass]} {
            break
        }
        lassign [line_choices $axes $items] crossed lined
        set edges [edge_points $axes $crossed]
        set edge_searches [searches $cell $load [edge_union $edges]]
        set keys {}
        foreach key [dict keys $edge_searches] {
            lassign $key id table k x y
            if {[dict exists $edges $id $table] && [list $x $y] in [dict get $edges $id $table]
                && ![dict exists $found $key]} {
                lappend keys $key
            }
        }
        set brackets [predicted $axes $found $edge_searches $keys]
        util::say "$short round $pass: [llength $keys] edge searches to choose the failing axes"
        if {[llength $keys]} {
            set sides {}
            foreach key $keys {
                dict set sides $key [dict get $edge_searches $key side]
            }
            set found [search_into $found $cell $edge_searches $sides $brackets]
        }
        set choices [failing_axes $axes $constraints $crossed [values_at $cell $found $edges]]
        dict for {id list} $lined {
            dict lappend choices $id {*}$list
        }
        set previous $axes
        set axes [refine $axes $choices]
    }

    set left_out {}
    if {![llength $failures]} {
        set left_out [left_out $short $items $pass]
        dict set result held_out $values
    }
    dict set result load $load
    dict set result trials $count
    dict set result decks $round
    dict set result rounds $pass
    dict set result status [expr {[llength $failures] ? "failed" : "complete"}]
    dict set result failures $failures
    dict set result constraints $constraints
    dict set result left_out $left_out
    dict set result searches $found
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
    foreach key {cell status constraints held_out left_out} {
        if {![dict exists $data $key]} {
            error "constraints of $short have no $key"
        }
    }
    if {[dict get $data status] ne "complete"} {
        error "constraints of $short are incomplete:\n    [join [dict get $data failures] "\n    "]"
    }
    return $data
}

# The entries that are written: a constraint still missing its held-out
# bound after refinement is left out of the library.
proc constraint::written {short} {
    set data [result $short]
    set kept {}
    dict for {id entry} [dict get $data constraints] {
        if {![dict exists $data left_out $id]} {
            dict set kept $id $entry
        }
    }
    return $kept
}

proc constraint::template_name {entry} {
    return "exalt_constraint_[llength [dict get $entry related_index]]x[llength [dict get $entry constrained_index]]"
}

proc constraint::templates {short} {
    set templates {}
    dict for {id entry} [written $short] {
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
    set scale [time_scale]
    set groups {}
    dict for {id entry} [written $short] {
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
