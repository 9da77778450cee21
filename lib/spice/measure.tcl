# =============================================================================
# measure.tcl
# Reads name = value results from ngspice logs
# =============================================================================

namespace eval ::gf::spice {}

# Every line of the form 'name = value ...' is a result, as printed by meas,
# print and echo. The deck prints nothing else in that form. Optional names
# may be printed, and are not missed when they are not.
proc ::gf::spice::parse_measures {text expected {label "ngspice log"} {optional {}}} {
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
        if {$name ni $expected && $name ni $optional} {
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
