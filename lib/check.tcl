# ==============================================================================
# check.tcl : own accuracy gates over the built cells
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package require exalt::cells
package provide exalt::check 1.0

namespace eval check {}

# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

proc check::pending_rows {{path {}}} {
    if {$path eq ""} {
        set path [util::root signoff pending]
    }
    if {![file readable $path]} {
        error "missing pending list $path"
    }
    set rows {}
    foreach line [split [util::slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex [split $line] 0]
        dict set rows $key [string trim [string range $line [string length $key] end]]
    }
    return $rows
}

# A left-out item must stand on the list under its own name, so the bare
# wildcard row does not count.
proc check::listed {rows prefix} {
    foreach row [dict keys $rows] {
        if {$row eq "study:miss:*"} {
            continue
        }
        if {[string match $row $prefix] || [string equal -length [string length $prefix] $prefix $row]} {
            return 1
        }
    }
    return 0
}

# An item is listed when a row other than the bare wildcard matches it.
proc check::listed_item {rows name} {
    foreach row [dict keys $rows] {
        if {$row ne "study:miss:*" && [string match $row study:miss:$name]} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Accuracy gates on the pending list
# ------------------------------------------------------------------------------

# One item name of each kind that the held-out, playback, jitter and path
# gates write. A left-out arc stands as study:miss:CELL/ARC, which reaches
# none of them.
proc check::gate_probes {shorts} {
    set probes {study:paths study:miss:paths}
    foreach short $shorts {
        lappend probes study:playback:$short study:jitter:$short
        set cell [cells::load $short]
        dict for {id entry} [dict get $cell constraints] {
            foreach table {rise fall} {
                lappend probes study:miss:$short/$id/$table/1ns/1ns
            }
        }
        dict for {id arc} [dict get $cell arcs] {
            foreach edge [cells::edges $arc] {
                foreach tail {delay/1ns/0.01pF slew/1ns/0.01pF x50/1ns/0.01pF order/1ns/0.01pF
                              1ns/0.01pF samples sigma_ps slope_dv_ps_per_v slope_dg_ps_per_v
                              residual_pct} {
                    lappend probes study:miss:$short/$id/$edge/$tail
                }
            }
        }
    }
    return $probes
}

# An accuracy gate fails when missed, so a row that would excuse one of its
# items fails here.
proc check::gate_rows {rows probes} {
    set failures {}
    foreach row [dict keys $rows] {
        foreach probe $probes {
            if {[string match $row $probe]} {
                lappend failures "pending row $row stands for an accuracy gate ($probe)"
                break
            }
        }
    }
    return $failures
}

# ------------------------------------------------------------------------------
# Held-out tables and crossings
# ------------------------------------------------------------------------------

proc check::status {short} {
    set path [util::build check $short.status]
    if {![file exists $path]} {
        error "$short has no read-back status; run the validate stage"
    }
    set status [util::read_dict $path]
    foreach key {pass nldm ecsm constraints} {
        if {![dict exists $status $key]} {
            error "the read-back status of $short has no $key part"
        }
    }
    return $status
}

proc check::merged {} {
    set path [util::build lib tt cells.tcl]
    if {![file exists $path]} {
        error "the merged library has not been written"
    }
    return [util::read_dict $path]
}

# Missed items grouped by cell, arc, edge and quantity, with their count.
proc check::grouped {missed} {
    set counts {}
    foreach name $missed {
        dict incr counts [join [lrange [split $name /] 0 3] /]
    }
    set lines {}
    dict for {group count} $counts {
        lappend lines "$group ($count points)"
    }
    return [join $lines ", "]
}

# Returns a list of failure lines, empty when every gate holds.
proc check::cells {shorts rows merged} {
    set failures {}
    foreach short $shorts {
        set status [status $short]
        if {[dict exists $status left_out]} {
            dict for {id summary} [dict get $status left_out] {
                if {![listed $rows study:miss:$short/$id]} {
                    lappend failures "$short $id is left out for [dict get $summary misses] held-out misses and has no study:miss:$short/$id row"
                }
            }
        }
        set in_library [expr {$short in [dict get $merged included]}]
        if {[dict get $status pass]} {
            if {!$in_library} {
                lappend failures "$short passed its read-back check but is not in the library"
            }
            continue
        }
        set missed [concat [dict get $status nldm failed] [dict get $status ecsm failed] \
            [dict get $status constraints failed]]
        if {$in_library} {
            lappend failures "$short misses [llength $missed] read-back items but is in the library: [grouped $missed]"
            continue
        }
        if {![listed $rows study:miss:$short]} {
            lappend failures "$short is left out for [llength $missed] missed items and has no study:miss:$short row: [grouped $missed]"
        }
    }
    return $failures
}

# ------------------------------------------------------------------------------
# Written files read by the tools
# ------------------------------------------------------------------------------

# signoff reads only the merged library, so every per-cell and ECSM file is
# read here by OpenSTA and Yosys, and any warning or error fails.
proc check::readable {paths} {
    foreach tool {sta yosys} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the path"
        }
    }
    set failures {}
    foreach path $paths {
        if {![file readable $path]} {
            lappend failures "$path is missing"
            continue
        }
        set script [util::build check read_[file tail $path].tcl]
        util::spit $script "read_liberty [list $path]\nputs \"read [list [file tail $path]]\"\n"
        if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
            lappend failures "OpenSTA stops on [file tail $path]: [lindex [split $output \n] end]"
        } elseif {![string match "*read [file tail $path]*" $output]} {
            lappend failures "OpenSTA did not finish reading [file tail $path]"
        }
        foreach line [util::complaints $output] {
            lappend failures "OpenSTA on [file tail $path]: $line"
        }
        if {[catch {exec yosys -q -p "read_liberty -lib $path" 2>@1} output]} {
            lappend failures "Yosys stops on [file tail $path]: [lindex [split $output \n] end]"
        }
        foreach line [util::complaints $output] {
            lappend failures "Yosys on [file tail $path]: $line"
        }
    }
    return $failures
}

proc check::written_files {shorts} {
    set paths {}
    foreach short $shorts {
        set name [dict get [cells::load $short] name]
        lappend paths [util::build lib cells $name.lib] [util::build ecsm $name.ecsm.lib]
    }
    return $paths
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

proc check::run {shorts} {
    set rows [pending_rows]
    set merged [merged]
    set failures [gate_rows $rows [gate_probes [cells::all]]]
    lappend failures {*}[cells $shorts $rows $merged]
    lappend failures {*}[readable [written_files $shorts]]
    foreach short $shorts {
        set status [status $short]
        foreach part {nldm ecsm constraints} {
            set summary [dict get $status $part]
            util::say [format "%-9s %-11s %5d items, worst %.2f of the bound (%s)" $short $part \
                [dict get $summary items] [dict get $summary worst_ratio] [dict get $summary worst]]
        }
    }
    if {[llength $failures]} {
        error "accuracy gates missed:\n  [join $failures "\n  "]"
    }
    util::say "accuracy gates hold for [join $shorts {, }]"
}
