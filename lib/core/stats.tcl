# =============================================================================
# stats.tcl
# Median, quantile and sample standard deviation
# =============================================================================

namespace eval ::gf::stats {}

proc ::gf::stats::median {values} {
    set count [llength $values]
    if {$count == 0} {
        ::gf::fail "median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted $middle-1] + [lindex $sorted $middle])}]
}

# Sample standard deviation; fewer than two values is an error.
proc ::gf::stats::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        ::gf::fail "a spread of $count values"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# The quantile at a fraction from 0 to 1, interpolated linearly between the
# order statistics at fraction (count - 1).
proc ::gf::stats::quantile {fraction values} {
    set count [llength $values]
    if {$count == 0} {
        ::gf::fail "quantile of no values"
    }
    if {![string is double -strict $fraction] || $fraction < 0.0 || $fraction > 1.0} {
        ::gf::fail "a quantile at '$fraction', which is not between 0 and 1"
    }
    set sorted [lsort -real $values]
    set position [expr {$fraction * ($count - 1)}]
    set lower [expr {int(floor($position))}]
    set upper [expr {min($lower + 1, $count - 1)}]
    set weight [expr {$position - $lower}]
    return [expr {[lindex $sorted $lower] + $weight * ([lindex $sorted $upper] - [lindex $sorted $lower])}]
}
