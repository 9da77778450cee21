# =============================================================================
# liberty.test
# Timing groups of cells with several side states, cells left out, buf_8
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch liberty]
set build [file join $root build]

# Tables of 2 x 2 points on index values 1 and 2.
proc tables_of {rise fall} {
    dict create cell_rise $rise rise_transition $rise cell_fall $fall fall_transition $fall
}

# A made-up two-input cell whose pin A has two side states with the given
# tables, and whose pin B has one.
proc two_state_result {first second sense_first sense_second unate} {
    dict create cell nokit_cell function "!(A^B)" inputs {A B} output Y unate [dict create A $unate B negative_unate] \
        index_1 {1 2} index_2 {1 2} area 1.0 \
        pins {A {rise_capacitance 0.001 fall_capacitance 0.001} B {rise_capacitance 0.001 fall_capacitance 0.001}} \
        arcs [list \
            [dict create pin A side {B 0} sense $sense_first tables [tables_of $first $first]] \
            [dict create pin A side {B 1} sense $sense_second tables [tables_of $second $second]] \
            [dict create pin B side {A 0} sense negative_unate tables [tables_of {{1 1} {1 1}} {{1 1} {1 1}}]]]
}

# The timing groups of one pin in a cell group's text, each as a dict of
# sense, when and the values of cell_rise.
proc groups_of {text pin} {
    set result {}
    foreach block [lrange [split [string map [list "      timing () \{" \x01] $text] \x01] 1 end] {
        if {![regexp "related_pin : \"$pin\";" $block]} continue
        regexp {timing_sense : (\S+);} $block -> sense
        set when ""
        regexp {when : "([^"]*)";} $block -> when
        set start [string first "values (" $block [string first "cell_rise (" $block]]
        set values [string range $block $start [string first ");" $block $start]]
        lappend result [dict create sense $sense when $when values [regexp -all -inline {[0-9][-0-9.eE+]*} $values]]
    }
    return $result
}

# ---- default group -----------------------------------------------------------

set small_first {{1.0 4.0} {2.0 8.0}}
set large_first {{3.0 3.0} {5.0 6.0}}

test default-crossing-order1 {the default group of two crossing states takes the larger value at every point, first state given first} -body {
    ::gf::liberty::slowest [list $small_first $large_first]
} -result {{3.0 4.0} {5.0 8.0}}

test default-crossing-order2 {the same with the states in the other order} -body {
    ::gf::liberty::slowest [list $large_first $small_first]
} -result {{3.0 4.0} {5.0 8.0}}

test default-group-written {pin A of two states gets two groups with when and a default group of the slowest, in both orders} -body {
    set results {}
    foreach order [list [list $small_first $large_first] [list $large_first $small_first]] {
        set text [::gf::liberty::cell_group [two_state_result {*}$order negative_unate negative_unate negative_unate]]
        set groups [groups_of $text A]
        lappend results [llength $groups] [lmap group $groups {dict get $group when}] \
            [dict get [lindex $groups end] values]
    }
    set results
} -result {3 {!B B {}} {3 4 5 8} 3 {!B B {}} {3 4 5 8}}

test non-unate-groups {an input of a negative and a positive state gets both senses with when and a non_unate group without} -body {
    set text [::gf::liberty::cell_group [two_state_result $small_first $large_first negative_unate positive_unate non_unate]]
    lmap group [groups_of $text A] {list [dict get $group sense] [dict get $group when]}
} -result {{negative_unate !B} {positive_unate B} {non_unate {}}}

test single-state-no-when {an input of one state gets one group without when} -body {
    set text [::gf::liberty::cell_group [two_state_result $small_first $large_first negative_unate negative_unate negative_unate]]
    lmap group [groups_of $text B] {list [dict get $group sense] [dict get $group when]}
} -result {{negative_unate {}}}

test slowest-shape {tables of different shapes fail} -body {
    error_of {::gf::liberty::slowest [list {{1 2} {3 4}} {{1 2 3} {3 4 5}}]}
} -result {tables of different shape}

# ---- default group at V_NT ---------------------------------------------------

# Tables of xnor2_1's A at B = 0 (negative_unate) and B = 1 (positive_unate),
# each state the slower at some points of every table, and the point-by-point
# slowest of the two.
set negative_tables [dict create cell_rise {{1.0 4.0} {2.0 8.0}} rise_transition {{2.5 1.5} {9.0 7.0}} \
    cell_fall {{5.0 1.0} {2.0 7.0}} fall_transition {{0.5 0.9} {1.1 1.3}}]
set positive_tables [dict create cell_rise {{3.0 3.0} {5.0 6.0}} rise_transition {{2.0 2.0} {8.0 7.5}} \
    cell_fall {{1.5 6.0} {4.0 3.0}} fall_transition {{0.6 0.8} {1.2 1.25}}]
