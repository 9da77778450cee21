# =============================================================================
# measure.tcl
# Reads name = value results from ngspice logs
# =============================================================================

namespace eval ::gf::spice {}

# Every line of the form 'name = value ...' is a result, as printed by meas,
# print and echo. The deck prints nothing else in that form.
proc ::gf::spice::parse_measures {text expected {label "ngspice log"}} {
    set results [dict create]
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    foreach line [split $text \n] {
        if {[regexp -nocase {failed!?\s*$} $line] || [regexp -nocase {^\s*error:?\s.*measure} $line]} {
            ::gf::fail "$label: a measure failed: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $results $name]} {
            ::gf::fail "$label: result $name is printed twice"
        }
        if {![regexp $number $value]} {
            ::gf::fail "$label: result $name has the value '$value', which is not a number"
        }
        if {$name ni $expected} {
            ::gf::fail "$label: result $name is not expected from this deck"
        }
        dict set results $name [expr {double($value)}]
    }
    foreach name $expected {
        if {![dict exists $results $name]} {
            ::gf::fail "$label: expected result $name is missing"
        }
    }
    return $results
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames.
proc ::gf::spice::parse_wrdata {path} {
    if {![file exists $path]} {
        ::gf::fail "missing data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        ::gf::fail "$path: fewer than two data rows"
    }
    set names [string trim [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        ::gf::fail "$path: garbled header '[lindex $lines 0]'"
    }
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [string trim $line]
        if {[catch {llength $fields} count] || $count != $width} {
            ::gf::fail "$path: line $row holds $count fields, not $width"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                ::gf::fail "$path: line $row holds '$field', which is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    return [dict create names $names columns $columns]
}
