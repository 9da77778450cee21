# =============================================================================
# draw.tcl
# Fixed-seed normal draws of the tool's own
# =============================================================================

namespace eval ::gf::draw {
    variable mask 0xFFFFFFFFFFFFFFFF
}

# The next state and output of the splitmix64 generator.
proc ::gf::draw::next {state} {
    variable mask
    set state [expr {($state + 0x9E3779B97F4A7C15) & $mask}]
    set z $state
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [list $state [expr {$z ^ ($z >> 31)}]]
}

# count draws of N(0, 1) from a seed, by the Box-Muller transform of
# uniform numbers strictly between 0 and 1.
proc ::gf::draw::normals {seed count} {
    if {![string is entier -strict $seed] || $seed < 0} {
        ::gf::fail "seed '$seed' is not a whole number of zero or more"
    }
    if {![string is entier -strict $count] || $count < 0} {
        ::gf::fail "draw count '$count' is not a whole number of zero or more"
    }
    set state $seed
    set result {}
    set two_pi [expr {2.0 * acos(-1.0)}]
    while {[llength $result] < $count} {
        lassign [next $state] state first
        lassign [next $state] state second
        set u [expr {(($first >> 11) + 0.5) / 9007199254740992.0}]
        set v [expr {(($second >> 11) + 0.5) / 9007199254740992.0}]
        set radius [expr {sqrt(-2.0 * log($u))}]
        lappend result [expr {$radius * cos($two_pi * $v)}]
        if {[llength $result] < $count} {
            lappend result [expr {$radius * sin($two_pi * $v)}]
        }
    }
    return $result
}
