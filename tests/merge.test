# ==============================================================================
# merge.test : template groups of written files
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::merge

set text {library ("x") {
    lu_table_template ("exalt_delay_2x2") {
        variable_1 : input_net_transition;
        index_1 ("1, 2");
    }
    lu_table_template ("exalt_constraint_3x3") {
        variable_1 : related_pin_transition;
    }
    cell ("c") {
        pin ("A") {
        }
    }
}
}

test merge-1.1 {each template block is cut at its own closing line, never past a cell} -body {
    set templates [merge::templates $text]
    list [dict keys $templates] [string match "*cell*" [dict values $templates]] \
        [llength [split [dict get $templates exalt_delay_2x2] \n]]
} -result {{exalt_delay_2x2 exalt_constraint_3x3} 0 4}

test merge-1.2 {an unclosed template fails} -body {
    merge::templates "    lu_table_template (\"t\") \{\n        variable_1 : x;\n"
} -returnCodes error -result {template t is not closed}

test merge-1.3 {a file without templates gives none} -body {
    merge::templates "library (x) \{\n\}\n"
} -result {}

cleanupTests
