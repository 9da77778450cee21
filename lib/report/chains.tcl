# =============================================================================
# chains.tcl
# Monte Carlo reference and V_DDmin gate section of the results report
# =============================================================================

namespace eval ::gf::report {}

# A histogram of the samples of one kind at each length, in 1 mV bins
# counted here and drawn by gnuplot.
proc ::gf::report::histogram {path kind lengths} {
    set gnuplot [::gf::program gnuplot]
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
    set script [join [list \
        "set terminal pngcairo size 800,480" \
        "set output '$path'" \
        "set title '$kind'" \
        "set xlabel 'V_DDmin of the sample (mV)'" \
        "set ylabel 'samples in 1 mV'" \
        "set boxwidth 1.0" \
        "set style fill transparent solid 0.4" \
        "plot [join $plots {, }]"] \n]
    if {[catch {exec $gnuplot << $script} message]} {
        ::gf::fail "gnuplot could not draw $path: $message"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        ::gf::fail "gnuplot wrote no histogram $path"
    }
    return $path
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
        copy of every arc state. Two DC sweeps of the chain supply from %.0f mV to %.0f mV in\
        %.0f mV steps, with the chain input at 0 and at the supply, give each tap's V_DDmin as\
        the supply of the last upward crossing of |dV_out| = V_DD/2. %d samples needed the ramp\
        of the chain supply in place of the sweep." \
        [dict get $study samples] [expr {1e3 * [dict get $settings start]}] [expr {1e3 * [dict get $settings top]}] \
        [expr {1e3 * [dict get $settings step]}] [expr {[llength [dict get $study failed]] / 2}]] ""

    # gate
    lappend lines "### $number.1 Predictions against the medians" ""
    lappend lines [format "The table below gives, per chain kind and length, the median of the samples (a\
        yield of 50 %%) with its bootstrap 95 %% band, the device-only prediction (the closed\
        form of the kind's arc state, or eq. (42) solved exactly for a mixed kind) and the\
        calibrated one, with their errors against the median, in mV. The bound is the\
        specification's %.0f %%, whose stated reason is the bootstrap spread of a 100-sample\
        median; the paper's %.0f %% is given for comparison only. The calibrated intercept of\
        each cell is fitted at %s cells, so its single-cell kinds are scored at %s cells only,\
        and the fitted lengths are marked." \
        $bound [::gf::config::get vddmin paper_pct] [join [::gf::config::get training_lengths] { and }] \
        [join [::gf::config::get check_lengths] { and }]] ""
    lappend lines "| Kind | N | Median | Band | Device-only | Error | Calibrated | Error |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {name kind} [dict get $check kinds] {
        dict for {length entry} [dict get $kind device] {
            set stats [dict get $summary kinds $name $length]
            set calibrated [mv [dict get $kind calibrated $length value]]
            set calibrated_error [format "%+.1f %%" [dict get $kind calibrated $length error]]
            if {![dict get $kind calibrated $length scored]} {
                append calibrated_error " (fitted)"
            }
            lappend lines [format "| %s | %s | %s | %s to %s | %s | %+.1f %% | %s | %s |" $name $length \
                [mv [dict get $stats median]] [mv [dict get $stats low]] [mv [dict get $stats high]] \
                [mv [dict get $entry value]] [dict get $entry error] $calibrated $calibrated_error]
        }
    }
    lappend lines ""
    lappend lines "The table below gives the predictor that each kind carries, the first of the\
        device-only and the calibrated prediction that meets the bound at every length\
        scored. A kind that neither brings within it is left out of the results and stands\
        on signoff/pending by name." ""
    lappend lines "| Kind | Device-only | Calibrated | Carried | Worst device-only error |" "|---|---|---|---|---|"
    dict for {name kind} [dict get $check kinds] {
        lappend lines [format "| %s | %s | %s | %s | %+.1f %% |" $name \
            [expr {[dict get $kind device_pass] ? "meets" : "misses"}] \
            [expr {[dict get $kind calibrated_pass] ? "meets" : "misses"}] \
            [expr {[dict get $kind carried] eq "" ? "none, left out" : [dict get $kind carried]}] \
            [dict get $kind worst_device]]
    }
    lappend lines ""

    # carried values
    lappend lines "The table below is the V_DDmin that the results carry for each chain kind that\
        meets the bound, at a yield of 50 %, in mV. The cells whose chain kinds run in\
        \`make full\` only, and any kind that misses, are left out." ""
    lappend lines "| Kind | Predictor | [join [lmap length [::gf::config::get chain_lengths_ci] {format "N = %s" $length}] { | }] |"
    lappend lines "|---|---|[string repeat ---| [llength [::gf::config::get chain_lengths_ci]]]"
    dict for {name kind} [dict get $check kinds] {
        set carried [dict get $kind carried]
        if {$carried eq ""} continue
        set values {}
        foreach length [::gf::config::get chain_lengths_ci] {
            if {$carried eq "closed form"} {
                lappend values [mv [dict get $kind device $length value]]
            } else {
                lappend values [mv [dict get $kind calibrated $length value]]
            }
        }
        lappend lines "| $name | $carried | [join $values { | }] |"
    }
    lappend lines ""

    # Fig. 6
    set extractions [dict create]
    lappend lines "### $number.2 Spread of V_IL and V_IH of the lone copies" ""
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
        lappend drawn [file tail [histogram [file join $folder histogram_$kind.png] $kind $lengths]]
    }
    lappend lines "### $number.3 Histograms and cost" ""
    lappend lines "The histograms of the sample V_DDmin of every kind are written beside the built\
        report as [join $drawn {, }]. They are not committed." ""
    set cost [dict get $study cost]
    lappend lines [format "The chain study took %d decks and %.0f s of ngspice CPU on %s workers, with a\
        peak memory of %.1f MB in the stage itself." [dict get $cost decks] [dict get $cost cpu_seconds] \
        [dict get $cost workers] [dict get $cost peak_memory_mb]] ""
    return $lines
}
