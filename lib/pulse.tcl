# ==============================================================================
# pulse.tcl : min_pulse_width of clock, gate and reset pins
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package require exalt::pool
package require exalt::deck
package require exalt::liberty
package require exalt::cells
package require exalt::kit
package require exalt::constraint
package require exalt::table
package require exalt::check
package provide exalt::pulse 1.0

# The pushout and rail shares, the trial step and its rerun factors are the
# constraint stage's own. A pulse trial runs about 1.7 s against 3.4 s of
# model loading, so six trials keep the loading under a third of a deck.
namespace eval pulse {
    variable least      6
    variable steps      12
    variable resolution 0.25e-12
    variable narrow     2e-12
    variable inner      0.5e-9
    variable outer      2e-9
    variable relax      3e-9
    variable tail       1e-9
    variable judges     {leading trailing}
    variable ends       {hold follow}
    variable keys       {initial prepare start judge end}
    variable rounds     4
    variable axis_limit 12

    variable relaxed {}
    variable round   0
    variable count   0
}

# ------------------------------------------------------------------------------
# Cell description
# ------------------------------------------------------------------------------

proc pulse::entries {cell} {
    if {[dict exists $cell pulses]} {
        return [dict get $cell pulses]
    }
    return {}
}

# Checks the pulses entry of one pin. rise holds the cases of the high pulse
# and fall those of the low pulse. Each case must set every input, leave the
# pulsed pin at the pulse's base level after its preparation, and name the
# edge that is judged and whether the output must stay on its new rail.
proc pulse::check_entry {cell pin entry} {
    variable judges
    variable ends
    variable keys
    set short [cells::short [dict get $cell name]]
    set inputs [constraint::input_pins $cell]
    if {$pin ni $inputs} {
        error "pulse width of $short names $pin, which is not an input"
    }
    if {[catch {dict size $entry}]} {
        error "pulse width of $pin on $short is garbled"
    }
    foreach key [dict keys $entry] {
        if {$key ni {output rise fall probes}} {
            error "pulse width of $pin on $short has unknown key $key"
        }
    }
    if {![dict exists $entry output]} {
        error "pulse width of $pin on $short has no output"
    }
    if {[dict exists $entry probes]} {
        foreach slew [dict get $entry probes] {
            if {![util::is_number $slew] || $slew <= 0} {
                error "pulse width of $pin on $short has a garbled probe slew '$slew'"
            }
        }
    }
    set output [dict get $entry output]
    if {![dict exists $cell pins $output] || [dict get $cell pins $output direction] ne "output"} {
        error "pulse width of $pin on $short watches $output, which is not an output"
    }
    set tables [lsearch -all -inline -regexp [dict keys $entry] {^(rise|fall)$}]
    if {[llength $tables] == 0} {
        error "pulse width of $pin on $short has neither a rise nor a fall table"
    }
    foreach table $tables {
        set cases [dict get $entry $table]
        if {[llength $cases] == 0} {
            error "pulse width $pin/$table of $short has no case"
        }
        foreach case $cases {
            constraint::check_case $case $keys $inputs "pulse width $pin/$table of $short"
            set ready [constraint::prepared [dict get $case initial] [dict get $case prepare] $inputs \
                "pulse width $pin/$table of $short"]
            if {[dict get $ready $pin] != ($table eq "fall")} {
                error "pulse width $pin/$table of $short starts $pin at [dict get $ready $pin]"
            }
            if {[dict get $case start] ni {0 1}} {
                error "pulse width $pin/$table of $short has start level '[dict get $case start]'"
            }
            if {[dict get $case judge] ni $judges} {
                error "pulse width $pin/$table of $short judges unknown edge '[dict get $case judge]'"
            }
            if {[dict get $case end] ni $ends} {
                error "pulse width $pin/$table of $short has unknown end '[dict get $case end]'"
            }
        }
    }
    return $tables
}

# The kit's index for the pin's own width table, rising strictly.
proc pulse::index {name pin} {
    set index [kit::pulse_index $name $pin]
    set last {}
    foreach value $index {
        if {$last ne "" && $value <= $last} {
            error "kit pulse-width index of $pin on $name does not rise"
        }
        set last $value
    }
    return $index
}

# Trials use the smallest load of the kit's arc from the pulsed pin to the
# watched output, the smallest over the pins of the cell.
proc pulse::output_load {cell} {
    set name [dict get $cell name]
    set loads {}
    set outputs {}
    dict for {pin entry} [entries $cell] {
        lassign [kit::arc_index $name $pin [dict get $entry output]] slews index
        lappend loads [lindex $index 0]
        lappend outputs [dict get $entry output]
    }
    if {[llength [lsort -unique $outputs]] != 1} {
        error "pulse widths of [cells::short $name] watch more than one output"
    }
    return [util::minimum $loads]
}

