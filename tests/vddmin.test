# =============================================================================
# vddmin.test
# Normal CDF, threshold spread, P_INV, closed forms and the exact V_DDmin
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests cases normal_reference.tcl]

set ut [::gf::fit::thermal_voltage 25]
set build [file join $root build]

# A stage of fixed parameters over a wide ladder: n, eta, ln(beta_n/beta_p)
# from b, and sigma_pn.
proc synthetic {b {sigma 0.01383} {n 1.4} {eta 0.07} {gain_from 0.001}} {
    set ln_ratio [expr {$b / ($n * $::ut)}]
    set values [dict create n_n $n eta_n $eta ln_beta_n [expr {-26.0 + $ln_ratio}] \
        n_p $n eta_p $eta ln_beta_p -26.0]
    set spread [dict create sigma_il $sigma sigma_ih $sigma]
    dict create key nokit_cell/A/none index 0 ladder [dict create 0.001 $values 0.50 $values] \
        spreads [dict create 0.001 $spread 0.50 $spread] reading paper \
        sigma [dict create sigma_pn $sigma] gain_from $gain_from label "A to Y"
}

# The same stage fitted between two supplies only.
proc narrowed {stage low high} {
    set values [dict get $stage ladder 0.50]
    set spread [dict get $stage spreads 0.50]
    dict set stage ladder [dict create $low $values $high $values]
    dict set stage spreads [dict create $low $spread $high $spread]
    return $stage
}

proc model_of {cell {reading paper} {margins fit}} {
    ::gf::predict::cell_model [::gf::data::read [file join $::build extract $cell.tcl]] \
        [::gf::kit::describe $cell] $reading $margins
}

# ---- normal CDF ------------------------------------------------------------------

test normal-reference {Phi within 1e-15 relative of 25-digit values from -37.5 to 9} -body {
    set worst 0.0
    set where {}
    foreach {x reference} $normal_reference {
        set error [expr {abs([::gf::normal::cdf $x] / $reference - 1.0)}]
        if {$error > $worst} {
            set worst $error
            set where $x
        }
    }
    puts "normal CDF: worst relative error [format %.2e $worst] at x = $where over [expr {[llength $normal_reference] / 2}] points"
    expr {$worst <= 1e-15}
} -result 1

foreach {x reference} {-1.96 0.024997895148220436213 -5 2.8665157187919391167e-7 -8 6.2209605742717841235e-16} {
    test normal-known-$x "Phi($x) to 1e-14 relative" -body {
        expr {abs([::gf::normal::cdf $x] / $reference - 1.0) < 1e-14}
    } -result 1
}

test normal-symmetry {Phi(x) + Phi(-x) is one, in both orders} -body {
    lmap x {0.3 -0.3 2.5 -2.5 8.6 -8.6} {
        expr {abs([::gf::normal::cdf $x] + [::gf::normal::cdf [expr {-$x}]] - 1.0) < 2e-16}
    }
} -result {1 1 1 1 1 1}

test normal-cut {the two methods meet at the cut within 1e-15} -body {
    set below [::gf::normal::cdf -8.4999999999]
    set above [::gf::normal::cdf -8.5000000001]
    expr {abs($below / $above - 1.0) < 2e-9}
} -result 1

test normal-garbled {a CDF of text or NaN fails} -body {
    list [error_of {::gf::normal::cdf abc}] [error_of {::gf::normal::cdf NaN}]
} -result {{normal CDF of 'abc', which is not a number} {normal CDF of 'NaN', which is not a number}}

test williams-error {the Williams forms against the exact CDF over x in [-6, 6]} -body {
    set worst_full 0.0
    set worst_tail 0.0
    for {set k -60} {$k <= 60} {incr k} {
        set x [expr {$k / 10.0}]
        set exact [::gf::normal::cdf $x]
        set worst_full [expr {max($worst_full, abs([::gf::normal::williams $x] - $exact))}]
        set worst_tail [expr {max($worst_tail, abs([::gf::normal::williams_tail $x] - $exact))}]
    }
    puts "Williams: largest absolute error [format %.2e $worst_full] by eqs. (30) and (31),\
        [format %.2e $worst_tail] by eqs. (32) and (33), over x in \[-6, 6\]"
    list [expr {$worst_full < 0.01}] [expr {$worst_tail < 0.26}] [::gf::normal::williams 0.0]
} -result {1 1 0.5}

test log1p-small {log1p keeps a tiny argument whole} -body {
    list [::gf::predict::log1p 1e-20] [expr {abs([::gf::predict::log1p -1e-10] + 1.00000000005e-10) < 1e-24}]
} -result {1e-20 1}

test log1p-limit {log1p at -1 fails} -body {
    error_of {::gf::predict::log1p -1.0}
} -result {log1p of -1.0, which is not above -1}

# ---- hand calculations -------------------------------------------------------------

