# =============================================================================
# chains.tcl
# Monte Carlo reference and V_DDmin gate section of the results report
# =============================================================================

namespace eval ::gf::report {}

# A histogram of the samples of one kind at each length, in 1 mV bins
# counted here and drawn by gnuplot. Each mark {length label value} is a
# vertical line at value (V) in the colour of its length, or in black when
# length is empty, with one dash type per label.
proc ::gf::report::histogram {path kind lengths {marks {}}} {
    set counts [dict create]
    set bins {}
    dict for {length values} $lengths {
        foreach value $values {
            set bin [expr {int(floor(1e3 * $value))}]
            dict incr counts $length,$bin
            if {$bin ni $bins} {
                lappend bins $bin
            }
        }
    }
    set data $path.dat
    set rows {}
    foreach bin [lsort -integer $bins] {
        set row [list [expr {$bin + 0.5}]]
        foreach length [dict keys $lengths] {
            lappend row [expr {[dict exists $counts $length,$bin] ? [dict get $counts $length,$bin] : 0}]
        }
        lappend rows [join $row]
    }
    ::gf::write_text $data [join $rows \n]\n
    set plots {}
    set column 2
    foreach length [dict keys $lengths] {
        lappend plots "'$data' using 1:$column with boxes title 'N = $length'"
        incr column
    }

    # axis range, wide enough for every mark
    if {![llength $bins]} {
        ::gf::fail "histogram of $kind has no samples"
    }
    set edges [lsort -integer $bins]
    set low [lindex $edges 0]
    set high [expr {[lindex $edges end] + 1}]
    foreach mark $marks {
        set x [mark_millivolts $mark $kind $lengths]
        set low [expr {min($low, int(floor($x)))}]
        set high [expr {max($high, int(ceil($x)))}]
    }
    set highest 0
    foreach count [dict values $counts] {
        set highest [expr {max($highest, $count)}]
    }

    return [draw $path [concat [list \
        "set title '$kind'" \
        "set xlabel 'V_DDmin of the sample (mV)'" \
        "set ylabel 'samples in 1 mV'" \
        "set xrange \[[expr {$low - 1}]:[expr {$high + 1}]\]" \
        "set yrange \[0:*\]" \
        "set ytics [count_step $highest]" \
        "set offsets 0, 0, graph 0.05, 0" \
        "set key outside right top vertical" \
        "set boxwidth 1.0" \
        "set style fill transparent solid 0.4"] \
        [mark_lines $marks $lengths [expr {$high - $low + 2}]] \
        [list "plot [join $plots {, }]"]]]
}