# One search per pin, table, case and slew, keyed "pin table case slew".
# points: pin -> slews, by default the kit's index of every pin.
proc pulse::searches {cell load {points {}}} {
    set name [dict get $cell name]
    set searches {}
    dict for {pin entry} [entries $cell] {
        set tables [check_entry $cell $pin $entry]
        if {[dict size $points] == 0} {
            set slews [index $name $pin]
        } elseif {[dict exists $points $pin]} {
            set slews [dict get $points $pin]
        } else {
            continue
        }
        foreach table $tables {
            set k 0
            foreach case [dict get $entry $table] {
                foreach slew $slews {
                    dict set searches [list $pin $table $k $slew] [dict create \
                        pin $pin table $table case $k slew $slew output [dict get $entry output] \
                        load $load initial [dict get $case initial] prepare [dict get $case prepare] \
                        start [dict get $case start] judge [dict get $case judge] end [dict get $case end]]
                }
                incr k
            }
        }
    }
    return $searches
}

# ------------------------------------------------------------------------------
# Pulse shape and trial timing
# ------------------------------------------------------------------------------

# The pulse is two library ramps of one slew whose 50 % crossings lie the
# width apart. A pulse narrower than its full swing turns where its two ramps
# meet, below the rail, and its tip is cut flat over a hundredth of the
# shorter of width and swing, because ngspice warns of PWL corners that do not
# rise in time. The cut lies on the ramps' own lines, so both 50 % crossings
# stay in place. Times are from the start of the leading ramp.
proc pulse::shape {swing width} {
    if {![util::is_number $swing] || $swing <= 0 || ![util::is_number $width] || $width <= 0} {
        error "pulse of swing '$swing' and width '$width'"
    }
    set cut [expr {min($swing, $width) / 200.0}]
    set end [expr {$width + $swing}]
    if {$width - $swing >= 2.0 * $cut} {
        return [dict create top $swing fall $width end $end level 1.0]
    }
    set meet [expr {($swing + $width) / 2.0}]
    set top [expr {$meet - $cut}]
    return [dict create top $top fall [expr {$meet + $cut}] end $end level [expr {$top / $swing}]]
}

# The pulse starts once the preparation has settled, and the window closes
# one tail after its trailing ramp.
proc pulse::schedule {search width {attempt 0}} {
    variable tail
    namespace upvar ::constraint largest largest factors factors
    lassign [constraint::preparation [dict get $search prepare]] changes start

    set pin [dict get $search pin]
    set swing [deck::full_swing [dict get $search slew]]
    set shape [shape $swing $width]
    set base [expr {[dict get $search table] eq "fall"}]
    set peak [expr {$base + (1 - 2 * $base) * [dict get $shape level]}]
    lappend changes [list $pin $start [expr {$start + [dict get $shape top]}] $peak]
    lappend changes [list $pin [expr {$start + [dict get $shape fall]}] [expr {$start + [dict get $shape end]}] $base]

    set leading [expr {$start + $swing / 2.0}]
    set trailing [expr {$leading + $width}]
    set judged [expr {[dict get $search judge] eq "leading" ? $leading : $trailing}]
    set stop [expr {$start + [dict get $shape end] + $tail}]
    set step [expr {$largest * [lindex $factors $attempt]}]
    return [dict create start $start swing $swing leading $leading trailing $trailing judged $judged \
        from [expr {max($start, $judged - $swing / 2.0)}] stop $stop step $step \
        end [deck::stop_time $stop $step] changes $changes]
}

# The relaxed trial is wider than the outer end of every bracket.
proc pulse::relaxed_width {search} {
    variable relax
    return [expr {[deck::full_swing [dict get $search slew]] + $relax}]
}

# ------------------------------------------------------------------------------
# Deck for a list of trials
# ------------------------------------------------------------------------------

