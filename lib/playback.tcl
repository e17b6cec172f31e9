# ==============================================================================
# playback.tcl : ECSM waveforms played into a clkinv_2
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package require exalt::pool
package require exalt::deck
package require exalt::table
package require exalt::cells
package require exalt::kit
package require exalt::validate
package require exalt::pins
package require exalt::arcs
package provide exalt::playback 1.0

namespace eval playback {
    variable next_cell    sky130_fd_sc_hd__clkinv_2
    variable next_input   A
    variable per_axis     6
    variable least        35
    variable reruns       2
    variable grid_margin  0.01
    variable start_band   0.10
    variable end_band     0.05
    # next-stage settling: fixed part, then seconds per farad added
    variable settle_fixed 0.1e-9
    variable settle_slope 8e3
    # lookups of the receiver load, a count and never a tolerance
    variable receiver_rounds 3
}

# ------------------------------------------------------------------------------
# Items
# ------------------------------------------------------------------------------

# Extra fields (lookup load, driver crossing error) are reported, not judged.
proc playback::item {name playback direct {extra {}}} {
    set error [expr {$playback - $direct}]
    set limit [validate::bound $direct]
    return [dict merge $extra [dict create name $name kind arrival playback $playback direct $direct \
        error $error bound $limit pass [expr {abs($error) <= $limit}]]]
}

proc playback::order_item {name pass} {
    return [dict create name $name kind order pass $pass]
}

proc playback::summary {items} {
    set failed {}
    set worst ""
    set worst_ratio 0.0
    set compared 0
    foreach item $items {
        if {![dict get $item pass]} {
            lappend failed [dict get $item name]
        }
        if {[dict get $item kind] ne "arrival"} {
            continue
        }
        incr compared
        set ratio [expr {abs([dict get $item error]) / [dict get $item bound]}]
        if {$worst eq "" || $ratio > $worst_ratio} {
            set worst [dict get $item name]
            set worst_ratio $ratio
        }
    }
    return [dict create items [llength $items] compared $compared failed $failed \
        worst $worst worst_ratio $worst_ratio]
}