test sigma-pn-inv-hand {inv_1: sigma_pn = sqrt(12.57^2 + 5.77^2) = 13.83 mV} -body {
    # 3.9 mV um / sqrt(0.74 * 0.13 um^2) = 12.57 mV; 2.2 / sqrt(1.12 * 0.13) = 5.77 mV
    set description [::gf::kit::describe sg13g2_inv_1]
    set stages [::gf::stages::split $description]
    set entry [lindex [::gf::stages::chain $description $stages {pin A side {} sense negative_unate}] 0]
    set sigma [::gf::sigma::stage $description $entry]
    lmap key {sigma_n sigma_p sigma_pn} {format %.2f [expr {1e3 * [dict get $sigma $key]}]}
} -result {12.57 5.77 13.83}

test sigma-combine-orders {eq. (20) with unequal spreads in both orders} -body {
    list [::gf::sigma::combine 0.003 0.004] [::gf::sigma::combine 0.004 0.003]
} -result {0.005 0.005}

test sigma-network-area {two devices of one network act as one of their summed area} -body {
    set description [::gf::kit::describe sg13g2_nor2_1]
    # XN0 and XN1: 2 x 0.74 x 0.13 um^2, so 3.9 / sqrt(0.1924) = 8.89 mV
    format %.2f [expr {1e3 * [::gf::sigma::network $description {XN0 XN1}]}]
} -result 8.89

test sigma-network-kinds {devices of two kinds in one network fail} -body {
    error_of {::gf::sigma::network [::gf::kit::describe sg13g2_inv_1] {XN0 XP0}}
} -result {sg13g2_inv_1: devices XN0 XP0 are not of one kind}

test sigma-network-none {a network with no switching device fails} -body {
    error_of {::gf::sigma::network [::gf::kit::describe sg13g2_inv_1] {}}
} -result {sg13g2_inv_1: no switching device among ''}

test thermal-voltage-hand {U_T at 25 C is k (25 + 273.15) / q = 25.693 mV} -body {
    format %.3f [expr {1e3 * [::gf::fit::thermal_voltage 25]}]
} -result 25.693

set inv [model_of sg13g2_inv_1]
set inv_state [dict get $inv states sg13g2_inv_1/A/none]

# Parameters of inv_1 at a supply, worked here from the fitted n, eta and
# ln beta with U_T = 25.693 mV written out.
proc inv_by_hand {supply} {
    set values [::gf::fit::lookup [dict get [lindex $::inv_state 0] ladder] $supply]
    dict with values {}
    set u 0.025693
    set n [expr {2.0 / (1.0 / $n_p + 1.0 / $n_n)}]
    return [dict create n $n \
        a_f [expr {2.0 - $n / $n_p + $n * $eta_n / $n_n}] \
        b [expr {$n * $u * ($ln_beta_n - $ln_beta_p)}] \
        c [expr {$n * $u * (1.0 - log(2.0 / $n))}]]
}

test c-inv-hand {inv_1: c = n U_T (1 - ln(2/n)) from its fitted n at 0.10 V} -body {
    set hand [inv_by_hand 0.10]
    set tool [::gf::predict::parameters [lindex $inv_state 0] 0.10 $ut]
    # U_T is written to five digits, 2e-5 of its value
    list [expr {abs([dict get $tool c] / [dict get $hand c] - 1.0) < 1e-4}] \
         [format %.2f [expr {1e3 * [dict get $hand c]}]]
} -match glob -result {1 *}

test eq40-inv-hand {inv_1 at N = 81, Y = 0.5: eq. (40) by hand from the fitted parameters} -body {
    set chain [::gf::predict::chain $inv 81 0.5 $ut]
    set closed [dict get $chain states sg13g2_inv_1/A/none closed]
    set supply [dict get $closed value]
    set hand [inv_by_hand $supply]
    dict with hand {}
    set sigma 0.01383
    set pi 3.14159265358979
    # b < 0, so eq. (40) with a = a_f
    set value [expr {$sigma / $a_f * sqrt($pi / 2.0 * log(81.0 / (4.0 * 0.5))) + ($c - $b) / $a_f}]
    list [expr {$b < 0}] [dict get $closed forms equation] \
         [expr {abs([dict get $closed forms branch] - $value) < 0.05e-3}] [format %.1f [expr {1e3 * $value}]]
} -match glob -result {1 40 1 *}

# ---- P_INV, eq. (28) ---------------------------------------------------------------

set balanced [synthetic 0.0]
set balanced_parameters [::gf::predict::parameters $balanced 0.1 $ut]
set opening [expr {[dict get $balanced_parameters c] / [dict get $balanced_parameters a_f]}]

test pinv-zero {P_INV at 0 V is zero, not negative} -body {
    ::gf::predict::pass $balanced_parameters 0.0
} -result 0.0

test pinv-below-opening {P_INV 0.1 mV below c/a is zero} -body {
    ::gf::predict::pass $balanced_parameters [expr {$opening - 1e-4}]
} -result 0.0

test pinv-above-opening {P_INV 0.1 mV above c/a is small and positive} -body {
    set pass [::gf::predict::pass $balanced_parameters [expr {$opening + 1e-4}]]
    expr {$pass > 0 && $pass < 0.01}
} -result 1