set slowest_tables {cell_rise {{3 4} {5 8}} rise_transition {{2.5 2} {9 7.5}} \
    cell_fall {{5 6} {4 7}} fall_transition {{0.6 0.9} {1.2 1.3}}}

# The nt results of xnor2_1 with the given arcs of A, written by M2 and E2,
# and B's two states on equal tables.
proc nt_xnor_results {a_arcs} {
    set flat [tables_of {{1 1} {1 1}} {{1 1} {1 1}}]
    set arcs $a_arcs
    foreach side {{A 0} {A 1}} sense {negative_unate positive_unate} {
        lappend arcs [dict create pin B side $side sense $sense tables $flat methods {rise M2 fall M2}]
    }
    dict create sg13g2_xnor2_1 [dict create index_1 {1 2} index_2 {1 2} arcs $arcs \
        pins {A {rise_capacitance 0.002 fall_capacitance 0.002} B {rise_capacitance 0.002 fall_capacitance 0.002}}]
}

test nt-non-unate-default {xnor2_1's A at V_NT: the group without when is non_unate and holds the slowest of both states at every point, in both orders} -body {
    set negative [dict create pin A side {B 0} sense negative_unate tables $negative_tables methods {rise M2 fall E2}]
    set positive [dict create pin A side {B 1} sense positive_unate tables $positive_tables methods {rise E2 fall M2}]
    set results {}
    foreach order [list [list $negative $positive] [list $positive $negative]] {
        set result [::gf::nt::cell_result sg13g2_xnor2_1 [nt_xnor_results $order] $build]
        set text "[::gf::liberty::header tt 0.40 25 test [dict create sg13g2_xnor2_1 {{1 2} {1 2}}]][::gf::liberty::cell_group $result]\}\n"
        set groups {}
        foreach timing [dict get [::gf::liberty::read_timing [::gf::write_text [file join $work nt_xnor.lib] $text]] sg13g2_xnor2_1] {
            if {[dict get $timing related_pin] ne "A"} continue
            set tables [dict map {name table} [dict get $timing tables] {
                lmap row [dict get $table values] {lmap value $row {format %g $value}}
            }]
            lappend groups [list [dict get $timing when] [dict get $timing timing_sense] $tables]
        }
        set default [lsearch -inline -index 0 -exact $groups {}]
        lappend results [lsort [lmap group $groups {lrange $group 0 1}]] [lindex $default 1] \
            [dict map {name values} $slowest_tables {expr {[dict get [lindex $default 2] $name] eq $values}}]
    }
    set results
} -result [lrepeat 2 {{!B negative_unate} {B positive_unate} {{} non_unate}} non_unate {cell_rise 1 rise_transition 1 cell_fall 1 fall_transition 1}]

# ---- when strings ------------------------------------------------------------

