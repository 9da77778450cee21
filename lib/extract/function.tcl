# =============================================================================
# function.tcl
# Truth table of a cell from a DC run of its transistors
# =============================================================================

namespace eval ::gf::function {}

proc ::gf::function::job {description} {
    set cell    [dict get $description name]
    set inputs  [dict get $description inputs]
    set outputs [dict get $description outputs]
    set vdd     [::gf::config::get vnom]
    set count   [llength $inputs]

    set sources {}
    foreach pin $inputs {
        lappend sources "vin_$pin $pin 0 0"
    }

    # one operating point per vector, inputs as bits, first input most significant
    set lines {}
    set expect {}
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        set position 0
        foreach pin $inputs {
            set bit [expr {($vector >> ($count - 1 - $position)) & 1}]
            lappend lines "alter vin_$pin [expr {$bit ? $vdd : 0}]"
            incr position
        }
        lappend lines op
        foreach pin $outputs {
            set name [string tolower "out_${pin}_$vector"]
            lappend lines "let $name = v($pin)" "print $name"
            lappend expect $name
        }
    }

    set deck [::gf::spice::deck function [dict create \
        CELL          $cell \
        VDD           $vdd \
        SECTION       [::gf::config::get model_section] \
        TEMP          [::gf::config::get temperature] \
        INPUT_SOURCES [join $sources \n] \
        PORTS         [dict get $description ports] \
        VECTORS       [join $lines \n]]]
    return [dict create name function-$cell deck $deck expect $expect]
}

# Output levels as bits; a level between the thresholds is an error.
proc ::gf::function::truth_table {description measures} {
    set vdd  [::gf::config::get vnom]
    set low  [expr {[::gf::config::get function low_fraction] * $vdd}]
    set high [expr {[::gf::config::get function high_fraction] * $vdd}]
    set count [llength [dict get $description inputs]]
    set tables [dict create]
    foreach pin [dict get $description outputs] {
        set bits {}
        for {set vector 0} {$vector < (1 << $count)} {incr vector} {
            set name [string tolower "out_${pin}_$vector"]
            if {![dict exists $measures $name]} {
                ::gf::fail "[dict get $description name]: no output level for $pin at vector $vector"
            }
            set level [dict get $measures $name]
            if {$level <= $low} {
                lappend bits 0
            } elseif {$level >= $high} {
                lappend bits 1
            } else {
                ::gf::fail "[dict get $description name]: $pin sits at [format %.3f $level] V at vector $vector, neither low nor high"
            }
        }
        dict set tables $pin $bits
    }
    return $tables
}

proc ::gf::function::recognise {description measures} {
    set cell [dict get $description name]
    set tables [truth_table $description $measures]
    if {[llength [dict get $description outputs]] != 1} {
        ::gf::fail "$cell: only single-output cells are handled"
    }
    set output [lindex [dict get $description outputs] 0]
    set analysis [::gf::logic::analyse [dict get $description inputs] [dict get $tables $output]]
    return [dict create cell $cell inputs [dict get $description inputs] output $output \
        truth [dict get $tables $output] function [dict get $analysis function] \
        unate [dict get $analysis unate] arcs [dict get $analysis arcs]]
}

# Runs the function decks of a list of cells and returns cell -> result.
proc ::gf::function::run {cells} {
    set jobs {}
    set descriptions {}
    foreach cell $cells {
        set description [::gf::kit::describe $cell]
        lappend descriptions $description
        lappend jobs [job $description]
    }
    set results [dict create]
    foreach description $descriptions outcome [::gf::spice::run $jobs] {
        dict set results [dict get $description name] \
            [recognise $description [dict get $outcome measures]]
    }
    return $results
}
