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

cleanupTests