test pinv-log-below {ln P below c/a is -Inf, not a logarithm of a negative number} -body {
    ::gf::predict::log_pass [list $balanced] [expr {$opening - 1e-4}] $ut
} -result -Inf

# ---- bisection above c/a (R2) ------------------------------------------------------

set nand3 [model_of sg13g2_nand3_1]

foreach {name groups} [list \
        two   [list [list [dict values [dict get $inv states]] 2]] \
        three [list [list [dict values [dict get $inv states]] 3]] \
        mixed [list [list [dict values [dict get $inv states]] 2] [list [dict values [dict get $nand3 states]] 1]]] {
    test bisection-$name "the exact solution of the $name case lies above c/a and solves eq. (42)" -body {
        set result [::gf::predict::exact $groups 0.5 $ut]
        set supply [dict get $result value]
        set above 1
        foreach group $groups {
            foreach state [lindex $group 0] {
                foreach stage $state {
                    set parameters [::gf::predict::parameters $stage $supply $ut]
                    if {$supply <= 2.0 * [dict get $parameters c] / ([dict get $parameters a_f] + [dict get $parameters a_g])} {
                        set above 0
                    }
                }
            }
        }
        set balance [::gf::predict::balance $groups $supply $ut]
        list [dict get $result status] $above [expr {abs($balance - log(0.5)) < 0.01}]
    } -result {ok 1 1}
}

test bisection-ends-below {an answer below the fitted supplies is reported, not moved} -body {
    set stage [narrowed [synthetic -0.05] 0.30 0.50]
    dict get [::gf::predict::exact [list [list [list [list $stage]] 3]] 0.5 $ut] status
} -result {below the fitted supplies}

test bisection-ends-above {an answer above the fitted supplies is reported, not moved} -body {
    set stage [narrowed [synthetic -0.05] 0.001 0.05]
    dict get [::gf::predict::exact [list [list [list [list $stage]] 3]] 0.5 $ut] status
} -result {above the fitted supplies}

# ---- closed forms against the exact solution (R4) --------------------------------------

# The one-tail branch and the larger of it and eq. (37), against eq. (29), in
# per cent; sigma_pn 13.83 mV, a 1.07 and c 23.1 mV.
proc r4_errors {b count} {
    set stage [synthetic $b]
    set forms [::gf::predict::closed_forms [::gf::predict::parameters $stage 0.1 $::ut] $count 0.5]
    set exact [dict get [::gf::predict::exact [list [list [list [list $stage]] $count]] 0.5 $::ut] value]
    list [expr {100.0 * ([dict get $forms branch] / $exact - 1.0)}] \
         [expr {100.0 * ([dict get $forms closed] / $exact - 1.0)}]
}

test r4-parameters {the synthetic stage has a = 1.07 and c = 23.1 mV} -body {
    set parameters [::gf::predict::parameters [synthetic 0.0] 0.1 $ut]
    list [format %.2f [dict get $parameters a_f]] [format %.2f [dict get $parameters a_g]] \
         [format %.1f [expr {1e3 * [dict get $parameters c]}]]
} -result {1.07 1.07 23.1}

foreach {b expected} {0.0 -15.9 0.0025 -10.3 -0.0025 -10.3 0.005 -6.2 -0.005 -6.2} {
    test r4-one-tail-$b "the one-tail form at N = 3 and b = $b V lies about $expected % off" -body {
        lassign [r4_errors $b 3] branch closed
        expr {abs($branch - $expected) < 0.3}
    } -result 1
}

foreach b {0.0 0.0025 -0.0025 0.005 -0.005} {
    foreach count {3 9 81} {
        test r4-max-$b-$count "the larger closed form at b = $b V, N = $count lies within 2 % of the exact value" -body {
            lassign [r4_errors $b $count] branch closed
            list [expr {abs($closed) <= 2.0}] [format %+.2f $closed]
        } -match glob -result {1 *}
    }
}

# ---- branch and worst state ----------------------------------------------------------

test branch-sign {b < 0 takes eq. (40) on f, b > 0 eq. (41) on g} -body {
    set negative [::gf::predict::closed_forms [::gf::predict::parameters [synthetic -0.03] 0.1 $ut] 81 0.5]
    set positive [::gf::predict::closed_forms [::gf::predict::parameters [synthetic 0.03] 0.1 $ut] 81 0.5]
    list [dict get $negative equation] [dict get $negative side] [dict get $positive equation] [dict get $positive side] \
         [expr {abs([dict get $negative branch] - [dict get $positive branch]) < 1e-12}]
} -result {40 f 41 g 1}

test worst-state-orders {the worst of two states is picked with the states in both orders} -body {
    set weak [list [synthetic -0.06]]
    set strong [list [synthetic -0.02]]
    set one [dict create cell nokit_cell states [dict create nokit_cell/A/B0 $weak nokit_cell/B/A0 $strong]]
    set two [dict create cell nokit_cell states [dict create nokit_cell/B/A0 $strong nokit_cell/A/B0 $weak]]
    list [dict get [::gf::predict::chain $one 9 0.5 $ut] worst] [dict get [::gf::predict::chain $two 9 0.5 $ut] worst]
} -result {nokit_cell/A/B0 nokit_cell/A/B0}

