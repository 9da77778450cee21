# =============================================================================
# extract.test
# Stage split, fits of eq. (1), unity-gain points and ladder look-up
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests cases stages.tcl]

set work [scratch extract]
set ut [::gf::fit::thermal_voltage 25]

proc run_decks {jobs} {
    with_runner $::work {
        ::gf::spice::run $jobs
    }
}

# ---- stage split against the hand-written cases ------------------------------------

proc split_of {cell} {
    set description [::gf::kit::describe $cell]
    lmap stage [::gf::stages::split $description] {
        list [dict get $stage output] [dict get $stage pull_up] [dict get $stage pull_down] \
            [dict get $stage internal]
    }
}

proc chains_of {cell} {
    set description [::gf::kit::describe $cell]
    set stages [::gf::stages::split $description]
    set function [::gf::function::run [list $cell]]
    set result {}
    foreach arc [dict get $function $cell arcs] {
        set chain [::gf::stages::chain $description $stages $arc]
        lappend result [dict get $arc pin]/[::gf::anchor::side_label [dict get $arc side]] \
            [lmap entry $chain {list [dict get $entry stage] [dict get $entry input] [dict get $entry sides]}]
    }
    return $result
}

# The cases are written with free spacing, so both sides are brought to one
# list form before they are compared.
proc canonical_split {stages} {
    lmap stage $stages {
        lmap part $stage {list {*}$part}
    }
}

proc canonical_chains {chains} {
    set result {}
    foreach {key chain} $chains {
        lappend result $key [lmap entry $chain {
            lassign $entry stage input sides
            list $stage $input [list {*}$sides]
        }]
    }
    return $result
}

foreach cell [dict keys $expected_stages] {
    test stages-split-$cell "stages of $cell equal the hand-written split" -body {
        canonical_split [split_of $cell]
    } -result [canonical_split [dict get $expected_stages $cell stages]]

    test stages-chain-$cell "stage chains of $cell equal the hand-written chains" -body {
        canonical_chains [with_runner $work { chains_of $cell }]
    } -result [canonical_chains [dict get $expected_stages $cell chains]]
}

# A small made-up cell built from devices, for the failures of the split.
proc device {name kind d g s} {
    dict create name $name kind $kind d $d g $g s $s b [expr {$kind eq "nmos" ? "VSS" : "VDD"}] \
        w_um 1.0 l_um 0.13 ng 1 m 1
}

proc made_up {devices {outputs Y}} {
    dict create name nokit_cell inputs {A B} outputs $outputs transistors $devices lines {}
}

test stages-rails-joined {a device between the two rails fails} -body {
    error_of {::gf::stages::split [made_up [list [device XN0 nmos VDD A VSS]]]}
} -result {nokit_cell: XN0 joins the two rails}

test stages-no-pull-up {a stage without a pull-up network fails} -body {
    error_of {::gf::stages::split [made_up [list [device XN0 nmos Y A VSS]]]}
} -result {nokit_cell: stage Y lacks a pull-up or a pull-down network}

test stages-two-outputs {a stage driving two nets fails} -body {
    error_of {::gf::stages::split [made_up [list [device XN0 nmos Y A VSS] [device XP0 pmos Y A Z] \
        [device XP1 pmos Z A VDD]] {Y Z}]}
} -match glob -result {nokit_cell: the stage of nets Y, Z drives 2 nets, not one}

test stages-loop {two stages that drive each other fail} -body {
    error_of {::gf::stages::split [made_up [list \
        [device XN0 nmos Y Z VSS] [device XP0 pmos Y Z VDD] \
        [device XN1 nmos Z Y VSS] [device XP1 pmos Z Y VDD]]]}
} -result {nokit_cell: the stages form a loop}

test stages-contention {a stage driven both ways fails in the switch-level run} -body {
    set description [made_up [list [device XN0 nmos Y A VSS] [device XP0 pmos Y B VDD]]]
    set stages [::gf::stages::split $description]
    error_of {::gf::stages::evaluate $description $stages {A 1 B 0}}
} -result {nokit_cell: stage Y is driven high and low at A=1 B=0}

test stages-floating {a stage driven neither way fails} -body {
    set description [made_up [list [device XN0 nmos Y A VSS] [device XP0 pmos Y B VDD]]]
    set stages [::gf::stages::split $description]
    error_of {::gf::stages::evaluate $description $stages {A 0 B 1}}
} -result {nokit_cell: stage Y floats at A=0 B=1}

test stages-sense {an arc whose sense disagrees with its stage count fails} -body {
    set description [::gf::kit::describe sg13g2_inv_1]
    set stages [::gf::stages::split $description]
    error_of {::gf::stages::chain $description $stages {pin A side {} sense positive_unate}}
} -result {sg13g2_inv_1: A at  passes 1 stages, which does not give positive_unate}

