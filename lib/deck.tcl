# ==============================================================================
# deck.tcl : deck templates, kit subcircuits and stimulus timing
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package provide exalt::deck 1.0

namespace eval deck {
    variable netlist {}
    variable vdd     1.8
    variable temp    25
    # fast edges on side pins use the kit's smallest slew index
    variable fast_slew   0.01e-9
    variable fast_settle 0.4e-9
    variable lead        0.1e-9
    variable fractions   {0.05 0.10 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 0.95}

    # ngspice keeps every transient of a deck in memory, and a run costs
    # more the more runs its deck holds, so no deck holds more than this.
    variable most        300
}

# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

proc deck::template {name} {
    set path [util::root decks $name]
    if {![file readable $path]} {
        error "missing deck template $name"
    }
    return [util::slurp $path]
}

# Every {field} of the template must be given and every given field used.
proc deck::fill {name fields} {
    set text [template $name]
    set wanted [lsort -unique [regexp -all -inline {\{[a-z_]+\}} $text]]
    set mapping {}
    foreach field $wanted {
        set key [string range $field 1 end-1]
        if {![dict exists $fields $key]} {
            error "template $name needs field $key"
        }
        lappend mapping $field [dict get $fields $key]
    }
    dict for {key value} $fields {
        if {"\{$key\}" ni $wanted} {
            error "template $name has no field $key"
        }
    }
    return [string map $mapping $text]
}

# Supply, temperature and thresholds follow the kit's Liberty header.
proc deck::configure {header} {
    variable vdd
    variable temp
    variable thresholds
    variable fractions
    set conditions [dict get $header operating_conditions]
    set vdd [expr {double([dict get $conditions voltage])}]
    set temp [expr {double([dict get $conditions temperature])}]
    set thresholds {}
    foreach {key name} {input input_threshold_pct_rise output output_threshold_pct_rise
                        low slew_lower_threshold_pct_rise high slew_upper_threshold_pct_rise
                        derate slew_derate_from_library} {
        set value [expr {double([dict get $header $name])}]
        if {$key ne "derate"} {
            set value [expr {$value / 100.0}]
        }
        dict set thresholds $key $value
    }
    foreach {rise fall} {input_threshold_pct_rise input_threshold_pct_fall
                         output_threshold_pct_rise output_threshold_pct_fall
                         slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                         slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        if {[dict get $header $rise] != [dict get $header $fall]} {
            error "kit header: $rise and $fall differ, which the decks do not support"
        }
    }
    foreach key {output low high} {
        set wanted [dict get $thresholds $key]
        set found 0
        foreach fraction $fractions {
            if {abs($fraction - $wanted) < 1e-9} {
                set found 1
            }
        }
        if {!$found} {
            error "crossing fractions lack the kit's $key threshold $wanted"
        }
    }
}

proc deck::threshold {key} {
    variable thresholds
    if {![info exists thresholds] || ![dict exists $thresholds $key]} {
        error "deck thresholds are not configured"
    }
    return [dict get $thresholds $key]
}

proc deck::common {} {
    variable vdd
    variable temp
    return [dict create models [util::kit_path models] corner tt temp $temp vdd $vdd]
}

# ------------------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------------------

proc deck::netlist_text {} {
    variable netlist
    if {$netlist eq ""} {
        set netlist [util::slurp [util::kit_path netlist]]
    }
    return $netlist
}

proc deck::subckt {cell} {
    set text [netlist_text]
    set start [string first "\n.subckt $cell " "\n$text"]
    if {$start < 0} {
        error "cell $cell is not in the kit netlist"
    }
    set stop [string first "\n.ends" $text $start]
    if {$stop < 0} {
        error "cell $cell has no .ends in the kit netlist"
    }
    return [string range $text $start [expr {$stop + 5}]]
}

proc deck::ports {cell} {
    set header [lindex [split [subckt $cell] \n] 0]
    return [lrange $header 2 end]
}

# Supply pins go to the supply and ground sources, so noise on the sources
# reaches the wells as well.
proc deck::instance {name cell nets} {
    set nodes {}
    foreach port [ports $cell] {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes vgnd }
            default {
                if {[dict exists $nets $port]} {
                    lappend nodes [dict get $nets $port]
                } else {
                    lappend nodes [string tolower $port]
                }
            }
        }
    }
    return "$name [join $nodes] $cell"
}

# ------------------------------------------------------------------------------
# Stimulus timing
# ------------------------------------------------------------------------------

# The library's ramp crosses the slew thresholds over the transition time.
proc deck::full_swing {slew} {
    set span [expr {([threshold high] - [threshold low]) / [threshold derate]}]
    return [expr {$slew / $span}]
}

# The stop is padded by 20 steps and set half a step off the step grid, so
# the last step never shrinks to a rounding remainder.
proc deck::stop_time {stop step} {
    return [expr {(ceil($stop / $step) + 20.5) * $step}]
}

