# ==============================================================================
# table.test : bilinear lookup and midpoint axes
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::table
package require exalt::util

# ------------------------------------------------------------------------------
# Lookup on a table whose corners all differ
# ------------------------------------------------------------------------------

# The case table holds z = 1 + 2x + 3y + 5xy on uneven axes, so bilinear
# interpolation is exact and each expected value is the plane by hand.
proc plane {x y} {
    return [expr {1.0 + 2.0 * $x + 3.0 * $y + 5.0 * $x * $y}]
}
set plane_case [util::read_dict [file join [file dirname [file normalize [info script]]] cases table_plane.tcl]]
set first  [dict get $plane_case first]
set second [dict get $plane_case second]
set rows   [dict get $plane_case rows]

test table-1.0 {the case table is the plane at every grid point} -body {
    set differences {}
    foreach x $first row $rows {
        foreach y $second value $row {
            if {$value != [plane $x $y]} {
                lappend differences "$x $y"
            }
        }
    }
    set differences
} -result {}

test table-1.1 {on a grid point} -body {
    table::lookup $first $second $rows 1.0 2.0
} -result [plane 1.0 2.0]

test table-1.2 {off the grid in both axes, first interval} -body {
    format %.9f [table::lookup $first $second $rows 0.25 0.5]
} -result [format %.9f [plane 0.25 0.5]]

test table-1.3 {off the grid in both axes, last interval of each axis} -body {
    format %.9f [table::lookup $first $second $rows 3.1 2.7]
} -result [format %.9f [plane 3.1 2.7]]

test table-1.4 {last interval of the first axis only} -body {
    format %.9f [table::lookup $first $second $rows 2.5 1.0]
} -result [format %.9f [plane 2.5 1.0]]

test table-1.5 {last interval of the second axis only} -body {
    format %.9f [table::lookup $first $second $rows 0.5 2.5]
} -result [format %.9f [plane 0.5 2.5]]

# a surface with curvature: the bilinear value is the hand-computed blend
test table-1.6 {curved surface against a hand blend} -body {
    set curved {{0.0 1.0} {4.0 9.0}}
    # at u = 0.25, v = 0.5: 0.75*0.5*0 + 0.75*0.5*1 + 0.25*0.5*4 + 0.25*0.5*9
    format %.6f [table::lookup {0.0 2.0} {0.0 1.0} $curved 0.5 0.5]
} -result 2.000000

test table-1.7 {beyond the axis extrapolates from the end interval} -body {
    format %.9f [table::lookup $first $second $rows 5.0 4.0]
} -result [format %.9f [plane 5.0 4.0]]

test table-1.8 {rows do not match the first axis} -body {
    table::lookup $first $second [lrange $rows 0 1] 1.0 1.0
} -returnCodes error -match glob -result {table has 2 rows*}

test table-1.9 {row length does not match the second axis} -body {
    table::lookup $first $second [list {1 2 3} {1 2} {1 2 3}] 1.0 1.0
} -returnCodes error -match glob -result {table row has 2 values*}

test table-1.10 {axis not increasing} -body {
    table::lookup {0.0 2.0 1.0} $second $rows 1.0 1.0
} -returnCodes error -match glob -result {*not increasing*}

test table-1.11 {single-point axis} -body {
    table::lookup {1.0} {1.0} {{3.0}} 1.0 1.0
} -returnCodes error -match glob -result {*needs two values*}

test table-1.12 {garbled value in a row} -body {
    table::lookup {0.0 1.0} {0.0 1.0} {{1.0 x} {2.0 3.0}} 0.5 0.5
} -returnCodes error -match glob -result {*}

# ------------------------------------------------------------------------------
# Midpoints and refinement
# ------------------------------------------------------------------------------

test table-2.1 {arithmetic midpoints} -body {
    table::midpoints {0.0 1.0 4.0}
} -result {0.5 2.5}

test table-2.2 {interval of a midpoint, last interval} -body {
    table::midpoint_interval {0.0 1.0 4.0} 2.5
} -result 1

test table-2.3 {a grid value is no midpoint} -body {
    table::midpoint_interval {0.0 1.0 4.0} 1.0
} -result -1

test table-2.5 {quarter points of unequal intervals, each a midpoint of a half} -body {
    set quarters [table::quarters {0.0 1.0 4.0}]
    list $quarters [expr {[lindex $quarters 1 0] == [lindex [table::midpoints {1.0 2.5}] 0]}]
} -result {{{0.25 0.5 0.75} {1.75 2.5 3.25}} 1}

test table-2.6 {the interval that holds a point, first and last, none on or past the axis} -body {
    lmap value {0.25 0.999 3.25 1.0 0.0 4.0 -0.5 4.5} {table::holding {0.0 1.0 4.0} $value}
} -result {0 0 1 -1 -1 -1 -1 -1}

test table-2.7 {a point splits its interval at the midpoint, in either interval} -body {
    list [table::split_point {0.0 1.0 4.0} 1.75] [table::split_point {0.0 1.0 4.0} 0.9] \
         [table::split_point {0.0 1.0 4.0} 2.5]
} -result {2.5 0.5 2.5}

test table-2.8 {a point on the axis or past its ends splits nothing} -body {
    list [catch {table::split_point {0.0 1.0 4.0} 1.0} one] $one [catch {table::split_point {0.0 1.0 4.0} 5.0} two] $two
} -result {1 {1.0 lies inside no interval of the axis} 1 {5.0 lies inside no interval of the axis}}

test table-2.9 {the span holds both ends to within a rounding, and nothing past them} -body {
    lmap value {1e-11 1.5000000000000002e-9 7e-10 9.9e-12 1.51e-09} {table::spans {1e-11 5e-10 1.5e-09} $value}
} -result {1 1 1 0 0}

# 0.19375 and 0.0253125 ns are reached by halving the kit's first interval
# three and five times, and 0.0689 ns by no halving. 0.19375 ns converted to
# seconds differs from the halving's value in its last digit.
test table-2.10 {a value that halving reaches takes the halving's own value} -body {
    set axis [list [expr {0.01 * 1e-9}] [expr {0.5 * 1e-9}] [expr {1.5 * 1e-9}]]
    set half [lindex [table::quarters $axis] 0 1]
    set eighth [lindex [table::quarters [list [lindex $axis 0] $half]] 0 0]
    set late [lindex [table::quarters [list [lindex $axis 0] $half]] 0 2]
    set deep [lindex [table::quarters [list [lindex $axis 0] $eighth]] 0 0]
    list [expr {[table::snap $axis [expr {0.19375 * 1e-9}]] == $late}] [expr {0.19375 * 1e-9 == $late}] \
         [expr {[table::snap $axis [expr {0.0253125 * 1e-9}]] == $deep}] \
         [table::snap $axis 6.89e-11] [expr {[table::snap $axis [expr {1.5 * 1e-9}]] == [lindex $axis end]}] \
         [table::snap $axis 1.6e-9]
} -result {1 0 1 6.89e-11 1 1.6e-9}

test table-2.4 {insert keeps the axis sorted and unique} -body {
    table::insert {0.0 1.0 4.0} 2.5
} -result {0.0 1.0 2.5 4.0}

cleanupTests