# order items leave the time fields empty
proc playback::csv {items} {
    set lines [list "item,playback_ps,direct_ps,error_ps,bound_ps,lookup_ff,driver_error_ps,pass"]
    foreach item $items {
        set values {}
        foreach key {playback direct error bound lookup driver_error} \
                scale {1e12 1e12 1e12 1e12 1e15 1e12} {
            if {[dict exists $item $key]} {
                lappend values [format %.4f [expr {[dict get $item $key] * $scale}]]
            } else {
                lappend values ""
            }
        }
        lappend lines "[dict get $item name],[join $values ,],[dict get $item pass]"
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Written sets
# ------------------------------------------------------------------------------

proc playback::arc_sets {body cell arc time load} {
    set timing [validate::timing_group $body $cell [dict get $arc related] [dict get $arc output]]
    set sets {}
    foreach edge [cells::edges $arc] {
        dict set sets $edge [validate::ecsm_sets $timing $edge $time $load]
    }
    return $sets
}

# Voltages must rise through the open interval (0, 1) before the times are
# judged, because set_order reads them in the order written.
proc playback::set_ok {edge crossings} {
    set previous 0.0
    foreach fraction [dict keys $crossings] {
        if {$fraction <= $previous || $fraction >= 1.0} {
            return 0
        }
        set previous $fraction
    }
    return [validate::set_order $edge $crossings]
}

proc playback::order_items {short id sets} {
    set items {}
    dict for {edge edge_sets} $sets {
        dict for {key crossings} $edge_sets {
            lassign $key slew load
            lappend items [order_item "$short/$id/$edge/order/[validate::point_name $slew $load]" \
                [set_ok $edge $crossings]]
        }
    }
    return $items
}

proc playback::crossing_at {crossings fraction} {
    dict for {key value} $crossings {
        if {abs($key - $fraction) < 1e-9} {
            return $value
        }
    }
    error "crossing set has no voltage $fraction"
}

proc playback::interpolate {slews loads tables slew load} {
    set crossings {}
    dict for {fraction rows} $tables {
        dict set crossings $fraction [table::lookup $slews $loads $rows $slew $load]
    }
    return $crossings
}

# ------------------------------------------------------------------------------
# Receiver load
# ------------------------------------------------------------------------------

# C1 is linear in the receiver's input slew between index values, and the end
# intervals extrapolate, as OpenSTA does with a one-axis table.
proc playback::receiver_c1 {table slew {segment c1}} {
    set slews [dict get $table slews]
    set values [dict get $table $segment]
    if {[llength $values] != [llength $slews]} {
        error "receiver table has [llength $values] values of [string toupper $segment] for [llength $slews] slews"
    }
    set i [table::interval $slews $slew]
    set low [lindex $slews $i]
    set high [lindex $slews $i+1]
    set u [expr {($slew - $low) / double($high - $low)}]
    return [expr {(1 - $u) * [lindex $values $i] + $u * [lindex $values $i+1]}]
}

proc playback::output_slew {edge crossings} {
    set low [crossing_at $crossings [deck::threshold low]]
    set high [crossing_at $crossings [deck::threshold high]]
    switch -- $edge {
        rise    { set span [expr {$high - $low}] }
        fall    { set span [expr {$low - $high}] }
        default { error "unknown edge '$edge'" }
    }
    if {$span <= 0} {
        error "$edge set gives an output slew of $span s"
    }
    return [expr {$span / [deck::threshold derate]}]
}

# The set is looked up at the added capacitance plus C1 of the receiver,
# taken at the driver's output slew, and that slew depends on the load. The
# lookup therefore runs a fixed count of rounds from the given start load.
proc playback::receiver_load {grid table edge slew cadd start rounds} {
    lassign $grid slews loads tables
    set load $start
    for {set round 0} {$round < $rounds} {incr round} {
        set crossings [interpolate $slews $loads $tables $slew $load]
        set load [expr {$cadd + [receiver_c1 $table [output_slew $edge $crossings]]}]
    }
    return $load
}

# Past the delay threshold the receiver draws C2, so the waveform after the
# threshold comes from the set at the added capacitance plus C2, shifted to
# join the first part at the threshold.
proc playback::joined {edge first second} {
    set threshold [deck::threshold output]
    set shift [expr {[crossing_at $first $threshold] - [crossing_at $second $threshold]}]
    set crossings {}
    dict for {fraction time} $first {
        set after [expr {$edge eq "rise" ? $fraction > $threshold + 1e-9 : $fraction < $threshold - 1e-9}]
        if {$after} {
            set time [expr {[crossing_at $second $fraction] + $shift}]
        }
        dict set crossings $fraction $time
    }
    return $crossings
}

# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

# Returns {time fraction} corners in time order. The end segments are
# extended along their own slope to the rails, because the set stops at 5 %
# and 95 % of the supply.
proc playback::pwl {edge crossings} {
    switch -- $edge {
        rise    { set from 0.0; set to 1.0 }
        fall    { set from 1.0; set to 0.0 }
        default { error "unknown edge '$edge'" }
    }
    set points {}
    foreach fraction [lsort -real [dict keys $crossings]] {
        if {$fraction <= 0.0 || $fraction >= 1.0} {
            error "$edge set has a voltage $fraction outside the rails"
        }
        lappend points [list [dict get $crossings $fraction] $fraction]
    }
    if {[llength $points] < 2} {
        error "$edge set has [llength $points] crossings, at least two are needed"
    }
    if {$edge eq "fall"} {
        set points [lreverse $points]
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 0] <= [lindex $points $i-1 0]} {
            error "$edge set is not in time order at voltage [lindex $points $i 1]"
        }
    }

    lassign [lindex $points 0] t0 f0
    lassign [lindex $points 1] t1 f1
    if {abs($f0 - $from) > 1e-9} {
        set points [linsert $points 0 [list [expr {$t0 - ($t1 - $t0) * ($f0 - $from) / ($f1 - $f0)}] $from]]
    }
    lassign [lindex $points end-1] t0 f0
    lassign [lindex $points end] t1 f1
    if {abs($f1 - $to) > 1e-9} {
        lappend points [list [expr {$t1 + ($t1 - $t0) * ($to - $f1) / ($f1 - $f0)}] $to]
    }
    return $points
}

