# =============================================================================
# table.tcl
# NLDM table lookup and index refinement
# =============================================================================

namespace eval ::gf::table {}

# Position of x on an increasing index: the interval's lower index and the
# fraction into it. Points outside the index are an error.
proc ::gf::table::locate {index x} {
    set count [llength $index]
    if {$count < 2} {
        ::gf::fail "index of $count points"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $index $i] <= [lindex $index [expr {$i - 1}]]} {
            ::gf::fail "index is not increasing at position $i"
        }
    }
    set low [lindex $index 0]
    set high [lindex $index end]
    if {$x < $low || $x > $high} {
        ::gf::fail "value $x lies outside the index $low to $high"
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$x <= [lindex $index [expr {$i + 1}]]} break
    }
    set x0 [lindex $index $i]
    set x1 [lindex $index [expr {$i + 1}]]
    return [list $i [expr {double($x - $x0) / ($x1 - $x0)}]]
}

# Bilinear lookup as static timing tools do it: linear in each index value.
proc ::gf::table::lookup {index1 index2 values x1 x2} {
    if {[llength $values] != [llength $index1]} {
        ::gf::fail "table has [llength $values] rows for [llength $index1] index_1 points"
    }
    foreach row $values {
        if {[llength $row] != [llength $index2]} {
            ::gf::fail "table row has [llength $row] values for [llength $index2] index_2 points"
        }
    }
    lassign [locate $index1 $x1] i u
    lassign [locate $index2 $x2] j v
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i [expr {$j + 1}]]
    set v10 [lindex $values [expr {$i + 1}] $j]
    set v11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1.0 - $u) * (1.0 - $v) * $v00 + (1 - $u) * $v * $v01 \
                  + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# Midpoints of every interval, rounded as refine rounds them, so that a
# midpoint checked in one round and written to the index in the next is the
# same point.
proc ::gf::table::midpoints {index} {
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [round [expr {0.5 * ($low + $high)}]]
    }
    return $result
}

# Index with the midpoints of the listed intervals added, rounded to four
# significant digits so that the written index and the simulated point agree.
proc ::gf::table::refine {index intervals} {
    set result {}
    set position 0
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result $low
        if {$position in $intervals} {
            lappend result [round [expr {0.5 * ($low + $high)}]]
        }
        incr position
    }
    lappend result [lindex $index end]
    return $result
}

proc ::gf::table::round {x {digits 4}} {
    if {$x == 0} {
        return 0.0
    }
    return [expr {double([format %.[expr {$digits - 1}]e $x])}]
}

# Error of an interpolated value against a simulated one, as a fraction of
# the allowance max(percent of the simulated value, absolute floor).
proc ::gf::table::error_ratio {table_value simulated percent floor} {
    set allowed [expr {max(abs($simulated) * $percent / 100.0, $floor)}]
    if {$allowed <= 0} {
        ::gf::fail "error allowance is zero"
    }
    return [expr {abs($table_value - $simulated) / $allowed}]
}
