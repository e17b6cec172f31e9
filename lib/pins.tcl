# ==============================================================================
# pins.tcl : input pin capacitance from charge over swing
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package require exalt::pool
package require exalt::deck
package require exalt::cells
package require exalt::kit
package provide exalt::pins 1.0

namespace eval pins {
    variable slew   0.1e-9
    variable settle 0.5e-9
}

# Each input pin in turn rises and falls from the rest state while the others
# hold, in one transient. The charge is integrated over the ramp and a settle
# time, so the Miller charge of the stage the pin drives is included.
proc pins::job {cell} {
    variable slew
    variable settle
    set name [dict get $cell name]
    set rest [dict get $cell rest]
    set vdd $deck::vdd
    set inputs {}
    dict for {pin attributes} [dict get $cell pins] {
        if {[dict get $attributes direction] eq "input"} {
            lappend inputs $pin
        }
    }
    foreach pin $inputs {
        if {![dict exists $rest $pin]} {
            error "[cells::short $name]: rest state has no value for $pin"
        }
    }

    set swing [deck::full_swing $slew]
    set time 0.2e-9
    set sources {}
    set control {}
    set expect {}
    set echo {}
    foreach pin $inputs {
        set net [string tolower $pin]
        set level [dict get $rest $pin]
        set points [list 0 [expr {$level * $vdd}]]
        foreach direction {first second} {
            set start $time
            set end [expr {$start + $swing}]
            set level [expr {1 - $level}]
            lappend points [util::spice_number $start] [expr {(1 - $level) * $vdd}] \
                [util::spice_number $end] [expr {$level * $vdd}]
            set edge [expr {$level ? "rise" : "fall"}]
            set stop [expr {$end + $settle}]
            set tag [string tolower $pin]_$edge
            lappend control "meas tran q_$tag integ i(v$net) from=[util::spice_number $start] to=[util::spice_number $stop]"
            lassign [deck::input_lines $net $edge $start _$tag] lines names
            lappend control {*}$lines
            lappend expect q_$tag {*}$names
            dict set echo sin_$tag $slew
            set time [expr {$stop + 0.2e-9}]
        }
        lappend sources "v$net $net vgnd pwl([join $points])"
    }
    dict for {pin level} $rest {
        if {$pin ni $inputs} {
            error "[cells::short $name]: rest state names $pin, which is no input"
        }
    }
    set step [deck::max_step $slew]
    set control [linsert $control 0 "tran [util::spice_number $step] [util::spice_number $time] 0 [util::spice_number $step]"]
    set fields [dict merge [deck::common] [dict create cell $name \
        subckts [deck::subckt $name] sources [join $sources \n] \
        instance [deck::instance xdut $name {}] points [join $control \n]]]
    set text [deck::fill capacitance.sp $fields]
    return [list $inputs [pool::job "[cells::short $name] pin capacitance" $text $expect \
        echo $echo steps [expr {round($time / $step)}]]]
}

# Returns pin -> {rise C fall C capacitance C} in farads.
proc pins::capacitances {cell values} {
    set vdd $deck::vdd
    set result {}
    dict for {pin attributes} [dict get $cell pins] {
        if {[dict get $attributes direction] ne "input"} {
            continue
        }
        foreach edge {rise fall} {
            set charge [dict get $values q_[string tolower $pin]_$edge]
            # the source delivers charge on a rising edge and takes it back on a falling one
            if {$edge eq "rise" && $charge > 0 || $edge eq "fall" && $charge < 0} {
                error "[dict get $cell name] $pin: $edge charge $charge has the wrong sign"
            }
            dict set result $pin $edge [expr {abs($charge) / $vdd}]
        }
        dict set result $pin capacitance [expr {([dict get $result $pin rise] + [dict get $result $pin fall]) / 2.0}]
    }
    return $result
}

proc pins::run {short} {
    set cell [cells::load $short]
    deck::configure [kit::header]
    lassign [job $cell] inputs job
    set outcome [lindex [pool::run [list $job]] 0]
    set result [capacitances $cell [dict get $outcome values]]
    util::write_dict [util::build pins $short.tcl] $result
    return $result
}
