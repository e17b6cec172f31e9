# ==============================================================================
# merge.tcl : one tt library from the cells that passed
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package require exalt::liberty
package require exalt::cells
package require exalt::kit
package require exalt::write
package provide exalt::merge 1.0

namespace eval merge {}

proc merge::status {short} {
    set path [util::build check $short.status]
    if {![file exists $path]} {
        return {}
    }
    return [util::read_dict $path]
}

# Template groups of a written file, by line, since each is written as one
# block that closes on a line of its own.
proc merge::templates {text} {
    set templates {}
    set block {}
    foreach line [split $text \n] {
        if {$block eq "" && [regexp {^    lu_table_template \("([^"]+)"\) \{$} $line -> name]} {
            set block [list $line]
            continue
        }
        if {$block ne ""} {
            lappend block $line
            if {$line eq "    \}"} {
                dict set templates $name [join $block \n]
                set block {}
            }
        }
    }
    if {$block ne ""} {
        error "template $name is not closed"
    }
    return $templates
}

# A cell joins the library only when its own held-out check passed. With no
# cells named, every cell that has a read-back status is taken.
proc merge::run {shorts} {
    set header [kit::header]
    set groups {}
    set templates {}
    set included {}
    set left_out {}
    foreach short $shorts {
        set status [status $short]
        if {$status eq "" || ![dict get $status pass]} {
            lappend left_out $short
            continue
        }
        set cell [cells::load $short]
        set name [dict get $cell name]
        set text [util::slurp [util::build lib cells $name.lib]]
        lappend groups [liberty::cell_text $text $name]
        dict for {template block} [templates $text] {
            if {[dict exists $templates $template] && [dict get $templates $template] ne $block} {
                error "template $template differs between cells"
            }
            dict set templates $template $block
        }
        lappend included $short
    }
    if {[llength $included] == 0} {
        error "no cell passed its checks, so there is no library to merge"
    }
    set path [util::build lib tt exalt_tt.lib]
    set lines [list [write::banner $path "tclsh exalt.tcl merge [join $shorts]" \
        [string range [sha2::sha256 -hex [join $groups]] 0 15]]]
    lappend lines [write::library_open exalt_tt $header {}]
    lappend lines {*}[dict values $templates]
    foreach group $groups {
        lappend lines "    $group"
    }
    lappend lines "\}"
    util::spit $path "[join $lines \n]\n"
    util::write_dict [util::build lib tt cells.tcl] [dict create included $included left_out $left_out]
    util::say "merged [join $included {, }] into $path[expr {[llength $left_out] ? "; left out [join $left_out {, }]" : ""}]"
}
