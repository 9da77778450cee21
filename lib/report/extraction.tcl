# =============================================================================
# extraction.tcl
# Extraction section of the results report
# =============================================================================

namespace eval ::gf::report {}

proc ::gf::report::millivolts {value} {
    format %.1f [expr {1e3 * $value}]
}

# A voltage in mV, marked with an asterisk when it lies outside the rails.
proc ::gf::report::level {curve field} {
    set text [millivolts [dict get $curve $field]]
    if {$field in [dict get $curve outside]} {
        append text *
    }
    return $text
}

proc ::gf::report::stage_label {entry} {
    return "[dict get $entry input] to [dict get $entry output]"
}

proc ::gf::report::side_levels {entry} {
    if {![dict size [dict get $entry sides]]} {
        return none
    }
    set text {}
    dict for {gate level} [dict get $entry sides] {
        lappend text "$gate=$level"
    }
    return [join $text {, }]
}


# Every stage of every arc state as {key entry ladder cell}, in cell order.
proc ::gf::report::stage_ladders {extractions} {
    set result {}
    dict for {cell extraction} $extractions {
        dict for {key arc} [dict get $extraction arcs] {
            dict for {index ladder} [dict get $arc stages] {
                lappend result [list $key [lindex [dict get $arc chain] $index] $ladder $cell]
            }
        }
    }
    return $result
}

# Supply and result pairs of a ladder at the supplies shown in the report.
proc ::gf::report::shown_results {ladder shown} {
    set result {}
    foreach supply $shown {
        set supply [format %.2f $supply]
        if {[dict exists $ladder $supply]} {
            lappend result $supply [dict get $ladder $supply]
        }
    }
    return $result
}

