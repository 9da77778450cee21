# =============================================================================
# stats.tcl
# Median and sample standard deviation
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
