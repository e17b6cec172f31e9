# ==============================================================================
# table.tcl : bilinear table lookup and held-out midpoints
# ==============================================================================

package require Tcl 8.6
package provide exalt::table 1.0

namespace eval table {}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

# Interval of a sorted axis that holds value, clamped to the end intervals so
# points outside the axis extrapolate linearly, as OpenSTA does.
proc table::interval {axis value} {
    set count [llength $axis]
    if {$count < 2} {
        error "table axis needs two values, has $count"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $axis $i] <= [lindex $axis $i-1]} {
            error "table axis is not increasing at position $i"
        }
    }
    set low 0
    while {$low < $count - 2 && $value > [lindex $axis $low+1]} {
        incr low
    }
    return $low
}

# Bilinear interpolation in the index values, rows along the first axis.
proc table::lookup {first second rows x y} {
    if {[llength $rows] != [llength $first]} {
        error "table has [llength $rows] rows for [llength $first] index values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "table row has [llength $row] values for [llength $second] index values"
        }
    }
    set i [interval $first $x]
    set j [interval $second $y]
    set x0 [lindex $first $i]
    set x1 [lindex $first $i+1]
    set y0 [lindex $second $j]
    set y1 [lindex $second $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set z00 [lindex $rows $i $j]
    set z01 [lindex $rows $i $j+1]
    set z10 [lindex $rows $i+1 $j]
    set z11 [lindex $rows $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $z00 + (1 - $u) * $v * $z01
                  + $u * (1 - $v) * $z10 + $u * $v * $z11}]
}

# Linear interpolation of values along one axis.
proc table::linear {axis values x} {
    set i [interval $axis $x]
    set x0 [lindex $axis $i]
    set x1 [lindex $axis $i+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    return [expr {(1 - $u) * [lindex $values $i] + $u * [lindex $values $i+1]}]
}

# ------------------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------------------

proc table::midpoints {axis} {
    set points {}
    for {set i 1} {$i < [llength $axis]} {incr i} {
        lappend points [expr {([lindex $axis $i-1] + [lindex $axis $i]) / 2.0}]
    }
    return $points
}

# Index of the interval whose arithmetic midpoint is value, or -1.
proc table::midpoint_interval {axis value} {
    for {set i 1} {$i < [llength $axis]} {incr i} {
        set middle [expr {([lindex $axis $i-1] + [lindex $axis $i]) / 2.0}]
        if {abs($middle - $value) <= 1e-9 * abs($middle)} {
            return [expr {$i - 1}]
        }
    }
    return -1
}

# The quarter, half and three-quarter points of every interval, one list
# per interval. Each quarter point is computed as the midpoint of a half, so
# it equals the midpoint that a split of the interval brings.
proc table::quarters {axis} {
    set points {}
    for {set i 1} {$i < [llength $axis]} {incr i} {
        set low [lindex $axis $i-1]
        set high [lindex $axis $i]
        set middle [expr {($low + $high) / 2.0}]
        lappend points [list [expr {($low + $middle) / 2.0}] $middle [expr {($middle + $high) / 2.0}]]
    }
    return $points
}

# Index of the interval that holds value strictly inside, or -1.
proc table::holding {axis value} {
    for {set i 1} {$i < [llength $axis]} {incr i} {
        set low [lindex $axis $i-1]
        set high [lindex $axis $i]
        set margin [expr {1e-9 * ($high - $low)}]
        if {$value > $low + $margin && $value < $high - $margin} {
            return [expr {$i - 1}]
        }
    }
    return -1
}

# 1 when value lies on the span of a rising axis, ends included to within a
# rounding of the unit conversion.
proc table::spans {axis value} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    return [expr {$value >= $low - 1e-9 * abs($low) && $value <= $high + 1e-9 * abs($high)}]
}

# The value that repeated halving of the axis reaches within a rounding of
# value, computed as the halving computes it, or value itself when no
# halving down to depth levels reaches it.
proc table::snap {axis value {depth 20}} {
    foreach grid $axis {
        if {abs($grid - $value) <= 1e-9 * abs($grid)} {
            return $grid
        }
    }
    set i [holding $axis $value]
    if {$i < 0} {
        return $value
    }
    set low [lindex $axis $i]
    set high [lindex $axis $i+1]
    set margin [expr {1e-9 * ($high - $low)}]
    for {set level 0} {$level < $depth} {incr level} {
        set middle [expr {($low + $high) / 2.0}]
        if {abs($value - $middle) <= $margin} {
            return $middle
        }
        if {$value < $middle} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $value
}

# The midpoint of the interval that holds value, which a refinement adds.
proc table::split_point {axis value} {
    set i [holding $axis $value]
    if {$i < 0} {
        error "$value lies inside no interval of the axis"
    }
    return [expr {([lindex $axis $i] + [lindex $axis $i+1]) / 2.0}]
}

proc table::insert {axis value} {
    return [lsort -real -unique [concat $axis [list $value]]]
}
