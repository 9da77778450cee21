# =============================================================================
# reader.tcl
# NLDM tables of combinational cells read back from Liberty
# =============================================================================

namespace eval ::gf::liberty {
    variable table_names {cell_rise rise_transition cell_fall fall_transition}
}

# Body of the group that opens at a brace, found by counting braces.
proc ::gf::liberty::group_body {text open label} {
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [list [string range $text [expr {$open + 1}] [expr {$index - 1}]] $index]
                }
            }
        }
    }
    ::gf::fail "$label: group is not closed"
}

# Groups of one kind directly or deeper inside a text, as name and body pairs.
proc ::gf::liberty::groups {text kind label} {
    set result {}
    set position 0
    while {[regexp -indices -start $position "\\m$kind\\s*\\(\\s*(\[^)\]*?)\\s*\\)\\s*\\\{" $text match name]} {
        set open [lindex $match 1]
        lassign [group_body $text $open $label] body close
        lappend result [string range $text {*}$name] $body
        set position [expr {$close + 1}]
    }
    return $result
}

proc ::gf::liberty::numbers {text label} {
    set result {}
    foreach word [split [string map {"\"" " " "," " " "\\" " " "\n" " " "\t" " "} $text] " "] {
        if {$word eq ""} continue
        if {![::gf::is_number $word]} {
            ::gf::fail "$label: '$word' is not a number"
        }
        lappend result [expr {double($word)}]
    }
    return $result
}

proc ::gf::liberty::simple_attribute {body name} {
    if {[regexp "\\m$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $body -> value]} {
        return [string trim $value]
    }
    return ""
}

# One table group: its two indexes, from its template where it has none of
# its own, and its rows.
proc ::gf::liberty::read_table {body template label} {
    foreach axis {index_1 index_2} {
        if {[regexp "\\m$axis\\s*\\((\[^)\]*)\\)" $body -> text]} {
            set $axis [numbers $text "$label $axis"]
        } elseif {[dict exists $template $axis]} {
            set $axis [dict get $template $axis]
        } else {
            ::gf::fail "$label: no $axis"
        }
    }
    if {![regexp {\mvalues\s*\(([^)]*)\)} $body -> text]} {
        ::gf::fail "$label: no values"
    }
    set flat [numbers $text "$label values"]
    set width [llength $index_2]
    if {[llength $flat] != [llength $index_1] * $width} {
        ::gf::fail "$label: [llength $flat] values for a table of [llength $index_1] x $width"
    }
    set rows {}
    for {set start 0} {$start < [llength $flat]} {incr start $width} {
        lappend rows [lrange $flat $start [expr {$start + $width - 1}]]
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $rows]
}

# Cells of a library file, each a list of timing groups with related_pin,
# when (empty when there is none), timing_sense and tables.
proc ::gf::liberty::read_timing {path} {
    variable table_names
    set text [regsub -all {/\*.*?\*/} [::gf::read_text $path] { }]

    # templates, each with the indexes it gives
    set templates [dict create]
    foreach {name body} [groups $text lu_table_template $path] {
        set indexes [dict create]
        foreach axis {index_1 index_2} {
            if {[regexp "\\m$axis\\s*\\((\[^)\]*)\\)" $body -> values]} {
                dict set indexes $axis [numbers $values "$path template $name $axis"]
            }
        }
        dict set templates $name $indexes
    }

    set cells [dict create]
    foreach {cell body} [groups $text cell $path] {
        set timings {}
        foreach {unused timing} [groups $body timing "$path cell $cell"] {
            set label "$path cell $cell timing"
            set pin [simple_attribute $timing related_pin]
            if {$pin eq ""} {
                ::gf::fail "$label: no related_pin"
            }
            set tables [dict create]
            foreach name $table_names {
                set found [groups $timing $name "$label $name"]
                if {[llength $found] > 2} {
                    ::gf::fail "$label: two $name tables for $pin"
                }
                if {[llength $found]} {
                    lassign $found template body
                    set indexes [expr {[dict exists $templates $template] ? [dict get $templates $template] : {}}]
                    dict set tables $name [read_table $body $indexes "$label $pin $name"]
                }
            }
            lappend timings [dict create related_pin $pin when [simple_attribute $timing when] \
                timing_sense [simple_attribute $timing timing_sense] tables $tables]
        }
        dict set cells $cell $timings
    }
    if {[dict size $cells] == 0} {
        ::gf::fail "$path holds no cell group"
    }
    return $cells
}
