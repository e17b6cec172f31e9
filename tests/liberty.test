# ==============================================================================
# liberty.test : Liberty reader
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::liberty

set sample {
library ("demo") {
    /* comment with ; and : inside */
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("inv") {
        area : 5.0048;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("t2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("1, 2", \
                            "3, 4");
                }
            }
        }
    }
}
}

test liberty-1.1 {attributes, complex attributes and nested groups} -body {
    set library [lindex [liberty::parse $sample] 0]
    set body [liberty::body $library]
    set cell [liberty::group $body cell inv]
    set pin [liberty::group [liberty::body $cell] pin Y]
    set timing [liberty::group [liberty::body $pin] timing]
    list [liberty::attr $body time_unit] [liberty::complex $body capacitive_load_unit] \
        [liberty::attr [liberty::body $cell] area] \
        [liberty::table [liberty::group [liberty::body $timing] cell_rise]]
} -result {1ns {1 pf} 5.0048 {{0.01 0.1} {0.001 0.01} {{1.0 2.0} {3.0 4.0}}}}

test liberty-1.2 {an unclosed group fails} -body {
    liberty::parse "library (x) \{ cell (a) \{ area : 1; \}"
} -returnCodes error -match glob -result {*unclosed*}

test liberty-1.3 {a table row of the wrong length fails} -body {
    set group [lindex [liberty::parse {t (x) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3"); }}] 0]
    liberty::table $group
} -returnCodes error -match glob -result {*row has 1 values*}

test liberty-1.4 {a garbled number fails} -body {
    liberty::numbers {"0.1, 0.x2"}
} -returnCodes error -result {liberty: '0.x2' is not a number}

test liberty-1.5 {a missing attribute fails, a default is returned when given} -body {
    set body [liberty::body [lindex [liberty::parse $sample] 0]]
    list [catch {liberty::attr $body voltage_unit}] [liberty::attr $body voltage_unit none]
} -result {1 none}

test liberty-1.6 {two groups where one is expected fails} -body {
    liberty::group [liberty::parse {pin (A) { } pin (A) { }}] pin A
} -returnCodes error -result {liberty: 2 groups pin (A), expected one}

test liberty-1.7 {a cell group is cut out by brace count} -body {
    set text [liberty::cell_text $sample inv]
    list [string range $text 0 11] [string index $text end]
} -result [list {cell ("inv")} "\}"]

test liberty-1.8 {a cell that is absent fails} -body {
    liberty::cell_text $sample nokit_inv
} -returnCodes error -result {liberty: cell nokit_inv is not in the library}

cleanupTests
