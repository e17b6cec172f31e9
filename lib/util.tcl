# ==============================================================================
# util.tcl : paths, files and small numeric helpers
# ==============================================================================

package require Tcl 8.6
package provide exalt::util 1.0

namespace eval util {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable bound_pct 5.0
    variable bound_abs 2e-12
}

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

proc util::root {args} {
    variable root
    return [file join $root {*}$args]
}

proc util::build {args} {
    if {[info exists ::env(EXALT_BUILD)]} {
        return [file join $::env(EXALT_BUILD) {*}$args]
    }
    return [root build {*}$args]
}

proc util::pdk {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set variant sky130A
    if {[info exists ::env(EXALT_PDK)]} {
        set variant $::env(EXALT_PDK)
    }
    set path [file join $::env(PDK_ROOT) $variant {*}$args]
    return $path
}

proc util::kit_path {what} {
    switch -- $what {
        models  { set path [pdk libs.tech combined sky130.lib.spice] }
        netlist { set path [pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] }
        liberty { set path [pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] }
        lef     { set path [pdk libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] }
        verilog { set path [pdk libs.ref sky130_fd_sc_hd verilog sky130_fd_sc_hd.v] }
        default { error "unknown kit file '$what'" }
    }
    if {![file readable $path]} {
        error "kit file $what is missing: $path"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc util::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc util::spit {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc util::read_dict {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set text [slurp $path]
    if {[catch {dict size $text} message]} {
        error "garbled dictionary in $path: $message"
    }
    return $text
}

proc util::write_dict {path data} {
    set lines {}
    dict for {key value} $data {
        lappend lines [list $key $value]
    }
    spit $path "[join $lines \n]\n"
}

proc util::git_revision {} {
    if {[catch {exec git -C [root] rev-parse --short=12 HEAD 2>/dev/null} revision]} {
        return unknown
    }
    if {![catch {exec git -C [root] status --porcelain --untracked-files=no 2>/dev/null} status]
        && $status ne ""} {
        append revision +changes
    }
    return $revision
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# Tcl accepts nan and inf as doubles, and a measurement never may be either.
proc util::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc util::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "median of an empty list"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc util::maximum {values} {
    if {[llength $values] == 0} {
        error "maximum of an empty list"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc util::minimum {values} {
    if {[llength $values] == 0} {
        error "minimum of an empty list"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc util::mean {values} {
    if {[llength $values] == 0} {
        error "mean of an empty list"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc util::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma needs two values, got $count"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc util::scaled {values factor} {
    set result {}
    foreach value $values {
        lappend result [expr {$value * $factor}]
    }
    return $result
}

# Seconds and farads become Liberty's ns and pF, rounded to seven digits.
proc util::liberty_number {value} {
    return [format %.7g $value]
}

# Nine digits keep corner times of a microsecond deck apart by femtoseconds,
# where six digits put them on the 1 ps grid of the maximum step.
proc util::spice_number {value} {
    return [format %.9e $value]
}

# ------------------------------------------------------------------------------
# Messages
# ------------------------------------------------------------------------------

# Lines of a tool's output that fail the run, whatever its exit status.
proc util::complaints {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc util::say {message} {
    puts stderr "exalt: $message"
    flush stderr
}

# Count of the failed items and the worst of them by share of its bound,
# keeping the named fields of that item.
proc util::worst_miss {items fields} {
    set worst {}
    set count 0
    foreach item $items {
        if {[dict get $item pass]} {
            continue
        }
        incr count
        set ratio [expr {abs([dict get $item error]) / [dict get $item bound]}]
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio]
            foreach field $fields {
                dict set worst $field [dict get $item $field]
            }
        }
    }
    return [dict create misses $count worst $worst]
}

# Bound of a held-out comparison: max(5 % of the direct value, 2 ps).
proc util::bound {direct} {
    variable bound_pct
    variable bound_abs
    return [expr {max($bound_pct / 100.0 * abs($direct), $bound_abs)}]
}
