# =============================================================================
# network.test
# Network reading of the threshold spread and its one-point check
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch network]
set settings [::gf::config::get network]

proc extraction_of {cell} {
    ::gf::data::read [file join $::build extract $cell.tcl]
}

# ---- draws ---------------------------------------------------------------------

test draw-repeat {one seed gives the same draws, another seed other draws} -body {
    set one [::gf::draw::normals 7 5]
    list [expr {$one eq [::gf::draw::normals 7 5]}] [expr {$one ne [::gf::draw::normals 8 5]}] [llength $one]
} -result {1 1 5}

test draw-moments {20000 draws have a mean near 0 and a variance near 1} -body {
    set values [::gf::draw::normals 1234 20000]
    set mean [expr {[::tcl::mathop::+ {*}$values] / 20000.0}]
    set deviation [::gf::stats::deviation $values]
    # four standard errors: 0.028 for the mean, 0.02 for the deviation
    list [expr {abs($mean) < 0.028}] [expr {abs($deviation - 1.0) < 0.02}]
} -result {1 1}

test draw-odd-count {an odd count is served whole} -body {
    llength [::gf::draw::normals 3 7]
} -result 7

test draw-garbled-seed {a seed that is not a whole number of zero or more fails} -body {
    list [error_of {::gf::draw::normals -1 3}] [error_of {::gf::draw::normals abc 3}]
} -result {{seed '-1' is not a whole number of zero or more} {seed 'abc' is not a whole number of zero or more}}

test draw-garbled-count {a negative count fails} -body {
    error_of {::gf::draw::normals 3 -2}
} -result {draw count '-2' is not a whole number of zero or more}

test deviation-hand {the sample standard deviation of 1, 2, 3, 4 is 1.29099} -body {
    format %.5f [::gf::stats::deviation {1 2 3 4}]
} -result 1.29099

test deviation-short {a spread of one value fails} -body {
    error_of {::gf::stats::deviation {1.0}}
} -result {a spread of 1 values}

# ---- weights on made-up shifts ---------------------------------------------------

set nand3 [::gf::kit::describe sg13g2_nand3_1]
set nand3_stages [::gf::stages::split $nand3]
set nand3_arc {pin A side {B 1 C 1} sense negative_unate}
set nand3_entry [lindex [::gf::stages::chain $nand3 $nand3_stages $nand3_arc] 0]
set nand3_steps [::gf::extract::threshold_steps $nand3 $nand3_entry]
foreach device [dict get $nand3 transistors] {
    dict set nand3_sigmas [dict get $device name] [dict get $device sigma_vt]
}
set sigma_n [dict get $nand3_sigmas XN0]
set sigma_p [dict get $nand3_sigmas XP0]

# V_IL and V_IH per device stepped up, then down, in volts around a nominal
# 0.10 / 0.12 V.
proc shifted {changes} {
    set result [dict create]
    dict for {device change} $changes {
        lassign $change il_up ih_up il_down ih_down
        dict set result $device [list [expr {0.10 + $il_up}] [expr {0.12 + $ih_up}] \
            [expr {0.10 + $il_down}] [expr {0.12 + $ih_down}]]
    }
    return $result
}

proc reading_of {changes} {
    ::gf::sigma::network_reading $::nand3 $::nand3_entry $::nand3_steps [shifted $changes] made-up
}

# Up and down shifts unequal, so that either step alone gives another weight
# (XN1 on V_IL: 4/7 up, 2/5 down, 1/2 central).
set plain {
    XN0 {0.007 0.007 -0.005 -0.005}
    XN1 {0.004 0.003 -0.002 -0.001}
    XN2 {0.004 0.004 -0.002 -0.002}
    XP0 {-0.004 -0.004 0.002 0.002}
    XP1 {-0.0015 -0.0015 0.0005 0.0005}
    XP2 {-0.0015 -0.0015 0.0005 0.0005}
}

