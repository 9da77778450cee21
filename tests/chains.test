# =============================================================================
# chains.test
# Chain kinds, taps, crossings, medians and the V_DDmin gate
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch chains]
set build [file join $root build]

proc run_decks {jobs args} {
    with_runner $::work {
        ::gf::spice::run $jobs {*}$args
    }
}

# ---- kinds and counts ------------------------------------------------------------

set block [dict create name nokit_block cells {sg13g2_inv_1 sg13g2_nand3_1} arcs {A/none A/B1C1} order block]
set alternating [dict replace $block name nokit_alternating order alternating]

test sequence-block-odd {a block of 9 is 4 of the first cell, then 5 of the second} -body {
    set sequence [::gf::chains::sequence $block 9]
    list [llength [lsearch -all $sequence sg13g2_inv_1]] [llength [lsearch -all $sequence sg13g2_nand3_1]] [lindex $sequence 3] [lindex $sequence 4]
} -result {4 5 sg13g2_inv_1 sg13g2_nand3_1}

test sequence-alternating {an alternating chain starts with its first cell} -body {
    ::gf::chains::sequence $alternating 3
} -result {sg13g2_inv_1 sg13g2_nand3_1 sg13g2_inv_1}

test pairs-taps {the pairs of a tap count the cells before it} -body {
    set sequence [::gf::chains::sequence $alternating 9]
    list [::gf::chains::pairs $sequence 3] [::gf::chains::pairs $sequence 9]
} -result {{sg13g2_inv_1 2 sg13g2_nand3_1 1} {sg13g2_inv_1 5 sg13g2_nand3_1 4}}

test pairs-outside {a tap past the end of the chain fails} -body {
    error_of {::gf::chains::pairs {sg13g2_inv_1 sg13g2_inv_1} 3}
} -result {a tap after 3 cells of a chain of 2}

test kinds-unknown {an unknown chain kind fails} -body {
    error_of {::gf::chains::kinds nokit_kind}
} -result {unknown chain kind 'nokit_kind'}

test training-disjoint {training and check lengths are disjoint; training lengths run in CI, and every other length is a check length} -body {
    set training [::gf::config::get training_lengths]
    set checking [::gf::config::get check_lengths]
    set ci [::gf::config::get chain_lengths_ci]
    set full [::gf::config::get chain_lengths_full]
    list [llength [lmap length $training {if {$length in $checking} {set length} else continue}]] \
         [llength [lmap length $training {if {$length ni $ci} {set length} else continue}]] \
         [lsort -integer [concat $training $checking]] [lsort -integer $full]
} -result {0 0 {3 9 27 81 243 729} {3 9 27 81 243 729}}

