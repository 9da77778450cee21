# =============================================================================
# report.test
# Liberty tables read back, table comparison and cost figures of the report
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch report]
set caseLibrary [file join $root tests cases reader_tables.lib]

proc write_case {name text} {
    ::gf::write_text [file join $::work $name] $text
}

# ---- reader ------------------------------------------------------------------

set cells [::gf::liberty::read_timing $caseLibrary]

test read-cells {cells in file order} -body {
    dict keys $cells
} -result {case_inv case_nor}

test read-table {indexes and rows of a table whose corners all differ} -body {
    dict get [lindex [dict get $cells case_inv] 0] tables cell_rise
} -result {index_1 {0.01 0.1} index_2 {0.001 0.01 0.1} values {{1.0 2.0 3.0} {5.0 7.0 11.0}}}

test read-groups {related pin, when and sense of each timing group} -body {
    lmap timing [concat [dict get $cells case_inv] [dict get $cells case_nor]] {
        list [dict get $timing related_pin] [dict get $timing when] [dict get $timing timing_sense] \
            [dict keys [dict get $timing tables]]
    }
} -result {{A {} negative_unate {cell_rise fall_transition}} {B !A {} cell_fall} {B {} {} cell_fall}}

test read-template {a table without indexes takes them from its template} -body {
    set timing [lindex [dict get [::gf::liberty::read_timing [file join $root tests cases design_inv.lib]] sg13g2_inv_1] 0]
    set table [dict get $timing tables cell_rise]
    list [dict get $timing related_pin] [lsort [dict keys [dict get $timing tables]]] \
        [lrange [dict get $table index_1] 0 1] [llength [dict get $table values]]
} -result {A {cell_fall cell_rise fall_transition rise_transition} {0.01 0.022} 8}

test read-written {the library written by the writer reads back its own tables} -body {
    set result [dict create cell c function !A inputs A output Y unate {A negative_unate} area 1.0 \
        index_1 {0.01 0.1} index_2 {0.001 0.01 0.1} pins {A {rise_capacitance 0.002 fall_capacitance 0.003}} \
        arcs [list [dict create pin A side {} sense negative_unate tables [dict create \
            cell_rise {{1 2 3} {5 7 11}} rise_transition {{13 17 19} {23 29 31}} \
            cell_fall {{37 41 43} {47 53 59}} fall_transition {{61 67 71} {73 79 83}}]]]]
    set text "[::gf::liberty::header tt 1.2 25 test {c {{0.01 0.1} {0.001 0.01 0.1}}}][::gf::liberty::cell_group $result]\}\n"
    set timing [lindex [dict get [::gf::liberty::read_timing [write_case written.lib $text]] c] 0]
    dict get $timing tables fall_transition
} -result {index_1 {0.01 0.1} index_2 {0.001 0.01 0.1} values {{61.0 67.0 71.0} {73.0 79.0 83.0}}}

test read-short-values {a table with a value too few fails} -body {
    set path [write_case short.lib [string map {"0.0625" ""} [::gf::read_text $caseLibrary]]]
    error_of {::gf::liberty::read_timing $path}
} -match glob -result {*fall_transition: 3 values for a table of 2 x 2}

test read-no-index {a table without index_2 fails} -body {
    set path [write_case index.lib [string map {{index_2 ("0.001,0.01, 0.1");} {}} [::gf::read_text $caseLibrary]]]
    error_of {::gf::liberty::read_timing $path}
} -match glob -result {*cell_rise: no index_2}

test read-garbled-number {a value that is not a number fails} -body {
    set path [write_case garbled.lib [string map {"11.0" "1l.0"} [::gf::read_text $caseLibrary]]]
    error_of {::gf::liberty::read_timing $path}
} -match glob -result {*'1l.0' is not a number}

