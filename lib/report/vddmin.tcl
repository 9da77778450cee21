# =============================================================================
# vddmin.tcl
# V_DDmin section of the results report
# =============================================================================

namespace eval ::gf::report {}

proc ::gf::report::mv {value {digits 1}} {
    if {$value eq ""} {
        return "n/a"
    }
    format "%.${digits}f" [expr {1e3 * $value}]
}

# Relative errors of the Williams forms against the exact CDF at x <= 0.
proc ::gf::report::williams_rows {points} {
    set rows {}
    foreach x $points {
        set exact [::gf::normal::cdf [expr {-$x}]]
        set full [::gf::normal::williams [expr {-$x}]]
        set tail [::gf::normal::williams_tail [expr {-$x}]]
        lappend rows [list $x $exact [expr {100.0 * ($full / $exact - 1.0)}] [expr {100.0 * ($tail / $exact - 1.0)}]]
    }
    return $rows
}

proc ::gf::report::closed_row {label count chain other} {
    set worst [dict get $chain worst]
    set exact [dict get $chain exact]
    set exact_note [expr {[dict get $exact status] eq "ok" ? "" : " ([dict get $exact status])"}]
    set other_text "[mv [dict get $other exact value]][expr {[dict get $other exact status] eq "ok" ? "" : " ([dict get $other exact status])"}]"
    if {$worst eq ""} {
        return [format "| %s | %s | | n/a | n/a | n/a | %s%s | | %s | |" $label $count \
            [mv [dict get $exact value]] $exact_note $other_text]
    }
    set closed [dict get $chain states $worst closed]
    set forms [dict get $closed forms]
    set error ""
    if {[dict get $closed value] ne "" && [dict get $exact value] ne ""} {
        set error [format "%+.1f %%" [expr {100.0 * ([dict get $closed value] / [dict get $exact value] - 1.0)}]]
    }
    set status [dict get $closed status]
    set note [expr {$status eq "ok" ? "" : " ($status)"}]
    return [format "| %s | %s | %s | %s | %s (%s) | %s%s | %s%s | %s | %s | a %.3f, b %s, c %s, sigma %s |" \
        $label $count $worst [mv [dict get $forms eq37]] [mv [dict get $forms branch]] [dict get $forms equation] \
        [mv [dict get $closed value]] $note [mv [dict get $exact value]] $exact_note $error $other_text \
        [dict get $forms a] [mv [dict get $forms b]] [mv [dict get $forms c]] [mv [dict get $forms sigma_side] 2]]
}

proc ::gf::report::reading_name {reading} {
    expr {$reading eq "paper" ? "the paper's reading" : "the network reading"}
}

