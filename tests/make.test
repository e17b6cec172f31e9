# ==============================================================================
# make.test : stage rules rebuild after a change of code or kit
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::util

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# A copy of the sources with an arcs result and a header newer than all of
# them, so make reads the stage as up to date until a source moves on.
proc tree {} {
    set tree [makeDirectory make_tree]
    file delete -force $tree
    file mkdir $tree
    foreach item {Makefile exalt.tcl lib cells decks signoff synth sta} {
        file copy [file join $::root $item] $tree
    }
    set old [expr {[clock seconds] - 3600}]
    foreach file [glob -directory $tree -type f * lib/* cells/* decks/*] {
        file mtime $file $old
    }
    exec env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS make -C $tree -n build/kit/header.tcl
    foreach file {build/deps.mk build/kit/paths.txt} {
        file mtime [file join $tree $file] $old
    }
    foreach target {build/kit/header.tcl build/arcs/clkinv_2.tcl} {
        file mkdir [file dirname [file join $tree $target]]
        close [open [file join $tree $target] w]
        file mtime [file join $tree $target] [expr {$old + 1800}]
    }
    return $tree
}

# The make of make test passes down its level and flags, which would change
# what the inner make prints.
proc dry {tree target args} {
    return [exec env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS make -C $tree --no-print-directory -n $target \
        {*}$args 2>@1]
}

test make-1.1 {a stage result newer than its sources is up to date} -body {
    set tree [tree]
    dry $tree build/arcs/clkinv_2.tcl
} -result {make: 'build/arcs/clkinv_2.tcl' is up to date.}

test make-1.2 {a change to any package the stage reads, or to exalt.tcl, reruns it} -body {
    set reruns {}
    foreach file {lib/table.tcl lib/util.tcl lib/cells.tcl exalt.tcl decks/arc_grid.sp} {
        set tree [tree]
        file mtime [file join $tree $file] [clock seconds]
        lappend reruns [string match "*tclsh exalt.tcl arcs clkinv_2*" [dry $tree build/arcs/clkinv_2.tcl]]
    }
    set reruns
} -result {1 1 1 1 1}

test make-1.3 {a package the stage does not read leaves it alone} -body {
    set tree [tree]
    file mtime [file join $tree lib/report.tcl] [clock seconds]
    dry $tree build/arcs/clkinv_2.tcl
} -result {make: 'build/arcs/clkinv_2.tcl' is up to date.}

# The same kit files through another PDK_ROOT, by links
test make-1.4 {the header is rebuilt when PDK_ROOT moves} -body {
    set tree [tree]
    set pdk [file join $tree pdk]
    file mkdir $pdk
    file link -symbolic [file join $pdk sky130A] [file join $::env(PDK_ROOT) sky130A]
    set before [dry $tree build/kit/header.tcl]
    set moved [dry $tree build/kit/header.tcl PDK_ROOT=$pdk]
    list $before [string match "*tclsh exalt.tcl header*" $moved]
} -result {{make: 'build/kit/header.tcl' is up to date.} 1}

test make-1.5 {make without a kit fails by name} -body {
    set tree [tree]
    catch {dry $tree build/kit/header.tcl PDK_ROOT=} message
    string match "*PDK_ROOT is not set*" $message
} -result 1

# make clean library reads the lists first, and clean then removes them
test make-1.6 {the kit stamp is written again after clean in the same call} -body {
    set tree [tree]
    exec env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS make -C $tree --no-print-directory clean build/kit/paths.txt
    list [file exists [file join $tree build kit paths.txt]] [file exists [file join $tree build arcs]]
} -result {1 0}

test make-1.7 {goals that run no stage need no kit} -body {
    set tree [tree]
    string match "*cat signoff/pending*" [dry $tree pending PDK_ROOT=]
} -result 1

test make-1.8 {a build folder set for the stages leaves make's own lists in build} -body {
    set tree [tree]
    set elsewhere [file join $tree elsewhere]
    set before [dry $tree build/arcs/clkinv_2.tcl EXALT_BUILD=$elsewhere]
    list $before [file exists [file join $elsewhere deps.mk]]
} -result {{make: 'build/arcs/clkinv_2.tcl' is up to date.} 0}

removeDirectory make_tree
cleanupTests