# Measurements of trial n: the output where the pulse starts (s) and at the
# window's stop (f), its extreme toward the new rail (x), the judged edge's
# 50 % crossing (j), the pulse width at 50 % (w), and the output's crossing
# toward the new rail (o), which a failing trial may lack. The relaxed trial
# also gives the leading ramp's slew (p).
proc pulse::trial_lines {search timing width relaxed n} {
    set vdd $deck::vdd
    set mid [format %.6g [expr {[deck::threshold input] * $vdd}]]
    set out_mid [format %.6g [expr {[deck::threshold output] * $vdd}]]
    set low [format %.6g [expr {[deck::threshold low] * $vdd}]]
    set high [format %.6g [expr {[deck::threshold high] * $vdd}]]
    set output [string tolower [dict get $search output]]
    set net [string tolower [dict get $search pin]]
    set start [util::spice_number [dict get $timing start]]
    set stop [util::spice_number [dict get $timing stop]]
    set step [util::spice_number [dict get $timing step]]
    set suffix _t$n

    set high_pulse [expr {[dict get $search table] eq "rise"}]
    set leading [expr {$high_pulse ? "rise" : "fall"}]
    set trailing [expr {$high_pulse ? "fall" : "rise"}]
    set judged [expr {[dict get $search judge] eq "leading" ? $leading : $trailing}]
    set rising [expr {[dict get $search start] == 0}]

    set lines [list "tran $step [util::spice_number [dict get $timing end]] 0 $step"]
    lappend lines "meas tran s$suffix find v($output) at=$start"
    lappend lines "meas tran f$suffix find v($output) at=$stop"
    lappend lines "meas tran x$suffix [expr {$rising ? "max" : "min"}] v($output) from=$start to=$stop"
    lappend lines "meas tran j$suffix when v($net)=$mid $judged=1 td=$start"
    lappend lines "meas tran w$suffix trig v($net) val=$mid $leading=1 td=$start targ v($net) val=$mid $trailing=1 td=$start"
    lappend lines "meas tran o$suffix when v($output)=$out_mid [expr {$rising ? "rise" : "fall"}]=1 td=[util::spice_number [dict get $timing from]]"
    set expect [list s$suffix f$suffix x$suffix j$suffix w$suffix o$suffix]
    set echo [dict create j$suffix [dict get $timing judged] w$suffix $width]
    if {$relaxed} {
        if {$high_pulse} {
            lappend lines "meas tran p$suffix trig v($net) val=$low rise=1 td=$start targ v($net) val=$high rise=1 td=$start"
        } else {
            lappend lines "meas tran p$suffix trig v($net) val=$high fall=1 td=$start targ v($net) val=$low fall=1 td=$start"
        }
        lappend expect p$suffix
        dict set echo p$suffix [expr {[dict get $search slew] * [deck::threshold derate]}]
    }
    return [list $lines $expect [list o$suffix] $echo]
}

# trials: list of {search width relaxed}, all of one cell, output and load.
# The deck is built as a constraint deck, except that a pin's ramps must not
# touch, because touching ramps put two PWL corners at one time.
proc pulse::job {cell trials label {attempt 0}} {
    set parts {}
    foreach trial $trials {
        lassign $trial search width relaxed
        set timing [schedule $search $width $attempt]
        set n [llength $parts]
        lappend parts [list $search $timing \
            "* trial $n: [dict get $search pin] [dict get $search table] at [constraint::nanoseconds [dict get $search slew]] case [dict get $search case], width [util::spice_number $width]" \
            [trial_lines $search $timing $width $relaxed $n]]
    }
    return [constraint::trial_deck $cell $parts pulse_width.sp "pulse widths" $label 0]
}

# ------------------------------------------------------------------------------
# Pass rule
# ------------------------------------------------------------------------------

# Outcome of trial n. The delay runs from the judged edge's 50 % crossing to
# the output's, and is "absent" when the output never crossed.
proc pulse::outcome {values absent n} {
    set suffix _t$n
    set result {}
    foreach {key name} {start s final f extreme x judged j width w} {
        dict set result $key [constraint::measured $values $name$suffix]
    }
    if {"o$suffix" in $absent} {
        dict set result delay absent
        return $result
    }
    dict set result delay [expr {[constraint::measured $values o$suffix] - [dict get $result judged]}]
    return $result
}

# Returns 1 when the trial passes: the output reaches the band of its new
# rail, stays there to the end of the window where the case holds it, and
# crosses at most the pushout share later than in the relaxed trial. A trial
# that misses a level fails whatever its delay.
proc pulse::judge {start end outcome relaxed vdd} {
    if {$start ni {0 1}} {
        error "start level '$start' is not 0 or 1"
    }
    if {$end ni {hold follow}} {
        error "unknown end '$end'"
    }
    set band [constraint::rail_band $start $outcome {start final extreme} $vdd]
    set target [expr {(1 - $start) * $vdd}]
    set extreme [dict get $outcome extreme]
    if {($start == 0 && $extreme < $target - $band) || ($start == 1 && $extreme > $target + $band)} {
        return 0
    }
    if {$end eq "hold" && abs([dict get $outcome final] - $target) > $band} {
        return 0
    }
    if {![dict exists $outcome delay]} {
        error "trial outcome lacks its delay"
    }
    set delay [dict get $outcome delay]
    if {$delay eq "absent"} {
        error "output reaches its new rail but its crossing is absent"
    }
    return [constraint::within_pushout $delay $relaxed]
}

# The relaxed trial sets the reference delay, so it must pass its own level
# conditions, and a crossing at the pushout limit must still fall inside the
# shortest window that follows a judged edge.
proc pulse::relaxed_problem {search outcome vdd} {
    variable tail
    namespace upvar ::constraint pushout pushout
    set delay [dict get $outcome delay]
    if {![util::is_number $delay] || $delay <= 0} {
        return "has no positive delay ('$delay')"
    }
    if {![judge [dict get $search start] [dict get $search end] $outcome $delay $vdd]} {
        return "does not reach and keep its new rail (extreme [dict get $outcome extreme] V, final [dict get $outcome final] V)"
    }
    set room [expr {[deck::full_swing [dict get $search slew]] / 2.0 + $tail}]
    if {(1.0 + $pushout / 100.0) * $delay >= $room} {
        return "has a delay of [constraint::nanoseconds $delay], too long for the window"
    }
    return ""
}