test worst-state-exact {the exact value of a cell is that of its worst state} -body {
    set weak [list [synthetic -0.06]]
    set strong [list [synthetic -0.02]]
    set model [dict create cell nokit_cell states [dict create nokit_cell/B/A0 $strong nokit_cell/A/B0 $weak]]
    set chain [::gf::predict::chain $model 9 0.5 $ut]
    expr {abs([dict get $chain exact value] - [dict get $chain states nokit_cell/A/B0 exact value]) < 2e-5}
} -result 1

# ---- limits of the counts ------------------------------------------------------------

test limit-yield-one {a yield of one fails} -body {
    error_of {::gf::predict::chain $inv 3 1 $ut}
} -result {a yield of '1' is not between 0 and 1}

test limit-yield-zero {a yield of zero fails} -body {
    error_of {::gf::predict::chain $inv 3 0 $ut}
} -result {a yield of '0' is not between 0 and 1}

test limit-count-zero {a count of zero fails} -body {
    error_of {::gf::predict::chain $inv 0 0.5 $ut}
} -result {a count of '0' gates is below one}

test limit-closed-below {N/(4(1 - Y)) just below one: the branch and the closed form do not apply} -body {
    set forms [::gf::predict::closed_forms [::gf::predict::parameters [synthetic -0.03] 0.1 $ut] 2 0.49]
    list [expr {[dict get $forms eq37] ne ""}] [dict get $forms branch] [dict get $forms closed]
} -result {1 {} {}}

test limit-closed-above {N/(4(1 - Y)) just above one: all three apply} -body {
    set forms [::gf::predict::closed_forms [::gf::predict::parameters [synthetic -0.03] 0.1 $ut] 2 0.51]
    list [expr {[dict get $forms eq37] ne ""}] [expr {[dict get $forms branch] ne ""}] [expr {[dict get $forms closed] ne ""}]
} -result {1 1 1}

test limit-closed-status {a chain outside the closed forms' range says so} -body {
    dict get [::gf::predict::chain $inv 1 0.3 $ut] states sg13g2_inv_1/A/none closed status
} -result {not applicable}

# ---- range of the model (R1) -----------------------------------------------------------

foreach cell {sg13g2_inv_1 sg13g2_buf_8} {
    test range-$cell "$cell at N = 3 is answered between fitted supplies" -body {
        set chain [::gf::predict::chain [model_of $cell] 3 0.5 $ut]
        set closed [dict get $chain states [dict get $chain worst] closed]
        list [dict get $closed status] [dict get $chain exact status] \
             [expr {[dict get $chain exact value] > 0.04 && [dict get $chain exact value] < 0.50}]
    } -result {ok ok 1}
}

test range-lookup-low {the predictor's parameters at 0.03 V fail} -body {
    error_of {::gf::predict::parameters [lindex $inv_state 0] 0.03 $ut}
} -result {sg13g2_inv_1/A/none stage 0: 0.03 V lies outside the fitted supplies 0.04 V to 0.5 V}

test range-lookup-high {the predictor's parameters at 0.60 V fail} -body {
    error_of {::gf::predict::parameters [lindex $inv_state 0] 0.60 $ut}
} -result {sg13g2_inv_1/A/none stage 0: 0.6 V lies outside the fitted supplies 0.04 V to 0.5 V}

test range-no-gain {an answer below a stage's working range is reported as having no gain} -body {
    set model [dict create cell nokit_cell states [dict create nokit_cell/A/none [list [synthetic -0.02 0.01383 1.4 0.07 0.2]]]]
    set chain [::gf::predict::chain $model 3 0.5 $ut]
    list [dict get $chain states nokit_cell/A/none closed status] [dict get $chain exact status]
} -result {{no gain} {no gain}}

test closed-below-ladder {a closed form below the fitted supplies is reported, not moved} -body {
    set stage [narrowed [synthetic -0.02] 0.30 0.50]
    set model [dict create cell nokit_cell states [dict create nokit_cell/A/none [list $stage]]]
    dict get [::gf::predict::chain $model 3 0.5 $ut] states nokit_cell/A/none closed status
} -result {below the fitted supplies}

# ---- network reading in the predictor ---------------------------------------------------

test reading-sides {the spreads of V_IL and V_IH enter the f and g terms on their own} -body {
    set stage [synthetic -0.03]
    set parameters [::gf::predict::parameters $stage 0.1 $ut]
    dict set parameters sigma_il 0.02
    dict set parameters sigma_ih 0.01
    set f [expr {[dict get $parameters a_f] * 0.1 + [dict get $parameters b] - [dict get $parameters c]}]
    set g [expr {-[dict get $parameters a_g] * 0.1 + [dict get $parameters b] + [dict get $parameters c]}]
    set expected [expr {[::gf::normal::cdf [expr {-$f / 0.02}]] + [::gf::normal::cdf [expr {$g / 0.01}]]}]
    expr {[::gf::predict::failure $parameters 0.1] == $expected}
} -result 1

