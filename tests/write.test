# ==============================================================================
# write.test : units, kept arcs and templates of the writer
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::write

set header [kit::header]

test write-1.1 {the kit's units give ns and pF factors} -body {
    list [write::time_scale $header] [write::load_scale $header]
} -result {1e9 1e12}

test write-1.2 {a time unit other than 1ns is refused} -body {
    write::time_scale [dict replace $header time_unit 1ps]
} -returnCodes error -result {time_unit 1ps is not supported}

test write-1.3 {a load unit other than 1 pF is refused} -body {
    write::load_scale [dict replace $header capacitive_load_unit {1 ff}]
} -returnCodes error -result {capacitive_load_unit 1 ff is not supported}

test write-2.1 {an arc that missed after refinement is left out, the others kept} -body {
    dict keys [write::kept_arcs {A_Y {pass 1} B_Y {pass 0} C_Y {}}]
} -result {A_Y C_Y}

test write-2.2 {a cell whose every arc missed cannot be written} -body {
    write::kept_arcs {A_Y {pass 0}}
} -returnCodes error -result {every arc of the cell missed its held-out check}

test write-3.1 {a template sized by its counts} -body {
    write::template_text exalt_delay_2x3 {variable_1 input_net_transition variable_2 total_output_net_capacitance rows 2 columns 3}
} -result {    lu_table_template ("exalt_delay_2x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }}

test write-3.2 {a timing group in ns and pF, against a hand conversion} -body {
    set grid {}
    foreach slew {1e-11 1e-10} {
        foreach load {1e-15 1e-14} {
            foreach edge {rise fall} {
                dict set grid [list $slew $load] $edge [dict create delay [expr {$slew + $load * 1e4}] slew 2e-11]
            }
        }
    }
    set arc [dict create related A timing_type combinational timing_sense negative_unate \
        edges {fall} slews {1e-11 1e-10} loads {1e-15 1e-14} grid $grid]
    set text [write::timing_text $arc $header 0]
    # delay 1e-11 + 1e-15 x 1e4 s = 0.02 ns at the first corner
    list [regexp {cell_fall} $text] [regexp {cell_rise} $text] \
         [regexp {index_2 \("0.001, 0.01"\)} $text] [regexp {values \("0.02, 0.11"} $text]
} -result {1 0 1 1}

cleanupTests
