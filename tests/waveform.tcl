# =============================================================================
# waveform.tcl
# Waveform route of the tests: wrdata files, crossings, charge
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

# Reads a wrdata file written with wr_singlescale and wr_vecnames.
proc ::gf::wave::parse_wrdata {path} {
    if {![file exists $path]} {
        ::gf::fail "missing data file $path"
    }
    set text [string trim [::gf::read_text $path]]
    set newline [string first \n $text]
    if {$newline < 0} {
        ::gf::fail "$path: no data rows"
    }
    set names [string trim [string range $text 0 $newline]]
    set body [string range $text $newline+1 end]
    set width [llength $names]
    if {$width < 2} {
        ::gf::fail "$path: garbled header '$names'"
    }

    # rows of full width, every field a number
    set rows [split $body \n]
    if {[llength $rows] < 2} {
        ::gf::fail "$path: fewer than two data rows"
    }
    set flat [string map {\n " "} $body]
    if {[catch {llength $flat} count] || $count != [llength $rows] * $width} {
        set row 1
        foreach line $rows {
            incr row
            if {[catch {llength $line} fields] || $fields != $width} {
                ::gf::fail "$path: line $row holds $fields fields, not $width"
            }
        }
    }
    set index 0
    foreach field $flat {
        if {![string is double -strict $field]} {
            ::gf::fail "$path: line [expr {$index / $width + 2}] holds '$field', which is not a number"
        }
        incr index
    }

    # columns
    set columns {}
    for {set column 0} {$column < $width} {incr column} {
        set values {}
        for {set index $column} {$index < $count} {incr index $width} {
            lappend values [lindex $flat $index]
        }
        lappend columns $values
    }
    return [dict create names $names columns $columns]
}

# Delay, transition (ns) and input charge over swing (pF) of one anchor
# waveform, by the crossings and the trapezoid integral above.
proc ::gf::wave::anchor_point {table pin output input_edge output_edge levels vdd} {
    set time    [column $table time]
    set input   [column $table v([string tolower $pin])]
    set voltage [column $table v([string tolower $output])]
    set current [column $table i(vin)]
    set t_in   [crossing $time $input [expr {[dict get $levels input_$input_edge] * $vdd}] $input_edge input]
    set t_out  [crossing $time $voltage [expr {[dict get $levels output_$output_edge] * $vdd}] $output_edge output]
    set t_low  [crossing $time $voltage [expr {[dict get $levels lower_$output_edge] * $vdd}] $output_edge output]
    set t_high [crossing $time $voltage [expr {[dict get $levels upper_$output_edge] * $vdd}] $output_edge output]
    set swing  [expr {$input_edge eq "rise" ? $vdd : -$vdd}]
    dict create \
        delay       [expr {($t_out - $t_in) * 1e9}] \
        transition  [expr {abs($t_high - $t_low) / [dict get $levels derate] * 1e9}] \
        capacitance [expr {-[integral $time $current] / $swing * 1e12}]
}
