# =============================================================================
# wave.tcl
# Threshold crossings and charge from sampled waveforms
# =============================================================================

namespace eval ::gf::wave {}

# Times at which a sampled waveform crosses a level in one direction, by
# linear interpolation between samples. A sample exactly on the level counts
# once, at the first sample that reaches it.
proc ::gf::wave::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        ::gf::fail "crossing direction '$direction' is neither rise nor fall"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        ::gf::fail "waveform of [llength $times] times and [llength $values] values"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 < $t0} {
            ::gf::fail "waveform time runs backwards at $t1"
        }
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend result [expr {$t0 + double($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# The single crossing of a level; none or several is an error.
proc ::gf::wave::crossing {times values level direction label} {
    set found [crossings $times $values $level $direction]
    if {[llength $found] != 1} {
        ::gf::fail "$label: [llength $found] $direction crossings of [format %.4g $level] V, not one"
    }
    return [lindex $found 0]
}

# Integral of a sampled waveform by the trapezoid rule.
proc ::gf::wave::integral {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        ::gf::fail "waveform of [llength $times] times and [llength $values] values"
    }
    set sum 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    return $sum
}

# Column of a parsed wrdata table by its vector name, in any case.
proc ::gf::wave::column {table name} {
    set index [lsearch -exact [string tolower [dict get $table names]] [string tolower $name]]
    if {$index < 0} {
        ::gf::fail "data holds no vector $name (it holds [dict get $table names])"
    }
    return [lindex [dict get $table columns] $index]
}
