# ==============================================================================
# all.tcl : runs every tcltest file and fails on any unlisted failure
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# runAllTests exits 0 even when a case fails, so its output is read instead
set channel [open |[list [info nameofexecutable] [file join $here run.tcl] {*}$argv 2>@1] r]
set output [read $channel]
set status [catch {close $channel}]
puts -nonewline $output

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

# A failing case stays in and stands on the pending list as study:miss:test/NAME.
set listed {}
set channel [open [file join $root signoff pending] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^study:miss:test/(\S+)} $line -> name]} {
        lappend listed $name
    }
}
close $channel

set failed [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
set names {}
foreach {match name} $failed {
    lappend names $name
}
set names [lsort -unique $names]
set unlisted {}
foreach name $names {
    if {$name ni $listed} {
        lappend unlisted $name
    }
}
# a partial run (argv names files) cannot tell a stale row
set stale {}
if {[llength $argv] == 0} {
    foreach name $listed {
        if {$name ni $names} {
            lappend stale $name
        }
    }
}

set problems {}
if {![regexp {Total\s+(\d+)\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> total count]} {
    lappend problems "no tcltest summary line"
} elseif {$total == 0} {
    lappend problems "no test case ran"
}
if {[regexp {Test files exiting with errors} $output]} {
    lappend problems "a test file did not load"
}
if {[llength $unlisted]} {
    lappend problems "failed and not listed: [join $unlisted {, }]"
}
if {[llength $stale]} {
    lappend problems "listed as failing but passed, so the row must go: [join $stale {, }]"
}
set expected {}
foreach name $names {
    if {$name in $listed} {
        lappend expected $name
    }
}
if {[llength $expected]} {
    puts "tests: listed misses that failed as listed: [join $expected {, }]"
}
if {[llength $problems]} {
    puts stderr "tests: [join $problems {; }]"
    exit 1
}