test stages-still-output {an arc whose output does not switch fails} -body {
    set description [::gf::kit::describe sg13g2_nor2_1]
    set stages [::gf::stages::split $description]
    error_of {::gf::stages::chain $description $stages {pin A side {B 1} sense negative_unate}}
} -result {sg13g2_nor2_1: output Y does not switch with A at B=1}

# ---- deck lines ------------------------------------------------------------------

test stage-lines-nand3 {nand3_1 A: held gates on hi, stack nets kept inside} -body {
    set description [::gf::kit::describe sg13g2_nand3_1]
    set stages [::gf::stages::split $description]
    set chain [::gf::stages::chain $description $stages {pin A side {B 1 C 1} sense negative_unate}]
    lmap line [split [::gf::extract::stage_lines $description [lindex $chain 0]] \n] {lrange $line 0 4}
} -result {{XP0 out in dd bp} {XP1 out hi dd bp} {XP2 out hi dd bp} {XN0 out in internal_net2 bn} {XN1 internal_net2 hi internal_net3 bn} {XN2 internal_net3 hi ss bn}}

test stage-lines-xnor2 {xnor2_1 A with B=1: the output stage's A gate takes the complement} -body {
    set description [::gf::kit::describe sg13g2_xnor2_1]
    set stages [::gf::stages::split $description]
    set chain [::gf::stages::chain $description $stages {pin A side {B 1} sense positive_unate}]
    lmap line [split [::gf::extract::stage_lines $description [lindex $chain 1]] \n] {lrange $line 0 4}
} -result {{XP2 internal_net4 inb dd bp} {XP3 out hi internal_net4 bp} {XP4 out in dd bp} {XN2 internal_net3 inb ss bn} {XN3 out in internal_net3 bn} {XN4 internal_net3 hi ss bn}}

test free-stage-lines {the free stage sits at the top level with a source in every gate} -body {
    set description [::gf::kit::describe sg13g2_inv_1]
    set stages [::gf::stages::split $description]
    set entry [lindex [::gf::stages::chain $description $stages {pin A side {} sense negative_unate}] 0]
    set lines [split [::gf::extract::stage_lines $description $entry $::gf::extract::free_nets 1] \n]
    lmap line $lines {lrange $line 0 4}
} -result {{vg_XP0 g_XP0 cin 0} {XP0 cout g_XP0 supply supply} {vg_XN0 g_XN0 cin 0} {XN0 cout g_XN0 0 0}}

test perturbation-lines {each device is stepped up, then down, swept and set back in turn} -body {
    set lines [split [::gf::extract::perturbation_lines {XN0 -0.0125 XP0 0.0058} -0.1 0.3 0.001] \n]
    list [lsearch -all -inline -glob $lines alter*] [llength [lsearch -all -glob $lines "dc vcin -0.1 0.3 0.001"]] \
         [llength [lsearch -all -glob $lines "let shift_down_xp0_gain = *"]]
} -result {{{alter vg_XN0 = -0.0125} {alter vg_XN0 = 0} {alter vg_XN0 = 0.0125} {alter vg_XN0 = 0} {alter vg_XP0 = 0.0058} {alter vg_XP0 = 0} {alter vg_XP0 = -0.0058} {alter vg_XP0 = 0}} 4 1}

test cell-lines-gate-sources {every gate of the cell sits behind a source of its own} -body {
    set lines [split [::gf::extract::cell_lines [::gf::kit::describe sg13g2_nor2_1]] \n]
    list [llength [lsearch -all $lines vg_*]] [lindex $lines 0] [lrange [lindex $lines 1] 0 4]
} -result {4 {vg_XN0 g_XN0 A 0} {XN0 Y g_XN0 VSS VSS}}

# ---- thermal voltage ---------------------------------------------------------------

test thermal-voltage-25 {U_T at 25 C is 25.693 mV} -body {
    format %.3f [expr {1e3 * $ut}]
} -result 25.693

# ---- fit on synthetic sums -------------------------------------------------------

# Points of eq. (1) on the fit grid of a supply.
proc synthetic_points {vfit steps beta n eta {offset 0.0}} {
    set points {}
    for {set j 0} {$j <= $steps} {incr j} {
        for {set i 0} {$i <= $steps} {incr i} {
            set vgs [expr {$vfit * $i / $steps}]
            set vds [expr {$vfit * $j / $steps}]
            set current [expr {$beta * exp($vgs / ($n * $::ut)) * exp($eta * $vds / ($n * $::ut)) \
                * (1.0 - exp(-$vds / $::ut)) - $offset}]
            lappend points [list $vgs $vds $current]
        }
    }
    return $points
}