test weights-hand {weights are ratios of central differences, and the network spreads their root-sum-square} -body {
    set reading [reading_of $plain]
    set il [expr {sqrt($sigma_n ** 2 * (1.0 + 0.25 + 0.25) + $sigma_p ** 2 * (1.0 + 2.0 / 9.0))}]
    set ih [expr {sqrt($sigma_n ** 2 * (1.0 + 1.0 / 9.0 + 0.25) + $sigma_p ** 2 * (1.0 + 2.0 / 9.0))}]
    list [format %.4f [dict get $reading devices XN1 w_il]] [format %.4f [dict get $reading devices XN1 w_ih]] \
         [format %.4f [dict get $reading devices XP1 w_ih]] \
         [expr {abs([dict get $reading sigma_pn_il] - $il) < 1e-12}] \
         [expr {abs([dict get $reading sigma_pn_ih] - $ih) < 1e-12}]
} -result {0.5000 0.3333 0.3333 1 1}

test weights-orientation {a held-on device stepped the wrong way gives negative weights, which fail} -body {
    set changes $plain
    dict set changes XN1 {-0.004 -0.003 0.002 0.001}
    error_of {reading_of $changes}
} -result {made-up: weights below the floor of -0.1 against the network's switching device, XN1 -0.5 on V_IL, XN1 -0.3333 on V_IH}

test weights-floor {a weight just above the floor is kept, one just below fails} -body {
    set kept $plain
    dict set kept XP1 {0.0003 0.0003 -0.000294 -0.000294}
    set failed $plain
    dict set failed XP1 {0.0003 0.0003 -0.000306 -0.000306}
    list [format %.3f [dict get [reading_of $kept] devices XP1 w_il]] [error_of {reading_of $failed}]
} -result {-0.099 {made-up: weights below the floor of -0.1 against the network's switching device, XP1 -0.101 on V_IL, XP1 -0.101 on V_IH}}

test weights-floor-misses {the weights below the floor are listed for the extraction, none for a plain reading} -body {
    set changes $plain
    dict set changes XN2 {-0.0012 0.004 0.0012 -0.002}
    dict set changes XP2 {-0.0015 0.0008 0.0005 -0.0001}
    set reading [::gf::sigma::weigh $nand3 $nand3_entry $nand3_steps [shifted $changes] made-up]
    list [::gf::sigma::floor_misses $reading] \
         [::gf::sigma::floor_misses [::gf::sigma::weigh $nand3 $nand3_entry $nand3_steps [shifted $plain] made-up]]
} -result {{{XN2 -0.2 on V_IL} {XP2 -0.15 on V_IH}} {}}

test weights-no-shift {steps of the switching device that move V_IL by less than 1 uV fail, by 1.2 uV pass} -body {
    set still $plain
    dict set still XN0 {0.0000004 0.007 -0.0000004 -0.005}
    set moved $plain
    dict set moved XN0 {0.0000006 0.007 -0.0000006 -0.005}
    list [error_of {reading_of $still}] [format %.0f [dict get [reading_of $moved] devices XN1 w_il]]
} -result {{made-up: the steps of XN0 move V_IL by less than 1 uV} 5000}

test weights-missing {a device without stepped curves fails} -body {
    set changes $plain
    dict unset changes XN2
    error_of {reading_of $changes}
} -result {made-up: XN2 has no stepped curve}

test weights-missing-down {a device without its curve stepped down, or with a garbled level, fails} -body {
    set shifts [shifted $plain]
    dict set shifts XN2 {0.104 0.124}
    set garbled [shifted $plain]
    dict set garbled XN2 {0.104 0.124 abc 0.118}
    list [error_of {::gf::sigma::network_reading $nand3 $nand3_entry $nand3_steps $shifts made-up}] \
         [error_of {::gf::sigma::network_reading $nand3 $nand3_entry $nand3_steps $garbled made-up}]
} -result {{made-up: XN2 has stepped levels '0.104 0.124', not V_IL and V_IH stepped up and down} {made-up: XN2 has stepped levels '0.104 0.124 abc 0.118', not V_IL and V_IH stepped up and down}}

test weights-stepped-missing {a stepped curve with two crossings but no V_IL fails with its folder} -body {
    error_of {::gf::curve::read {shift_down_xn1_crossings 2 shift_down_xn1_peak 3.0 shift_down_xn1_vih 0.12 shift_down_xn1_out_vil 0.14 shift_down_xn1_out_vih 0.01} \
        shift_down_xn1 -1 0.15 {} "ngspice run in build/runs/nokit, XN1 stepped down"}
} -result {ngspice run in build/runs/nokit, XN1 stepped down: curve shift_down_xn1 has two unity-gain points but no shift_down_xn1_vil}

test steps-orientation {a threshold step lowers an NMOS gate and raises a PMOS gate, by the configured fraction of sigma_VT} -body {
    set whole [::gf::extract::threshold_steps $nand3 $nand3_entry 1.0]
    list [expr {[dict get $nand3_steps XN0] < 0}] [expr {[dict get $nand3_steps XP0] > 0}] \
         [format %.3f [expr {1e3 * [dict get $nand3_steps XN0]}]] [format %.2f [expr {1e3 * [dict get $whole XN0]}]]
} -result {1 1 -3.144 -12.57}

test steps-garbled-fraction {a step fraction of zero or not a number fails} -body {
    list [error_of {::gf::extract::threshold_steps $nand3 $nand3_entry 0}] \
         [error_of {::gf::extract::threshold_steps $nand3 $nand3_entry abc}]
} -result {{threshold step fraction '0' is not a number above zero} {threshold step fraction 'abc' is not a number above zero}}

# ---- weights from the extraction -----------------------------------------------------

foreach cell {sg13g2_inv_1 sg13g2_buf_8} {
    test readings-agree-$cell "$cell: both readings agree within 0.1 mV at every supply with gain" -body {
        set extraction [extraction_of $cell]
        set description [::gf::kit::describe $cell]
        set worst 0.0
        set count 0
        dict for {key arc} [dict get $extraction arcs] {
            dict for {index ladder} [dict get $arc stages] {
                set paper [dict get [::gf::sigma::stage $description [lindex [dict get $arc chain] $index]] sigma_pn]
                dict for {supply result} $ladder {
                    if {![dict exists $result network]} continue
                    incr count
                    foreach side {il ih} {
                        set worst [expr {max($worst, abs([dict get $result network sigma_pn_$side] - $paper))}]
                    }
                }
            }
        }
        list [expr {$count > 0}] [expr {$worst < 1e-4}]
    } -result {1 1}
}

# Weight of a device on one side from one step alone, over that of the
# switching device, against the nominal curve.
proc one_sided {result device reference side direction} {
    set position [expr {($side eq "ih") + ($direction eq "down" ? 2 : 0)}]
    set sign [expr {$direction eq "up" ? 1.0 : -1.0}]
    set level [dict get $result curve v$side]
    set per_volt {}
    foreach name [list $device $reference] {
        set stepped [lindex [dict get $result shifts $name] $position]
        lappend per_volt [expr {$sign * ($stepped - $level) / abs([dict get $result steps $name])}]
    }
    expr {[lindex $per_volt 0] / [lindex $per_volt 1]}
}

test one-sided-hand {one step alone gives its own shift ratio} -body {
    set result [dict create curve {vil 0.10 vih 0.12} steps $nand3_steps shifts [shifted $plain]]
    list [format %.4f [one_sided $result XN1 XN0 il up]] [format %.4f [one_sided $result XN1 XN0 il down]]
} -result {0.5714 0.4000}

# nand3_1 A at 0.15 V run again with steps of +-sigma_VT, once for the tests
# below.
proc whole_steps {} {
    if {![info exists ::whole_outcome]} {
        set job [::gf::extract::stage_job $::nand3 $::nand3_arc $::nand3_entry 0.15 1.0]
        set outcome [lindex [with_runner $::work {::gf::spice::run [list $job]}] 0]
        set ::whole_outcome [list [dict get $outcome measures] [dict get $job steps]]
    }
    return $::whole_outcome
}

proc whole_result {measures} {
    lassign [whole_steps] unused steps
    ::gf::extract::stage_result $measures 0.15 "nand3_1 at 0.15 V, +-sigma_VT" $::nand3 $::nand3_entry $steps
}

test weight-second-simulation {nand3_1 held-on NMOS: weights from the sigma_VT/4 and the sigma_VT central differences within 10 %} -body {
    set quarter [dict get [extraction_of sg13g2_nand3_1] arcs sg13g2_nand3_1/A/B1C1 stages 0 0.15 network devices XN1]
    set whole [dict get [whole_result [lindex [whole_steps] 0]] network devices XN1]
    set values {}
    foreach side {il ih} {
        lappend values [dict get $quarter w_$side] [dict get $whole w_$side]
    }
    set within 1
    foreach {one two} $values {
        if {abs($one / $two - 1.0) > 0.10 || $one < 0 || $one > 1 || $two < 0 || $two > 1} {
            set within 0
        }
    }
    puts "held-on XN1 of nand3_1 at 0.15 V: w_IL [format %.3f [lindex $values 0]] and [format %.3f [lindex $values 1]],\
        w_IH [format %.3f [lindex $values 2]] and [format %.3f [lindex $values 3]] from +-sigma_VT/4 and +-sigma_VT"
    set within
} -result 1

test weight-step-linear {nand3_1 held-on NMOS at 0.15 V: the weights of the +sigma_VT/4 and -sigma_VT/4 steps alone within 5 %} -body {
    set result [dict get [extraction_of sg13g2_nand3_1] arcs sg13g2_nand3_1/A/B1C1 stages 0 0.15]
    set within 1
    set text {}
    foreach side {il ih} {
        set up [one_sided $result XN1 XN0 $side up]
        set down [one_sided $result XN1 XN0 $side down]
        if {abs($up / $down - 1.0) > 0.05} {
            set within 0
        }
        lappend text [format "w_%s %.3f and %.3f" [string toupper $side] $up $down]
    }
    puts "held-on XN1 of nand3_1 at 0.15 V from the +sigma_VT/4 and -sigma_VT/4 steps alone: [join $text {, }]"
    set within
} -result 1

test network-lost-gain {a curve stepped down without gain leaves the reading undefined and keeps the fits} -body {
    set measures [lindex [whole_steps] 0]
    foreach field {vil vih out_vil out_vih} {
        dict unset measures shift_down_xn1_$field
    }
    dict set measures shift_down_xn1_crossings 0.0
    dict set measures shift_down_xn1_peak 0.9
    set result [whole_result $measures]
    list [dict exists $result network] [dict get $result network_lost] [dict exists $result pull_down n] \
         [dict exists $result shifts XN1] [dict exists $result shifts XN0]
} -result {0 {the curve has no gain with XN1 stepped down} 1 0 1}

test network-lost-floor {a weight below the floor leaves the reading undefined with the weight} -body {
    set measures [lindex [whole_steps] 0]
    set up [dict get $measures shift_up_xn1_vih]
    dict set measures shift_up_xn1_vih [dict get $measures shift_down_xn1_vih]
    dict set measures shift_down_xn1_vih $up
    set result [whole_result $measures]
    list [dict exists $result network] [dict get $result network_lost]
} -match glob -result {0 {weights below the floor of -0.1, XN1 -0.* on V_IH}}

test network-spread-low {nand3_1 A: the network reading has a spread at 0.12 V} -body {
    set result [dict get [extraction_of sg13g2_nand3_1] arcs sg13g2_nand3_1/A/B1C1 stages 0 0.12]
    if {[dict exists $result network]} {
        puts [format "nand3_1 A at 0.12 V: sigma_pn,IL %.2f mV, sigma_pn,IH %.2f mV" \
            [expr {1e3 * [dict get $result network sigma_pn_il]}] [expr {1e3 * [dict get $result network sigma_pn_ih]}]]
    } elseif {[dict exists $result network_lost]} {
        set reading [::gf::sigma::weigh $nand3 $nand3_entry [dict get $result steps] [dict get $result shifts] "nand3_1 A at 0.12 V"]
        puts [format "nand3_1 A at 0.12 V: no network reading, %s; without the floor, sigma_pn,IL %.2f mV and sigma_pn,IH %.2f mV" \
            [dict get $result network_lost] \
            [expr {1e3 * [dict get $reading sigma_pn_il]}] [expr {1e3 * [dict get $reading sigma_pn_ih]}]]
    }
    dict exists $result network
} -result 1

# ---- one-point check of the network reading (R19) ----------------------------------

proc run_check {tree label} {
    # The check runs in the tree given, on the extraction of the main build.
    set script [file join $::work check-$label.tcl]
    ::gf::write_text $script [string map [list @TREE@ $tree @BUILD@ $::build @RUNS@ [file join $::work runs-$label] \
            @CACHE@ [file join $::work cache-$label]] {
        source [file join {@TREE@} lib load.tcl]
        ::gf::config::load
        ::gf::spice::configure -runs {@RUNS@} -cache {@CACHE@}
        set settings [::gf::config::get network]
        set cell [dict get $settings check_cell]
        set key [dict get $settings check_arc]
        set extraction [::gf::data::read [file join {@BUILD@} extract $cell.tcl]]
        set supply [::gf::extract::lowest_peak [dict get $extraction arcs $key] [dict get $settings peak_gain]]
        puts [::gf::sigma::draw_check [::gf::kit::describe $cell] $extraction $key $supply \
            [dict get $settings draws] [dict get $settings seed]]
    }]
    exec [info nameofexecutable] $script
}

set check [run_check $root clean]
puts [format "network check, nand3_1 A at %s V, %d draws: V_IL spread %.2f mV against sigma_pn,IL/2 %.2f mV (%+.1f %%),\
    V_IH spread %.2f mV against %.2f mV (%+.1f %%); first-order spreads %.2f and %.2f mV" \
    [dict get $check supply] [dict get $check count] \
    [expr {1e3 * [dict get $check spread_il]}] [expr {1e3 * [dict get $check model_il]}] [dict get $check error_il] \
    [expr {1e3 * [dict get $check spread_ih]}] [expr {1e3 * [dict get $check model_ih]}] [dict get $check error_ih] \
    [expr {1e3 * [dict get $check linear_il]}] [expr {1e3 * [dict get $check linear_ih]}]]

test network-check-supply {the check sits at 0.15 V or above, and every sample has V_IL and V_IH} -body {
    list [expr {[dict get $check supply] >= 0.15}] [dict get $check missing]
} -result {1 {}}

test network-check {nand3_1 A: V_IL and V_IH spreads within 10 % of sigma_pn/2 of the network reading} -body {
    list [expr {abs([dict get $check error_il]) <= [dict get $settings limit_pct]}] \
         [expr {abs([dict get $check error_ih]) <= [dict get $settings limit_pct]}]
} -result {1 1}

test network-check-planted {doubled held-on weights put the check further off, past 10 %} -body {
    set tree [file join $work planted]
    file delete -force $tree
    file mkdir $tree
    foreach folder {bin lib config decks} {
        file copy [file join $root $folder] [file join $tree $folder]
    }
    exec patch -p1 -s -d $tree -i [file join $root tests faults held_on_double.patch]
    set planted [run_check $tree planted]
    puts [format "network check with doubled held-on weights: V_IL %+.1f %%, V_IH %+.1f %%" \
        [dict get $planted error_il] [dict get $planted error_ih]]
    list [expr {abs([dict get $planted error_il]) > [dict get $settings limit_pct]}] \
         [expr {abs([dict get $planted error_ih]) > [dict get $settings limit_pct]}] \
         [expr {abs([dict get $planted error_il]) > abs([dict get $check error_il])}]
} -result {1 1 1}

test network-patch-marked {the planted patch says in its first line that it is a deliberate test bug} -body {
    string match "Deliberate test bug:*" [lindex [split [::gf::read_text [file join $root tests faults held_on_double.patch]] \n] 0]
} -result 1

file delete -force $work
cleanupTests