# The when conditions written by hand in tests/cases, keyed by arc state.
proc hand_whens {} {
    set result [dict create]
    foreach line [split [::gf::read_text [file join $::root tests cases when_strings.tcl]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        dict set result [lindex $line 0] [lindex $line 1]
    }
    return $result
}

test when-hand {the when conditions of the 16 arc states equal the ones written by hand} -body {
    set hand [hand_whens]
    set found [dict create]
    foreach cell [::gf::config::get cells] {
        foreach arc [dict get [::gf::data::read [file join $build function $cell.tcl]] arcs] {
            set key $cell/[dict get $arc pin]/[::gf::anchor::side_label [dict get $arc side]]
            dict set found $key [expr {[dict size [dict get $arc side]] ? [::gf::logic::when [dict get $arc side]] : ""}]
        }
    }
    list [dict size $found] [expr {[lsort -stride 2 -index 0 $found] eq [lsort -stride 2 -index 0 $hand]}]
} -result {16 1}

test when-library {every input of several states in the built library has a group per state with the hand condition and one without} -body {
    set hand [hand_whens]
    set text [::gf::read_text [file join $build lib nominal gist_floor_tt_1p20V_25C.lib]]
    set results {}
    foreach cell [::gf::config::get anchor_cells] {
        set function [::gf::data::read [file join $build function $cell.tcl]]
        set start [string first "  cell ($cell)" $text]
        set cell_text [string range $text $start [string first "\n  \}\n" $text $start]]
        foreach pin [dict get $function inputs] {
            set expected {}
            foreach arc [dict get $function arcs] {
                if {[dict get $arc pin] eq $pin} {
                    lappend expected [dict get $hand $cell/$pin/[::gf::anchor::side_label [dict get $arc side]]]
                }
            }
            if {[llength $expected] > 1} {
                lappend expected ""
            } else {
                set expected {{}}
            }
            lappend results [expr {[lmap group [groups_of $cell_text $pin] {dict get $group when}] eq $expected}]
        }
    }
    lsort -unique $results
} -result 1

# ---- cells left out ----------------------------------------------------------

# A build folder holding a copy of inv_1's anchor result, with the middle
# cell_rise entry of its table raised by the given fraction.
proc raised_build {name fraction} {
    set folder [file join $::work $name]
    file mkdir [file join $folder anchor]
    set result [::gf::data::read [file join $::build anchor sg13g2_inv_1.tcl]]
    set arc [lindex [dict get $result arcs] 0]
    set table [dict get $arc tables cell_rise]
    set row [expr {[llength $table] / 2}]
    set column [expr {[llength [lindex $table 0]] / 2}]
    lset table $row $column [expr {[lindex $table $row $column] * (1.0 + $fraction)}]
    dict set arc tables cell_rise $table
    dict set result arcs [list $arc]
    ::gf::data::write [file join $folder anchor sg13g2_inv_1.tcl] "liberty.test" $result
    return $folder
}

test left-out-cell {a cell whose table is raised 20 % at one entry is left out and must stand on the pending list} -body {
    set library [::gf::liberty::corner_cells [raised_build raised 0.20] {sg13g2_inv_1}]
    set misses [dict get $library misses]
    list [dict size [dict get $library written]] [dict keys $misses] \
        [::gf::liberty::unlisted nominal tt {sg13g2_inv_1} $misses {}] \
        [::gf::liberty::unlisted nominal tt {sg13g2_inv_1} $misses {nominal:liberty:sg13g2_inv_1/tt/present}]
} -result {0 sg13g2_inv_1 {nominal:liberty:sg13g2_inv_1/tt/present {}} {{} {}}}

test left-out-unchanged {the copy with no entry raised is written, and a pending row for it is stale} -body {
    set library [::gf::liberty::corner_cells [raised_build unchanged 0.0] {sg13g2_inv_1}]
    list [dict keys [dict get $library written]] \
        [::gf::liberty::unlisted nominal tt {sg13g2_inv_1} [dict get $library misses] {nominal:liberty:sg13g2_inv_1/tt/present}]
} -result {sg13g2_inv_1 {{} nominal:liberty:sg13g2_inv_1/tt/present}}

test left-out-garbled {a check point that names no table fails} -body {
    set result [::gf::data::read [file join $build anchor sg13g2_inv_1.tcl]]
    dict set result checks [list {0 cell_sideways 0.01 0.001 0.02}]
    error_of {::gf::anchor::between $result}
} -result {check point of arc state 0 names no table cell_sideways}

# ---- buf_8 through its inner net ---------------------------------------------

test buf8-inner-net {buf_8 at 0.107 ns and 0.0115 pF: the stage delays through the inner net add up to the table's cell_rise within 2 %} -body {
    set result [::gf::data::read [file join $build anchor sg13g2_buf_8.tcl]]
    set slew 0.107
    set load 0.0115
    set table [::gf::table::lookup [dict get $result index_1] [dict get $result index_2] \
        [dict get [lindex [dict get $result arcs] 0] tables cell_rise] $slew $load]
    set levels [::gf::anchor::thresholds]
    set ramp [::gf::anchor::ramp_ns $slew rise $levels]
    set vdd [::gf::config::get vnom]
    set deck [::gf::spice::fill [::gf::read_text [file join $root tests cases buf8_internal.sp.tpl]] [dict create \
        SLEW_NS $slew LOAD_PF $load SECTION [::gf::config::get model_section] TEMP [::gf::config::get temperature] \
        VDD $vdd T_START 0.05n T_END [format %.6gn [expr {0.05 + $ramp}]] LOAD_F [format %.6gp $load] \
        STEP 0.1p STOP 2n HALF [expr {0.5 * $vdd}]] buf8_internal.sp.tpl]
    set saved $::gf::spice::settings
    ::gf::spice::configure -runs [file join $build runs] -cache [file join $build cache]
    try {
        set outcome [lindex [::gf::spice::run [list [dict create name buf8-inner-net deck $deck \
            expect {t_in t_inner t_out}]]] 0]
    } finally {
        set ::gf::spice::settings $saved
    }
    set measures [dict get $outcome measures]
    set first [expr {([dict get $measures t_inner] - [dict get $measures t_in]) * 1e9}]
    set second [expr {([dict get $measures t_out] - [dict get $measures t_inner]) * 1e9}]
    puts [format "buf_8 inner net: %.2f ps to net1, %.2f ps to X, sum %.2f ps against the table's %.2f ps" \
        [expr {1e3 * $first}] [expr {1e3 * $second}] [expr {1e3 * ($first + $second)}] [expr {1e3 * $table}]]
    list [expr {$first > 0 && $second > 0}] [expr {[relative [expr {$first + $second}] $table] < 0.02}]
} -result {1 1}

file delete -force $work
cleanupTests