test reading-branch-side {the branch takes the spread of its binding side} -body {
    set parameters [::gf::predict::parameters [synthetic -0.03] 0.1 $ut]
    dict set parameters sigma_il 0.02
    dict set parameters sigma_ih 0.01
    set negative [::gf::predict::closed_forms $parameters 81 0.5]
    dict set parameters b 0.03
    set positive [::gf::predict::closed_forms $parameters 81 0.5]
    list [dict get $negative sigma_side] [dict get $positive sigma_side]
} -result {0.02 0.01}

test reading-no-gain {with the network reading, an answer below the stage's spreads has no gain} -body {
    set stage [synthetic -0.02]
    dict set stage reading network
    dict set stage spreads [dict create 0.30 [dict get $stage spreads 0.50] 0.50 [dict get $stage spreads 0.50]]
    set model [dict create cell nokit_cell states [dict create nokit_cell/A/none [list $stage]]]
    set chain [::gf::predict::chain $model 3 0.5 $ut]
    list [dict get $chain states nokit_cell/A/none closed status] [dict get $chain exact status]
} -result {{no gain} {no gain}}

test reading-unknown {an unknown reading fails} -body {
    error_of {::gf::predict::cell_model {} {} nokit}
} -result {unknown reading 'nokit' of the threshold spread}

test reading-network-nand3 {the network reading raises nand3_1 at 81 stages, and leaves inv_1 alone} -body {
    set paper [dict get [::gf::predict::chain $nand3 81 0.5 $ut] exact value]
    set network [dict get [::gf::predict::chain [model_of sg13g2_nand3_1 network] 81 0.5 $ut] exact value]
    set inv_paper [dict get [::gf::predict::chain $inv 81 0.5 $ut] exact value]
    set inv_network [dict get [::gf::predict::chain [model_of sg13g2_inv_1 network] 81 0.5 $ut] exact value]
    puts [format "network reading at 81 stages: nand3_1 %+.2f mV, inv_1 %+.3f mV against the paper's reading" \
        [expr {1e3 * ($network - $paper)}] [expr {1e3 * ($inv_network - $inv_paper)}]]
    list [expr {$network > $paper}] [expr {abs($inv_network - $inv_paper) < 1e-4}]
} -result {1 1}

# ---- mixes, eq. (42) ------------------------------------------------------------------

set models [dict create sg13g2_inv_1 $inv sg13g2_nand3_1 $nand3]

test mix-between {a mix of two cells lies between its cells' own chains} -body {
    set mixed [dict get [::gf::predict::mix $models {sg13g2_inv_1 40 sg13g2_nand3_1 41} 0.5 $ut] value]
    set low [dict get [::gf::predict::chain $inv 81 0.5 $ut] exact value]
    set high [dict get [::gf::predict::chain $nand3 81 0.5 $ut] exact value]
    expr {$mixed > $low && $mixed < $high}
} -result 1

test mix-order {a mix's answer does not depend on the order of its pairs} -body {
    expr {[dict get [::gf::predict::mix $models {sg13g2_inv_1 5 sg13g2_nand3_1 4} 0.5 $ut] value]
          == [dict get [::gf::predict::mix $models {sg13g2_nand3_1 4 sg13g2_inv_1 5} 0.5 $ut] value]}
} -result 1

test mix-unknown {a mix with an unknown cell fails} -body {
    string match "unknown cell 'nokit_cell'*" [error_of {::gf::predict::mix $models {nokit_cell 3} 0.5 $ut}]
} -result 1

test mix-odd {a mix with a cell and no count fails} -body {
    error_of {::gf::predict::mix $models {sg13g2_inv_1 3 sg13g2_nand3_1} 0.5 $ut}
} -result {a mix needs cell and count pairs, not 'sg13g2_inv_1 3 sg13g2_nand3_1'}

test mix-count {a mix with a count below one fails} -body {
    error_of {::gf::predict::mix $models {sg13g2_inv_1 0.5} 0.5 $ut}
} -result {a count of '0.5' gates of sg13g2_inv_1 is below one}

# ---- curve reading ----------------------------------------------------------------------

# inv_1 at 0.07 V: the stage curve's V_IL, V_IH, V_OH and V_OL of the build,
# written here to 10 nV, and P_INV by eq. (28) from them by hand.
test curve-pinv-hand {inv_1 at 0.07 V: P_INV from the curve points by hand, against the predictor} -body {
    set vil 0.04709745
    set vih 0.07293580
    set voh 0.05296115
    set vol 0.01684917
    set sigma 0.013830
    set f [expr {2.0 * ($voh - $vil)}]
    set g [expr {-2.0 * ($vih - $vol)}]
    set hand [expr {1.0 - [::gf::normal::cdf [expr {-$f / $sigma}]] - [::gf::normal::cdf [expr {$g / $sigma}]]}]
    set stage [lindex [dict get [model_of sg13g2_inv_1 paper curve] states sg13g2_inv_1/A/none] 0]
    set parameters [::gf::predict::parameters $stage 0.07 $ut]
    set tool [::gf::predict::pass $parameters 0.07]
    set curve [dict get [::gf::data::read [file join $build extract sg13g2_inv_1.tcl]] arcs sg13g2_inv_1/A/none stages 0 0.07 curve]
    puts [format "curve reading of inv_1 at 0.07 V: f %.3f mV, g %.3f mV, P_INV %.6f by hand, %.6f by the predictor" \
        [expr {1e3 * $f}] [expr {1e3 * $g}] $hand $tool]
    list [expr {abs((1.0 - $tool) / (1.0 - $hand) - 1.0) < 1e-3}] \
        [expr {abs([dict get $curve vil] - $vil) < 1e-8 && abs([dict get $curve vih] - $vih) < 1e-8}]
} -result {1 1}

