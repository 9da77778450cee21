# =============================================================================
# measure.tcl
# Reads named results and printed vectors from ngspice logs
# =============================================================================

namespace eval ::gf::spice {}

# Every line of the form 'name = value ...' is a result, as printed by meas,
# print and echo. The deck prints nothing else in that form. Optional names
# may be printed, and are not missed when they are not.
proc ::gf::spice::parse_measures {text expected {label "ngspice log"} {optional {}}} {
    set results [dict create]
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    foreach line [split $text \n] {
        # a print row, which starts with its index, holds no result
        if {[string is digit [string index $line 0]]} continue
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

# ---- printed vectors ---------------------------------------------------------

# Blocks of ngspice print output, per vector name, in the order printed. A
# block is a header 'Index <sweep> <vector>' between dashed lines, then rows
# 'index<TAB>sweep<TAB>value<TAB>' whose index runs 0, 1, 2 and so on. Each
# name may carry the number of blocks that the log must hold, as {name
# count}; every block of a name must hold as many rows as its first.
proc ::gf::spice::parse_prints {text names {label "ngspice log"}} {
    set blocks [dict create]
    set counts [dict create]
    foreach item $names {
        dict set blocks [string tolower [lindex $item 0]] {}
        if {[llength $item] > 1} {
            dict set counts [string tolower [lindex $item 0]] [lindex $item 1]
        }
    }
    set lines [split $text \n]
    set count [llength $lines]
    set vector ""
    for {set index 0} {$index < $count} {incr index} {
        set line [string trimright [lindex $lines $index] \r]

        # header between dashed lines
        if {[regexp {^Index\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 3 || ![regexp {^-+$} [lindex $lines $index-1]]
                    || ![regexp {^-+$} [string trimright [lindex $lines $index+1] \r]]} {
                ::gf::fail "$label: garbled print header '[string trim $line]'"
            }
            set vector [string tolower [lindex $words 2]]
            if {![dict exists $blocks $vector]} {
                ::gf::fail "$label: vector $vector is printed, which is not expected from this deck"
            }
            set values {}
            incr index 2
            # Rows are read with string commands only, because a regular
            # expression keeps a wide copy of every line it reads.
            for {} {$index < $count} {incr index} {
                set row [string trimright [lindex $lines $index] \r]
                set tab [string first \t $row]
                if {$tab < 1 || ![string is digit [string range $row 0 [expr {$tab - 1}]]]} break
                set fields [split [string trimright $row \t] \t]
                if {[llength $fields] != 3 || ![plain_number [lindex $fields 1]] || ![plain_number [lindex $fields 2]]} {
                    ::gf::fail "$label: garbled row '[string trim $row]' in a block of $vector"
                }
                if {[lindex $fields 0] ne [llength $values]} {
                    ::gf::fail "$label: a block of $vector holds row [lindex $fields 0] where row [llength $values] belongs"
                }
                lappend values [lindex $fields 2]
            }
            if {![llength $values]} {
                ::gf::fail "$label: a block of $vector holds no row"
            }
            dict lappend blocks $vector $values
            incr index -1
            continue
        }
        set tab [string first \t $line]
        if {$tab > 0 && [string is digit [string range $line 0 [expr {$tab - 1}]]]} {
            ::gf::fail "$label: print row '[string trim $line]' stands under no header"
        }
    }

    # block and row counts
    dict for {vector list} $blocks {
        if {[dict exists $counts $vector] && [llength $list] != [dict get $counts $vector]} {
            ::gf::fail "$label: vector $vector is printed in [llength $list] blocks, not [dict get $counts $vector]"
        }
        if {![llength $list]} {
            ::gf::fail "$label: vector $vector is not printed"
        }
        set rows [llength [lindex $list 0]]
        foreach block $list {
            if {[llength $block] != $rows} {
                ::gf::fail "$label: a block of $vector holds [llength $block] rows, not $rows as the first"
            }
        }
    }
    return $blocks
}

# Whether a field is a plain decimal number as ngspice prints it: digits
# with an optional sign, point and exponent, and no inf, nan or hex.
proc ::gf::spice::plain_number {field} {
    if {![string is double -strict $field] || [string first x [string tolower $field]] >= 0} {
        return 0
    }
    set lower [string tolower $field]
    return [expr {[string first n $lower] < 0 && [string first i $lower] < 0}]
}