proc ::gf::report::vddmin {build number} {
    set result [::gf::data::read [file join $build vddmin predict.tcl]]
    set lines {}
    lappend lines "## $number V_DDmin predictions" ""
    lappend lines "The figures of this section come from the predict stage of the build that wrote\
        this file (\`make predict\`), which reads the extraction files only. P_INV follows\
        eq. (28) as max(0, Phi(f/sigma_pn,IL) - Phi(g/sigma_pn,IH)) with the exact normal CDF and\
        the parameters of each stage interpolated to the supply, and a cell of several\
        stages multiplies their P_INV as in eq. (42). U_T is [mv [dict get $result ut] 3] mV." ""

    # spreads
    set source [dict get $result sigma_source]
    lappend lines "### $number.1 Threshold spread" ""
    lappend lines "The table below gives sigma_n, sigma_p and sigma_pn by eq. (20) of each stage in\
        the paper's reading, from the devices gated by the stage input. The network reading\
        is given with the extraction, because its weights change with the supply. sigma_VT is\
        delvto_mm / sqrt(m W L) with W and L in um, and several devices of one network\
        act as one of their summed area. delvto_mm is [dict get $source nmos] and\
        [dict get $source pmos] of \`[file tail [dict get $source path]]\` in the kit." ""
    lappend lines "| Arc state | Stage | Devices (n; p) | sigma_n (mV) | sigma_p (mV) | sigma_pn (mV) |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {key stages} [dict get $result sigmas] {
        set index 0
        foreach sigma $stages {
            lappend lines [format "| %s | %d | %s; %s | %s | %s | %s |" $key $index \
                [join [dict get $sigma devices_n] {, }] [join [dict get $sigma devices_p] {, }] \
                [mv [dict get $sigma sigma_n] 2] [mv [dict get $sigma sigma_p] 2] [mv [dict get $sigma sigma_pn] 2]]
            incr index
        }
    }
    lappend lines ""

    # chains
    set carried [dict get $result carried]
    set other [expr {$carried eq "network" ? "paper" : "network"}]
    lappend lines "### $number.2 Chains of one cell kind" ""
    lappend lines "The predictor reads the margins f and g of eq. (28) in two ways. The fit reading\
        takes them from eqs. (9) to (13) with the fitted parameters of eq. (1), through eq. (24).\
        The curve reading takes f = 2 (V_OH - V_IL) and g = -2 (V_IH - V_OL) of each stage's\
        own transfer curve at each ladder supply, interpolated linearly between ladder\
        supplies, with P_INV = 0 below the lowest supply from which the stage has gain. Its\
        closed forms take a_f, a_g, b and c from the lines through the curve margins at the two\
        ladder supplies that bracket the answer. The tables below give, for each reading, each\
        cell and chain length at a yield of [dict get $result yield], and the design point of\
        [dict get $result design_gates] gates at a yield of [dict get $result design_yield], the\
        closed forms of the worst arc state and the exact solution of eq. (29) in\
        [reading_name $carried] of the threshold spread, which the results carry, and the exact\
        solution in [reading_name $other] beside them, in mV. Eq. (40) applies when b < 0 and\
        eq. (41) when b > 0. The closed form is the larger of eq. (37) and that branch, with the\
        parameters taken at its own answer by fixed-point iteration, and its error is given\
        against the exact value. The branch takes the spread of its side (sigma_pn,IL for f,\
        sigma_pn,IH for g), and the exact value is the worst over the arc states." ""
    set part 1
    foreach margins {fit curve} {
        set shown [::gf::predict::part $result $margins $carried chains]
        set beside [::gf::predict::part $result $margins $other chains]
        set shown_design [::gf::predict::part $result $margins $carried design]
        set beside_design [::gf::predict::part $result $margins $other design]
        lappend lines "The table below gives the $margins reading of the margins." ""
        lappend lines "| Cell | N | Worst arc state | Eq. (37) | Branch (eq.) | Closed form | Exact | Closed against exact | Exact, [string range [reading_name $other] 4 end] | Parameters at the closed form |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|"
        dict for {cell lengths} $shown {
            dict for {count chain} $lengths {
                lappend lines [closed_row $cell $count $chain [dict get $beside $cell $count]]
            }
            lappend lines [closed_row $cell "[dict get $result design_gates] at [dict get $result design_yield]" \
                [dict get $shown_design $cell] [dict get $beside_design $cell]]
        }
        lappend lines ""
    }

    # mixes
    lappend lines "### $number.3 Mixed chains" ""
    lappend lines "The table below gives the exact solution of eq. (42) for the mixed kinds in both\
        readings of the margins and of the spread, in mV. The answer depends on the counts of\
        each cell only." ""
    set header "| Kind | N | Counts |"
    set rule "|---|---|---|"
    foreach margins {fit curve} {
        foreach reading [list $carried $other] {
            append header " Exact, $margins, [string range [reading_name $reading] 4 end] |"
            append rule "---|"
        }
    }
    lappend lines $header $rule
    dict for {name lengths} [::gf::predict::part $result fit $carried mixes] {
        dict for {count mixed} $lengths {
            set row [format "| %s | %s | %s |" $name $count [join [dict get $mixed pairs] { }]]
            foreach margins {fit curve} {
                foreach reading [list $carried $other] {
                    append row " [mv [dict get [::gf::predict::part $result $margins $reading mixes] $name $count exact value]] |"
                }
            }
            lappend lines $row
        }
    }
    lappend lines ""

    # near-threshold supply
    set rule [dict get $result near_threshold]
    lappend lines "### $number.4 Near-threshold supply" ""
    lappend lines [format "The largest prediction at the design point in %s of the spread, over both\
        readings of the margins, is %s mV, the %s of %s, so the near-threshold supply of\
        this stage is %s V, the lowest multiple of 50 mV that is at least twice it. The nt\
        stage applies the rule of the operating point, which adds the network reading and the\
        model's stage answer (Section 9)." \
        [reading_name $carried] [mv [dict get $rule largest]] [dict get $rule kind] [dict get $rule state] \
        [dict get $rule supply]] ""

    # normal distribution
    lappend lines "### $number.5 Normal distribution" ""
    lappend lines "The table below gives the Williams approximation of Phi(-x), eq. (31), and its\
        tail form, eq. (33), against the exact CDF that the predictor uses. The exact CDF\
        is held to 1e-15 relative by the test normal-reference." ""
    lappend lines "| x | Phi(-x) | Eq. (31) error | Eq. (33) error |" "|---|---|---|---|"
    foreach row [williams_rows {0.5 1 2 3 4 5 6}] {
        lassign $row x exact full tail
        lappend lines [format "| %s | %.6e | %+.2f %% | %+.2f %% |" $x $exact $full $tail]
    }
    lappend lines ""
    return $lines
}