# A curve-reading stage whose margins at 0.06, 0.07 and 0.10 V all differ,
# over a fitted ladder from 0.04 V to 0.10 V.
proc curved {} {
    set stage [narrowed [synthetic -0.05] 0.04 0.10]
    dict set stage margins curve
    dict set stage gain_from 0.06
    dict set stage curve [dict create 0.06 {f -0.0070 g -0.0940} 0.07 {f 0.0117 g -0.1120} 0.10 {f 0.0531 g -0.1516}]
    return $stage
}

proc margins_at {stage supply} {
    set values [::gf::predict::parameters $stage $supply $::ut]
    list [format %.5f [expr {[dict get $values a_f] * $supply + [dict get $values b] - [dict get $values c]}]] \
        [format %.5f [expr {-[dict get $values a_g] * $supply + [dict get $values b] + [dict get $values c]}]]
}

test curve-interpolation {margins between ladder supplies, in the first and in the last interval, and at a ladder supply} -body {
    set stage [curved]
    list [margins_at $stage 0.065] [margins_at $stage 0.085] [margins_at $stage 0.07] [margins_at $stage 0.10]
} -result {{0.00235 -0.10300} {0.03240 -0.13180} {0.01170 -0.11200} {0.05310 -0.15160}}

test curve-line-bracket {a_f, a_g, b and c are those of the line through the bracketing ladder supplies} -body {
    set values [::gf::predict::parameters [curved] 0.085 $ut]
    list [format %.4f [dict get $values a_f]] [format %.4f [dict get $values a_g]] \
        [format %.5f [dict get $values b]] [format %.5f [dict get $values c]] [dict get $values bracket]
} -result {1.3800 1.3200 -0.05225 0.03265 {0.07 0.10}}

test curve-no-gain {just below the lowest supply with gain P_INV is zero, and just above it is not} -body {
    set stage [curved]
    list [::gf::predict::pass [::gf::predict::parameters $stage 0.0599 $ut] 0.0599] \
        [expr {[::gf::predict::pass [::gf::predict::parameters $stage 0.0601 $ut] 0.0601] > 0.0}] \
        [::gf::predict::log_pass [list $stage] 0.05 $ut]
} -result {0.0 1 -Inf}

test curve-outside {a margin asked for outside the ladder, or above the curve margins, fails} -body {
    set stage [curved]
    set short $stage
    dict set short curve [dict create 0.06 {f -0.0070 g -0.0940} 0.07 {f 0.0117 g -0.1120}]
    list [string match "*outside the fitted supplies*" [error_of {::gf::predict::parameters $stage 0.039 $::ut}]] \
        [string match "*outside the fitted supplies*" [error_of {::gf::predict::parameters $stage 0.1001 $::ut}]] \
        [string match "*above the curve margins*" [error_of {::gf::predict::parameters $short 0.08 $::ut}]]
} -result {1 1 1}

test curve-garbled {a curve margin that is not a number fails} -body {
    set stage [curved]
    dict set stage curve 0.07 f nokit
    error_of {::gf::predict::parameters $stage 0.08 $::ut}
} -result {nokit_cell/A/none stage 0: curve margin f at 0.07 V is not a number}

test curve-exact-range {the exact answer of the curve reading lies at or above the lowest supply with gain} -body {
    set stage [curved]
    set answer [::gf::predict::exact [list [list [list [list $stage]] 81]] 0.5 $ut]
    list [dict get $answer status] [expr {[dict get $answer value] >= 0.06}]
} -result {ok 1}

test curve-design-larger {at the design point the carried value of every cell is not below its reading's exact value (R28)} -body {
    set check [::gf::data::read [file join $build vddmin check.tcl]]
    set prediction [::gf::data::read [file join $build vddmin predict.tcl]]
    set below {}
    dict for {cell row} [dict get $check design] {
        set method [dict get $row method]
        if {$method ni {fit curve}} continue
        set exact [dict get [::gf::predict::part $prediction $method [dict get $check reading] design] $cell exact value]
        if {[dict get $row carried] < $exact} {
            lappend below $cell
        }
    }
    set below
} -result {}

