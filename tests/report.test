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

file delete -force $work
test extra-scoring-words {added scoring runs are named with their cell, edge, slew and load, and none give no words} -body {
    list [::gf::report::extra_scoring_text {}] \
        [::gf::report::extra_scoring_text {sg13g2_inv_1/A/none {rise {{92.67 0.0011}}}}] \
        [::gf::report::extra_scoring_text {sg13g2_nor2_1/A/B0 {fall {{5.0 0.02} {40.0 0.1}}}}]
} -result {{} { (and inv_1's rise also at a slew of 92.67 ns and 1.10 fF)} { (and nor2_1's fall also at a slew of 5 ns and 20.00 fF and a slew of 40 ns and 100.00 fF)}}

cleanupTests