# ------------------------------------------------------------------------------
# Lock-step bisection
# ------------------------------------------------------------------------------

# Every search passes at wide pulses and fails at narrow ones. brackets: key
# -> {narrow inner outer}. A search first tries its narrow and inner ends,
# moves its wide end once to outer when both fail, and fails by name when its
# ends agree. It then halves its bracket until it is no wider than the
# resolution, and never more than steps times, as the constraint searches do.
# evaluate is a command prefix that takes a list of {key width} and returns
# one record with pass per request. Requests while halving also carry the
# bracket, which evaluate may ignore. Returns key -> {status ok|failed reason
# pass fail trials}.
proc pulse::bisect {brackets evaluate} {
    variable steps
    variable resolution
    set state {}
    dict for {key bracket} $brackets {
        if {[llength $bracket] != 3} {
            error "search $key has a garbled bracket '$bracket'"
        }
        lassign $bracket low middle high
        if {!($low > 0 && $middle > $low && $high > $middle)} {
            error "search $key has a bracket that does not rise from zero '$bracket'"
        }
        dict set state $key [dict create status open trials {} bracket $bracket]
    }

    # bracket ends
    set requests {}
    dict for {key search} $state {
        lassign [dict get $search bracket] low middle
        lappend requests [list $key $low] [list $key $middle]
    }
    set state [constraint::record $state $requests [{*}$evaluate $requests] width]
    dict for {key search} $state {
        lassign [dict get $search trials] first second
        lassign [dict get $search bracket] low middle
        switch -- "[dict get $first pass] [dict get $second pass]" {
            {0 1} {
                dict set state $key pass $middle
                dict set state $key fail $low
            }
            {0 0} {
                dict set state $key fail $middle
            }
            {1 1} {
                dict set state $key status failed
                dict set state $key reason "passes at both ends of the bracket ([widths $low] and [widths $middle])"
            }
            {1 0} {
                dict set state $key status failed
                dict set state $key reason "passes only at the narrow end ([widths $low] passes, [widths $middle] fails)"
            }
        }
    }

    # the wide end moved out once
    set requests {}
    dict for {key search} $state {
        if {[dict get $search status] eq "open" && ![dict exists $search pass]} {
            lappend requests [list $key [lindex [dict get $search bracket] 2]]
        }
    }
    if {[llength $requests]} {
        set state [constraint::record $state $requests [{*}$evaluate $requests] width]
        foreach request $requests {
            lassign $request key high
            if {[dict get [lindex [dict get $state $key trials] end] pass]} {
                dict set state $key pass $high
            } else {
                dict set state $key status failed
                dict set state $key reason "fails at both ends of the widened bracket ([widths [lindex [dict get $state $key bracket] 0]] and [widths $high])"
            }
        }
    }

    return [constraint::halve $state $evaluate $resolution $steps width]
}

proc pulse::widths {value} {
    return [constraint::nanoseconds $value]
}

proc pulse::bracket {search} {
    variable narrow
    variable inner
    variable outer
    set swing [deck::full_swing [dict get $search slew]]
    return [list $narrow [expr {$swing + $inner}] [expr {$swing + $outer}]]
}

# ------------------------------------------------------------------------------
# Running trials in ngspice
# ------------------------------------------------------------------------------

proc pulse::describe {search} {
    return [format "%s %s pulse at %s (case %d)" [dict get $search pin] \
        [expr {[dict get $search table] eq "rise" ? "high" : "low"}] \
        [constraint::nanoseconds [dict get $search slew]] [dict get $search case]]
}

