# ==============================================================================
# kit.test : shipped Liberty header, index values and LEF sizes
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::kit

# header_from cuts the header from the whole text, so each case edits the
# first occurrence of an attribute, which is the header's own
set kit_text [kit::liberty_text]

# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

test kit-1.1 {the tt header gives its units, thresholds and conditions} -body {
    set header [kit::header_from $kit_text]
    list [dict get $header time_unit] [dict get $header current_unit] [dict get $header capacitive_load_unit] \
        [expr {[dict get $header input_threshold_pct_rise] + 0}] [expr {[dict get $header slew_lower_threshold_pct_fall] + 0}] \
        [expr {[dict get $header slew_upper_threshold_pct_rise] + 0}] [expr {[dict get $header slew_derate_from_library] + 0}] \
        [dict get $header operating_conditions name] [expr {[dict get $header operating_conditions voltage] + 0}] \
        [expr {[dict get $header default_max_transition] + 0}]
} -result {1ns 1mA {1.0000000000 pf} 50.0 20.0 80.0 1.0 tt_025C_1v80 1.8 1.5}

test kit-1.2 {a missing attribute fails by name} -body {
    kit::header_from [regsub -line {^\s*slew_upper_threshold_pct_fall\s*:.*$} $kit_text ""]
} -returnCodes error -result {kit header: slew_upper_threshold_pct_fall is missing}

test kit-1.3 {a garbled threshold fails by name} -body {
    kit::header_from [regsub -line {(input_threshold_pct_rise\s*:\s*)[^;]*;} $kit_text {\1 fifty;}]
} -returnCodes error -result {kit header: input_threshold_pct_rise is garbled ('fifty')}

test kit-1.4 {a garbled unit fails by name} -body {
    kit::header_from [regsub {(time_unit\s*:\s*)"1ns"} $kit_text {\1"ns"}]
} -returnCodes error -result {kit header: time_unit is garbled ('ns')}

test kit-1.5 {thresholds as fractions} -body {
    set shares [kit::thresholds [kit::header_from $kit_text]]
    list [dict get $shares input_threshold_pct_fall] [dict get $shares slew_lower_threshold_pct_rise] \
        [dict get $shares slew_upper_threshold_pct_fall]
} -result {0.5 0.2 0.8}

# ------------------------------------------------------------------------------
# Index values and area
# ------------------------------------------------------------------------------

# The kit's LEF gives SIZE 1.840 BY 2.720 for clkinv_2.
test kit-2.1 {clkinv_2 area from the LEF by hand} -body {
    format %.4f [kit::area sky130_fd_sc_hd__clkinv_2]
} -result 5.0048

test kit-2.2 {a cell the LEF does not hold fails} -body {
    kit::area sky130_fd_sc_hd__nocell_1
} -returnCodes error -result {kit LEF has no SIZE for sky130_fd_sc_hd__nocell_1}

test kit-2.3 {arc index of clkinv_2 in seconds and farads} -body {
    lassign [kit::arc_index sky130_fd_sc_hd__clkinv_2 A Y] slews loads
    list [llength $slews] [format %.3g [lindex $slews 0]] [format %.3g [lindex $slews end]] \
        [llength $loads] [format %.3g [lindex $loads 0]]
} -result {7 1e-11 1.5e-09 7 5e-16}

test kit-2.4 {constraint index of the dfxtp_1 setup} -body {
    lmap value [lindex [kit::constraint_index sky130_fd_sc_hd__dfxtp_1 D CLK setup_rising] 0] {format %.3g $value}
} -result {1e-11 5e-10 1.5e-09}

test kit-2.5 {an arc the kit does not hold fails} -body {
    kit::arc_index sky130_fd_sc_hd__clkinv_2 B Y
} -returnCodes error -result {kit has no arc B to Y on sky130_fd_sc_hd__clkinv_2}

cleanupTests