# one source for every played edge
proc playback::source_line {shapes} {
    set vdd $deck::vdd
    set first [lindex [dict values $shapes] 0 0 1]
    set words [list 0 [format %.6g [expr {$first * $vdd}]]]
    set k 0
    dict for {edge shape} $shapes {
        incr k
        set j 0
        foreach corner $shape {
            lappend words "'w${k}_$j'" [format %.6g [expr {[lindex $corner 1] * $vdd}]]
            incr j
        }
    }
    return "vdrv drv vgnd pwl([join $words])"
}

# Corner times are kept as the deck prints them, so that the echoed slew
# matches the source to the last digit.
proc playback::segments {point} {
    set slew [dict get $point slew]
    set span [expr {[deck::full_swing $slew] / 2.0 + [dict get $point window]}]
    set time $deck::lead
    set segments {}
    set k 0
    dict for {edge shape} [dict get $point shapes] {
        incr k
        set start $time
        set reference [expr {$start - [lindex $shape 0 0]}]
        set end [expr {$reference + $span}]
        if {$reference + [lindex $shape end 0] >= $end} {
            error "window of [dict get $point window] s is shorter than the $edge waveform"
        }
        set params {}
        set corners {}
        set j 0
        foreach corner $shape {
            set value [util::spice_number [expr {$reference + [lindex $corner 0]}]]
            lappend params w${k}_$j $value
            lappend corners $value [lindex $corner 1]
            incr j
        }
        lappend segments [dict create edge $edge start $start reference $reference end $end \
            params $params corners $corners]
        set time $end
    }
    return $segments
}

# slew span of the played corners
proc playback::played_slew {corners} {
    set low [deck::threshold low]
    set high [deck::threshold high]
    set found {}
    foreach {time fraction} $corners {
        if {abs($fraction - $low) < 1e-9} {
            dict set found low $time
        }
        if {abs($fraction - $high) < 1e-9} {
            dict set found high $time
        }
    }
    if {[dict size $found] != 2} {
        error "played waveform lacks a slew threshold crossing"
    }
    return [expr {abs([dict get $found high] - [dict get $found low])}]
}

# ------------------------------------------------------------------------------
# Held-out points
# ------------------------------------------------------------------------------

# Only intervals starting at or above floor take points. With fewer
# intervals than points, each interval takes evenly spaced points and the
# last ones take one extra.
proc playback::axis_points {axis count {floor {}}} {
    set intervals {}
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        if {$floor eq "" || [lindex $axis $i] >= $floor} {
            lappend intervals $i
        }
    }
    set m [llength $intervals]
    if {$m == 0} {
        error "no axis interval lies above $floor"
    }
    set points {}
    if {$m >= $count} {
        for {set k 0} {$k < $count} {incr k} {
            set i [lindex $intervals [expr {round($k * ($m - 1) / double($count - 1))}]]
            lappend points [expr {([lindex $axis $i] + [lindex $axis $i+1]) / 2.0}]
        }
        return $points
    }
    set base [expr {$count / $m}]
    set extra [expr {$count % $m}]
    set position 0
    foreach i $intervals {
        set share [expr {$base + ($position >= $m - $extra ? 1 : 0)}]
        set low [lindex $axis $i]
        set high [lindex $axis $i+1]
        for {set j 1} {$j <= $share} {incr j} {
            lappend points [expr {$low + ($high - $low) * $j / double($share + 1)}]
        }
        incr position
    }
    return $points
}

# held-out value clear of the grid
proc playback::check_inside {axis value what} {
    variable grid_margin
    set i [table::interval $axis $value]
    set low [lindex $axis $i]
    set high [lindex $axis $i+1]
    set margin [expr {$grid_margin * ($high - $low)}]
    if {$value - $low < $margin || $high - $value < $margin} {
        error "$what $value is on or outside the ECSM grid"
    }
    return $i
}

proc playback::same_axis {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-6 * abs($b)} {
            return 0
        }
    }
    return 1
}