proc ::gf::report::extraction {build number} {
    set cells [::gf::config::get cells]
    set shown [::gf::config::get report extract_supplies]
    set supplies [::gf::config::get vfit]
    set extractions [dict create]
    foreach cell $cells {
        dict set extractions $cell [::gf::data::read [file join $build extract $cell.tcl]]
    }

    set lines {}
    lappend lines "## $number Extraction at low supply" ""
    lappend lines "The figures of this section come from the extract stage of the build that\
        wrote this file (\`make extract\`). Each stage of each arc state has one deck per\
        supply of the ladder ([lindex $supplies 0] V to [lindex $supplies end] V,\
        [llength $supplies] supplies) that sweeps its input and forces its output to fit\
        eq. (1) of Fuketa et al., and sweeps its input again with the output free for the\
        stage's own transfer curve. Each arc state has one more deck per supply for the\
        transfer curve of the whole cell, swept from\
        [::gf::config::get extract curve_low] to [::gf::config::get extract curve_high] times\
        the supply in [::gf::config::get extract curve_steps] steps. U_T is\
        [format %.3f [expr {1e3 * [dict get [dict get $extractions [lindex $cells 0]] ut]}]] mV." ""

    # stage chains
    lappend lines "### $number.1 Stage chains and working range" ""
    lappend lines "The table below gives, for each arc state, its chain of channel-connected stages\
        from the switching input to the output, the levels of the other gates of each\
        stage (in and !in for gates that move with the stage input or against it), and\
        the lowest ladder supplies at which the transfer curve of the whole cell reaches\
        a gain of one and a peak gain of two. Below the first the arc state has no gain." ""
    lappend lines "| Arc state | Stages | Side gates | Gain of one from (V) | Peak gain of two from (V) | Failures |"
    lappend lines "|---|---|---|---|---|---|"
    set failures {}
    dict for {cell extraction} $extractions {
        dict for {key arc} [dict get $extraction arcs] {
            set gain [::gf::extract::supplies_with_gain $arc]
            set lowest none
            if {[llength $gain]} {
                set lowest [lindex $gain 0]
            }
            set working [::gf::extract::lowest_peak $arc 2.0]
            if {$working eq ""} {
                set working none
            }
            lappend lines [format "| %s | %s | %s | %s | %s | %d |" $key \
                [join [lmap entry [dict get $arc chain] {stage_label $entry}] {, }] \
                [join [lmap entry [dict get $arc chain] {side_levels $entry}] {; }] \
                $lowest $working [llength [dict get $arc failures]]]
            foreach failure [dict get $arc failures] {
                lappend failures [list $key {*}$failure]
            }
        }
    }
    lappend lines ""
    if {[llength $failures]} {
        lappend lines "The fits and curves below failed and are listed in signoff/pending by arc state." ""
        lappend lines "| Arc state | Supply (V) | Deck | Reason |" "|---|---|---|---|"
        foreach failure $failures {
            lassign $failure key supply kind index reason
            lappend lines "| $key | $supply | $kind $index | $reason |"
        }
    } else {
        lappend lines "Every fit and every curve of every arc state and supply was measured without failure."
    }
    lappend lines ""

    # fits
    lappend lines "### $number.2 Fits of eq. (1)" ""
    lappend lines [format "The table below gives the fitted parameters of each stage at %s V. The\
        fit keeps the points with V_DS of at least %s V_fit, on a grid of %d by %d points.\
        n is the harmonic mean of n_n and n_p (eq. 7), and the RMS is the residual of\
        ln I of the pull-down and pull-up fits. The build file \`build/extract/CELL.tcl\`\
        holds every supply of the ladder." \
        [join $shown { and }] [::gf::config::get extract vds_fraction] \
        [expr {[::gf::config::get extract fit_steps] + 1}] [expr {[::gf::config::get extract fit_steps] + 1}]] ""
    lappend lines "| Arc state | Stage | V_fit (V) | n_n | eta_n | beta_n (A) | n_p | eta_p | beta_p (A) | n | beta_p/beta_n | Points | RMS ln I |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set worst {0.0 {} {} {}}
    foreach stage [stage_ladders $extractions] {
        lassign $stage key entry ladder
        dict for {supply result} $ladder {
            foreach side {pull_down pull_up} {
                if {[dict get $result $side rms] > [lindex $worst 0]} {
                    set worst [list [dict get $result $side rms] $key [stage_label $entry] $supply]
                }
            }
        }
        foreach {supply result} [shown_results $ladder $shown] {
            set down [dict get $result pull_down]
            set up [dict get $result pull_up]
            lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.3e | %.3f | %.3f | %.3e | %.3f | %.3f | %d | %.4f / %.4f |" \
                $key [stage_label $entry] $supply [dict get $down n] [dict get $down eta] \
                [dict get $down beta] [dict get $up n] [dict get $up eta] [dict get $up beta] \
                [dict get $result equivalent n] [dict get $result equivalent ratio] \
                [dict get $down points] [dict get $down rms] [dict get $up rms]]
        }
    }
    lappend lines ""
    lassign $worst rms key stage supply
    lappend lines [format "Over the whole ladder the largest RMS residual of ln I is %.4f, in %s, stage %s, at\
        %s V. The residual grows toward the top of the ladder, where the stages leave\
        weak inversion and eq. (1) no longer holds." $rms $key $stage $supply] ""

    # model against simulation
    lappend lines "### $number.3 Eqs. (9), (10), (12) and (13) against the stage curves" ""
    lappend lines "The table below compares, stage by stage, the logical thresholds and output\
        levels of eqs. (9), (10), (12) and (13), evaluated with the stage's own fit at the\
        same supply, with the unity-gain points of the stage's own transfer curve. The\
        figures are simulation / model in mV. An asterisk marks a point outside the\
        rails, which is valid. The last column is the largest model error in mV over the\
        four figures and every supply at which the stage has gain." ""
    lappend lines "| Arc state | Stage | V_DD (V) | V_IL | V_IH | V_OH | V_OL | Worst error over the ladder (mV) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach stage [stage_ladders $extractions] {
        lassign $stage key entry ladder
        set largest 0.0
        set where {}
        dict for {supply result} $ladder {
            if {![dict exists $result error]} continue
            dict for {field error} [dict get $result error] {
                if {abs($error) > abs($largest)} {
                    set largest $error
                    set where "$field at $supply V"
                }
            }
        }
        set worst_text [expr {$where eq "" ? "no gain" : "[format %+.1f [expr {1e3 * $largest}]] ($where)"}]
        foreach {supply result} [shown_results $ladder $shown] {
            set curve [dict get $result curve]
            if {[dict get $curve gain] ne "yes"} {
                lappend lines "| $key | [stage_label $entry] | $supply | no gain | | | | $worst_text |"
                continue
            }
            set cells_text {}
            foreach field {vil vih voh vol} {
                lappend cells_text "[level $curve $field] / [millivolts [dict get $result model $field]]"
            }
            lappend lines "| $key | [stage_label $entry] | $supply | [join $cells_text { | }] | $worst_text |"
        }
    }
    lappend lines ""

    # margins in the readings of the rendered equations
    lappend lines "### $number.4 Margins of eq. (24)" ""
    lappend lines "The table below gives a_f, a_g, b and c of each stage, with eqs. (24), (26) and\
        (27) read as they follow from eqs. (9) to (13), and the margins f = a_f V_DD + b - c\
        and g = -a_g V_DD + b + c of eq. (23) from the fit, beside 2 (V_OH - V_IL) and\
        -2 (V_IH - V_OL) of the stage's own curve, in mV. A stage works for threshold\
        offsets between g and f." ""
    lappend lines "| Arc state | Stage | V_DD (V) | a_f | a_g | b (mV) | c (mV) | f fit / curve | g fit / curve |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach stage [stage_ladders $extractions] {
        lassign $stage key entry ladder
        foreach {supply result} [shown_results $ladder $shown] {
            set equivalent [dict get $result equivalent]
            set margins "no gain | no gain"
            if {[dict exists $result margin]} {
                set margin [dict get $result margin]
                set margins "[millivolts [dict get $margin f_model]] / [millivolts [dict get $margin f_curve]] |\
                    [millivolts [dict get $margin g_model]] / [millivolts [dict get $margin g_curve]]"
            }
            lappend lines [format "| %s | %s | %s | %.3f | %.3f | %s | %s | %s |" $key \
                [stage_label $entry] $supply [dict get $equivalent a_f] [dict get $equivalent a_g] \
                [millivolts [dict get $equivalent b]] [millivolts [dict get $equivalent c]] $margins]
        }
    }
    lappend lines ""

    # network reading
    lappend lines "### $number.5 Network reading of the threshold spread" ""
    lappend lines "The free stage of every stage deck is swept again with one device at a time\
        stepped up and down by [::gf::config::get network step_fraction] sigma_VT of threshold,\
        through a zero-volt source in its gate. A device's weight on V_IL (V_IH) is the\
        central difference of V_IL (V_IH) per volt of threshold over that of its network's\
        switching device, and a network's spread is the root-sum-square of weight times\
        sigma_VT. A supply where a stepped curve loses its gain, or where a weight lies\
        below $::gf::sigma::weight_floor, has no network reading. The table below gives the\
        weights of every device at the lowest supply with a network reading and at the\
        supplies named in the header, as w_IL / w_IH." ""
    set fixed [::gf::config::get report weight_supplies]
    lappend lines "| Arc state | Stage | Device | Network | sigma_VT (mV) | Lowest with weights | [join [lmap supply $fixed {format "%s V" $supply}] { | }] |"
    lappend lines "|---|---|---|---|---|---|[string repeat ---| [llength $fixed]]"
    set spread_rows {}
    foreach stage [stage_ladders $extractions] {
        lassign $stage key entry ladder cell
        set paper [dict get [::gf::sigma::stage [::gf::kit::describe $cell] $entry] sigma_pn]
        set lowest {}
        foreach supply [lsort -real [dict keys $ladder]] {
            if {[dict exists $ladder $supply network]} {
                set lowest $supply
                break
            }
        }
        set columns [concat [list $lowest] [lmap supply $fixed {format %.2f $supply}]]
        set devices {}
        if {$lowest ne ""} {
            set devices [dict keys [dict get $ladder $lowest network devices]]
        }
        foreach device $devices {
            set info [dict get $ladder $lowest network devices $device]
            set cells_text {}
            foreach supply $columns {
                if {$supply ne "" && [dict exists $ladder $supply network devices $device]} {
                    set weights [dict get $ladder $supply network devices $device]
                    lappend cells_text [format "%.3f / %.3f" [dict get $weights w_il] [dict get $weights w_ih]]
                } else {
                    lappend cells_text "no gain"
                }
            }
            lappend lines [format "| %s | %s | %s | %s | %s | %s V: %s |" $key [stage_label $entry] $device \
                [dict get $info network] [millivolts [dict get $info sigma_vt]] $lowest [join $cells_text { | }]]
        }
        foreach supply $columns {
            if {$supply eq "" || ![dict exists $ladder $supply network]} continue
            set network [dict get $ladder $supply network]
            lappend spread_rows [list $key [stage_label $entry] $supply $paper \
                [dict get $network sigma_pn_il] [dict get $network sigma_pn_ih]]
        }
    }
    lappend lines ""
    lappend lines "The table below gives sigma_pn of each stage in both readings at the same\
        supplies, in mV. The paper's reading counts the devices on the stage input only and\
        does not change with the supply." ""
    lappend lines "| Arc state | Stage | V_DD (V) | Paper's reading | Network reading, V_IL | Network reading, V_IH |"
    lappend lines "|---|---|---|---|---|---|"
    foreach row $spread_rows {
        lassign $row key label supply paper il ih
        lappend lines [format "| %s | %s | %s | %.2f | %.2f | %.2f |" $key $label $supply \
            [expr {1e3 * $paper}] [expr {1e3 * $il}] [expr {1e3 * $ih}]]
    }
    lappend lines ""

    # whole-cell curves
    lappend lines "### $number.6 Transfer curves of the arc states" ""
    lappend lines "The table below gives the unity-gain points of each arc state's whole-cell\
        transfer curve, with the output levels there and the peak gain, in mV. For the\
        arc states of two stages the inner stage net is given at V_IL and V_IH." ""
    lappend lines "| Arc state | V_DD (V) | Peak gain | V_IL | V_IH | V_OH | V_OL | Inner nets at V_IL / V_IH |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {cell extraction} $extractions {
        dict for {key arc} [dict get $extraction arcs] {
            foreach supply $shown {
                set supply [format %.2f $supply]
                if {![dict exists $arc path $supply]} continue
                set curve [dict get $arc path $supply]
                if {[dict get $curve gain] ne "yes"} {
                    lappend lines [format "| %s | %s | %.2f | no gain | | | | |" $key $supply [dict get $curve peak]]
                    continue
                }
                set inner {}
                dict for {net values} [dict get $curve probes] {
                    if {$net ni [lmap entry [dict get $arc chain] {dict get $entry output}]} continue
                    lappend inner "$net [millivolts [lindex $values 0]] / [millivolts [lindex $values 1]]"
                }
                lappend lines [format "| %s | %s | %.2f | %s | %s | %s | %s | %s |" $key $supply \
                    [dict get $curve peak] [level $curve vil] [level $curve vih] [level $curve voh] \
                    [level $curve vol] [expr {[llength $inner] ? [join $inner {, }] : "none"}]]
            }
        }
    }
    lappend lines ""

    # cost
    lappend lines "### $number.7 Cost of the extract stage" ""
    lappend lines "The table below gives the decks and ngspice CPU seconds of the extract stage of\
        each cell in the build that wrote this file, with the stage's peak memory. The CPU\
        seconds are those recorded with each deck's result when it ran, so they are the\
        cost of a build from an empty cache." ""
    lappend lines "| Cell | Arc states | Decks | ngspice CPU (s) | Peak memory (MB) |" "|---|---|---|---|---|"
    set total_decks 0
    set total_seconds 0.0
    dict for {cell extraction} $extractions {
        set cost [dict get $extraction cost]
        incr total_decks [dict get $cost decks]
        set total_seconds [expr {$total_seconds + [dict get $cost recorded_cpu_seconds]}]
        lappend lines [format "| %s | %d | %d | %.1f | %.1f |" $cell [dict size [dict get $extraction arcs]] \
            [dict get $cost decks] [dict get $cost recorded_cpu_seconds] [dict get $cost peak_memory_mb]]
    }
    lappend lines [format "| all | | %d | %.1f | |" $total_decks $total_seconds] ""
    return $lines
}
