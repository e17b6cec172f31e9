# ==============================================================================
# run.tcl : tcltest driver called by all.tcl
# ==============================================================================

package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] lib]]
::tcltest::configure -testdir $here -singleproc 1 -file *.test -notfile {} {*}$argv
::tcltest::runAllTests