# variants at the four corners
proc playback::corner_variants {written edge slews loads slew load} {
    set written_slews [dict get $written slews]
    set written_loads [dict get $written loads]
    set i [table::interval $slews $slew]
    set j [table::interval $loads $load]
    set labels {}
    foreach a [list $i [expr {$i + 1}]] {
        foreach b [list $j [expr {$j + 1}]] {
            set key [list [lindex $written_slews $a] [lindex $written_loads $b]]
            if {![dict exists $written grid $key $edge variant]} {
                error "arcs file has no $edge variant at slew [lindex $key 0] load [lindex $key 1]"
            }
            lappend labels [dict get $written grid $key $edge variant]
        }
    }
    return [lsort -unique $labels]
}

proc playback::window {point} {
    variable settle_fixed
    variable settle_slope
    set swing [deck::full_swing [dict get $point slew]]
    set settle [expr {$settle_fixed + $settle_slope * [dict get $point cadd]}]
    set reach 0.0
    dict for {edge shape} [dict get $point shapes] {
        set reach [expr {max($reach, [lindex $shape end 0] + $settle)}]
    }
    return [expr {max(0.15e-9, 1.25 * ($reach - $swing / 2.0) + 0.05e-9)}]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc playback::mid_level {} {
    return [format %.6g [expr {[deck::threshold output] * $deck::vdd}]]
}

proc playback::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

proc playback::subckts {name} {
    variable next_cell
    set text [deck::subckt $name]
    if {$name ne $next_cell} {
        append text \n [deck::subckt $next_cell]
    }
    return $text
}

proc playback::next_instance {} {
    variable next_cell
    variable next_input
    return [deck::instance xnext $next_cell [dict create $next_input drv Y nxt]]
}

# direct two-stage run
proc playback::direct_job {cell id arc label points} {
    set name [dict get $cell name]
    set variant [dict get $arc variants $label]
    set steps [dict get $variant steps]
    set mid [mid_level]

    set first [lindex $points 0]
    set settle [arcs::settle_windows $arc]
    set timeline [deck::timeline $steps [dict get $first slew] [dict get $first window] $settle]
    set params [concat [list cadd [dict get $first cadd]] [deck::event_params [dict get $timeline events]]]
    set sources [deck::sources [dict get $variant initial] [dict get $timeline events]]

    # points
    set control {}
    set expect {}
    set optional {}
    set echo {}
    set total 0
    set n 0
    foreach point $points {
        set slew [dict get $point slew]
        set cadd [dict get $point cadd]
        set timeline [deck::timeline $steps $slew [dict get $point window] $settle]
        set events [dict get $timeline events]
        set step [deck::max_step $slew]
        set stop [deck::stop_time [dict get $timeline stop] $step]
        set total [expr {$total + $stop / $step}]

        lappend control "* point $n slew [util::spice_number $slew] added [util::spice_number $cadd]"
        lappend control {*}[deck::alter_lines [concat [list cadd $cadd] [deck::event_params $events]]]
        lappend control "tran [util::spice_number $step] [util::spice_number $stop] 0 [util::spice_number $step]"
        lappend control "let cn_p$n = @cnext\[capacitance\]" "print cn_p$n"
        lappend expect cn_p$n
        dict set echo cn_p$n $cadd

        # measured edges
        set k 0
        foreach event $events {
            incr k
            set edge [dict get $event edge]
            if {$edge eq "-"} {
                continue
            }
            set suffix _k${k}_p$n
            set start [util::spice_number [dict get $event start]]
            set finish [util::spice_number [dict get $event stop]]
            set net [string tolower [dict get $event pin]]
            set direction [expr {[dict get $event value] ? "rise" : "fall"}]
            lassign [deck::input_lines $net $direction [dict get $event start] $suffix] lines names
            lappend control {*}$lines
            lappend expect {*}$names
            dict set echo sin$suffix $slew
            lappend control \
                "meas tran vd0$suffix find v(drv) at=$start" \
                "meas tran vn0$suffix find v(nxt) at=$start" \
                "meas tran td50$suffix when v(drv)=$mid $edge=1 td=$start" \
                "meas tran tn50$suffix when v(nxt)=$mid [opposite $edge]=1 td=$start" \
                "meas tran vde$suffix find v(drv) at=$finish" \
                "meas tran vne$suffix find v(nxt) at=$finish"
            lappend expect vd0$suffix vn0$suffix td50$suffix tn50$suffix vde$suffix vne$suffix
            lappend optional td50$suffix tn50$suffix
        }
        incr n
    }

    # deck
    set output [dict get $arc output]
    set driver "[deck::instance xdut $name [dict create $output drv]]\ncdrive drv vgnd 'cadd'"
    set fields [dict merge [deck::common] [dict create \
        cell $name arc "$id $label" run direct subckts [subckts $name] \
        params [deck::param_line $params] sources $sources \
        driver $driver next [next_instance] points [join $control \n]]]
    set text [deck::fill playback.sp $fields]
    return [pool::job "[cells::short $name] $id $label direct ([llength $points] points)" $text $expect \
        optional $optional echo $echo steps [expr {round($total)}]]
}

# played sets into the next stage
proc playback::playback_job {cell id points} {
    set name [dict get $cell name]
    set mid [mid_level]
    set first [lindex $points 0]
    set params [list cadd [dict get $first cadd]]
    foreach segment [segments $first] {
        lappend params {*}[dict get $segment params]
    }

    set control {}
    set expect {}
    set optional {}
    set echo {}
    set total 0
    set n 0
    foreach point $points {
        set slew [dict get $point slew]
        set cadd [dict get $point cadd]
        set step [deck::max_step $slew]
        set segments [segments $point]
        set stop [deck::stop_time [dict get [lindex $segments end] end] $step]
        set total [expr {$total + $stop / $step}]
        set values [list cadd $cadd]
        foreach segment $segments {
            lappend values {*}[dict get $segment params]
        }

        lappend control "* point $n slew [util::spice_number $slew] added [util::spice_number $cadd]"
        lappend control {*}[deck::alter_lines $values]
        lappend control "tran [util::spice_number $step] [util::spice_number $stop] 0 [util::spice_number $step]"
        lappend control "let cn_p$n = @cnext\[capacitance\]" "print cn_p$n"
        lappend expect cn_p$n
        dict set echo cn_p$n $cadd

        set k 0
        foreach segment $segments {
            incr k
            set edge [dict get $segment edge]
            set suffix _k${k}_p$n
            set start [util::spice_number [dict get $segment start]]
            set finish [util::spice_number [dict get $segment end]]
            lassign [deck::input_lines drv $edge [dict get $segment start] $suffix] lines names
            lappend control {*}$lines
            lappend expect {*}$names
            dict set echo sin$suffix [played_slew [dict get $segment corners]]
            lappend control \
                "meas tran vn0$suffix find v(nxt) at=$start" \
                "meas tran tn50$suffix when v(nxt)=$mid [opposite $edge]=1 td=$start" \
                "meas tran vne$suffix find v(nxt) at=$finish"
            lappend expect vn0$suffix tn50$suffix vne$suffix
            lappend optional tn50$suffix
        }
        incr n
    }

    set fields [dict merge [deck::common] [dict create \
        cell $name arc $id run playback subckts [subckts $name] \
        params [deck::param_line $params] sources [source_line [dict get $first shapes]] \
        driver "* driver output replaced by the played waveform" \
        next [next_instance] points [join $control \n]]]
    set text [deck::fill playback.sp $fields]
    return [pool::job "[cells::short $name] $id playback ([llength $points] points)" $text $expect \
        optional $optional echo $echo steps [expr {round($total)}]]
}

# ------------------------------------------------------------------------------
# Reading a point back
# ------------------------------------------------------------------------------

proc playback::near {level rail band} {
    set vdd $deck::vdd
    return [expr {abs($level - $rail * $vdd) <= $band * $vdd}]
}

proc playback::rails {edge} {
    return [expr {$edge eq "rise" ? {0 1} : {1 0}}]
}

# An edge the window did not hold is short, and so is every later edge of
# the same run, because its start levels are then unknown.
proc playback::direct_result {arc label point n values} {
    variable start_band
    variable end_band
    set variant [dict get $arc variants $label]
    set timeline [deck::timeline [dict get $variant steps] [dict get $point slew] [dict get $point window] \
        [arcs::settle_windows $arc]]
    set result {}
    set short 0
    set k 0
    foreach event [dict get $timeline events] {
        incr k
        set edge [dict get $event edge]
        if {$edge eq "-"} {
            continue
        }
        if {$short} {
            dict set result $edge short 1
            continue
        }
        set suffix _k${k}_p$n
        lassign [rails $edge] before after
        lassign [rails [opposite $edge]] next_before next_after
        if {![near [dict get $values vd0$suffix] $before $start_band]
            || ![near [dict get $values vn0$suffix] $next_before $start_band]} {
            error "direct run $label at point $n: a stage is off its rail before the $edge edge"
        }
        if {![dict exists $values td50$suffix] || ![dict exists $values tn50$suffix]
            || ![near [dict get $values vde$suffix] $after $end_band]
            || ![near [dict get $values vne$suffix] $next_after $end_band]} {
            set short 1
            dict set result $edge short 1
            continue
        }
        set tin [dict get $values tin$suffix]
        dict set result $edge [dict create delay [expr {[dict get $values td50$suffix] - $tin}] \
            arrival [expr {[dict get $values tn50$suffix] - $tin}]]
    }
    return $result
}

proc playback::played_result {point n values} {
    variable start_band
    variable end_band
    set result {}
    set short 0
    set k 0
    foreach segment [segments $point] {
        incr k
        set edge [dict get $segment edge]
        if {$short} {
            dict set result $edge short 1
            continue
        }
        set suffix _k${k}_p$n
        lassign [rails [opposite $edge]] next_before next_after
        if {![near [dict get $values vn0$suffix] $next_before $start_band]} {
            error "playback at point $n: the next stage is off its rail before the $edge edge"
        }
        if {![dict exists $values tn50$suffix] || ![near [dict get $values vne$suffix] $next_after $end_band]} {
            set short 1
            dict set result $edge short 1
            continue
        }
        dict set result $edge [dict create \
            arrival [expr {[dict get $values tn50$suffix] - [dict get $segment reference]}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Runs with window doubling
# ------------------------------------------------------------------------------

proc playback::is_short {edges} {
    dict for {edge data} $edges {
        if {[dict exists $data short]} {
            return 1
        }
    }
    return 0
}

proc playback::doubled {point} {
    dict set point window [expr {2 * [dict get $point window]}]
    return $point
}

# Returns {direct played cost}, with direct keyed by index and label and
# played by index.
proc playback::simulate {cell id arc points} {
    variable reruns
    variable least
    set short_name [cells::short [dict get $cell name]]
    set direct {}
    set played {}
    set cost [dict create direct 0 playback 0 decks 0]
    set pending_direct {}
    foreach point $points {
        foreach label [lsort -unique [concat {*}[dict values [dict get $point variants]]]] {
            lappend pending_direct [list $label $point]
        }
    }
    set pending_played $points

    for {set attempt 0} {$attempt <= $reruns
                         && ([llength $pending_direct] || [llength $pending_played])} {incr attempt} {
        # decks of this round
        set jobs {}
        set plan {}
        foreach label [lsort -unique [lmap entry $pending_direct {lindex $entry 0}]] {
            set mine {}
            foreach entry $pending_direct {
                if {[lindex $entry 0] eq $label} {
                    lappend mine [lindex $entry 1]
                }
            }
            foreach group [deck::split_points $mine [dict get $arc least] [pool::workers]] {
                lappend jobs [direct_job $cell $id $arc $label $group]
                lappend plan [list direct $label $group]
            }
        }
        foreach group [deck::split_points $pending_played $least [pool::workers]] {
            lappend jobs [playback_job $cell $id $group]
            lappend plan [list playback {} $group]
        }
        set outcomes [pool::run $jobs]

        # results and reruns
        set pending_direct {}
        set pending_played {}
        foreach entry $plan outcome $outcomes {
            lassign $entry kind label group
            set values [dict get $outcome values]
            dict incr cost $kind [llength $group]
            dict incr cost decks
            set n 0
            foreach point $group {
                set index [dict get $point index]
                if {$kind eq "direct"} {
                    set edges [direct_result $arc $label $point $n $values]
                } else {
                    set edges [played_result $point $n $values]
                }
                if {[is_short $edges]} {
                    if {$attempt == $reruns} {
                        error "$short_name $id $kind $label: point $index keeps missing an edge after $reruns window doublings"
                    }
                    if {$kind eq "direct"} {
                        lappend pending_direct [list $label [doubled $point]]
                    } else {
                        lappend pending_played [doubled $point]
                    }
                } elseif {$kind eq "direct"} {
                    dict set direct $index $label $edges
                } else {
                    dict set played $index $edges
                }
                incr n
            }
        }
    }
    return [list $direct $played $cost]
}

# ------------------------------------------------------------------------------
# One arc
# ------------------------------------------------------------------------------

# The written delay of an arc is its slowest variant's, so the direct run
# with the largest driver delay is the one compared.
proc playback::slowest {runs} {
    set chosen {}
    dict for {label data} $runs {
        if {$chosen eq "" || [dict get $data delay] > [dict get $chosen delay]} {
            set chosen $data
        }
    }
    if {$chosen eq ""} {
        error "no direct run to choose from"
    }
    return $chosen
}

proc playback::plan {short id arc sets pins written} {
    variable per_axis
    variable receiver_rounds
    set edges [cells::edges $arc]
    set grids {}
    foreach edge $edges {
        dict set grids $edge [validate::ecsm_tables [dict get $sets $edge]]
    }
    # one grid for every edge and the arcs file
    lassign [dict get $grids [lindex $edges 0]] slews loads
    foreach edge $edges {
        lassign [dict get $grids $edge] edge_slews edge_loads
        if {![same_axis $edge_slews $slews] || ![same_axis $edge_loads $loads]} {
            error "$short $id: the $edge sets span another grid than the [lindex $edges 0] sets"
        }
    }
    if {![same_axis [dict get $written slews] $slews] || ![same_axis [dict get $written loads] $loads]} {
        error "$short $id: the arcs file and the ECSM file hold different grids, rerun the write stage"
    }

    # held-out points
    set pin_mean [expr {([dict get $pins rise] + [dict get $pins fall]) / 2.0}]
    set pin_most [expr {max([dict get $pins rise], [dict get $pins fall])}]
    set slew_points [axis_points $slews $per_axis]
    set load_points [axis_points $loads $per_axis $pin_most]
    set points {}
    set index 0
    foreach slew $slew_points {
        check_inside $slews $slew "held-out slew"
        foreach total $load_points {
            set cadd [expr {$total - $pin_mean}]
            set point [dict create index $index slew $slew cadd $cadd]
            foreach edge $edges {
                lassign [dict get $grids $edge] edge_slews edge_loads tables
                set load [receiver_load [dict get $grids $edge] [dict get $pins receiver $edge] $edge \
                    $slew $cadd [expr {[dict get $pins $edge] + $cadd}] $receiver_rounds]
                check_inside $loads $load "held-out $edge load"
                set before [interpolate $edge_slews $edge_loads $tables $slew $load]
                set table [dict get $pins receiver $edge]
                set after_load [expr {$cadd + [receiver_c1 $table [output_slew $edge $before] c2]}]
                check_inside $loads $after_load "held-out $edge load past the threshold"
                set after [interpolate $edge_slews $edge_loads $tables $slew $after_load]
                set crossings [joined $edge $before $after]
                dict set point lookup $edge $load
                dict set point crossings $edge $crossings
                dict set point shapes $edge [pwl $edge $crossings]
                dict set point variants $edge [corner_variants $written $edge $slews $loads $slew $load]
            }
            dict set point window [window $point]
            lappend points $point
            incr index
        }
    }
    return $points
}

proc playback::arc_items {cell id arc sets pins written} {
    set short [cells::short [dict get $cell name]]
    set points [plan $short $id $arc $sets $pins $written]
    foreach point $points {
        dict for {edge labels} [dict get $point variants] {
            foreach label $labels {
                if {![dict exists $arc variants $label]} {
                    error "$short $id: arcs file names variant $label, which the cell description lacks"
                }
            }
        }
    }
    lassign [simulate $cell $id $arc $points] direct played cost

    set items {}
    foreach point $points {
        set index [dict get $point index]
        set where [validate::point_name [dict get $point slew] [dict get $point cadd]]
        foreach edge [cells::edges $arc] {
            set runs {}
            foreach label [dict get $point variants $edge] {
                dict set runs $label [dict get $direct $index $label $edge]
            }
            set chosen [slowest $runs]
            set crossing [crossing_at [dict get $point crossings $edge] [deck::threshold output]]
            set extra [dict create lookup [dict get $point lookup $edge] \
                driver_error [expr {$crossing - [dict get $chosen delay]}]]
            lappend items [item $short/$id/$edge/$where [dict get $played $index $edge arrival] \
                [dict get $chosen arrival] $extra]
        }
    }
    util::say "$short $id: [llength $points] points, [dict get $cost direct] direct and [dict get $cost playback] playback runs in [dict get $cost decks] decks"
    return $items
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

# Full-swing capacitance per edge, used to place the points, and the
# receiver tables per edge, used for the lookup.
proc playback::next_pins {} {
    variable next_cell
    variable next_input
    set path [util::build pins [cells::short $next_cell].tcl]
    set pins [util::read_dict $path]
    set result {}
    foreach edge {rise fall} {
        if {![dict exists $pins $next_input $edge]} {
            error "$path has no $edge capacitance of $next_input"
        }
        set value [dict get $pins $next_input $edge]
        if {![util::is_number $value] || $value <= 0} {
            error "$path: $edge capacitance of $next_input is '$value'"
        }
        dict set result $edge $value
        if {![dict exists $pins $next_input receiver $edge]} {
            error "$path has no $edge receiver capacitance of $next_input, rerun the pins stage"
        }
        lassign [pins::receiver_table [dict get $pins $next_input receiver $edge] "$path $next_input $edge"] \
            slews c1 c2
        dict set result receiver $edge [dict create slews $slews c1 $c1 c2 $c2]
    }
    return $result
}

proc playback::run {short} {
    set cell [cells::load $short]
    deck::configure [kit::header]
    set name [dict get $cell name]
    set csv_path [util::build check $short.playback.csv]
    file delete -force $csv_path

    # written sets and their order
    set ecsm_path [util::build ecsm $name.ecsm.lib]
    set body [validate::library $ecsm_path]
    lassign [validate::units $body $ecsm_path] time load
    set items {}
    set playable {}
    # the arcs file is read later for the runs, here only for left-out arcs
    set written {}
    if {[file exists [util::build arcs $short.tcl]]} {
        set written [dict get [util::read_dict [util::build arcs $short.tcl]] arcs]
    }
    dict for {id arc} [dict get $cell arcs] {
        # an arc left out of the written files stands on the pending list instead
        if {[dict exists $written $id pass] && ![dict get $written $id pass]} {
            util::say "$short $id: left out of the written files, so it is not played back"
            continue
        }
        set sets [arc_sets $body $name $arc $time $load]
        set order [order_items $short $id $sets]
        lappend items {*}$order
        if {[llength [dict get [summary $order] failed]]} {
            util::say "$short $id: a crossing set is out of order, the arc is not played back"
        } else {
            dict set playable $id $sets
        }
    }

    # playback against direct runs
    if {[dict size $playable]} {
        set pins [next_pins]
        set written [dict get [util::read_dict [util::build arcs $short.tcl]] arcs]
        dict for {id sets} $playable {
            if {![dict exists $written $id]} {
                error "arcs file of $short has no arc $id"
            }
            lappend items {*}[arc_items $cell $id [dict get $cell arcs $id] $sets $pins [dict get $written $id]]
        }
    }

    util::spit $csv_path [csv $items]
    set summary [summary $items]
    set failed [dict get $summary failed]
    if {[dict get $summary compared] == 0} {
        util::say "$short: no arrival compared, [llength $failed] of [dict get $summary items] items miss"
        if {[llength $failed] == 0} {
            error "$short playback: no arrival was compared"
        }
    } else {
        util::say [format "%s: %d arrivals compared, %d of %d items miss, worst %s at %.3f of its bound" \
            $short [dict get $summary compared] [llength $failed] [dict get $summary items] \
            [dict get $summary worst] [dict get $summary worst_ratio]]
    }
    if {[llength $failed]} {
        error "$short playback: [llength $failed] item(s) miss: [join [lrange $failed 0 9] {, }]"
    }
    return $summary
}