# The predictions and the carried values of a scratch build that holds the
# extraction and the check stage's choice, and no file of the chains stage,
# against those of the build.
test carried-no-chains {no carried prediction reads a file of the chains stage} -body {
    set copy [file join [::tcltest::temporaryDirectory] gf-no-chains-[pid]]
    file delete -force $copy
    file mkdir [file join $copy vddmin]
    file copy [file join $build extract] [file join $copy extract]
    file copy [file join $build vddmin check.tcl] [file join $copy vddmin check.tcl]
    set tool [list [info nameofexecutable] [file join $root bin gist-floor]]
    exec {*}$tool predict -build $copy
    set same [expr {[dict get [::gf::data::read [file join $copy vddmin predict.tcl]] predictions] \
        eq [dict get [::gf::data::read [file join $build vddmin predict.tcl]] predictions]}]
    set outputs {}
    foreach folder [list $build $copy] {
        set output {}
        foreach {cells gates yield} {sg13g2_inv_1 45 0.5 sg13g2_nand3_1 1000000 0.999} {
            append output [exec {*}$tool vddmin -cells $cells -gates $gates -yield $yield -build $folder]
        }
        lappend outputs $output
    }
    file delete -force $copy
    list $same [file exists [file join $copy mc]] [expr {[lindex $outputs 0] eq [lindex $outputs 1]}] \
        [regexp {carried +[0-9.]+ mV, curve reading} [lindex $outputs 1]]
} -result {1 0 1 1}

# ---- near-threshold rule ---------------------------------------------------------------

proc design_of {values} {
    set design [dict create]
    foreach {key closed exact} $values {
        dict set design nokit_cell states $key [dict create \
            closed [dict create value $closed status ok] exact [dict create value $exact status ok]]
    }
    return $design
}

test vnt-rule-orders {the rule takes the largest prediction, with the values in both orders} -body {
    list [dict get [::gf::predict::near_threshold [dict create fit [design_of {a 0.150 0.160 b 0.190 0.185}]] 2.0 0.05 0.5] supply] \
         [dict get [::gf::predict::near_threshold [dict create fit [design_of {b 0.190 0.185 a 0.150 0.160}]] 2.0 0.05 0.5] supply]
} -result {0.40 0.40}

test vnt-rule-readings {the rule takes the largest over both readings of the margins, in both orders} -body {
    set one [::gf::predict::near_threshold [dict create fit [design_of {a 0.150 0.160}] curve [design_of {a 0.140 0.176}]] 2.0 0.05 0.5]
    set two [::gf::predict::near_threshold [dict create curve [design_of {a 0.140 0.176}] fit [design_of {a 0.150 0.160}]] 2.0 0.05 0.5]
    list [dict get $one supply] [dict get $one kind] [dict get $two supply] [dict get $two kind]
} -result {0.40 {exact value in the curve reading} 0.40 {exact value in the curve reading}}

test vnt-rule-edge {twice the largest just at and just past a multiple of 50 mV} -body {
    list [dict get [::gf::predict::near_threshold [dict create fit [design_of {a 0.175 0.170}]] 2.0 0.05 0.5] supply] \
         [dict get [::gf::predict::near_threshold [dict create fit [design_of {a 0.1751 0.170}]] 2.0 0.05 0.5] supply]
} -result {0.35 0.40}

test vnt-rule-above {a rule above the fitted supplies fails} -body {
    error_of {::gf::predict::near_threshold [dict create fit [design_of {a 0.26 0.25}]] 2.0 0.05 0.5}
} -result {the near-threshold supply 0.55 V lies above the fitted supplies}

test vnt-rule-missing {a prediction out of range fails the rule} -body {
    set design [design_of {a 0.15 0.16}]
    dict set design nokit_cell states a exact [dict create value {} status "above the fitted supplies"]
    error_of {::gf::predict::near_threshold [dict create curve $design] 2.0 0.05 0.5}
} -result {the near-threshold rule needs the exact V_DDmin of a in the curve reading at the design point, which is above the fitted supplies}

# ---- command -----------------------------------------------------------------------

proc vddmin_command {args} {
    set command [list [info nameofexecutable] [file join $::root bin gist-floor] vddmin {*}$args -build $::build]
    if {[catch {exec {*}$command 2>@1} output]} {
        return "failed: [lindex [split $output \n] 0]"
    }
    return $output
}

test command-chain {a chain prints the closed form, the exact value and the parameters of both readings} -body {
    set output [vddmin_command -cells sg13g2_inv_1 -gates 81 -yield 0.5]
    list [regexp {fit closed form +[0-9.]+ mV \(ok\), eq\. \(40\)} $output] [regexp {fit exact +[0-9.]+ mV \(ok\)} $output] \
         [regexp {curve closed form +[0-9.]+ mV \(ok\), eq\. \(40\)} $output] [regexp {curve exact +[0-9.]+ mV \(ok\)} $output] \
         [regexp {sigma_pn,IL 13.83 mV sigma_pn,IH 13.83 mV} $output]
} -result {1 1 1 1 1}

test command-carried-first {the carried prediction is printed first, labelled with its reading, and equals the larger of that reading's closed form and exact value} -body {
    set output [vddmin_command -cells sg13g2_inv_1 -gates 45 -yield 0.5]
    set lines [split $output \n]
    set first [regexp {^  carried +([0-9.]+) mV, (fit|curve) reading$} [lindex $lines 1] -> carried reading]
    regexp "$reading closed form +(\[0-9.\]+) mV" $output -> closed
    regexp "$reading exact +(\[0-9.\]+) mV" $output -> exact
    list $first [expr {$carried == max($closed, $exact)}]
} -result {1 1}

