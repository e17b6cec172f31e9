# ==============================================================================
# cells.tcl : cell description loader
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package provide exalt::cells 1.0

namespace eval cells {
    variable order {clkinv_2 dfxtp_1 dfrtp_4 sdfxtp_1 dlxtp_1 dlclkp_2}
    variable roles {gate flipflop latch clockgate}
    variable senses {positive_unate negative_unate non_unate}
    variable types {combinational rising_edge falling_edge clear preset}
    variable directions {input output internal}

    # keys a description may hold, by level
    variable keys {
        cell       {name role pins rest arcs stage groups attributes constraints pulses}
        pin        {direction function clock nextstate_type clock_gate_clock_pin clock_gate_enable_pin
                    clock_gate_out_pin state_function internal_node}
        arc        {related output timing_type timing_sense least variants settle}
        variant    {initial steps}
        stage      {input output kind}
        constraint {pin related timing_type output prepare rise fall probes}
        case       {initial start rule prepare}
        pulse      {output rise fall probes}
        pulse_case {initial prepare start judge end}
    }
}

proc cells::all {} {
    variable order
    return $order
}

proc cells::short {name} {
    regsub {^sky130_fd_sc_hd__} $name {} short
    return $short
}

# Descriptions are Tcl dictionaries with comment lines between entries.
proc cells::load {short} {
    set path [util::root cells $short.tcl]
    if {![file readable $path]} {
        error "no description for cell $short"
    }
    return [parse $short $path [util::slurp $path]]
}

proc cells::parse {short path text} {
    variable roles
    variable senses
    variable types
    variable directions
    set lines {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} {
            continue
        }
        lappend lines $line
    }
    set cell [join $lines \n]
    if {[catch {dict size $cell}]} {
        error "garbled description in $path"
    }
    known $short description $cell cell
    foreach key {name role pins arcs stage} {
        if {![dict exists $cell $key]} {
            error "description $short has no $key"
        }
    }
    if {[short [dict get $cell name]] ne $short} {
        error "description $short names cell [dict get $cell name]"
    }
    if {[dict get $cell role] ni $roles} {
        error "description $short has unknown role [dict get $cell role]"
    }
    foreach key {groups attributes constraints pulses rest} {
        if {![dict exists $cell $key]} {
            dict set cell $key {}
        }
    }
    foreach key {pins arcs stage constraints pulses rest} {
        if {[catch {dict size [dict get $cell $key]}]} {
            error "$key of $short is not a dictionary"
        }
    }
    dict for {pin entry} [dict get $cell pins] {
        known $short "pin $pin" $entry pin
        if {![dict exists $entry direction] || [dict get $entry direction] ni $directions} {
            error "pin $pin of $short has no direction of [join $directions {, }]"
        }
    }
    dict for {pin value} [dict get $cell rest] {
        level $short "rest level of $pin" $value
        pin $short $cell rest $pin
    }
    known $short stage [dict get $cell stage] stage
    dict for {id arc} [dict get $cell arcs] {
        known $short "arc $id" $arc arc
        foreach key {related output timing_type timing_sense least variants} {
            if {![dict exists $arc $key]} {
                error "arc $id of $short has no $key"
            }
        }
        count $short "least of arc $id" [dict get $arc least] 1
        if {[dict exists $arc settle]} {
            set settle [dict get $arc settle]
            if {![util::is_number $settle] || $settle < 0} {
                error "settle of arc $id of $short is '$settle', not a number of windows"
            }
        }
        if {[dict get $arc timing_sense] ni $senses} {
            error "arc $id of $short has unknown sense [dict get $arc timing_sense]"
        }
        if {[dict get $arc timing_type] ni $types} {
            error "arc $id of $short has unknown type [dict get $arc timing_type]"
        }
        foreach pin [list [dict get $arc related] [dict get $arc output]] {
            if {![dict exists $cell pins $pin]} {
                error "arc $id of $short names unknown pin $pin"
            }
        }
        dict for {label variant} [dict get $arc variants] {
            known $short "arc $id/$label" $variant variant
            dict for {pin value} [dict get $variant initial] {
                level $short "initial level of $pin in arc $id/$label" $value
                pin $short $cell "arc $id/$label" $pin
            }
            check_variant $short $id $label $variant [dict get $arc related]
        }
    }
    foreach {what kind case_kind} {constraints constraint case pulses pulse pulse_case} {
        dict for {id entry} [dict get $cell $what] {
            known $short "$kind $id" $entry $kind
            foreach table {rise fall} {
                if {![dict exists $entry $table]} {
                    continue
                }
                set k 0
                foreach case [dict get $entry $table] {
                    known $short "$kind $id/$table case $k" $case $case_kind
                    if {[dict exists $case start]} {
                        level $short "start of $kind $id/$table case $k" [dict get $case start]
                    }
                    if {[dict exists $case initial]} {
                        dict for {pin value} [dict get $case initial] {
                            level $short "initial level of $pin in $kind $id/$table case $k" $value
                            pin $short $cell "$kind $id/$table case $k" $pin
                        }
                    }
                    incr k
                }
            }
        }
    }
    return $cell
}

# Every key of entry must be one that a description may hold at that level.
proc cells::known {short what entry level} {
    variable keys
    if {[catch {dict keys $entry} names]} {
        error "$what of $short is not a dictionary"
    }
    foreach key $names {
        if {$key ni [dict get $keys $level]} {
            error "$what of $short has unknown key '$key'"
        }
    }
}

proc cells::pin {short cell what pin} {
    if {![dict exists $cell pins $pin]} {
        error "$what of $short names unknown pin $pin"
    }
}

proc cells::count {short what value least} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$what of $short is '$value', not a whole number of at least $least"
    }
}

proc cells::level {short what value} {
    if {$value ni {0 1}} {
        error "$what of $short is '$value', not 0 or 1"
    }
}

proc cells::check_variant {short id label variant related} {
    set edges {}
    foreach step [dict get $variant steps] {
        if {[llength $step] != 3} {
            error "arc $id/$label of $short has a step '$step' without three fields"
        }
        lassign $step pin value edge
        if {![dict exists $variant initial $pin]} {
            error "arc $id/$label of $short drives $pin with no initial value"
        }
        if {$value ni {0 1}} {
            error "arc $id/$label of $short drives $pin to '$value'"
        }
        if {$edge in {- settle}} {
            continue
        }
        if {$edge ni {rise fall}} {
            error "arc $id/$label of $short has output edge '$edge'"
        }
        if {$pin ne $related} {
            error "arc $id/$label of $short measures an edge of $pin, not $related"
        }
        if {$edge in $edges} {
            error "arc $id/$label of $short measures two $edge edges"
        }
        lappend edges $edge
    }
    if {[llength $edges] == 0} {
        error "arc $id/$label of $short measures no edge"
    }
}

# Output edges an arc measures, in step order.
proc cells::edges {arc} {
    set variant [lindex [dict values [dict get $arc variants]] 0]
    set edges {}
    foreach step [dict get $variant steps] {
        if {[lindex $step 2] ni {- settle}} {
            lappend edges [lindex $step 2]
        }
    }
    return $edges
}
