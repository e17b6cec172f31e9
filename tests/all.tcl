# ==============================================================================
# all.tcl : runs every tcltest file and fails on any failed case
# ==============================================================================

set here [file dirname [file normalize [info script]]]

# runAllTests exits 0 even when a case fails, so the summary is read instead
set channel [open |[list [info nameofexecutable] [file join $here run.tcl] {*}$argv 2>@1] r]
set output [read $channel]
set status [catch {close $channel}]
puts -nonewline $output
if {$status || ![regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+0\M} $output]
    || [regexp {Files with failing tests|Test files exiting with errors} $output]} {
    puts stderr "tests: a case failed or a file did not load"
    exit 1
}
