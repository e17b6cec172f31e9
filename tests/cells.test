# ==============================================================================
# cells.test : cell descriptions
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::cells

set good {
    A_Y {related A output Y timing_type combinational timing_sense negative_unate least 35
         variants {base {initial {A 0} steps {{A 1 fall} {A 0 rise}}}}}
}

test cells-1.1 {every description of the set loads} -body {
    lmap short [cells::all] {dict get [cells::load $short] role}
} -result {gate flipflop flipflop flipflop latch clockgate}

test cells-1.2 {measured edges in step order} -body {
    cells::edges [dict get [cells::load dfxtp_1] arcs CLK_Q]
} -result {rise fall}

test cells-1.3 {a step on a pin with no initial value is refused} -body {
    cells::check_variant inv A_Y base {initial {A 0} steps {{B 1 rise}}} A
} -returnCodes error -result {arc A_Y/base of inv drives B with no initial value}

test cells-1.4 {a measured edge of a side pin is refused} -body {
    cells::check_variant ff CLK_Q base {initial {CLK 0 D 0} steps {{D 1 rise}}} CLK
} -returnCodes error -result {arc CLK_Q/base of ff measures an edge of D, not CLK}

test cells-1.5 {two rising measured edges are refused} -body {
    cells::check_variant inv A_Y base {initial {A 0} steps {{A 1 rise} {A 0 -} {A 1 rise}}} A
} -returnCodes error -result {arc A_Y/base of inv measures two rise edges}

test cells-1.6 {a variant that measures nothing is refused} -body {
    cells::check_variant inv A_Y base {initial {A 0} steps {{A 1 -}}} A
} -returnCodes error -result {arc A_Y/base of inv measures no edge}

test cells-1.7 {a level other than 0 or 1 is refused} -body {
    cells::check_variant inv A_Y base {initial {A 0} steps {{A 0.5 rise}}} A
} -returnCodes error -result {arc A_Y/base of inv drives A to '0.5'}

test cells-1.8 {a cell without a description is refused} -body {
    cells::load nokit_inv_1
} -returnCodes error -result {no description for cell nokit_inv_1}

test cells-1.9 {short names drop the library prefix} -body {
    cells::short sky130_fd_sc_hd__dlclkp_2
} -result dlclkp_2

# dfxtp_1's own description with one change
proc changed {from to} {
    set path [util::root cells dfxtp_1.tcl]
    set text [util::slurp $path]
    if {[string first $from $text] < 0} {
        error "'$from' is not in $path"
    }
    return [cells::parse dfxtp_1 $path [string map [list $from $to] $text]]
}

test cells-2.1 {a misspelt top-level key is refused by name} -body {
    changed "constraints \{" "constraint \{"
} -returnCodes error -result {description of dfxtp_1 has unknown key 'constraint'}

test cells-2.2 {a least that is no whole number of at least one is refused by cell and key} -body {
    list [catch {changed "least        20" "least        0"} zero] $zero \
         [catch {changed "least        20" "least        many"} many] $many
} -result {1 {least of arc CLK_Q of dfxtp_1 is '0', not a whole number of at least 1} 1 {least of arc CLK_Q of dfxtp_1 is 'many', not a whole number of at least 1}}

test cells-2.3 {unknown keys and levels inside arcs, pins and cases are refused} -body {
    list [catch {changed "timing_sense non_unate" "timing_sense non_unate\n        lest 3"} one] $one \
         [catch {changed "D   \{direction input\}" "D   \{direction input clok true\}"} two] $two \
         [catch {changed "start 0 rule edge" "start 2 rule edge"} three] $three \
         [catch {changed "rest \{CLK 0 D 0\}" "rest \{CLK 0 D low\}"} four] $four
} -result {1 {arc CLK_Q of dfxtp_1 has unknown key 'lest'} 1 {pin D of dfxtp_1 has unknown key 'clok'} 1 {start of constraint D_setup/rise case 0 of dfxtp_1 is '2', not 0 or 1} 1 {rest level of D of dfxtp_1 is 'low', not 0 or 1}}

test cells-2.5 {arc levels, pin names and settle windows are checked} -body {
    list [catch {changed "initial \{CLK 0 D 0\}\n                steps   \{\{CLK 1 settle\}" \
                         "initial \{CLK 0 D 2\}\n                steps   \{\{CLK 1 settle\}"} one] $one \
         [catch {changed "rest \{CLK 0 D 0\}" "rest \{CLK 0 DX 0\}"} two] $two \
         [catch {changed "least        20" "least        20\n        settle       -1"} three] $three \
         [dict get [changed "least        20" "least        20\n        settle       1.5"] arcs CLK_Q settle]
} -result {1 {initial level of D in arc CLK_Q/base of dfxtp_1 is '2', not 0 or 1} 1 {rest of dfxtp_1 names unknown pin DX} 1 {settle of arc CLK_Q of dfxtp_1 is '-1', not a number of windows} 1.5}

test cells-2.4 {a section that is no dictionary is refused} -body {
    changed "rest \{CLK 0 D 0\}" "rest \{CLK 0 D\}"
} -returnCodes error -result {rest of dfxtp_1 is not a dictionary}

# A full kit name reaches the stage, which then fails on the empty build
# folder, while an unknown name fails before it with the short names.
test cells-3.1 {the command line takes full kit names and lists the short ones} -body {
    set build [makeDirectory cells_build]
    set root [file dirname [file dirname [file normalize [info script]]]]
    catch {exec env EXALT_BUILD=$build [info nameofexecutable] [file join $root exalt.tcl] validate \
        sky130_fd_sc_hd__clkinv_2 2>@1} full
    catch {exec [info nameofexecutable] [file join $root exalt.tcl] validate nokit_inv_1 2>@1} unknown
    removeDirectory cells_build
    list [string match "exalt validate: missing file *" $full] [lindex [split $unknown \n] 0]
} -result {1 {exalt validate: unknown cell nokit_inv_1 (cells: clkinv_2, dfxtp_1, dfrtp_4, sdfxtp_1, dlxtp_1, dlclkp_2)}}

cleanupTests