# The step sits just under the round value, because with round steps and
# round corner times ngspice 45 can land within rounding of the stop time and
# abort with timestep too small (2 of 24 stop times near 12.1 ns at 1 ps,
# none of 40 at 0.99937 ps).
proc deck::max_step {slew} {
    set step [expr {[full_swing $slew] / 50.0}]
    if {$step > 1e-12} {
        set step 1e-12
    }
    return [expr {$step * 0.99937}]
}

# Steps are {pin value edge}. Edge "-" is a fast side change and "settle" a
# fast change that moves the output, so it waits settle_windows windows for
# the load to charge. Rise or fall marks a measured edge of the slew under test and names
# the output edge it must produce. Returns the edge start times, swings and
# the stop time.
proc deck::timeline {steps slew window {settle_windows 1}} {
    variable fast_slew
    variable fast_settle
    variable lead
    set time $lead
    set events {}
    foreach step $steps {
        lassign $step pin value edge
        if {$edge in {- settle}} {
            set swing [full_swing $fast_slew]
            set wait $fast_settle
            if {$edge eq "settle"} {
                set wait [expr {max($fast_settle, $settle_windows * $window)}]
            }
            set stop [expr {$time + $swing + $wait}]
            lappend events [dict create pin $pin value $value edge - start $time swing $swing \
                end [expr {$time + $swing}] stop $stop]
            set time $stop
        } else {
            set swing [full_swing $slew]
            set stop [expr {$time + $swing + $window}]
            lappend events [dict create pin $pin value $value edge $edge start $time swing $swing \
                end [expr {$time + $swing}] stop $stop]
            set time $stop
        }
    }
    return [dict create events $events stop $time]
}

# One PWL source per driven pin, with every corner time a parameter so that
# alterparam and reset move them between points.
proc deck::sources {initial events} {
    variable vdd
    set lines {}
    set params {}
    set pins [dict keys $initial]
    foreach event $events {
        set pin [dict get $event pin]
        if {$pin ni $pins} {
            error "pin $pin changes but has no initial value"
        }
    }
    foreach pin $pins {
        set level [expr {[dict get $initial $pin] * $vdd}]
        set points [list 0 $level]
        set index 0
        foreach event $events {
            incr index
            if {[dict get $event pin] ne $pin} {
                continue
            }
            set next [expr {[dict get $event value] * $vdd}]
            lappend points "'ts$index'" $level "'te$index'" $next
            set level $next
        }
        set net [string tolower $pin]
        lappend lines "v$net $net vgnd pwl([join $points])"
    }
    return [join $lines \n]
}

proc deck::event_params {events} {
    set params {}
    set index 0
    foreach event $events {
        incr index
        lappend params ts$index [dict get $event start] te$index [dict get $event end]
    }
    return $params
}

proc deck::param_line {params} {
    set words {}
    foreach {name value} $params {
        lappend words "$name=[util::spice_number $value]"
    }
    return ".param [join $words]"
}

proc deck::alter_lines {params} {
    set lines {}
    foreach {name value} $params {
        lappend lines "alterparam $name=[util::spice_number $value]"
    }
    lappend lines reset
    return $lines
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

proc deck::fraction_tag {fraction} {
    return [format %02d [expr {round($fraction * 100)}]]
}

proc deck::crossing_lines {net edge td suffix} {
    variable vdd
    variable fractions
    set lines {}
    set names {}
    foreach fraction $fractions {
        set name x[fraction_tag $fraction]$suffix
        set level [format %.6g [expr {$fraction * $vdd}]]
        lappend lines "meas tran $name when v($net)=$level $edge=1 td=[util::spice_number $td]"
        lappend names $name
    }
    return [list $lines $names]
}

proc deck::input_lines {net direction td suffix} {
    variable vdd
    set mid [format %.6g [expr {[threshold input] * $vdd}]]
    set low [format %.6g [expr {[threshold low] * $vdd}]]
    set high [format %.6g [expr {[threshold high] * $vdd}]]
    set t [util::spice_number $td]
    set lines [list "meas tran tin$suffix when v($net)=$mid $direction=1 td=$t"]
    if {$direction eq "rise"} {
        lappend lines "meas tran sin$suffix trig v($net) val=$low rise=1 td=$t targ v($net) val=$high rise=1 td=$t"
    } else {
        lappend lines "meas tran sin$suffix trig v($net) val=$high fall=1 td=$t targ v($net) val=$low fall=1 td=$t"
    }
    return [list $lines [list tin$suffix sin$suffix]]
}

# ------------------------------------------------------------------------------
# Deck splitting
# ------------------------------------------------------------------------------

# Splits points over the workers, never below the template's least count per
# deck, so model loading stays a small share of each deck's time, and never
# above the most count, so the pool queues the extra decks.
proc deck::split_points {points least {workers 2}} {
    variable most
    set count [llength $points]
    if {$count == 0} {
        return {}
    }
    set decks [expr {max(min($workers, max(1, $count / $least)), int(ceil($count / double($most))))}]
    set size [expr {int(ceil($count / double($decks)))}]
    set groups {}
    for {set i 0} {$i < $count} {incr i $size} {
        lappend groups [lrange $points $i [expr {$i + $size - 1}]]
    }
    return $groups
}