test fit-synthetic {the fit returns the parameters of eq. (1) within 1e-6} -body {
    set total [::gf::fit::moments [synthetic_points 0.2 40 3.3e-12 1.46 0.085] 0.2 $ut 0.1]
    set fit [::gf::fit::solve $total synthetic]
    list [expr {[relative [dict get $fit beta] 3.3e-12] < 1e-6}] \
         [expr {[relative [dict get $fit n] 1.46] < 1e-6}] \
         [expr {[relative [dict get $fit eta] 0.085] < 1e-6}] \
         [dict get $fit points] [expr {[dict get $fit rms] < 1e-6}]
} -result {1 1 1 1517 1}

test fit-filter-edge {points just below 0.1 V_fit are left out and those on it kept} -body {
    set points {}
    foreach vds {0.0199999 0.02 0.0200001} {
        foreach vgs {0.0 0.1 0.2 0.2000001} {
            lappend points [list $vgs $vds 1e-9]
        }
    }
    dict get [::gf::fit::moments $points 0.2 $ut 0.1] count
} -result 6

test fit-too-few {four points are fewer than three parameters plus two} -body {
    set points [lrange [synthetic_points 0.2 40 3.3e-12 1.46 0.085] end-3 end]
    error_of {::gf::fit::solve [::gf::fit::moments $points 0.2 $ut 0.1] synthetic}
} -result {synthetic: 4 fit points, fewer than the 5 that three parameters need}

test fit-five {five points fit} -body {
    set points [lrange [synthetic_points 0.2 40 3.3e-12 1.46 0.085] end-4 end]
    set points [lreplace $points 0 0 [list 0.05 0.2 [expr {3.3e-12 * exp(0.05 / (1.46 * $ut)) * exp(0.085 * 0.2 / (1.46 * $ut)) * (1 - exp(-0.2 / $ut))}]]]
    lappend points [list 0.2 0.1 [expr {3.3e-12 * exp(0.2 / (1.46 * $ut)) * exp(0.085 * 0.1 / (1.46 * $ut)) * (1 - exp(-0.1 / $ut))}]]
    set points [lrange $points 1 end]
    format %.6f [dict get [::gf::fit::solve [::gf::fit::moments $points 0.2 $ut 0.1] synthetic] n]
} -result 1.460000

test fit-non-positive {a point with a current of zero fails} -body {
    set points [synthetic_points 0.2 40 3.3e-12 1.46 0.085]
    lset points end 2 0.0
    error_of {::gf::fit::solve [::gf::fit::moments $points 0.2 $ut 0.1] synthetic}
} -result {synthetic: 1 of the fit points have a current that is not positive}

test fit-garbled-point {a point that is not three numbers fails} -body {
    error_of {::gf::fit::moments {{0.1 0.2 1e-9} {0.1 0.2}} 0.2 $ut 0.1}
} -result {fit point '0.1 0.2' is not {vgs vds current}}

test fit-garbled-sum {a sum that is not a number fails} -body {
    set total [::gf::fit::moments [synthetic_points 0.2 40 3.3e-12 1.46 0.085] 0.2 $ut 0.1]
    dict set total s12 nan?
    error_of {::gf::fit::solve $total synthetic}
} -result {synthetic: sum s12 is missing or not a number}

test fit-missing-sum {a missing sum fails} -body {
    set total [::gf::fit::moments [synthetic_points 0.2 40 3.3e-12 1.46 0.085] 0.2 $ut 0.1]
    dict unset total syy
    error_of {::gf::fit::solve $total synthetic}
} -result {synthetic: sum syy is missing or not a number}

test fit-singular {points on one gate voltage do not fix n} -body {
    set points [lsearch -all -inline -index 0 -real [synthetic_points 0.2 40 3.3e-12 1.46 0.085] 0.1]
    error_of {::gf::fit::solve [::gf::fit::moments $points 0.2 $ut 0.1] synthetic}
} -result {synthetic: the fit points do not fix all three parameters}

# ---- sums formed by ngspice --------------------------------------------------------

# The deck's lines form the sums of synthetic currents on the same grid; the
# pull-up currents carry an offset that makes some of them negative.
set sums_deck [::gf::spice::fill [::gf::read_text [file join $root tests cases fit_sums.sp.tpl]] \
    [dict create VFIT 0.2 STEP 0.005 UT $ut BETA_N 3.3e-12 N_N 1.46 ETA_N 0.085 \
        BETA_P 1.3e-11 N_P 1.52 ETA_P 0.06 OFFSET_P 2e-11 \
        MOMENTS [join [list [::gf::fit::moment_lines n 0.2 0.1] [::gf::fit::moment_lines p 0.2 0.1]] \n]] \
    fit_sums.sp.tpl]
