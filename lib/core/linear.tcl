# =============================================================================
# linear.tcl
# Small dense linear systems by Gaussian elimination
# =============================================================================

namespace eval ::gf::linear {}

# Solution of matrix x = right by Gaussian elimination with partial
# pivoting. A pivot at or below tolerance times the largest entry of the
# matrix fails with message.
proc ::gf::linear::solve {matrix right tolerance message} {
    set size [llength $right]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $best $column])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $column]) <= $tolerance * $scale} {
            ::gf::fail $message
        }
        if {$best != $column} {
            set swap [lindex $matrix $best]
            lset matrix $best [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $best]
            lset right $best [lindex $right $column]
            lset right $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set value [lindex $right $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set value [expr {$value - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$value / [lindex $matrix $row $row]}]
    }
    return $result
}