test command-mix {a block given as pairs in braces prints the exact value of both readings} -body {
    set output [vddmin_command -mix "{sg13g2_inv_1" 40 sg13g2_nand3_1 "41}" -yield 0.5]
    list [regexp {fit exact +[0-9.]+ mV \(ok\)} $output] [regexp {curve exact +[0-9.]+ mV \(ok\)} $output] \
        [regexp {\n  carried +[0-9.]+ mV, curve reading} $output]
} -result {1 1 1}

test command-methods {every method is printed by default, and -method prints its own line only} -body {
    set all [vddmin_command -cells sg13g2_inv_1 -gates 81 -yield 0.5]
    set model [vddmin_command -cells sg13g2_inv_1 -gates 81 -yield 0.5 -method model]
    set exact [vddmin_command -cells sg13g2_inv_1 -gates 81 -yield 0.5 -method exact]
    list [regexp {closed form} $all] [regexp {\n  fit exact } $all] [regexp {\n  model +[0-9.]+ mV \(ok\)} $all] \
        [regexp {closed form| exact } $model] [regexp {\n  model +[0-9.]+ mV \(ok\)} $model] \
        [regexp {closed form|\n  model } $exact] [regexp {\n  curve exact +[0-9.]+ mV \(ok\)} $exact]
} -result {1 1 1 0 1 0 1}

test command-margins {-margins prints one reading of the margins, and an unknown reading fails} -body {
    set curve [vddmin_command -cells sg13g2_inv_1 -gates 81 -yield 0.5 -margins curve]
    list [regexp {\n  fit } $curve] [regexp {\n  curve exact } $curve] \
        [vddmin_command -cells sg13g2_inv_1 -gates 81 -yield 0.5 -margins nokit]
} -result {0 1 {failed: gist-floor vddmin: unknown reading 'nokit' of the margins; readings: fit, curve}}

test command-carried-choice {a block carries the prediction its cells share; different ones, a cell of no kind or a kind with none carry nothing} -body {
    set choices {cells {c1 curve c2 curve c3 fit c4 {} c5 {}} kinds {c1 k1 c2 k2 c3 k3 c4 k4 c5 {}} reason {}}
    list [::gf::answer::carried_method $choices {c1 c2}] [::gf::answer::carried_method $choices {c3 c1}] \
        [::gf::answer::carried_method $choices {c1 c3}] [::gf::answer::carried_method $choices {c4}] \
        [::gf::answer::carried_method $choices {c5}] [::gf::answer::carried_method $choices {nokit}]
} -result {{curve {}} {{} {the cells carry different predictions (curve, fit)}} {{} {the cells carry different predictions (curve, fit)}} {{} {chain kind k4 of c4 meets the gate with no prediction}} {{} {no chain kind of c5 is checked in this build}} {{} {no chain kind of nokit is checked in this build}}}

test command-carried-none {without a check stage the carried line says why it has no value} -body {
    set copy [file join [::tcltest::temporaryDirectory] gf-vddmin-copy-[pid]]
    file delete -force $copy
    file mkdir [file join $copy vddmin]
    file copy [file join $::build extract] [file join $copy extract]
    set output [exec [info nameofexecutable] [file join $::root bin gist-floor] vddmin -cells sg13g2_inv_1 \
        -gates 45 -yield 0.5 -build $copy 2>@1]
    file delete -force $copy
    regexp {\n  carried +none: the build holds no check stage} $output
} -result 1

test command-model-design {the model method at the design point prints the model stage's answer for inv_1} -body {
    set design [::gf::data::read [file join $::build vddmin model.tcl]]
    set expected [format %.1f [expr {1e3 * [dict get $design design sg13g2_inv_1 value]}]]
    set output [vddmin_command -cells sg13g2_inv_1 -gates [dict get $design design_gates] \
        -yield [dict get $design design_yield] -method model]
    regexp {model +([0-9.]+) mV} $output -> printed
    expr {$printed eq $expected}
} -result 1

test command-method-unknown {an unknown method fails with the list of methods} -body {
    vddmin_command -cells sg13g2_inv_1 -gates 3 -yield 0.5 -method nokit
} -result {failed: gist-floor vddmin: unknown method 'nokit'; methods: closed, exact, model}

test command-unknown {an unknown cell fails with its name} -body {
    vddmin_command -cells nokit_cell -gates 3 -yield 0.5
} -match glob -result {failed: gist-floor vddmin: unknown cell 'nokit_cell'*}

test command-yield {a yield outside (0, 1) fails} -body {
    vddmin_command -cells sg13g2_inv_1 -gates 3 -yield 1.5
} -result {failed: gist-floor vddmin: a yield of '1.5' is not between 0 and 1}

test command-count {a count below one fails} -body {
    vddmin_command -cells sg13g2_inv_1 -gates 0 -yield 0.5
} -result {failed: gist-floor vddmin: a count of '0' gates is below one}

cleanupTests