# Runs the requested trials plus the relaxed trial of every search that has
# none yet.
proc pulse::evaluate {cell searches requests} {
    variable relaxed
    variable round
    variable count
    variable least

    set trials {}
    set kinds {}
    foreach request $requests {
        lassign $request key width
        if {![dict exists $relaxed $key] && [list relaxed $key] ni $kinds} {
            set search [dict get $searches $key]
            lappend trials [list $search [relaxed_width $search] 1]
            lappend kinds [list relaxed $key]
        }
    }
    foreach request $requests {
        lassign $request key width
        lappend trials [list [dict get $searches $key] $width 0]
        lappend kinds [list request $key]
    }

    set groups [deck::split_points $trials $least [pool::workers]]
    util::say "[cells::short [dict get $cell name]] pulse step $round: [llength $trials] trials in [llength $groups] decks"
    set outcomes [constraint::run_groups $cell $groups "step $round" [namespace current]::job]
    incr round
    incr count [llength $trials]

    set results {}
    set index 0
    foreach group $groups outcome $outcomes {
        set values [dict get $outcome values]
        set absent [dict get $outcome absent]
        for {set n 0} {$n < [llength $group]} {incr n} {
            lappend results [lindex $kinds $index] [outcome $values $absent $n]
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
        if {[catch {relaxed_problem $search $result $vdd} problem]} {
            error "relaxed trial of [describe $search]: $problem"
        }
        if {$problem ne ""} {
            error "relaxed trial of [describe $search] $problem"
        }
        dict set relaxed $key $result
    }

    set records {}
    foreach {kind result} $results {
        lassign $kind what key
        if {$what ne "request"} {
            continue
        }
        set search [dict get $searches $key]
        if {[catch {judge [dict get $search start] [dict get $search end] $result \
                [dict get $relaxed $key delay] $vdd} passed]} {
            error "trial of [describe $search]: $passed"
        }
        dict set result pass $passed
        lappend records $result
    }
    return $records
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# The written width at one slew is the widest of its cases.
proc pulse::worst {values} {
    return [util::maximum $values]
}

proc pulse::pulse_name {table} {
    return [expr {$table eq "rise" ? "high" : "low"}]
}

# Widest width of one table's cases at one slew, with the failure lines of
# the cases whose search failed. Returns {width failures}, the width empty
# when any case failed.
proc pulse::widest {entry pin table slew searches found} {
    set widths {}
    set failures {}
    for {set k 0} {$k < [llength [dict get $entry $table]]} {incr k} {
        set key [list $pin $table $k $slew]
        if {![dict exists $found $key]} {
            error "no pulse-width search of $pin $table case $k at [constraint::nanoseconds $slew]"
        }
        set search [dict get $found $key]
        if {![dict exists $search status] || [dict get $search status] ne "ok"} {
            set reason [expr {[dict exists $search reason] ? [dict get $search reason] : "has no status"}]
            lappend failures "${table}_constraint: [describe [dict get $searches $key]] $reason"
            continue
        }
        set width [expr {[dict exists $search pass] ? [dict get $search pass] : ""}]
        if {![util::is_number $width] || $width <= 0} {
            error "pulse-width search of $pin $table case $k at [constraint::nanoseconds $slew] found width '$width'"
        }
        lappend widths $width
    }
    if {[llength $failures]} {
        return [list {} $failures]
    }
    return [list [worst $widths] {}]
}

# Each pin's tables over its index from the finished searches. indices:
# pin -> slews, by default the kit's index. A slew with a failed case has no
# value, and the reasons are returned by name.
proc pulse::tables {cell searches found {indices {}}} {
    set pins {}
    set failures {}
    dict for {pin entry} [entries $cell] {
        if {[dict exists $indices $pin]} {
            set index [dict get $indices $pin]
        } else {
            set index [index [dict get $cell name] $pin]
        }
        set data [dict create output [dict get $entry output] index $index]
        foreach table {rise fall} {
            if {![dict exists $entry $table]} {
                continue
            }
            set values {}
            set complete 1
            foreach slew $index {
                lassign [widest $entry $pin $table $slew $searches $found] width reasons
                if {[llength $reasons]} {
                    lappend failures {*}$reasons
                    set complete 0
                    continue
                }
                lappend values $width
            }
            if {$complete} {
                dict set data ${table}_constraint $values
            }
        }
        dict set pins $pin $data
    }
    return [list $pins $failures]
}

# ------------------------------------------------------------------------------
# Held-out points and refinement
# ------------------------------------------------------------------------------

# The probe slews of a pin in seconds. Each must lie on the span of the
# pin's index, because refinement can only split an interval that holds it,
# and a slew that a halving reaches takes the halving's own value, so it is
# searched once.
proc pulse::probes {short pin entry index} {
    if {![dict exists $entry probes]} {
        return {}
    }
    set slews {}
    foreach value [dict get $entry probes] {
        set slew [expr {$value * 1e-9}]
        if {![table::spans $index $slew]} {
            error "probe slew [point_name $slew] of $short $pin lies outside its index"
        }
        lappend slews [table::snap $index $slew]
    }
    return $slews
}

# Linear interpolation of a one-axis table. A slew outside the index takes
# the line of the end interval, as OpenSTA reads it.
proc pulse::lookup {index values slew} {
    if {[llength $values] != [llength $index]} {
        error "pulse-width table has [llength $values] values for [llength $index] slews"
    }
    return [table::linear $index $values $slew]
}

proc pulse::point_name {slew} {
    return [format "%.5gns" [expr {$slew * 1e9}]]
}

# Widest searched width at every searched slew off the pin's index, as
# pin -> table -> slew -> width, slews rising. Returns {values failures}.
proc pulse::held_out_values {cell indices searches found} {
    set slews {}
    foreach key [dict keys $found] {
        lassign $key pin table k slew
        if {![dict exists $indices $pin]} {
            error "pulse-width search $key belongs to no pin of the cell"
        }
        if {$k == 0 && ![constraint::on_axis [dict get $indices $pin] $slew]} {
            set list [expr {[dict exists $slews $pin $table] ? [dict get $slews $pin $table] : {}}]
            dict set slews $pin $table [concat $list [list $slew]]
        }
    }
    set values {}
    set failures {}
    dict for {pin entry} [entries $cell] {
        foreach table {rise fall} {
            if {![dict exists $entry $table] || ![dict exists $slews $pin $table]} {
                continue
            }
            foreach slew [lsort -real -unique [dict get $slews $pin $table]] {
                lassign [widest $entry $pin $table $slew $searches $found] width reasons
                if {[llength $reasons]} {
                    lappend failures {*}$reasons
                    continue
                }
                dict set values $pin $table $slew $width
            }
        }
    }
    return [list $values $failures]
}

# A width written below the searched one is optimistic, because it lets a
# pulse pass that the cell cannot take.
proc pulse::compare {short pins values} {
    set items {}
    dict for {pin tableset} $values {
        set data [dict get $pins $pin]
        dict for {table widths} $tableset {
            dict for {slew searched} $widths {
                set written [lookup [dict get $data index] [dict get $data ${table}_constraint] $slew]
                set item [constraint::held_out_item "$short/$pin/[pulse_name $table]/[point_name $slew]" \
                    $written $searched]
                lappend items [dict merge $item [dict create pin $pin pulse [pulse_name $table] slew $slew]]
            }
        }
    }
    return $items
}

# Midpoints to add to one pin's index: every interval that holds a failing
# item, worst first by share of the bound, until the index holds axis_limit
# slews.
proc pulse::splits {index items} {
    variable axis_limit
    set worst {}
    foreach item $items {
        if {[dict get $item pass]} {
            continue
        }
        set i [table::holding $index [dict get $item slew]]
        if {$i < 0} {
            error "held-out point [dict get $item name] lies inside no interval"
        }
        set ratio [expr {abs([dict get $item error]) / [dict get $item bound]}]
        if {![dict exists $worst $i] || [dict get $worst $i] < $ratio} {
            dict set worst $i $ratio
        }
    }
    set middles [table::midpoints $index]
    set added {}
    foreach {i ratio} [lsort -stride 2 -index 1 -real -decreasing $worst] {
        if {[llength $index] + [llength $added] >= $axis_limit} {
            break
        }
        lappend added [lindex $middles $i]
    }
    return $added
}

# Searches the index points and, in the same decks, the quarter, half and
# three-quarter points of every interval and the pin's probe slews, compares
# and refines, for at most rounds rounds. Every searched point off the index
# is compared in each round. measure is a command prefix that takes the
# searches and a list of keys and returns key -> finished search, as bisect
# does. Returns the indices, tables, last items, rounds run and the failure
# lines of failed searches.
proc pulse::characterise {cell load measure} {
    variable rounds
    set name [dict get $cell name]
    set short [cells::short $name]
    set indices {}
    set probes {}
    dict for {pin entry} [entries $cell] {
        set index [index $name $pin]
        dict set probes $pin [probes $short $pin $entry $index]
        dict set indices $pin $index
    }
    set searches {}
    set found {}
    set items {}
    for {set pass 0} {1} {incr pass} {
        set between {}
        dict for {pin index} $indices {
            dict set between $pin [concat {*}[table::quarters $index] [dict get $probes $pin]]
        }

        # index and held-out points bisect in the same decks
        set wanted {}
        foreach {what points} [list index $indices held-out $between] {
            set fresh [searches $cell $load $points]
            set count 0
            foreach key [dict keys $fresh] {
                if {![dict exists $found $key] && $key ni $wanted} {
                    lappend wanted $key
                    incr count
                }
            }
            set searches [dict merge $searches $fresh]
            if {$count} {
                util::say "$short round $pass: $count $what pulse-width searches"
            }
        }
        if {[llength $wanted]} {
            set outcome [{*}$measure $searches $wanted]
            foreach key $wanted {
                if {![dict exists $outcome $key]} {
                    error "no pulse-width search of $key came back"
                }
                dict set found $key [dict get $outcome $key]
            }
        }
        lassign [tables $cell $searches $found $indices] pins failures
        if {[llength $failures]} {
            break
        }
        lassign [held_out_values $cell $indices $searches $found] values failures
        if {[llength $failures]} {
            break
        }
        set items [compare $short $pins $values]
        set missed [constraint::say_misses $items]
        util::say "$short round $pass: $missed of [llength $items] held-out pulse-width comparisons miss"
        if {$missed == 0 || $pass == $rounds} {
            break
        }
        set added 0
        dict for {pin index} $indices {
            set mine {}
            foreach item $items {
                if {[dict get $item pin] eq $pin} {
                    lappend mine $item
                }
            }
            foreach middle [splits $index $mine] {
                set index [table::insert $index $middle]
                incr added
            }
            dict set indices $pin $index
        }
        if {$added == 0} {
            break
        }
    }
    return [dict create indices $indices pins $pins items $items rounds $pass failures $failures \
        searches $searches found $found]
}

# Held-out verdict of every table, pin -> high|low -> {pass compared
# worst_ratio misses worst}, with the largest error as a share of its bound
# and the worst miss. A table with no compared point cannot pass.
proc pulse::verdicts {cell items} {
    set verdicts {}
    dict for {pin entry} [entries $cell] {
        foreach table {rise fall} {
            if {![dict exists $entry $table]} {
                continue
            }
            set pulse [pulse_name $table]
            set mine {}
            foreach item $items {
                if {[dict get $item pin] eq $pin && [dict get $item pulse] eq $pulse} {
                    lappend mine $item
                }
            }
            if {[llength $mine] == 0} {
                error "the $pin $pulse pulse width has no held-out point"
            }
            set ratio 0.0
            foreach item $mine {
                set ratio [expr {max($ratio, abs([dict get $item error]) / [dict get $item bound])}]
            }
            set summary [util::worst_miss $mine {name error bound side}]
            dict set verdicts $pin $pulse [dict merge [dict create pass [expr {[dict get $summary misses] == 0}] \
                compared [llength $mine] worst_ratio $ratio] $summary]
        }
    }
    return $verdicts
}

proc pulse::pending_name {short pin pulse} {
    return "study:miss:$short/${pin}_pulse_$pulse"
}

# A table still missing after refinement is left out of the written file,
# and must stand on the pending list under its own row.
proc pulse::unlisted {short verdicts rows} {
    set failures {}
    dict for {pin pulses} $verdicts {
        dict for {pulse verdict} $pulses {
            if {[dict get $verdict pass]} {
                continue
            }
            set row [pending_name $short $pin $pulse]
            if {![check::listed $rows $row]} {
                set worst [dict get $verdict worst]
                lappend failures [format "%s %s pulse is left out for %d held-out misses, worst %s %+.2f ps (%s) against %.2f ps, and has no %s row" \
                    $pin $pulse [dict get $verdict misses] [dict get $worst name] \
                    [expr {[dict get $worst error] * 1e12}] [dict get $worst side] \
                    [expr {[dict get $worst bound] * 1e12}] $row]
            }
        }
    }
    return $failures
}

proc pulse::csv {items command} {
    set lines [list "# generated by \"$command\", git [util::git_revision]" \
        "item,searched_ps,written_ps,error_ps,bound_ps,side,pass"]
    foreach item $items {
        set values {}
        foreach key {direct table error bound} {
            lappend values [format %.4f [expr {[dict get $item $key] * 1e12}]]
        }
        lappend lines "[dict get $item name],[join $values ,],[dict get $item side],[dict get $item pass]"
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

# Runs the given searches by lock-step bisection from the start brackets and
# keeps each one's relaxed trial.
proc pulse::measure {cell searches keys} {
    variable relaxed
    set brackets {}
    foreach key $keys {
        dict set brackets $key [bracket [dict get $searches $key]]
    }
    set found [bisect $brackets [list [namespace current]::evaluate $cell $searches]]
    dict for {key search} $found {
        if {[dict exists $relaxed $key]} {
            dict set found $key relaxed [dict get $relaxed $key]
        }
    }
    return $found
}

# A left-out table without its pending row fails the stage, and its result
# is marked failed so that the write stage refuses it too.
proc pulse::run {short} {
    variable relaxed
    variable round
    variable count
    set cell [cells::load $short]
    deck::configure [kit::header]
    set name [dict get $cell name]
    set path [util::build pulse $short.tcl]
    set check [util::build check $short.pulse.csv]
    set command "tclsh exalt.tcl pulse $short"
    set result [dict create generated "by $command, do not edit" cell $name]
    file delete $check

    if {[dict size [entries $cell]] == 0} {
        dict set result status complete
        dict set result trials 0
        dict set result pins {}
        util::write_dict $path $result
        util::say "$short has no pulse-width pins"
        return $result
    }

    set load [output_load $cell]
    set relaxed {}
    set round 0
    set count 0
    set outcome [characterise $cell $load [list [namespace current]::measure $cell]]
    set failures [dict get $outcome failures]
    set pins [dict get $outcome pins]

    dict set result load $load
    dict set result trials $count
    dict set result decks $round
    dict set result rounds [dict get $outcome rounds]
    if {![llength $failures]} {
        set items [dict get $outcome items]
        set verdicts [verdicts $cell $items]
        set left_out {}
        dict for {pin pulses} $verdicts {
            dict for {pulse verdict} $pulses {
                if {![dict get $verdict pass]} {
                    dict set left_out $pin $pulse $verdict
                    util::say "$short $pin $pulse pulse is left out: [dict get $verdict misses] held-out misses after [dict get $outcome rounds] rounds"
                }
            }
        }
        lappend failures {*}[unlisted $short $verdicts [check::pending_rows]]
        util::spit $check [csv $items $command]
        dict set result held_out $verdicts
        dict set result left_out $left_out
    }
    dict set result status [expr {[llength $failures] ? "failed" : "complete"}]
    dict set result failures $failures
    dict set result pins $pins
    dict set result searches [dict get $outcome found]
    util::write_dict $path $result
    dict for {pin data} $pins {
        set slews [join [lmap slew [dict get $data index] {constraint::nanoseconds $slew}] {, }]
        foreach table {rise fall} {
            if {[dict exists $data ${table}_constraint]} {
                set shown [lmap value [dict get $data ${table}_constraint] {format %.1f [expr {$value * 1e12}]}]
                util::say "$short $pin ${table}_constraint at $slews: [join $shown {, }] ps"
            }
        }
    }
    util::say "$short: $count pulse-width trials in $round steps"
    if {[llength $failures]} {
        error "$short: [llength $failures] pulse-width failures\n    [join $failures "\n    "]"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Liberty text
# ------------------------------------------------------------------------------

proc pulse::result {short} {
    set data [util::read_dict [util::build pulse $short.tcl]]
    foreach key {cell status pins} {
        if {![dict exists $data $key]} {
            error "pulse widths of $short have no $key"
        }
    }
    if {[dict get $data status] ne "complete"} {
        set failures [expr {[dict exists $data failures] ? [dict get $data failures] : {}}]
        error "pulse widths of $short are incomplete:\n    [join $failures "\n    "]"
    }
    return $data
}

# The written tables, pin -> {index rise_constraint fall_constraint},
# checked against the cell's description. A table that missed its held-out
# bound is left out, and so is a pin left with no table. A cell without
# pulse pins needs no result.
proc pulse::written {short} {
    set cell [cells::load $short]
    set entries [entries $cell]
    if {[dict size $entries] == 0} {
        return {}
    }
    set data [result $short]
    if {[dict get $data cell] ne [dict get $cell name]} {
        error "pulse widths of $short were found for [dict get $data cell]"
    }
    set pins {}
    dict for {pin entry} $entries {
        if {![dict exists $data pins $pin index]} {
            error "pulse widths of $short hold no $pin"
        }
        set index [dict get $data pins $pin index]
        set last 0
        foreach value $index {
            if {![util::is_number $value] || $value <= 0} {
                error "pulse-width index of $pin on $short holds '$value'"
            }
            if {$value <= $last} {
                error "pulse-width index of $pin on $short does not rise"
            }
            set last $value
        }
        set kept [dict create index $index]
        foreach table {rise fall} {
            if {![dict exists $entry $table]} {
                continue
            }
            set pulse [pulse_name $table]
            if {![dict exists $data held_out $pin $pulse pass]} {
                error "pulse widths of $short hold no held-out verdict of the $pin $pulse pulse"
            }
            set passed [dict get $data held_out $pin $pulse pass]
            if {$passed ni {0 1}} {
                error "held-out verdict of the $pin $pulse pulse on $short is '$passed'"
            }
            if {!$passed} {
                continue
            }
            if {![dict exists $data pins $pin ${table}_constraint]} {
                error "pulse widths of $short hold no ${table}_constraint of $pin"
            }
            set values [dict get $data pins $pin ${table}_constraint]
            if {[llength $values] != [llength $index]} {
                error "${table}_constraint of $pin on $short has [llength $values] values for [llength $index] slews"
            }
            foreach value $values {
                if {![util::is_number $value] || $value <= 0} {
                    error "${table}_constraint of $pin on $short holds '$value'"
                }
            }
            dict set kept ${table}_constraint $values
        }
        if {[dict size $kept] > 1} {
            dict set pins $pin $kept
        }
    }
    return $pins
}

proc pulse::template_name {index} {
    return "exalt_pulse_[llength $index]"
}

# The lu_table_template groups of the cell's width tables, as library text.
proc pulse::templates {short} {
    set sizes {}
    dict for {pin data} [written $short] {
        lappend sizes [llength [dict get $data index]]
    }
    set lines {}
    foreach size [lsort -integer -unique $sizes] {
        set counting {}
        for {set i 1} {$i <= $size} {incr i} {
            lappend counting $i
        }
        lappend lines "    lu_table_template (\"exalt_pulse_$size\") \{"
        lappend lines "        variable_1 : related_pin_transition;"
        lappend lines "        index_1 ([liberty::quoted_list $counting]);"
        lappend lines "    \}"
    }
    return [join $lines \n]
}

# The min_pulse_width group of one pin as pin-level text, or nothing for a
# pin without a width. rise_constraint holds the high pulse.
proc pulse::timing_text {short pin} {
    set pins [written $short]
    if {![dict exists $pins $pin]} {
        return ""
    }
    set data [dict get $pins $pin]
    set scale [constraint::time_scale]
    set template [template_name [dict get $data index]]
    set lines [list "            timing () \{"]
    lappend lines "                related_pin : \"$pin\";"
    lappend lines "                timing_type : \"min_pulse_width\";"
    foreach table {rise_constraint fall_constraint} {
        if {![dict exists $data $table]} {
            continue
        }
        lappend lines "                $table (\"$template\") \{"
        lappend lines "                    index_1 ([liberty::quoted_list [util::scaled [dict get $data index] $scale]]);"
        lappend lines "                    values ([liberty::quoted_list [util::scaled [dict get $data $table] $scale]]);"
        lappend lines "                \}"
    }
    lappend lines "            \}"
    return [join $lines \n]
}