# The written netlist, read back: for every tap, the cells upstream of its
# node by walking the instance lines from the tap to the chain's input.
proc upstream {netlist node} {
    set drivers [dict create]
    foreach line [split $netlist \n] {
        if {![string match x* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        set out [lindex $words 1]
        set in [lsearch -inline -regexp [lrange $words 2 end-1] {^c\d+_\d+$}]
        dict set drivers $out [list $cell $in]
    }
    set counts [dict create]
    while {[dict exists $drivers $node]} {
        lassign [dict get $drivers $node] cell node
        dict incr counts $cell
    }
    return $counts
}

test pairs-netlist {the pairs of every tap of every kind equal the cells upstream in the netlist} -body {
    set functions [dict create]
    set descriptions [dict create]
    foreach cell {sg13g2_inv_1 sg13g2_nor2_1 sg13g2_nand3_1 sg13g2_buf_8} {
        dict set functions $cell [::gf::data::read [file join $build function $cell.tcl]]
        dict set descriptions $cell [::gf::kit::describe $cell]
    }
    set kinds [::gf::chains::kinds {inv_1 nor2_1 nand3_1 buf_8 inv_nand3_alternating inv_nand3_block}]
    lassign [::gf::chains::circuit $kinds {3 9 27 81} {} $functions $descriptions 0.04 0.2] netlist taps copies
    set wrong {}
    dict for {tap info} $taps {
        set found [upstream $netlist $tap]
        if {[lsort -stride 2 $found] ne [lsort -stride 2 [dict get $info pairs]]} {
            lappend wrong $tap
        }
    }
    list [dict size $taps] $wrong
} -result {24 {}}

test instance-side-levels {a21oi_1 A1 with A2 = 1 and B1 = 0 ties A2 to the supply and B1 to ground} -body {
    set function [::gf::data::read [file join $build function sg13g2_a21oi_1.tcl]]
    set arc [::gf::chains::arc_of [dict create sg13g2_a21oi_1 $function] sg13g2_a21oi_1 A1/A21B10]
    ::gf::chains::instance [::gf::kit::describe sg13g2_a21oi_1] $arc x1 in out vdd
} -result {x1 out in vdd 0 vdd 0 sg13g2_a21oi_1}

# ---- crossings -------------------------------------------------------------------

# A made-up tap whose level is sel times a piecewise-linear function of the
# chain supply, so that the difference of the two sweeps is that function.
proc crossing_run {name points} {
    set deck [join [list \
        "* gist-floor test deck: crossing of a made-up tap" \
        ".options num_threads=1" \
        "vchain vdd 0 0.04" \
        "vsel sel 0 0" \
        "rload vdd 0 1k" \
        "btap ctest 0 v = v(sel) * pwl(v(vdd), [join $points {, }])" \
        "rtap ctest 0 1k" \
        ".control" "set numdgt=15" \
        "dc vchain 0.04 0.2 0.001" "alter vsel 1" "dc vchain 0.04 0.2 0.001" \
        "setplot dc2" \
        [::gf::chains::tap_lines {ctest {}} dc1 dc2 dc] \
        ".endc" ".end"] \n]
    lindex [run_decks [list [dict create name crossing-$name deck $deck expect tap_ctest]] -tolerant 1] 0
}

# The supply where |f| - V/2 last rises through zero, by linear
# interpolation of the sampled difference on the 1 mV grid.
proc expected_crossing {points} {
    set previous {}
    set found {}
    for {set k 0} {$k <= 160} {incr k} {
        set supply [expr {0.04 + 0.001 * $k}]
        set level 0.0
        foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
            if {$x1 eq "" || $x2 eq ""} continue
            if {$supply >= $x1 && $supply <= $x2} {
                set level [expr {$y1 + ($y2 - $y1) * ($supply - $x1) / ($x2 - $x1)}]
            }
        }
        set difference [expr {abs($level) - $supply / 2.0}]
        if {$previous ne ""} {
            lassign $previous before_supply before
            if {$before <= 0 && $difference > 0} {
                set found [expr {$before_supply + (0.0 - $before) / ($difference - $before) * 0.001}]
            }
        }
        set previous [list $supply $difference]
    }
    return $found
}

foreach {case points} {
    off-grid      {0.0 0.0 0.1003 0.0 0.1013 0.2 0.3 0.2}
    last-interval {0.0 0.0 0.1995 0.0 0.1999 0.2 0.3 0.2}
    twice         {0.0 0.0 0.0803 0.0 0.0813 0.2 0.1203 0.2 0.1204 0.0 0.1404 0.0 0.1414 0.2 0.3 0.2}
} {
    test crossing-$case "the last upward crossing, $case" -body {
        set outcome [crossing_run $case $points]
        set measured [dict get $outcome measures tap_ctest]
        set expected [expected_crossing $points]
        list [expr {abs($measured - $expected) < 1e-7}] [format %.5f $measured]
    } -match glob -result {1 *}
}

test crossing-twice-last {of two upward crossings the last is taken} -body {
    set outcome [crossing_run twice-last {0.0 0.0 0.0803 0.0 0.0813 0.2 0.1203 0.2 0.1204 0.0 0.1404 0.0 0.1414 0.2 0.3 0.2}]
    expr {[dict get $outcome measures tap_ctest] > 0.14}
} -result 1

test crossing-never {a tap that never crosses fails its run, which names its folder} -body {
    set outcome [crossing_run never {0.0 0.0 0.3 0.0}]
    list [dict exists $outcome failed] [string match "ngspice run in *crossing-never-*" [dict get $outcome failed]]
} -result {1 1}

test read-sample-no-crossing {a sample without a tap's crossing fails} -body {
    error_of {::gf::chains::read_sample {} {c1_3 {kind inv_1 length 3}} {} sample}
} -result {sample: tap c1_3 has no crossing}

test read-sample-lone {a lone copy with one unity-gain point fails, with none it has no gain} -body {
    set copies {lone1 {key nokit_cell/A/none supply 0.08 sense -1}}
    list [error_of {::gf::chains::read_sample {lone1_crossings 1 lone1_peak 2.0} {} $copies sample}] \
         [dict get [::gf::chains::read_sample {lone1_crossings 0 lone1_peak 0.5} {} $copies sample] lone lone1 gain]
} -result {{sample, lone copy of nokit_cell/A/none: curve lone1 has 1 unity-gain points, not two} none}

# ---- decks -------------------------------------------------------------------------

test one-deck-per-sample {the study writes exactly one deck per sample index} -body {
    set names {}
    foreach sample {0 1 2} {
        lappend names [dict get [::gf::chains::deck $sample [expr {1001 + $sample}] "* empty" {} {} \
            {start 0.04 top 0.2 step 0.001}] name]
    }
    list [llength [lsort -unique $names]] [lindex $names 1]
} -result {3 chains-s001-1002}

# Curve-reading predictions of inv_1 at 3 cells (closed form a, exact b) and
# of nand3_1 at 27 cells (closed form c, exact d), in V.
proc window_prediction {a b c d} {
    set chains [dict create \
        sg13g2_inv_1 [dict create 3 [dict create states [dict create sg13g2_inv_1/A/none \
            [dict create closed [dict create value $a] exact [dict create value $b]]]] \
            27 [dict create states [dict create sg13g2_inv_1/A/none \
            [dict create closed [dict create value 0.0808] exact [dict create value 0.0801]]]]] \
        sg13g2_nand3_1 [dict create 3 [dict create states [dict create sg13g2_nand3_1/A/B1C1 \
            [dict create closed [dict create value 0.1410] exact [dict create value 0.1410]]]] \
            27 [dict create states [dict create sg13g2_nand3_1/A/B1C1 \
            [dict create closed [dict create value $c] exact [dict create value $d]]]]]]
    dict create carried paper predictions [dict create curve [dict create paper [dict create chains $chains mixes {}]]]
}

test window-hand {the window runs from 0.7 times the smallest prediction at the shortest length to 1.5 times the largest at the longest, on the step grid} -body {
    set kinds [::gf::chains::kinds {inv_1 nand3_1}]
    set settings {start_factor 0.7 top_factor 1.5 step 0.001}
    list [::gf::chains::window $kinds [window_prediction 0.0696 0.0698 0.1449 0.1447] {3 9 27} $settings] \
         [::gf::chains::window [lreverse $kinds] [window_prediction 0.0698 0.0696 0.1447 0.1449] {27 3 9} $settings]
} -result {{0.048 0.218} {0.048 0.218}}

test window-edge {a prediction whose top falls on the grid keeps it, one just past moves it a step up} -body {
    set kinds [::gf::chains::kinds {inv_1 nand3_1}]
    set settings {start_factor 0.7 top_factor 1.5 step 0.001}
    list [lindex [::gf::chains::window $kinds [window_prediction 0.0696 0.0698 0.1460 0.1450] {3 27} $settings] 1] \
         [lindex [::gf::chains::window $kinds [window_prediction 0.0696 0.0698 0.14601 0.1450] {3 27} $settings] 1] \
         [lindex [::gf::chains::window $kinds [window_prediction 0.07 0.06857 0.1460 0.1450] {3 27} $settings] 0] \
         [lindex [::gf::chains::window $kinds [window_prediction 0.06857 0.06857 0.1460 0.1450] {3 27} $settings] 0]
} -result {0.219 0.22 0.049 0.047}

test window-missing {a kind without a curve-reading prediction fails} -body {
    set prediction [window_prediction 0.0696 {} 0.1449 0.1447]
    dict set prediction predictions curve paper chains sg13g2_inv_1 3 states sg13g2_inv_1/A/none exact value {}
    error_of {::gf::chains::window [::gf::chains::kinds {inv_1 nand3_1}] $prediction {3 27} {start_factor 0.7 top_factor 1.5 step 0.001}}
} -result {no curve-reading prediction of chain kind inv_1 at 3 cells}

test window-past-top {a tap that crosses just inside the top of its sweep is measured, one just past fails its sample, never clamped} -body {
    set inside [crossing_run top-inside {0.0 0.0 0.1995 0.0 0.1999 0.2 0.3 0.2}]
    set past [crossing_run top-past {0.0 0.0 0.2003 0.0 0.2013 0.2 0.3 0.2}]
    list [expr {[dict get $inside measures tap_ctest] > 0.199}] [dict exists $past failed] \
        [string match "*tap_ctest*" [dict get $past failed]]
} -result {1 1 1}

test deck-cost-orders {the median and largest CPU of the sample decks, with the values in both orders} -body {
    list [::gf::chains::deck_cost {20.5 31.0 24.2}] [::gf::chains::deck_cost {24.2 31.0 20.5}] \
        [::gf::chains::deck_cost {31.0 20.5 24.2 22.0}]
} -result {{median 24.2 largest 31.0 count 3} {median 24.2 largest 31.0 count 3} {median 23.1 largest 31.0 count 4}}

test deck-cost-bad {no sample deck, or a garbled or negative CPU figure, fails} -body {
    list [error_of {::gf::chains::deck_cost {}}] [error_of {::gf::chains::deck_cost {20.5 nokit}}] \
        [error_of {::gf::chains::deck_cost {20.5 -1.0}}]
} -result {{no sample deck to take the cost of} {a sample deck's CPU of 'nokit' s is not a time} {a sample deck's CPU of '-1.0' s is not a time}}

# ---- statistics ------------------------------------------------------------------

test median-orders {medians of odd and even counts, values in both orders} -body {
    list [::gf::stats::median {0.3 0.1 0.2}] [::gf::stats::median {0.1 0.2 0.3}] \
         [::gf::stats::median {0.4 0.1 0.3 0.2}] [::gf::stats::median {0.1 0.2 0.3 0.4}]
} -result {0.2 0.2 0.25 0.25}

test quantile-hand {the quantile interpolates between order statistics, values in both orders, and in the last interval} -body {
    set values {0.071 0.074 0.069 0.080 0.077 0.072 0.075 0.070 0.079 0.073}
    list [format %.4f [::gf::stats::quantile 0.9 $values]] [format %.4f [::gf::stats::quantile 0.9 [lreverse $values]]] \
        [format %.4f [::gf::stats::quantile 0.75 $values]] [::gf::stats::quantile 1.0 $values] \
        [::gf::stats::quantile 0.0 $values] [format %.4f [::gf::stats::quantile 0.5 $values]]
} -result {0.0791 0.0791 0.0765 0.08 0.069 0.0735}

test quantile-bad {a quantile of no values, or at a fraction outside 0 to 1 or garbled, fails} -body {
    list [error_of {::gf::stats::quantile 0.9 {}}] [error_of {::gf::stats::quantile 1.01 {0.1 0.2}}] \
        [error_of {::gf::stats::quantile 0.9x {0.1 0.2}}]
} -result {{quantile of no values} {a quantile at '1.01', which is not between 0 and 1} {a quantile at '0.9x', which is not between 0 and 1}}

test band-quantile {a band of the 90th percentile holds it, and lies above the median's band} -body {
    set values {}
    for {set k 0} {$k < 100} {incr k} {
        lappend values [expr {0.070 + 0.0001 * (($k * 37) % 100)}]
    }
    lassign [::gf::chains::band $values 1000 77 {::gf::stats::quantile 0.9}] low high
    lassign [::gf::chains::band $values 1000 77] median_low median_high
    set quantile [::gf::stats::quantile 0.9 $values]
    list [expr {$low <= $quantile && $quantile <= $high}] [expr {$low > $median_high}]
} -result {1 1}

test band-constant {the band of equal values is that value} -body {
    ::gf::chains::band {0.1 0.1 0.1 0.1} 200 5
} -result {0.1 0.1}

test band-repeat {the band is fixed by its seed and holds the median} -body {
    set values {0.071 0.074 0.069 0.080 0.077 0.072 0.075 0.070 0.079 0.073 0.076}
    set one [::gf::chains::band $values 1000 77]
    set two [::gf::chains::band [lreverse $values] 1000 77]
    lassign $one low high
    list [expr {$one eq [::gf::chains::band $values 1000 77]}] [expr {$low <= 0.074 && $high >= 0.074}] \
         [expr {$low < $high}] [expr {[lindex $two 0] <= 0.074 && [lindex $two 1] >= 0.074}]
} -result {1 1 1 1}

test band-short {a band of one value fails} -body {
    error_of {::gf::chains::band {0.1} 100 5}
} -result {a bootstrap band of 1 values}

# ---- gate ------------------------------------------------------------------------

test gate-limits {9.9 % off passes and 10.1 % off fails, in both directions} -body {
    list [::gf::check::passes {3 9.9} 10.0] [::gf::check::passes {3 -9.9} 10.0] \
         [::gf::check::passes {3 10.1} 10.0] [::gf::check::passes {3 -10.1} 10.0]
} -result {1 1 0 0}

test gate-every-length {one length past the bound fails the predictor} -body {
    list [::gf::check::passes {3 2.0 9 -3.0 27 4.0 81 10.1} 10.0] [::gf::check::passes {3 2.0 9 -3.0 27 4.0 81 9.9} 10.0]
} -result {0 1}

test gate-nothing {a predictor with no scored length, or an answer out of range, fails} -body {
    list [::gf::check::passes {} 10.0] [::gf::check::passes {3 {}} 10.0]
} -result {0 0}

test gate-error-hand {the error is prediction over median, less one} -body {
    format %.2f [::gf::check::error_pct 0.1013 0.0905]
} -result 11.93

# A kind's entry of the check with the given passes; every prediction has
# one length whose error is 0 when it passes and 12 % when it misses.
proc kind_entry {fit curve model stage calibrated {mixed 0}} {
    set entry [dict create order [expr {$mixed ? "block" : "single"}]]
    foreach method {fit curve model stage calibrated} pass [list $fit $curve $model $stage $calibrated] {
        dict set entry $method [dict create 81 [dict create value 0.08 error [expr {$pass ? 0.0 : 12.0}] scored 1]]
        dict set entry ${method}_pass $pass
    }
    dict set entry carried [::gf::check::carried $entry]
    return $entry
}

test gate-carried-order {the fit reading comes first, then the curve reading; the model needs its chains and its stage answer; the calibrated form is never carried} -body {
    list [dict get [kind_entry 1 1 1 1 1] carried] [dict get [kind_entry 0 1 1 1 1] carried] \
        [dict get [kind_entry 0 0 1 1 1] carried] [dict get [kind_entry 0 0 1 0 1] carried] \
        [dict get [kind_entry 0 0 0 1 1] carried] [dict get [kind_entry 0 0 0 0 0] carried]
} -result {fit curve model {} {} {}}

# Entries whose fit and curve readings lie a and b per cent off at 27 cells
# and within 1 % elsewhere.
proc reading_case {a b} {
    set entry [dict create order single]
    foreach method {fit curve model stage} error [list $a $b 20.0 20.0] {
        set errors [dict create 3 [dict create error 1.0] 9 [dict create error -1.0] 27 [dict create error $error]]
        dict set entry ${method}_pass [::gf::check::passes [dict map {length item} $errors {dict get $item error}] 10.0]
    }
    ::gf::check::carried $entry
}

test gate-carried-unequal {a reading 9.9 % off is carried and one 10.1 % off is not, in both orders} -body {
    list [reading_case 10.1 9.9] [reading_case 9.9 10.1] [reading_case -10.1 -9.9] [reading_case 10.1 10.1]
} -result {curve fit curve {}}

test reading-value-larger {a reading's value is the larger of its closed form and exact value, with the closed form above and below} -body {
    list [::gf::check::reading_value 0.0812 0.0800] [::gf::check::reading_value 0.0790 0.0800] \
        [::gf::check::reading_value {} 0.0800] [::gf::check::reading_value 0.0790 {}]
} -result {0.0812 0.08 0.0800 {}}

test gate-unlisted {every prediction that misses must stand on the pending list, and a row of one that meets is stale} -body {
    set result [dict create kinds [dict create inv_1 [kind_entry 0 1 1 0 1] nor2_1 [kind_entry 0 0 0 0 0]]]
    set all {gist-floor:vddmin-fit:inv_1 gist-floor:vddmin-stage:inv_1
        gist-floor:vddmin-fit:nor2_1 gist-floor:vddmin-curve:nor2_1 gist-floor:vddmin-model:nor2_1
        gist-floor:vddmin-stage:nor2_1 gist-floor:vddmin-miss:nor2_1}
    list [lindex [::gf::check::unlisted $result {}] 0] \
        [::gf::check::unlisted $result $all] \
        [::gf::check::unlisted $result [concat $all gist-floor:vddmin-model:inv_1 gist-floor:vddmin-device:buf_8 \
            gist-floor:vddmin-exact:nor2_1]] \
        [::gf::check::unlisted $result [lrange $all 1 end]]
} -result {{gist-floor:vddmin-fit:inv_1 gist-floor:vddmin-stage:inv_1 gist-floor:vddmin-fit:nor2_1 gist-floor:vddmin-curve:nor2_1 gist-floor:vddmin-model:nor2_1 gist-floor:vddmin-stage:nor2_1 gist-floor:vddmin-miss:nor2_1} {{} {}} {{} {gist-floor:vddmin-model:inv_1 gist-floor:vddmin-exact:nor2_1}} {gist-floor:vddmin-fit:inv_1 {}}}

test gate-mixed-rows {a mixed kind has rows of both readings, the model and the stage answer, and none of the calibrated form} -body {
    ::gf::check::miss_rows [dict create kinds [dict create inv_nand3_block [kind_entry 0 0 0 0 0 1]]]
} -result {gist-floor:vddmin-fit:inv_nand3_block gist-floor:vddmin-curve:inv_nand3_block gist-floor:vddmin-model:inv_nand3_block gist-floor:vddmin-stage:inv_nand3_block gist-floor:vddmin-miss:inv_nand3_block}

test gate-worst-orders {the worst error is the one of largest magnitude, in both orders, and none without errors} -body {
    list [::gf::check::worst {3 {error 4.0} 9 {error -6.0}}] [::gf::check::worst {3 {error -6.0} 9 {error 4.0}}] \
        [::gf::check::worst {3 {error {}}}]
} -result {-6.0 -6.0 {}}

# Check results in which inv_1 carries the closed form and nor2_1 the model,
# with design-point values a and b in mV.
proc rule_case {a b} {
    set result [dict create reading paper shifts {} kinds [dict create \
        inv_1 [dict create carried curve] nor2_1 [dict create carried model]]]
    set prediction [dict create predictions [dict create curve [dict create paper [dict create design [dict create \
        sg13g2_inv_1 [dict create states [dict create sg13g2_inv_1/A/none [dict create \
            closed [dict create status ok value [expr {($a - 1.0) * 1e-3}]] \
            exact [dict create status ok value [expr {$a * 1e-3}]]]]]]]]]]
    set model [dict create design [dict create sg13g2_nor2_1 [dict create status ok \
        value [expr {$b * 1e-3}] worst sg13g2_nor2_1/A/B0]]]
    ::gf::check::carried_rule $result [::gf::chains::kinds {inv_1 nor2_1}] $prediction $model
}

test rule-carried-orders {the carried rule takes the larger of two cells' carried values, in both orders} -body {
    set one [rule_case 180.0 120.0]
    set two [rule_case 120.0 180.0]
    list [dict get $one cell] [dict get $one supply] [dict get $two cell] [dict get $two supply] \
        [dict get $one cells sg13g2_nor2_1 method] [lsort [dict get $one left]]
} -result {sg13g2_inv_1 0.40 sg13g2_nor2_1 0.40 model {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_nand3_1 sg13g2_xnor2_1}}

test rule-carried-missing {a carried value that is out of range, or missing from the model file, fails} -body {
    set result [dict create reading paper shifts {} kinds [dict create nor2_1 [dict create carried model]]]
    set kinds [::gf::chains::kinds {nor2_1}]
    list [string match "*is below the fitted supplies*" [error_of {::gf::check::carried_rule $result $kinds {} \
            {design {sg13g2_nor2_1 {status {below the fitted supplies} value {} worst {}}}}}]] \
        [string match "*no design-point answer*" [error_of {::gf::check::carried_rule $result $kinds {} {design {}}}]]
} -result {1 1}

test rule-supply {the near-threshold supply is the lowest 50 mV step at least twice the largest value, and one above the ladder fails} -body {
    list [::gf::predict::rule_supply 0.1784 2.0 0.05 0.50] [::gf::predict::rule_supply 0.175 2.0 0.05 0.50] \
        [::gf::predict::rule_supply 0.1751 2.0 0.05 0.50] \
        [string match "*above the fitted supplies*" [error_of {::gf::predict::rule_supply 0.2501 2.0 0.05 0.50}]]
} -result {0.40 0.35 0.40 1}

# ---- rows --------------------------------------------------------------------------

set rows_path [file join $work rows.csv]
::gf::write_text $rows_path "sample,seed,kind,length,vddmin_v,method
0,1001,inv_1,3,0.070,sweep
0,1001,inv_1,81,0.090,sweep
1,1002,inv_1,3,0.072,sweep
1,1002,inv_1,81,garbled,sweep
"

test rows-training {rows at the training length are read, and a garbled check row is never read} -body {
    ::gf::check::rows $rows_path {3}
} -result {inv_1 {3 {0.070 0.072}}}

test rows-garbled {a garbled row at a length that is read fails} -body {
    error_of {::gf::check::rows $rows_path {81}}
} -match glob -result {*line 5: garbled row '1,1002,inv_1,81,garbled,sweep'}

test rows-missing {a missing study fails} -body {
    error_of {::gf::check::rows [file join $work none.csv] {3}}
} -match glob -result {missing chain study *none.csv}

# ---- calibrated intercept (R11) ------------------------------------------------

# Rows of a made-up study of nand3_1 chains: the training lengths hold
# values near the device prediction less 10 mV, the check lengths other values.
proc study_rows {check_rows} {
    set lines [list "sample,seed,kind,length,vddmin_v,method"]
    foreach sample {0 1 2 3 4} {
        foreach {length value} [list 3 [expr {0.140 + 0.001 * $sample}] 9 [expr {0.146 + 0.001 * $sample}]] {
            lappend lines "$sample,[expr {1001 + $sample}],nand3_1,$length,$value,sweep"
        }
        foreach {length value} $check_rows {
            lappend lines "$sample,[expr {1001 + $sample}],nand3_1,$length,$value,sweep"
        }
    }
    join $lines \n
}

proc calibrated_predictions {csv} {
    set path [file join $::work study.csv]
    ::gf::write_text $path $csv\n
    set ut [::gf::fit::thermal_voltage 25]
    set medians [dict get [::gf::check::medians [::gf::check::rows $path [::gf::config::get training_lengths]]] nand3_1]
    set model [::gf::predict::cell_model [::gf::data::read [file join $::build extract sg13g2_nand3_1.tcl]] \
        [::gf::kit::describe sg13g2_nand3_1]]
    set stages [dict get $model states sg13g2_nand3_1/A/B1C1]
    set shift [::gf::check::calibrate $stages $medians 0.5 $ut]
    set result [list $shift]
    foreach length {27 81} {
        lappend result [dict get [::gf::predict::closed [::gf::check::shifted $stages $shift] $length 0.5 $ut] value]
    }
    return $result
}

test calibrated-check-rows {the calibrated predictions do not change when the check rows are removed or garbled} -body {
    set full [calibrated_predictions [study_rows {27 0.150 81 0.155}]]
    set removed [calibrated_predictions [study_rows {}]]
    set garbled [calibrated_predictions [study_rows {27 garbled 81 -1}]]
    puts [format "calibrated nand3_1 on made-up training rows: shift %+.1f mV, %.1f and %.1f mV at 27 and 81 cells" \
        [expr {1e3 * [lindex $full 0]}] [expr {1e3 * [lindex $full 1]}] [expr {1e3 * [lindex $full 2]}]]
    list [expr {$full eq $removed}] [expr {$full eq $garbled}]
} -result {1 1}

test calibrated-fit {the calibrated closed form meets the training medians in the mean} -body {
    ::gf::write_text [file join $work fit.csv] [study_rows {}]\n
    set ut [::gf::fit::thermal_voltage 25]
    set medians [dict get [::gf::check::medians [::gf::check::rows [file join $work fit.csv] {3 9}]] nand3_1]
    set model [::gf::predict::cell_model [::gf::data::read [file join $build extract sg13g2_nand3_1.tcl]] \
        [::gf::kit::describe sg13g2_nand3_1]]
    set stages [dict get $model states sg13g2_nand3_1/A/B1C1]
    set shift [::gf::check::calibrate $stages $medians 0.5 $ut]
    set residual 0.0
    dict for {length median} $medians {
        set residual [expr {$residual + $median - [dict get [::gf::predict::closed [::gf::check::shifted $stages $shift] $length 0.5 $ut] value]}]
    }
    list [expr {abs($residual) < 2e-5}] [expr {$shift < 0}]
} -result {1 1}

file delete -force $work
cleanupTests
