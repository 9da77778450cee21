# =============================================================================
# function.test
# Truth tables from DC runs of the kit's transistor netlists
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests cases truth_tables.tcl]

set work [scratch function]

proc plain_arcs {arcs} {
    lmap arc $arcs {
        list [dict get $arc pin] [list {*}[dict get $arc side]] [dict get $arc sense]
    }
}

# ---- DC runs against the tables written by hand ------------------------------

set recognised [with_runner $work {::gf::function::run [dict keys $truth_tables]}]

dict for {cell expected} $truth_tables {
    test function-$cell "$cell truth table, function and arc states from its transistors" -body {
        set result [dict get $recognised $cell]
        list [dict get $result inputs] [dict get $result truth] [dict get $result function] \
            [plain_arcs [dict get $result arcs]]
    } -result [list [dict get $expected inputs] [dict get $expected truth] \
        [dict get $expected function] [plain_arcs [dict get $expected arcs]]]
}

# ---- output levels -----------------------------------------------------------

# Thresholds are 10 % and 90 % of 1.20 V, so 0.12 V and 1.08 V.
proc levels_of {values} {
    set description {name test inputs {A} outputs {Y}}
    set measures [dict create out_y_0 [lindex $values 0] out_y_1 [lindex $values 1]]
    ::gf::function::truth_table $description $measures
}

test function-level-inside {levels just inside the thresholds are bits} -body {
    levels_of {1.0801 0.1199}
} -result {Y {1 0}}

test function-level-low-past {a low level just past 0.12 V fails} -body {
    error_of {levels_of {1.2 0.1201}}
} -match glob -result {*sits at 0.120 V at vector 1, neither low nor high}

test function-level-high-past {a high level just below 1.08 V fails} -body {
    error_of {levels_of {1.0799 0.0}}
} -match glob -result {*sits at 1.080 V at vector 0, neither low nor high}

test function-level-missing {a missing vector fails} -body {
    set description {name test inputs {A} outputs {Y}}
    error_of {::gf::function::truth_table $description {out_y_0 1.2}}
} -match glob -result {*no output level for Y at vector 1}

file delete -force $work
cleanupTests