# The supply of a mark {length label value} in mV; a length the histogram
# does not hold, a label gnuplot cannot quote or a value that is not a
# positive supply in V fails.
proc ::gf::report::mark_millivolts {mark kind lengths} {
    if {[llength $mark] != 3} {
        ::gf::fail "histogram mark '$mark' is not {length label value}"
    }
    lassign $mark length label value
    if {$length ne "" && ![dict exists $lengths $length]} {
        ::gf::fail "histogram mark '$mark' names length $length, which $kind does not hold"
    }
    if {![regexp {^[^'\n]+$} $label]} {
        ::gf::fail "histogram mark '$mark' has no plain label"
    }
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        ::gf::fail "histogram mark '$mark' has a value of '$value', not a supply in V"
    }
    return [expr {1e3 * $value}]
}

# gnuplot lines of the marks: a line from the bottom to the top of the plot
# and its label near the top, above the bars. A rotated label is about 4 %
# of the axis span thick, so each label stands just left of its line, or is
# moved right until it clears the label before.
proc ::gf::report::mark_lines {marks lengths span} {
    if {![llength $marks]} {
        return {}
    }
    set dashes [dict create]
    foreach mark $marks {
        if {![dict exists $dashes [lindex $mark 1]]} {
            dict set dashes [lindex $mark 1] [expr {[dict size $dashes] + 2}]
        }
    }
    set thickness [expr {0.04 * $span}]
    set lines [list "set offsets 0, 0, graph 0.5, 0" "set style textbox opaque noborder margins 1, 1"]
    set previous -Inf
    foreach mark [lsort -real -index 2 $marks] {
        lassign $mark length label value
        set x [expr {1e3 * $value}]
        set line "lc rgb 'black'"
        set colour "textcolor rgb 'black'"
        set text $label
        if {$length ne ""} {
            set type [expr {[lsearch -exact [dict keys $lengths] $length] + 1}]
            set line "lc $type"
            set colour "textcolor lt $type"
            set text "$label N=$length"
        }
        set previous [expr {max($x - 0.75 * $thickness, $previous + $thickness)}]
        lappend lines \
            [format "set arrow from %.3f, graph 0 to %.3f, graph 1 nohead back dt %d lw 2 %s" $x $x [dict get $dashes $label] $line] \
            [format "set label '%s' at %.3f, graph 0.97 rotate by 90 right front boxed %s" $text $previous $colour]
    }
    return $lines
}

# The longer lengths, the alternating kind and the cost of each kind alone,
# from the full run in the build's full folder, which make full writes.
proc ::gf::report::full_run {build number} {
    set folder [file join $build full]
    set lines [list "### $number Full run" ""]
    set paths [list [file join $folder mc chains.tcl] [file join $folder vddmin check.tcl]]
    if {![file isfile [lindex $paths 0]] || ![file isfile [lindex $paths 1]]} {
        lappend lines "No full run is in the build's folder \`full\`, so the lengths of 81, 243 and 729\
            cells and the alternating kind are not reported here. \`make full\` writes that folder." ""
        return $lines
    }
    set study [::gf::data::read [lindex $paths 0]]
    set check [::gf::data::read [lindex $paths 1]]
    set commit [expr {[dict exists $study commit] ? [dict get $study commit] : "unknown"}]
    lappend lines [format "The table below comes from the full run in the build's folder \`full\`, made by\
        \`make full\` at commit %s with %d samples of every kind: the median of every kind and\
        length with its bootstrap band, and the carried prediction with its error, in mV." \
        $commit [dict get $study samples]] ""
    lappend lines "| Kind | N | Median | Band | Carried | Prediction | Error |" "|---|---|---|---|---|---|---|"
    dict for {name kind} [dict get $check kinds] {
        set carried [dict get $kind carried]
        dict for {length stats} [dict get $study summary kinds $name] {
            set value [expr {$carried eq "" ? "" : [dict get $kind $carried $length value]}]
            set error [expr {$carried eq "" ? "" : [dict get $kind $carried $length error]}]
            lappend lines [format "| %s | %s | %s | %s to %s | %s | %s | %s |" $name $length [mv [dict get $stats median]] \
                [mv [dict get $stats low]] [mv [dict get $stats high]] [mv $value] \
                [expr {$carried eq "" ? "none" : $carried}] \
                [expr {$error eq "" ? "n/a" : [format "%+.1f %%" $error]}]]
        }
    }
    lappend lines ""
    if {[dict exists $study alone] && [dict size [dict get $study alone]]} {
        lappend lines "The table below gives the ngspice CPU of one sample deck (the first seed) that holds\
            each kind alone, at every length of the full run, in the same run." ""
        lappend lines "| Kind | ngspice CPU (s) | Run |" "|---|---|---|"
        dict for {name entry} [dict get $study alone] {
            lappend lines [format "| %s | %.1f | %s |" $name [dict get $entry cpu_seconds] \
                [expr {[dict get $entry failed] eq "" ? "sweep" : "failed"}]]
        }
        lappend lines ""
    }
    return $lines
}

# Step of the count axis, a whole number so that no tic falls between two
# counts.
proc ::gf::report::count_step {highest} {
    for {set decade 1} {1} {set decade [expr {10 * $decade}]} {
        foreach base {1 2 5} {
            if {$highest <= 8 * $base * $decade} {
                return [expr {$base * $decade}]
            }
        }
    }
}

# A PNG drawn by gnuplot from script lines, with the script kept beside it;
# a missing or empty picture fails. Enhanced text is off, so that names such
# as sg13g2_inv_1 and V_DDmin print as written.
proc ::gf::report::draw {path lines} {
    set gnuplot [::gf::program gnuplot]
    set script [::gf::write_text $path.gp [join [concat [list "set terminal pngcairo noenhanced size 800,480" \
        "set output '$path'"] $lines] \n]\n]
    if {[catch {exec $gnuplot $script} message]} {
        ::gf::fail "gnuplot could not draw $path: $message"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        ::gf::fail "gnuplot wrote no histogram $path"
    }
    return $path
}

# The lengths of a study outside the training lengths.
proc ::gf::report::scored_lengths {summary} {
    set lengths {}
    dict for {kind entries} [dict get $summary kinds] {
        foreach length [dict keys $entries] {
            if {$length ni [::gf::config::get training_lengths] && $length ni $lengths} {
                lappend lengths $length
            }
        }
    }
    return [lsort -integer $lengths]
}

proc ::gf::report::chains {build number} {
    set study [::gf::data::read [file join $build mc chains.tcl]]
    set check [::gf::data::read [file join $build vddmin check.tcl]]
    set settings [dict get $study settings]
    set summary [dict get $study summary]
    set bound [dict get $check bound]

    set lines {}
    lappend lines "## $number Monte Carlo reference and the V_DDmin gate" ""
    lappend lines [format "The figures of this section come from the chains and check stages of the build\
        that wrote this file (\`make chains check\`). Each of the %d samples is one deck that\
        loads the kit's mismatch section with a seed of its own and holds a chain of every\
        kind with taps at every length, the block kind as one chain per length, and a lone\
        copy of every arc state. Two DC sweeps of the chain supply in %.0f mV steps, with the\
        chain input at 0 and at the supply, give each tap's V_DDmin as the supply of the last\
        upward crossing of |dV_out| = V_DD/2. The sweep runs from %s times the smallest\
        curve-reading prediction of any kind at the shortest length to %s times the largest\
        at the longest length, %.0f mV to %.0f mV in this build, and a tap with no crossing\
        in it fails its sample. Of the %d samples, %d needed the ramp of the chain supply in\
        place of the sweep. A sample deck took %.1f s of ngspice CPU at the median and %.1f s\
        at the largest on %s workers." \
        [dict get $study samples] [expr {1e3 * [dict get $settings step]}] \
        [dict get $settings start_factor] [dict get $settings top_factor] \
        [expr {1e3 * [dict get $settings start]}] [expr {1e3 * [dict get $settings top]}] \
        [dict get $study samples] [expr {[llength [dict get $study failed]] / 2}] \
        [dict get $study cost sample_seconds median] [dict get $study cost sample_seconds largest] \
        [dict get $study cost workers]] ""

    # gate
    set model [::gf::data::read [file join $build vddmin model.tcl]]
    lappend lines "### $number.1 Predictions against the medians" ""
    lappend lines [format "The table below gives, per chain kind and length, the median of the samples (a\
        yield of 50 %%) with its bootstrap 95 %% band, and the predictions with their errors against\
        the median, in mV: each reading of the margins (fit and curve) by its value, the larger of\
        its closed form and its exact eq. (29) (eq. (42) solved exactly for a mixed kind), the\
        median of the model chains, the stage answer and the calibrated closed form. No\
        prediction but the calibrated one reads a chain result. The bound is the specification's\
        %.0f %%, whose stated reason is the bootstrap spread of a 100-sample median; the paper's\
        %.0f %% is given for comparison only. The calibrated intercept of the arc state of each\
        single-cell kind is fitted at %s cells, so those kinds are scored at %s cells only, and\
        the fitted lengths are marked. It is reported and never carried." \
        $bound [::gf::config::get vddmin paper_pct] [join [::gf::config::get training_lengths] { and }] \
        [join [scored_lengths $summary] { and }]] ""
    set methods {fit curve model stage calibrated}
    lappend lines "| Kind | N | Median | Band | Fit reading | Error | Curve reading | Error | Model chains | Error | Stage answer | Error | Calibrated | Error |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {name kind} [dict get $check kinds] {
        dict for {length entry} [dict get $kind fit] {
            set stats [dict get $summary kinds $name $length]
            set cells [list $name $length [mv [dict get $stats median]] "[mv [dict get $stats low]] to [mv [dict get $stats high]]"]
            foreach method $methods {
                set item [dict get $kind $method $length]
                set error [expr {[dict get $item error] eq "" ? "n/a" : [format "%+.1f %%" [dict get $item error]]}]
                if {$method eq "calibrated" && ![dict get $item scored]} {
                    append error " (fitted)"
                }
                lappend cells [mv [dict get $item value]] $error
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    lappend lines ""
    lappend lines "The table below gives the closed form and the exact value of each reading of the\
        margins separately, with their errors against the median. A mixed kind has eq. (42)\
        solved exactly only." ""
    lappend lines "| Kind | N | Fit closed | Error | Fit exact | Error | Curve closed | Error | Curve exact | Error |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    dict for {name kind} [dict get $check kinds] {
        dict for {length entry} [dict get $kind fit] {
            set cells [list $name $length]
            foreach method {fit_closed fit_exact curve_closed curve_exact} {
                set item [dict get $kind $method $length]
                lappend cells [mv [dict get $item value]] \
                    [expr {[dict get $item error] eq "" ? "n/a" : [format "%+.1f %%" [dict get $item error]]}]
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    lappend lines ""
    lappend lines "The table below gives, per kind, whether each prediction meets the bound at every\
        length scored, with its worst error, and the prediction that the kind carries: the first\
        of the fit reading, the curve reading and the model that meets it. The model counts as\
        met only when its chains and its stage answer both meet the bound, because its value at\
        the design point is the stage answer. A kind that no prediction brings within the bound\
        is left out of the results, and every prediction that misses, except the calibrated\
        comparison, stands on signoff/pending by name." ""
    lappend lines "| Kind | Fit reading | Curve reading | Model chains | Stage answer | Calibrated | Carried |" "|---|---|---|---|---|---|---|"
    dict for {name kind} [dict get $check kinds] {
        set cells [list $name]
        foreach method $methods {
            set worst [dict get $kind worst_$method]
            set text [expr {[dict get $kind ${method}_pass] ? "meets" : "misses"}]
            if {$worst ne ""} {
                append text [format " (%+.1f %%)" $worst]
            }
            lappend cells $text
        }
        lappend cells [expr {[dict get $kind carried] eq "" ? "none, left out" : [dict get $kind carried]}]
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines ""

    # carried values
    lappend lines "The table below is the V_DDmin that the results carry for each chain kind that\
        meets the bound, at a yield of 50 %, in mV. A kind carried by the model carries the\
        median of its model chains. The cells whose chain kinds run in \`make full\` only, and\
        any kind that misses, are left out." ""
    set lengths [::gf::config::get chain_lengths_ci]
    lappend lines "| Kind | Prediction | [join [lmap length $lengths {format "N = %s" $length}] { | }] |"
    lappend lines "|---|---|[string repeat ---| [llength $lengths]]"
    dict for {name kind} [dict get $check kinds] {
        set carried [dict get $kind carried]
        if {$carried eq ""} continue
        set values [lmap length $lengths {mv [dict get $kind $carried $length value]}]
        lappend lines "| $name | $carried | [join $values { | }] |"
    }
    lappend lines ""

    # beyond the median
    set tail_yield [dict get $check tail_yield]
    lappend lines [format "The table below sets the carried prediction at a yield of %s beside the\
        %.0fth percentile of the chain samples, with its bootstrap 95 %% band (%d resamples),\
        with both readings of the margins and the model chains' own percentile beside it, in mV.\
        It is reported, not gated, because the specification's gate is the median." \
        $tail_yield [expr {100.0 * $tail_yield}] [dict get $settings resamples]] ""
    lappend lines "| Kind | N | Percentile | Band | Fit reading | Curve reading | Model chains | Carried | Error |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    dict for {name kind} [dict get $check kinds] {
        dict for {length entry} [dict get $kind tail] {
            lappend lines [format "| %s | %s | %s | %s to %s | %s | %s | %s | %s | %s |" $name $length \
                [mv [dict get $entry quantile]] [mv [dict get $entry low]] [mv [dict get $entry high]] \
                [mv [dict get $entry fit]] [mv [dict get $entry curve]] [mv [dict get $entry model]] \
                [mv [dict get $entry carried]] \
                [expr {[dict get $entry error] eq "" ? "n/a" : [format "%+.1f %%" [dict get $entry error]]}]]
        }
    }
    lappend lines ""

    # design point
    set rule [dict get $check near_threshold]
    lappend lines [format "The table below gives the V_DDmin of every cell at the design point (%s gates\
        at a yield of %s) in both readings of the margins, each the larger of its closed form and\
        exact value over every arc state of the cell, and by the stage answer, with the value of\
        the prediction that the cell's chain kind carries, in mV. A cell with no chain kind in\
        CI carries none." \
        [dict get $model design_gates] [dict get $model design_yield]] ""
    lappend lines "| Cell | Fit reading | Curve reading | Stage answer | Carried | Prediction | Worst arc state |" "|---|---|---|---|---|---|---|"
    dict for {cell row} [dict get $check design] {
        set method [dict get $row method]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $cell [mv [dict get $row fit value]] \
            [mv [dict get $row curve value]] [mv [dict get $row model value]] [mv [dict get $row carried]] \
            [expr {$method eq "" ? "none" : $method}] [expr {$method eq "" ? "" : [dict get $row $method state]}]]
    }
    lappend lines ""
    if {[dict get $rule supply] eq ""} {
        lappend lines "No cell's kind carries a prediction, so the near-threshold supply of the carried\
            predictions is not set." ""
    } else {
        lappend lines [format "The near-threshold supply of the carried predictions is %s V, the lowest\
            multiple of %.0f mV at least %.1f times the largest carried value above (%s mV, %s). The\
            cells %s have no chain kind in CI and are left out of this rule. The library's own\
            supply is set by the rule of the operating point over every prediction (Section 9)." \
            [dict get $rule supply] [expr {1e3 * [::gf::config::get vddmin vnt_step]}] \
            [::gf::config::get vddmin vnt_factor] [mv [dict get $rule largest]] [dict get $rule cell] \
            [join [dict get $rule left] {, }]] ""
    }

    # model Monte Carlo
    lappend lines "### $number.2 Model Monte Carlo" ""
    lappend lines [format "The model chains are built inside the tool from the fitted eq. (1) of every\
        stage, with no ngspice run (\`make model\`). Each stage is the equivalent inverter of its\
        arc state, with threshold offsets X_n and X_p drawn through eq. (20) in %s of the\
        threshold spread, and its DC output is solved from eq. (5) by a bracketed Newton\
        iteration. %d samples were drawn, sample i from seed %d + i, over the supplies of the\
        chain study's sweep (%.0f to %.0f mV), and each tap's V_DDmin is found by bisection to\
        %.2f mV with the 50 %% criterion of the reference. The stage answer solves\
        \[1 - p(V_DD)\]^N = Y, where p is the probability that one stage, with every other\
        stage nominal and its input at a level of the nominal chain, leaves its output on the\
        near side of the next stage's switching threshold; p is integrated over %d rays of the\
        plane of the two offsets out to %.0f standard deviations." \
        [reading_name [dict get $model reading]] [dict get $model samples] [dict get $model seed_base] \
        [expr {1e3 * [dict get $model start]}] [expr {1e3 * [dict get $model top]}] \
        [expr {1e3 * [dict get $model supply_tolerance]}] [dict get $model rays] [dict get $model ray_reach]] ""
    lappend lines "The table below separates the fit of eq. (1) from the spread: it gives, per kind\
        and length, the V_DDmin of the model chain with every offset zero and of the ngspice\
        chain of the chains stage with the kit's nominal section in place of the mismatch\
        section, in mV, and the model chains' median with its bootstrap band." ""
    lappend lines "| Kind | N | Model, offsets zero | ngspice, no mismatch | Error | Model chains median | Band |" "|---|---|---|---|---|---|---|"
    set reference [dict create]
    dict for {tap info} [dict get $study taps] {
        dict set reference [dict get $info kind] [dict get $info length] [dict get $study nominal $tap]
    }
    dict for {name lengths} [dict get $model summary] {
        dict for {length entry} $lengths {
            set zero [dict get $model nominal $name $length value]
            set spice [dict get $reference $name $length]
            set error [expr {$zero eq "" ? "n/a" : [format "%+.1f %%" [expr {100.0 * ($zero / $spice - 1.0)}]]}]
            lappend lines "| $name | $length | [mv $zero] | [mv $spice] | $error | [mv [dict get $entry median]] | [mv [dict get $entry low]] to [mv [dict get $entry high]] |"
        }
    }
    lappend lines ""
    set cost [dict get $model cost]
    lappend lines [format "The model chains took %.1f s of CPU and the stage answers %.1f s at %d supplies\
        in the model stage of this build. The test model-cost runs the model chains of every CI\
        kind beside one ngspice sample deck of the chain study and prints both." \
        [dict get $cost chains_cpu_seconds] [dict get $cost stage_cpu_seconds] [dict get $cost supplies]] ""

    # Fig. 6
    set extractions [dict create]
    lappend lines "### $number.3 Spread of V_IL and V_IH of the lone copies" ""
    lappend lines "The table below gives the standard deviation over the samples of V_IL and V_IH\
        of each lone copy, each on the lowest ladder supply where its nominal curve has a\
        peak gain of [dict get $settings lone_gain], against sigma_pn/2 of the paper's reading\
        and of the network reading at that supply (the paper's Fig. 6). The kit's mismatch\
        varies mobility, width and length as well as the threshold, which the model leaves\
        out." ""
    lappend lines "| Arc state | Supply (V) | Samples with gain | V_IL spread | V_IH spread | sigma_pn/2, paper | sigma_pn,IL/2 and sigma_pn,IH/2, network |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {key copy} [dict get $summary lone] {
        set cell [lindex [split $key /] 0]
        if {![dict exists $extractions $cell]} {
            dict set extractions $cell [::gf::data::read [file join $build extract $cell.tcl]]
        }
        set arc [dict get $extractions $cell arcs $key]
        set supply [format %.2f [dict get $copy supply]]
        set paper [dict get [::gf::sigma::stage [::gf::kit::describe $cell] [lindex [dict get $arc chain] 0]] sigma_pn]
        set network "n/a"
        if {[llength [dict get $arc chain]] == 1 && [dict exists $arc stages 0 $supply network]} {
            set reading [dict get $arc stages 0 $supply network]
            set network "[mv [expr {[dict get $reading sigma_pn_il] / 2.0}] 2] and [mv [expr {[dict get $reading sigma_pn_ih] / 2.0}] 2]"
        }
        set spreads "n/a | n/a"
        if {[dict exists $copy spread_il]} {
            set spreads "[mv [dict get $copy spread_il] 2] | [mv [dict get $copy spread_ih] 2]"
        }
        lappend lines [format "| %s | %s | %d of %d | %s | %s | %s |" $key $supply [dict get $copy count] \
            [expr {[dict get $copy count] + [dict get $copy without_gain]}] $spreads [mv [expr {$paper / 2.0}] 2] $network]
    }
    lappend lines ""

    # histograms
    set rows [::gf::check::rows [file join $build mc chains.csv] [::gf::config::get chain_lengths_full]]
    set folder [file join $build report]
    file mkdir $folder
    set drawn {}
    dict for {kind lengths} $rows {
        set marks {}
        if {[dict exists $check kinds $kind]} {
            set entry [dict get $check kinds $kind]
            set carried [dict get $entry carried]
            dict for {length values} $lengths {
                if {![dict exists $entry fit $length]} continue
                if {$carried ne ""} {
                    lappend marks [list $length "carried, $carried" [dict get $entry $carried $length value]]
                }
                if {$carried ne "fit" && [dict get $entry fit $length value] ne ""} {
                    lappend marks [list $length "fit reading" [dict get $entry fit $length value]]
                }
            }
        }
        lappend drawn [file tail [histogram [file join $folder histogram_$kind.png] $kind $lengths $marks]]
    }
    lappend lines "### $number.4 Histograms and cost" ""
    lappend lines "The histograms of the sample V_DDmin of every kind are written beside the built\
        report as [join $drawn {, }], with the carried prediction and the fit reading of each\
        length marked. They are not committed." ""
    set cost [dict get $study cost]
    lappend lines [format "The chain study took %d decks and %.0f s of ngspice CPU on %s workers, with a\
        peak memory of %.1f MB in the stage itself." [dict get $cost decks] [dict get $cost cpu_seconds] \
        [dict get $cost workers] [dict get $cost peak_memory_mb]] ""
    lappend lines {*}[full_run $build $number.5]
    return $lines
}
