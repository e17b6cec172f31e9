#!/usr/bin/env tclsh
# ==============================================================================
# exalt.tcl : command-line entry for every stage
# ==============================================================================

set auto_path [linsert $auto_path 0 [file join [file dirname [file normalize [info script]]] lib]]
package require exalt::util
package require exalt::cells

# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

set stages {
    header    {exalt::kit      {kit::write_header}}
    arcs      {exalt::arcs     {arcs::run $cell}}
    pins      {exalt::pins     {pins::run $cell}}
    write     {exalt::write    {write::run $cell}}
    validate  {exalt::validate {validate::run $cell}}
    merge     {exalt::merge    {merge::run $cells}}
}

proc usage {} {
    global stages
    puts stderr "usage: tclsh exalt.tcl STAGE ?CELL ...?  (stages: [join [dict keys $stages] {, }])"
    exit 2
}

if {[llength $argv] < 1} {
    usage
}
set cells [lassign $argv stage]
if {![dict exists $stages $stage]} {
    usage
}
lassign [dict get $stages $stage] package script
package require $package

if {[catch {
    if {[string match {*$cell*} $script]} {
        if {[llength $cells] == 0} {
            set cells [cells::all]
        }
        foreach cell $cells {
            eval $script
        }
    } else {
        eval $script
    }
} message]} {
    puts stderr "exalt $stage: $message"
    exit 1
}
