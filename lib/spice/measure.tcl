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