test read-unclosed {a group that is not closed fails} -body {
    set text [::gf::read_text $caseLibrary]
    set path [write_case open.lib [string range $text 0 [string first {values ("29} $text]-1]]
    error_of {::gf::liberty::read_timing $path}
} -match glob -result {*group is not closed}

test read-no-cell {a library without cells fails} -body {
    set path [write_case empty.lib "library (empty) {\n  time_unit : \"1ns\";\n}\n"]
    error_of {::gf::liberty::read_timing $path}
} -match glob -result {*holds no cell group}

test read-missing {a missing file fails} -body {
    error_of {::gf::liberty::read_timing [file join $work none.lib]}
} -match glob -result {cannot read*none.lib}

# ---- table comparison --------------------------------------------------------

proc one_table {index_1 index_2 values} {
    dict create c [list [dict create related_pin A when {} timing_sense negative_unate \
        tables [dict create cell_rise [dict create index_1 $index_1 index_2 $index_2 values $values]]]]
}

# Allowance is 0.5 % of the old value: 1.0 against 1.00499 lies inside it,
# 2.0 against 2.01002 (0.501 %) past it.
test compare-limit {just inside and just past the allowance} -body {
    set old [one_table {1 2} {10 20} {{1.0 2.0} {3.0 4.0}}]
    set new [one_table {1 2} {10 20} {{1.00499 2.01002} {3.0 4.0}}]
    set result [::gf::report::compare_tables $old $new 0.5]
    list [dict get $result count] [lmap entry [dict get $result outside] {lrange $entry 1 3}]
} -result {4 {{cell_rise 1 20}}}

test compare-both-orders {unequal values in both orders give the same entries, of opposite sign} -body {
    set old [one_table {1 2} {10 20} {{1.0 2.0} {3.0 4.0}}]
    set new [one_table {1 2} {10 20} {{1.1 2.0} {3.0 3.6}}]
    set forward  [::gf::report::compare_tables $old $new 0.5]
    set backward [::gf::report::compare_tables $new $old 0.5]
    list [lmap entry [dict get $forward outside] {format %+.2f [lindex $entry end]}] \
         [lmap entry [dict get $backward outside] {format %+.2f [lindex $entry end]}]
} -result {{+10.00 -10.00} {-9.09 +11.11}}

test compare-common-points {only index points that both tables hold are compared} -body {
    set old [one_table {1 2 3} {10 20} {{1.0 2.0} {3.0 4.0} {5.0 6.0}}]
    set new [one_table {1 1.5 3} {10 15 20} {{1.0 9.0 2.0} {9.0 9.0 9.0} {5.0 9.0 6.6}}]
    set result [::gf::report::compare_tables $old $new 0.5]
    list [dict get $result count] [lmap entry [dict get $result outside] {lrange $entry 2 3}]
} -result {4 {{3 20}}}

test compare-unmatched {a table the new library lacks is named} -body {
    set old [one_table {1 2} {10 20} {{1.0 2.0} {3.0 4.0}}]
    set new [dict create c [list [dict create related_pin A when !B timing_sense negative_unate tables {}]]]
    dict get [::gf::report::compare_tables $old $new 0.5] unmatched
} -result {{c A {} cell_rise}}

test entry-keys {entries in any spelling and order give one key list} -body {
    list [::gf::report::entry_keys {{c t 0.0220 0.001} {c s 0.1 0.00100}}] \
         [::gf::report::entry_keys {{c s 1e-1 0.001} {c t 0.022 1.0e-3}}]
} -result {{{c s 0.1 0.001} {c t 0.022 0.001}} {{c s 0.1 0.001} {c t 0.022 0.001}}}

# ---- cost figures ------------------------------------------------------------

# 30 s for one arc state and 120 s for two: 150 s over 3 states, so 16 states
# take 800 s by hand.
test projected-hand {the projection weights cells by their arc states} -body {
    ::gf::report::projected_seconds {{recorded_cpu_seconds 30.0 arc_states 1} {recorded_cpu_seconds 120.0 arc_states 2}} 16
} -result 800.0

test projected-none {a projection from no arc state fails} -body {
    error_of {::gf::report::projected_seconds {} 16}
} -result {no measured arc state to project from}

test median-orders {the median of values in either order, odd and even counts} -body {
    list [::gf::stats::median {253.49 184.44 214.54}] [::gf::stats::median {184.44 214.54 253.49}] \
        [::gf::stats::median {4.0 1.0 3.0 2.0}]
} -result {214.54 214.54 2.5}

test median-none {the median of no values fails} -body {
    error_of {::gf::stats::median {}}
} -result {median of no values}

test ratio-zero {a ratio over a figure of zero fails} -body {
    error_of {::gf::report::ratio 12.0 0}
} -result {figure of the previous build is 0, not positive}

test ratio-hand {a ratio by hand} -body {
    ::gf::report::ratio 32.2 184.4
} -match glob -result 0.17462*

# ---- extraction section ------------------------------------------------------

test lowest-gain-orders {the lowest supply with a peak gain of two, supplies in either order} -body {
    list [::gf::extract::lowest_peak {path {0.10 {peak 2.5} 0.08 {peak 1.99} 0.09 {peak 2.0}}} 2.0] \
         [::gf::extract::lowest_peak {path {0.08 {peak 1.99} 0.09 {peak 2.0} 0.10 {peak 2.5}}} 2.0]
} -result {0.09 0.09}

test lowest-gain-none {no supply with a peak gain of two gives none} -body {
    ::gf::extract::lowest_peak {path {0.08 {peak 1.2} 0.09 {peak 1.999}}} 2.0
} -result {}

test level-outside {a level outside the rails is marked} -body {
    list [::gf::report::level {vil 0.045 vih 0.065 outside vih} vih] \
         [::gf::report::level {vil 0.045 vih 0.065 outside vih} vil]
} -result {65.0* 45.0}

# ---- histograms --------------------------------------------------------------

set samples [dict create 9 {0.1201 0.1212 0.1212 0.1234} 33 {0.1255 0.1262}]

test histogram-marks {a histogram with two marks is drawn from a script without enhanced text, holding both lines} -body {
    set path [::gf::report::histogram [file join $work marks.png] sg13g2_inv_1 $samples \
        {{9 carried 0.1205} {{} {near-threshold rule} 0.1330}}]
    set script [::gf::read_text $path.gp]
    list [expr {[file size $path] > 0}] [regexp -line {^set terminal pngcairo noenhanced } $script] \
        [regexp -all -line {^set arrow .* nohead } $script] \
        [regexp -line {^set arrow from 120\.500, graph 0 to 120\.500, graph 1 nohead back dt 2 lw 2 lc 1$} $script] \
        [regexp -line {^set arrow from 133\.000, graph 0 to 133\.000, graph 1 nohead back dt 3 lw 2 lc rgb 'black'$} $script] \
        [regexp -line {^set label 'carried N=9' at } $script] [regexp -line {^set label 'near-threshold rule' at } $script] \
        [regexp -line {^set yrange \[0:\*\]$} $script] [regexp -line {^set xrange \[119:134\]$} $script]
} -result {1 1 2 1 1 1 1 1 1}

test histogram-marks-orders {marks in either order give the same lines, and two close labels stand apart} -body {
    set forward  [::gf::report::mark_lines {{9 carried 0.1200} {33 carried 0.1201}} $samples 10]
    set backward [::gf::report::mark_lines {{33 carried 0.1201} {9 carried 0.1200}} $samples 10]
    set centres [lmap line $forward {expr {[regexp {^set label '[^']*' at ([0-9.]+),} $line -> x] ? $x : [continue]}}]
    list [expr {$forward eq $backward}] $centres
} -result {1 {119.7 120.1}}

test histogram-mark-garbled {a mark with a garbled value, a length not drawn, a quote in its label or a field too few fails} -body {
    lmap marks {{{9 carried 0.12x}} {{9 carried -0.12}} {{99 carried 0.12}} {{9 it's 0.12}} {{9 0.12}}} {
        error_of {::gf::report::histogram [file join $work garbled.png] sg13g2_inv_1 $samples $marks}
    }
} -result {{histogram mark '9 carried 0.12x' has a value of '0.12x', not a supply in V} {histogram mark '9 carried -0.12' has a value of '-0.12', not a supply in V} {histogram mark '99 carried 0.12' names length 99, which sg13g2_inv_1 does not hold} {histogram mark '9 it's 0.12' has no plain label} {histogram mark '9 0.12' is not {length label value}}}

test histogram-no-samples {a histogram without samples fails} -body {
    error_of {::gf::report::histogram [file join $work empty.png] sg13g2_inv_1 {9 {}}}
} -result {histogram of sg13g2_inv_1 has no samples}

test error-histogram-axis {the delay-error histogram counts from 0 in whole runs, without enhanced text} -body {
    set path [::gf::report::error_histogram [file join $work errors.png] sg13g2_inv_1 {0.3}]
    set script [::gf::read_text $path.gp]
    list [expr {[file size $path] > 0}] [regexp -line {^set terminal pngcairo noenhanced } $script] \
        [regexp -line {^set yrange \[0:\*\]$} $script] [regexp -line {^set ytics 1$} $script]
} -result {1 1 1 1}

test count-step-limits {the count axis steps in whole numbers, just inside and just past each limit} -body {
    lmap highest {0 8 9 16 17 40 41 80 81} {::gf::report::count_step $highest}
} -result {1 1 2 2 5 5 10 10 20}

# ---- full run ------------------------------------------------------------------

test full-run-none {a build without a full run says so} -body {
    set lines [::gf::report::full_run [file join $work no-full] 7.5]
    list [lindex $lines 0] [string match "No full run is in the build's folder*" [lindex $lines 2]]
} -result {{### 7.5 Full run} 1}

test full-run-table {a full run gives every kind and length with its carried error, and names its commit} -body {
    set build [file join $work with-full]
    ::gf::data::write [file join $build full mc chains.tcl] test [dict create samples 100 commit abc1234 \
        summary [dict create kinds [dict create inv_1 [dict create 81 {median 0.0818 low 0.0807 high 0.0836} \
            243 {median 0.0860 low 0.0850 high 0.0870}]]] \
        alone [dict create inv_1 {cpu_seconds 12.5 failed {}}]]
    ::gf::data::write [file join $build full vddmin check.tcl] test [dict create kinds [dict create inv_1 \
        [dict create carried curve curve [dict create 81 {value 0.0847 error 3.5} 243 {value 0.0890 error 3.49}]]]]
    set text [join [::gf::report::full_run $build 7.5] \n]
    list [string match "*commit abc1234 with 100 samples*" $text] \
        [string match "*| inv_1 | 81 | 81.8 | 80.7 to 83.6 | 84.7 | curve | +3.5 % |*" $text] \
        [string match "*| inv_1 | 243 | 86.0 | 85.0 to 87.0 | 89.0 | curve | +3.5 % |*" $text] \
        [string match "*| inv_1 | 12.5 | sweep |*" $text]
} -result {1 1 1 1}

test full-run-garbled {a garbled file of the full run fails} -body {
    set build [file join $work garbled-full]
    ::gf::write_text [file join $build full mc chains.tcl] "nokit \{\n"
    ::gf::write_text [file join $build full vddmin check.tcl] "nokit\n"
    string match "garbled data file*" [error_of {::gf::report::full_run $build 7.5}]
} -result 1

# ---- near-threshold summary --------------------------------------------------

set bound [dict create bound_pct 5.0 bound_ps 2.0]

# A score row of a method: slew, then the delay and transition errors in %
# and ns; the predicted and measured values are not read.
proc score_row {method slew delay_pct delay_ns transition_pct transition_ns} {
    list $method $slew 0.001 1.0 1.0 $delay_pct $delay_ns 1.0 1.0 $transition_pct $transition_ns
}

proc edge_score {chosen rows transients {worst {}}} {
    set worsts [dict create A {Inf Inf} B {20.0 1.0} E0 {4.0 0.1} M0 {1.0 0.05} E2 {-2.0 -0.1} M2 {0.5 0.01}]
    dict create chosen $chosen rows $rows transients $transients capacitances {} k 100.0 \
        worst [dict merge $worsts $worst]
}

# Written delay errors +1.0, -3.0, +2.4 and +0.5 %: the worst is -3.0 and
# the median of the magnitudes 1.7. Written transition errors +0.5, -2.0,
# +4.5 and +1.0 %: the +4.5 % is 0.0005 ns, a quarter of the 2 ps floor,
# so -2.0 (0.4 of the bound) is the worst, and the median is 1.5. The B
# row and the M2 row of the E2 edge are not written and not counted.
set nand_rise [list [score_row M2 1.0 +1.0 0.01 +0.5 0.005] [score_row M2 2.0 -3.0 -0.03 -2.0 -0.02] \
    [score_row B 1.0 +30.0 0.3 -40.0 -0.4]]
set nand_fall [list [score_row E2 1.0 +2.4 0.024 +4.5 0.0005] [score_row E2 2.0 +0.5 0.005 +1.0 0.01] \
    [score_row M2 1.0 -4.9 -0.049 +0.1 0.001]]

proc nand_entry {rise fall {order {rise fall}}} {
    set edges [dict create]
    foreach edge $order {
        dict set edges $edge [edge_score [expr {$edge eq "rise" ? "M2" : "E2"}] [set $edge] \
            [expr {$edge eq "rise" ? 15 : 14}]]
    }
    dict create scores [dict create case_nand/A/B1 $edges] misses {}
}

proc summary_figures {summary} {
    list [::gf::report::written_text [dict get $summary written] 0] [dict get $summary delay] [dict get $summary transition] \
        [dict get $summary transients] [dict get $summary tables] [dict get $summary left_out]
}

test nt-summary-hand {worst and median of the methods written by hand, rows and edges in both orders} -body {
    set forward  [::gf::report::cell_summary case_nand [nand_entry $nand_rise $nand_fall] 5.0 0.002]
    set backward [::gf::report::cell_summary case_nand [nand_entry [lreverse $nand_rise] [lreverse $nand_fall] {fall rise}] 5.0 0.002]
    list [summary_figures $forward] [expr {[summary_figures $forward] eq [summary_figures $backward]}] \
        [lmap error [lsort -real [dict get $backward delay_errors]] {expr {double($error)}}]
} -result {{{E2 x1, M2 x1} {worst -3.0 median 1.7} {worst -2.0 median 1.5} 29 2 0} 1 {-3.0 0.5 1.0 2.4}}

# -2.0 % is 0.4 of the bound; +4.5 % at 0.00079 ns is 0.395 of it and at
# 0.00081 ns 0.405.
test nt-summary-floor {an error covered by the ps floor is the worst just past 0.4 of the bound and not just inside it} -body {
    lmap ns {0.00079 0.00081} {
        set fall [list [score_row E2 1.0 +2.4 0.024 +4.5 $ns] [score_row E2 2.0 +0.5 0.005 +1.0 0.01]]
        dict get [::gf::report::cell_summary case_nand [nand_entry $nand_rise $fall] 5.0 0.002] transition worst
    }
} -result {-2.0 +4.5}

test nt-written-text {methods written by count, most first and cheaper first on a tie, in both orders} -body {
    list [::gf::report::written_text {M2 3 E2 1} 0] [::gf::report::written_text {E2 1 M2 3} 0] \
        [::gf::report::written_text {M2 1 E2 1} 0] [::gf::report::written_text {E2 1 M2 1} 1] \
        [::gf::report::written_text {} 2]
} -result {{M2 x3, E2 x1} {M2 x3, E2 x1} {E2 x1, M2 x1} {E2 x1, M2 x1, none x1} {none x2}}

# The entry of case_nand with one field of its rise score replaced.
proc with_field {entry value args} {
    dict set entry scores case_nand/A/B1 rise {*}$args $value
    return $entry
}

# The entry of case_nand with its first rise row, or one field of it,
# replaced.
proc with_row {entry value {position {}}} {
    set rows [dict get $entry scores case_nand/A/B1 rise rows]
    lset rows 0 {*}$position $value
    dict set entry scores case_nand/A/B1 rise rows $rows
    return $entry
}

test nt-summary-garbled {a missing or garbled scores entry fails} -body {
    set entry [nand_entry $nand_rise $nand_fall]
    set cases [list \
        [dict remove $entry scores] \
        [dict remove $entry misses] \
        [dict create scores {} misses {}] \
        [dict create scores {case_nand/A/B1 {rise {chosen M2}}} misses {}] \
        [dict create scores {case_nand/A/B1 {rise not a dictionary}} misses {}] \
        [dict create scores {case_nand/A/B1 {sideways {}}} misses {}] \
        [with_row $entry 1.O 5] \
        [with_row $entry Inf 10] \
        [with_row $entry {M2 1.0 0.001}] \
        [with_field $entry M7 chosen] \
        [with_field $entry M0 chosen] \
        [with_field $entry 1x5 transients] \
        [with_field $entry {4.0} worst E0] \
        [dict replace $entry misses {{case_nand/A/B1 rise}}]]
    lmap case $cases {
        string map {case_nand/A/B1 K} [error_of {::gf::report::cell_summary case_nand $case 5.0 0.002}]
    }
} -result {{case_nand: nt results entry has no scores} {case_nand: nt results entry has no misses} {case_nand: no scored edge table} {case_nand K rise: scores entry has no rows} {case_nand K rise: scores entry is not a dictionary} {case_nand K: scores entry names edge 'sideways', not rise or fall} {case_nand K rise: error '1.O' of method M2 at 1.0 ns, 0.001 pF is not a finite number} {case_nand K rise: error 'Inf' of method M2 at 1.0 ns, 0.001 pF is not a finite number} {case_nand K rise: score row 'M2 1.0 0.001' does not hold 11 fields} {case_nand K rise: method written 'M7' is not one of A B E0 M0 E2 M2} {case_nand K rise: method written M0 has no score row} {case_nand K rise: transient count '1x5' is not a positive whole number} {case_nand K rise: worst error '4.0' of method E0 is not {percent ns}} {case_nand: misses {{K rise}} are not the edge tables without a method {}}}

# case_nor's fall table has no method: the cell is left out, its row counts
# M2's rise alone, and every method's worst is the larger of its two edges.
set nor_entry [dict create scores [dict create case_nor/A/B0 [dict create \
    rise [edge_score M2 [list [score_row M2 1.0 -0.8 -0.008 +0.3 0.003]] 15] \
    fall [edge_score {} [list [score_row M2 1.0 -7.0 -0.07 +1.0 0.01]] 15 \
        {B {-25.0 -1.0} E0 {3.0 0.2} E2 {6.0 0.3} M2 {-7.0 -0.07}}]]] \
    misses {{case_nor/A/B0 fall}}]

test nt-cell-lines {the section's cell rows, the left-out cell's every method's worst, and one histogram per cell written} -body {
    set results [dict create cells {case_nand case_nor} case_nand [nand_entry $nand_rise $nand_fall] case_nor $nor_entry]
    set lines [::gf::report::nt_cell_lines $results $bound [file join $work nt-cells]]
    list [lsearch -inline -all -glob $lines "| case_*"] \
        [lsort [glob -tails -directory [file join $work nt-cells] *.png]] \
        [string match "*nt_delay_error_case_nand.png, nt_delay_error_case_nor.png. They are not committed." [lindex $lines end-1]]
} -result {{{| case_nand | E2 x1, M2 x1 | -3.00 / 1.70 | -2.00 / 1.50 | 29 | 128 |} {| case_nor | left out (M2 x1, none x1) | -0.80 / 0.80 | +0.30 / 0.30 | 30 | 128 |} {| case_nor | n/a | -25.00 | +4.00 | +1.00 | +6.00 | -7.00 | 1 |}} {nt_delay_error_case_nand.png nt_delay_error_case_nor.png} 1}

test nt-left-out-orders {every method's worst over the edges of a cell left out, edges in both orders} -body {
    set edges [dict get $nor_entry scores case_nor/A/B0]
    set reversed [dict replace $nor_entry scores [dict create case_nor/A/B0 \
        [dict create fall [dict get $edges fall] rise [dict get $edges rise]]]]
    lmap entry [list $nor_entry $reversed] {
        dict get [::gf::report::cell_summary case_nor $entry 5.0 0.002] method_worst
    }
} -result [lrepeat 2 {A Inf B -25.0 E0 4.0 M0 1.0 E2 6.0 M2 -7.0}]

test nt-cell-lines-none {nt results that name no cell, or a cell they hold no entry for, fail} -body {
    list [error_of {::gf::report::nt_cell_lines {cells {}} $bound [file join $work nt-none]}] \
        [error_of {::gf::report::nt_cell_lines {cells case_nand} $bound [file join $work nt-none]}]
} -result {{nt results name no scored cell} {case_nand: nt results hold no entry}}

# Bins of 0.25 % by their centres: -0.3 in the bin below -0.25, -0.25 and
# -0.2499 in the one above it, 0.25 in the bin above 0.2499.
test error-histogram-bins {the bin counts of a known list of delay errors, in both orders} -body {
    set errors {-0.3 -0.25 -0.2499 0.0 0.1 0.2499 0.25 1.0}
    lmap list [list $errors [lreverse $errors]] {
        set path [::gf::report::error_histogram [file join $work bins.png] case_nand $list]
        ::gf::read_text $path.dat
    }
} -result [lrepeat 2 "-0.375 1\n-0.125 2\n0.125 3\n0.375 1\n1.125 1\n"]

file delete -force $work
test extra-scoring-words {added scoring runs are named with their cell, edge, slew and load, and none give no words} -body {
    list [::gf::report::extra_scoring_text {}] \
        [::gf::report::extra_scoring_text {sg13g2_inv_1/A/none {rise {{92.67 0.0011}}}}] \
        [::gf::report::extra_scoring_text {sg13g2_nor2_1/A/B0 {fall {{5.0 0.02} {40.0 0.1}}}}]
} -result {{} { (and inv_1's rise also at a slew of 92.67 ns and 1.10 fF)} { (and nor2_1's fall also at a slew of 5 ns and 20.00 fF and a slew of 40 ns and 100.00 fF)}}

# ---- design check ------------------------------------------------------------

set designWork [scratch report-design]

# A path of two cells from a[0] to cout through instances u1 and u2
proc design_points {delay} {
    list [dict create pin {a[0]} cell in] [dict create pin u1/A cell c1] [dict create pin u1/Y cell c1] \
        [dict create pin u2/A cell c2] [dict create pin u2/Y cell c2] [dict create pin cout cell out time_ns $delay]
}

set designResults [dict create \
    nominal [dict create supply 1.20 library lib_nominal library_cells {c1 c2 c3} classes 3 mapping abc \
        gate_types {} cells {c1 2 c2 3} input_slew_ns 0.107 nominal_input_slew_ns 0.107 slew_scale 1 \
        load_pf 0.0115 startpoint {a[0]} endpoint cout points [design_points 0.5] arrival_ns 0.5 arrival_sdf_ns 0.5001] \
    near_threshold [dict create supply 0.40 library lib_nt library_cells {c1 c2} classes 2 mapping gates \
        gate_types NOR cells {c2 5 c1 1} input_slew_ns 25.573 nominal_input_slew_ns 0.107 slew_scale 239.0 \
        load_pf 0.0115 startpoint {b[1]} endpoint {s[3]} points [design_points 120.0] arrival_ns 120.0 arrival_sdf_ns 120.0002]]

# A build folder holding the design results of RESULTS by corner
proc design_build {name results} {
    set folder [file join $::designWork $name]
    file delete -force $folder
    dict for {corner result} $results {
        ::gf::data::write [file join $folder design $corner result.tcl] test $result
    }
    return $folder
}

test design-report-tables {the design section gives both supplies' library, scaled slew, cells and worst path} -body {
    set lines [::gf::report::design [design_build both $designResults] 8]
    set text [join $lines \n]
    list [string match "*The near-threshold library offers c1 and c2.*" $text] \
        [string match "*(\\`abc -g\\`)*" $text] \
        [lsearch -all -inline -glob $lines {| 0.40 V *}] \
        [lsearch -all -inline -glob $lines {| 1.20 V *}] \
        [lsearch -all -inline -glob $lines {| c? *}] [lsearch -inline -glob $lines {| all *}]
} -result [list 1 1 \
    [list {| 0.40 V | lib_nt | 2 | `synth`, `abc -g NOR`, techmap onto the cells | 25.573 (0.107 times k_grid 239.0) | 0.0115 |} \
        {| 0.40 V | b[1] | s[3] | 2 | 120.0000 | 120.0002 |}] \
    [list {| 1.20 V | lib_nominal | 3 | `synth`, `abc -liberty` | 0.107 | 0.0115 |} \
        {| 1.20 V | a[0] | cout | 2 | 0.5000 | 0.5001 |}] \
    {{| c1 | 2 | 1 |} {| c2 | 3 | 5 |}} {| all | 5 | 6 |}]

test design-report-plain {without a gate mapping the section has no word on abc -g} -body {
    set results $designResults
    dict set results near_threshold mapping abc
    dict set results near_threshold gate_types {}
    string match "*abc -g*" [join [::gf::report::design [design_build plain $results] 8] \n]
} -result 0

test design-report-missing {a missing near-threshold result, a result without a key or with an unknown mapping fails} -body {
    set without [dict remove $designResults near_threshold]
    set keyless $designResults
    dict unset keyless near_threshold slew_scale
    set unknown $designResults
    dict set unknown nominal mapping other
    lmap {name results} [list without $without keyless $keyless unknown $unknown] {
        regsub {/\S+/design/} [error_of {::gf::report::design [design_build $name $results] 8}] {/design/}
    }
} -result {{missing data file /design/near_threshold/result.tcl} {report: /design/near_threshold/result.tcl holds no slew_scale} {report: design mapping other is not known}}

file delete -force $designWork
cleanupTests