set sums_names {}
foreach network {n p} {
    foreach name $::gf::fit::sums {
        lappend sums_names fit_${network}_$name
    }
}
set sums_measures [dict get [lindex [run_decks [list [dict create name fit-sums deck $sums_deck \
    expect $sums_names]]] 0] measures]

proc deck_sums {network} {
    set total [dict create]
    foreach name $::gf::fit::sums {
        dict set total $name [dict get $::sums_measures fit_${network}_$name]
    }
    return $total
}

test fit-deck-sums {ngspice forms the same sums as the Tcl reduction} -body {
    set tcl [::gf::fit::moments [synthetic_points 0.2 40 3.3e-12 1.46 0.085] 0.2 $ut 0.1]
    set deck [deck_sums n]
    lmap name $::gf::fit::sums {
        expr {abs([dict get $deck $name] - [dict get $tcl $name]) <= 1e-9 * max(1.0, abs([dict get $tcl $name]))}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test fit-deck-synthetic {the fit of the deck's sums returns the parameters within 1e-6} -body {
    set fit [::gf::fit::solve [deck_sums n] deck]
    list [expr {[relative [dict get $fit beta] 3.3e-12] < 1e-6}] \
         [expr {[relative [dict get $fit n] 1.46] < 1e-6}] \
         [expr {[relative [dict get $fit eta] 0.085] < 1e-6}]
} -result {1 1 1}

test fit-deck-non-positive {negative currents counted by the deck fail the fit} -body {
    set bad [dict get [deck_sums p] bad]
    list [expr {$bad > 0}] [string match "*of the fit points have a current that is not positive" \
        [error_of {::gf::fit::solve [deck_sums p] deck}]]
} -result {1 1}

# ---- equivalent inverter and eqs. (9) to (13) ------------------------------------

set pull_down {n 1.46 eta 0.085 ln_beta -26.42}
set pull_up   {n 1.52 eta 0.070 ln_beta -25.07}

test equivalent-hand {n by eq. (7), the ratio, b and c at one point by hand} -body {
    set eq [::gf::fit::equivalent $pull_down $pull_up $ut]
    # n = 2/(1/1.52 + 1/1.46) = 1.48940; ratio = exp(1.35) = 3.8574;
    # b = -n U_T 1.35 = -51.66 mV; c = n U_T (1 - ln(2/1.48940)) = 26.99 mV
    list [format %.5f [dict get $eq n]] [format %.4f [dict get $eq ratio]] \
         [format %.2f [expr {1e3 * [dict get $eq b]}]] [format %.2f [expr {1e3 * [dict get $eq c]}]]
} -result {1.48940 3.8574 -51.66 26.99}

test equivalent-balanced {a_f and a_g equal 1 + eta when both networks are alike, as eq. (25)} -body {
    set eq [::gf::fit::equivalent {n 1.5 eta 0.08 ln_beta -26} {n 1.5 eta 0.08 ln_beta -25} $ut]
    list [format %.6f [dict get $eq a_f]] [format %.6f [dict get $eq a_g]] [expr {[dict get $eq b] < 0}]
} -result {1.080000 1.080000 1}

test equivalent-b-sign {b takes the sign of ln(beta_n/beta_p), with the networks in both orders} -body {
    list [expr {[dict get [::gf::fit::equivalent $pull_down $pull_up $ut] b] < 0}] \
         [expr {[dict get [::gf::fit::equivalent $pull_up $pull_down $ut] b] > 0}]
} -result {1 1}

# Eq. (6) and eq. (11) solved for the output at inputs around the thresholds:
# the slope there must be -1 and the output V_OH or V_OL.
proc output_low_side {vin vdd pd pu} {
    # eq. (7) with the full exponent of eq. (6)
    set ut $::ut
    expr {$vdd - $ut * exp([dict get $pd ln_beta] - [dict get $pu ln_beta]) \
        * exp($vin / ([dict get $pd n] * $ut) - ($vdd - $vin) / ([dict get $pu n] * $ut) \
              + [dict get $pd eta] * $vdd / ([dict get $pd n] * $ut))}
}

proc output_high_side {vin vdd pd pu} {
    set ut $::ut
    expr {$ut * exp([dict get $pu ln_beta] - [dict get $pd ln_beta]) \
        * exp(($vdd - $vin) / ([dict get $pu n] * $ut) - $vin / ([dict get $pd n] * $ut) \
              + [dict get $pu eta] * $vdd / ([dict get $pu n] * $ut))}
}

test thresholds-eq6 {eqs. (9) and (10) are the unity-gain point of eq. (6)} -body {
    set model [::gf::fit::thresholds $pull_down $pull_up 0.2 $ut]
    set vil [dict get $model vil]
    set h 1e-6
    set slope [expr {([output_low_side [expr {$vil + $h}] 0.2 $pull_down $pull_up] \
        - [output_low_side [expr {$vil - $h}] 0.2 $pull_down $pull_up]) / (2 * $h)}]
    list [format %.5f $slope] \
         [expr {abs([output_low_side $vil 0.2 $pull_down $pull_up] - [dict get $model voh]) < 1e-9}]
} -result {-1.00000 1}

test thresholds-eq11 {eqs. (12) and (13) are the unity-gain point of eq. (11)} -body {
    set model [::gf::fit::thresholds $pull_down $pull_up 0.2 $ut]
    set vih [dict get $model vih]
    set h 1e-6
    set slope [expr {([output_high_side [expr {$vih + $h}] 0.2 $pull_down $pull_up] \
        - [output_high_side [expr {$vih - $h}] 0.2 $pull_down $pull_up]) / (2 * $h)}]
    list [format %.5f $slope] \
         [expr {abs([output_high_side $vih 0.2 $pull_down $pull_up] - [dict get $model vol]) < 1e-9}]
} -result {-1.00000 1}

test thresholds-margins {f and g of eq. (24) are twice the margins of eqs. (9) to (13)} -body {
    set eq [::gf::fit::equivalent $pull_down $pull_up $ut]
    set model [::gf::fit::thresholds $pull_down $pull_up 0.2 $ut]
    set f [expr {[dict get $eq a_f] * 0.2 + [dict get $eq b] - [dict get $eq c]}]
    set g [expr {-[dict get $eq a_g] * 0.2 + [dict get $eq b] + [dict get $eq c]}]
    list [expr {abs($f - 2 * ([dict get $model voh] - [dict get $model vil])) < 1e-12}] \
         [expr {abs($g + 2 * ([dict get $model vih] - [dict get $model vol])) < 1e-12}]
} -result {1 1}

# ---- ladder look-up ----------------------------------------------------------------

# Every parameter moves differently over the ladder, so that a mix-up of
# parameters or of ends shows.
set ladder [dict create]
foreach supply [::gf::config::get vfit] {
    dict set ladder [format %.2f $supply] [dict create \
        n_n [expr {1.4 + $supply}] eta_n [expr {0.08 - 0.05 * $supply}] \
        ln_beta_n [expr {-26.0 - 2.0 * $supply * $supply}] n_p [expr {1.5 + 0.3 * $supply}] \
        eta_p [expr {0.07 + 0.01 * $supply}] ln_beta_p [expr {-25.0 + $supply}]]
}

test lookup-on-point {a ladder supply returns its own parameters} -body {
    dict get [::gf::fit::lookup $ladder 0.20] ln_beta_n
} -result [expr {-26.0 - 2.0 * 0.2 * 0.2}]

test lookup-between {off the ladder points every parameter is interpolated on its own} -body {
    set values [::gf::fit::lookup $ladder 0.13]
    # 0.13 lies 1/3 of the way from 0.12 to 0.15
    set weight [expr {1.0 / 3.0}]
    lmap key {n_n eta_n ln_beta_n n_p eta_p ln_beta_p} {
        set low [dict get $ladder 0.12 $key]
        set high [dict get $ladder 0.15 $key]
        expr {abs([dict get $values $key] - ($low + $weight * ($high - $low))) < 1e-12}
    }
} -result {1 1 1 1 1 1}

test lookup-last-interval {a supply in the last interval lies between its ends} -body {
    set values [::gf::fit::lookup $ladder 0.49]
    set low [dict get $ladder 0.45 ln_beta_n]
    set high [dict get $ladder 0.50 ln_beta_n]
    expr {abs([dict get $values ln_beta_n] - ($low + 0.8 * ($high - $low))) < 1e-12}
} -result 1

test lookup-below {a supply below the ladder fails} -body {
    error_of {::gf::fit::lookup $ladder 0.03}
} -result {parameter look-up: 0.03 V lies outside the fitted supplies 0.04 V to 0.5 V}

test lookup-above {a supply above the ladder fails} -body {
    error_of {::gf::fit::lookup $ladder 0.60}
} -result {parameter look-up: 0.6 V lies outside the fitted supplies 0.04 V to 0.5 V}

test lookup-garbled {a parameter that is not a number fails} -body {
    set broken $ladder
    dict set broken 0.15 eta_p none
    error_of {::gf::fit::lookup $broken 0.13}
} -result {parameter look-up: parameter eta_p at 0.15 V is missing or not a number}

test lookup-not-a-supply {a supply that is not a number fails} -body {
    error_of {::gf::fit::lookup $ladder high}
} -result {parameter look-up: supply 'high' is not a number}

# ---- stage parameters and listed failures ---------------------------------------

# A made-up extraction of one stage at two supplies, with unequal values.
proc fake_stage {n_n eta_n ln_n n_p eta_p ln_p} {
    dict create pull_down [dict create n $n_n eta $eta_n ln_beta $ln_n rms 0.01] \
        pull_up [dict create n $n_p eta $eta_p ln_beta $ln_p rms 0.02]
}
set fake [dict create arcs [dict create \
    nokit_cell/A/none [dict create failures {} stages [dict create 0 [dict create \
        0.10 [fake_stage 1.40 0.08 -26.0 1.50 0.07 -25.0] \
        0.15 [fake_stage 1.46 0.06 -26.6 1.52 0.09 -25.4]]]] \
    nokit_cell/B/A0 [dict create failures {{0.10 path {} {no curve}}} stages {}]]]

test parameters-between {a stage's parameters between two supplies, each on its own} -body {
    set values [::gf::extract::parameters $fake nokit_cell/A/none 0 0.12]
    lmap key {n_n eta_n ln_beta_n n_p eta_p ln_beta_p} {format %.4f [dict get $values $key]}
} -result {1.4240 0.0720 -26.2400 1.5080 0.0780 -25.1600}

test parameters-outside {a stage's parameters above its fitted supplies fail} -body {
    error_of {::gf::extract::parameters $fake nokit_cell/A/none 0 0.16}
} -result {nokit_cell/A/none stage 0: 0.16 V lies outside the fitted supplies 0.1 V to 0.15 V}

test unlisted-failure {an arc state with a failure that the pending list lacks is named} -body {
    list [::gf::extract::unlisted $fake {gist-floor:extract:nokit_cell/A/none}] \
         [::gf::extract::unlisted $fake {gist-floor:extract:nokit_cell/B/A0}]
} -result {nokit_cell/B/A0 {}}

# ---- unity-gain points on synthetic curves ----------------------------------------

# A cubic whose gain G (1 - u^2/w^2), u = x - x0, peaks at x0.
proc cubic_curve {sense gain x0 width} {
    set u "(v(a)-$x0)"
    set body "($gain*$u - $gain*$u*$u*$u/(3*$width*$width))"
    expr {$sense < 0 ? "0.5 - $body" : "0.5 + $body"}
}

proc cubic_value {x sense gain x0 width} {
    set u [expr {$x - $x0}]
    set body [expr {$gain * $u - $gain * $u * $u * $u / (3.0 * $width * $width)}]
    expr {$sense < 0 ? 0.5 - $body : 0.5 + $body}
}

# The measuring rule worked in Tcl on the curve's sweep points: ngspice's
# deriv (central differences inside, three points at the ends), then linear
# interpolation of the gain between points.
proc rule_crossings {xs ys sense} {
    set count [llength $xs]
    set gains {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k == 0} {
            set slope [expr {(-3.0 * [lindex $ys 0] + 4.0 * [lindex $ys 1] - [lindex $ys 2]) / ([lindex $xs 2] - [lindex $xs 0])}]
        } elseif {$k == $count - 1} {
            set slope [expr {(3.0 * [lindex $ys end] - 4.0 * [lindex $ys end-1] + [lindex $ys end-2]) / ([lindex $xs end] - [lindex $xs end-2])}]
        } else {
            set slope [expr {([lindex $ys $k+1] - [lindex $ys $k-1]) / ([lindex $xs $k+1] - [lindex $xs $k-1])}]
        }
        lappend gains [expr {$sense * $slope - 1.0}]
    }
    set result {}
    for {set k 1} {$k < $count} {incr k} {
        set before [lindex $gains $k-1]
        set after [lindex $gains $k]
        if {($before > 0) != ($after > 0)} {
            lappend result [expr {[lindex $xs $k-1] + $before / ($before - $after) * ([lindex $xs $k] - [lindex $xs $k-1])}]
        }
    }
    return $result
}

proc curve_run {name curve sense {steps 400}} {
    set step [expr {2.0 / $steps}]
    set deck [::gf::spice::fill [::gf::read_text [file join $::root tests cases unity_curve.sp.tpl]] \
        [dict create CURVE $curve START -0.5 STOP 1.5 STEP $step \
            LINES [::gf::curve::lines curve y $sense {}]] unity_curve.sp.tpl]
    lassign [::gf::curve::names curve {}] always optional
    set outcome [lindex [run_decks [list [dict create name $name deck $deck expect $always optional $optional]]] 0]
    dict get $outcome measures
}

proc sweep_points {steps} {
    lmap k [lseq 0 $steps] {expr {-0.5 + 2.0 * $k / $steps}}
}

proc lseq {from to} {
    set result {}
    for {set k $from} {$k <= $to} {incr k} {
        lappend result $k
    }
    return $result
}

foreach {case sense x0} {inverting -1 0.4137 non-inverting 1 0.4137 last-interval -1 1.3340} {
    test unity-$case "unity-gain points of a $case cubic follow the measuring rule" -body {
        set measures [curve_run unity-$case [cubic_curve $sense 3.0 $x0 0.2] $sense]
        set result [::gf::curve::read $measures curve $sense 1.0 {} synthetic]
        set xs [sweep_points 400]
        set ys [lmap x $xs {cubic_value $x $sense 3.0 $x0 0.2}]
        lassign [rule_crossings $xs $ys $sense] first second
        # analytic crossings of the gain, for the size of the rule's error
        set half [expr {0.2 * sqrt(1.0 - 1.0 / 3.0)}]
        list [close_to [dict get $result vil] $first 1e-6] [close_to [dict get $result vih] $second 1e-6] \
             [close_to [dict get $result vil] [expr {$x0 - $half}] 1e-4] \
             [close_to [dict get $result vih] [expr {$x0 + $half}] 1e-4] \
             [expr {abs([dict get $result vil] / 0.005 - round([dict get $result vil] / 0.005)) > 0.01}]
    } -result {1 1 1 1 1}
}

test unity-last-interval-place {the second crossing of the last case lies in the last interval} -body {
    set x0 1.3340
    set half [expr {0.2 * sqrt(1.0 - 1.0 / 3.0)}]
    expr {$x0 + $half > 1.495 && $x0 + $half < 1.5}
} -result 1

test unity-outputs {V_OH and V_OL are the outputs at the unity-gain points, named by sense} -body {
    set measures [curve_run unity-outputs [cubic_curve -1 3.0 0.4137 0.2] -1]
    set result [::gf::curve::read $measures curve -1 1.0 {} synthetic]
    list [close_to [dict get $result voh] [cubic_value [dict get $result vil] -1 3.0 0.4137 0.2] 1e-4] \
         [close_to [dict get $result vol] [cubic_value [dict get $result vih] -1 3.0 0.4137 0.2] 1e-4] \
         [expr {[dict get $result voh] > [dict get $result vol]}]
} -result {1 1 1}

test unity-no-gain {a curve of gain 0.4 has no gain} -body {
    set measures [curve_run unity-no-gain "0.5 - 0.4*v(a)" -1]
    set result [::gf::curve::read $measures curve -1 1.0 {} synthetic]
    list [dict get $result gain] [format %.6f [dict get $result peak]]
} -result {none 0.400000}

test unity-one {a curve with one unity-gain point fails} -body {
    set measures [curve_run unity-one "-(1.5*v(a) - v(a)*v(a)/2)" -1]
    error_of {::gf::curve::read $measures curve -1 1.0 {} synthetic}
} -result {synthetic: curve curve has 1 unity-gain points, not two}

test unity-three {a curve with three unity-gain points fails} -body {
    set measures [curve_run unity-three "-(v(a) + 0.5*sin(3*pi*(v(a)+0.5)/2)*2/(3*pi))" -1]
    error_of {::gf::curve::read $measures curve -1 1.0 {} synthetic}
} -result {synthetic: curve curve has 3 unity-gain points, not two}

test unity-outside {a point outside the rails is kept and flagged} -body {
    set measures [curve_run unity-outside [cubic_curve -1 3.0 0.95 0.2] -1]
    set result [::gf::curve::read $measures curve -1 1.0 {} synthetic]
    list [dict get $result gain] [dict get $result outside]
} -result {yes vih}

test unity-missing {two crossings without V_IL fail} -body {
    error_of {::gf::curve::read {curve_crossings 2 curve_peak 3.0 curve_vih 0.6 curve_out_vil 0.9 curve_out_vih 0.1} \
        curve -1 1.0 {} synthetic}
} -result {synthetic: curve curve has two unity-gain points but no curve_vil}

test unity-garbled-count {a crossing count that is no whole number fails} -body {
    error_of {::gf::curve::read {curve_crossings 1.5 curve_peak 3.0} curve -1 1.0 {} synthetic}
} -result {synthetic: curve curve has a crossing count of 1.5}

test unity-no-count {a curve without its crossing count fails} -body {
    error_of {::gf::curve::read {curve_peak 3.0} curve -1 1.0 {} synthetic}
} -result {synthetic: curve curve has no crossings}

test unity-order {V_IH below V_IL fails} -body {
    error_of {::gf::curve::read {curve_crossings 2 curve_peak 3.0 curve_vil 0.6 curve_vih 0.4 curve_out_vil 0.9 curve_out_vih 0.1} \
        curve -1 1.0 {} synthetic}
} -result {synthetic: curve curve has V_IH 0.4 V not above V_IL 0.6 V}

# ---- inv_1 decks -----------------------------------------------------------------

set inv [::gf::kit::describe sg13g2_inv_1]
set inv_stages [::gf::stages::split $inv]
set inv_arc {pin A side {} sense negative_unate}
set inv_entry [lindex [::gf::stages::chain $inv $inv_stages $inv_arc] 0]

proc stage_run {vfit} {
    set job [::gf::extract::stage_job $::inv $::inv_arc $::inv_entry $vfit]
    set outcome [lindex [run_decks [list $job]] 0]
    ::gf::extract::stage_result [dict get $outcome measures] $vfit "inv_1 at $vfit V" \
        $::inv $::inv_entry [dict get $job steps]
}

proc path_run {vdd {steps ""}} {
    set job [::gf::extract::path_job $::inv $::inv_stages $::inv_arc $vdd $steps]
    set outcome [lindex [run_decks [list $job]] 0]
    ::gf::curve::read [dict get $outcome measures] path -1 $vdd {} "inv_1 at $vdd V"
}

set inv_020 [stage_run 0.20]

# n from the currents at half and full gate drive, eta from those at half and
# full drain voltage, both at the other voltage at V_fit.
proc hand_slopes {result side vfit} {
    set ut $::ut
    set full [dict get $result spot $side full]
    set n [expr {($vfit / 2.0) / ($ut * log($full / [dict get $result spot $side half_gate]))}]
    set reduced_full [expr {log($full) - log(1.0 - exp(-$vfit / $ut))}]
    set reduced_half [expr {log([dict get $result spot $side half_drain]) - log(1.0 - exp(-$vfit / (2.0 * $ut)))}]
    set eta [expr {($reduced_full - $reduced_half) * $n * $ut / ($vfit / 2.0)}]
    return [list $n $eta]
}

foreach side {pull_down pull_up} {
    test fit-hand-n-$side "inv_1 at 0.20 V: n of the $side network by hand within 5 %" -body {
        lassign [hand_slopes $inv_020 $side 0.20] n eta
        set fitted [dict get $inv_020 $side n]
        list [expr {[relative $n $fitted] < 0.05}] [format %.3f $n] [format %.3f $fitted]
    } -match glob -result {1 *}

    test fit-hand-eta-$side "inv_1 at 0.20 V: eta of the $side network by hand within 5 %" -body {
        lassign [hand_slopes $inv_020 $side 0.20] n eta
        set fitted [dict get $inv_020 $side eta]
        list [expr {[relative $eta $fitted] < 0.05}] [format %.4f $eta] [format %.4f $fitted]
    } -match glob -result {1 *}
}

test curve-second-simulation {inv_1 at 0.10 V: V_IL and V_IH from a ten times finer step within 0.5 mV} -body {
    set coarse [path_run 0.10]
    set fine [path_run 0.10 4000]
    list [close_to [dict get $coarse vil] [dict get $fine vil] 0.5e-3] \
         [close_to [dict get $coarse vih] [dict get $fine vih] 0.5e-3] \
         [format %.3f [expr {1e3 * ([dict get $coarse vil] - [dict get $fine vil])}]] \
         [format %.3f [expr {1e3 * ([dict get $coarse vih] - [dict get $fine vih])}]]
} -match glob -result {1 1 * *}

test curve-inv-60mv {inv_1 at 0.06 V: V_IL near 45 mV and V_IH above the rail, no error} -body {
    set result [path_run 0.06]
    list [close_to [dict get $result vil] 0.045 0.003] [expr {[dict get $result vih] > 0.06}] \
         [dict get $result outside]
} -result {1 1 vih}

test curve-stage-and-path {inv_1: the stage deck's own curve and the path curve agree} -body {
    set path [path_run 0.20]
    set stage [dict get $inv_020 curve]
    list [close_to [dict get $path vil] [dict get $stage vil] 1e-6] \
         [close_to [dict get $path vih] [dict get $stage vih] 1e-6]
} -result {1 1}

test stage-result-garbled {a stage deck's measures without a sum fail} -body {
    set job [::gf::extract::stage_job $inv $inv_arc $inv_entry 0.20]
    set measures [dict get [lindex [run_decks [list $job]] 0] measures]
    dict unset measures fit_p_s12
    error_of {::gf::extract::stage_result $measures 0.20 broken $inv $inv_entry [dict get $job steps]}
} -result {broken, pull_up network: sum s12 is missing or not a number}

file delete -force $work
cleanupTests
