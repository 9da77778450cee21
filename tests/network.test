# =============================================================================
# network.test
# Network reading of the threshold spread and its one-point check
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch network]
set build [file join $root build]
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
set nand3_entry [lindex [::gf::stages::chain $nand3 $nand3_stages {pin A side {B 1 C 1} sense negative_unate}] 0]
set nand3_steps [::gf::extract::threshold_steps $nand3 $nand3_entry]

# Shifts of V_IL and V_IH per device, in volts, around a nominal 0.10 / 0.12 V.
proc shifted {changes} {
    set result [dict create]
    dict for {device pair} $changes {
        dict set result $device [list [expr {0.10 + [lindex $pair 0]}] [expr {0.12 + [lindex $pair 1]}]]
    }
    return $result
}

set plain {
    XN0 {0.006 0.006} XN1 {0.003 0.003} XN2 {0.003 0.003}
    XP0 {-0.003 -0.003} XP1 {-0.001 -0.001} XP2 {-0.001 -0.001}
}

test weights-hand {weights are shift ratios, and the network spreads their root-sum-square} -body {
    set reading [::gf::sigma::network_reading $nand3 $nand3_entry {0.10 0.12} $nand3_steps [shifted $plain] made-up]
    set sigma_n [dict get $nand3_steps XN0]
    # pull-down: sigma_n sqrt(1 + 0.5^2 + 0.5^2); pull-up: sigma_p sqrt(1 + 2 (1/3)^2)
    set down [expr {abs($sigma_n) * sqrt(1.5)}]
    set up [expr {[dict get $nand3_steps XP0] * sqrt(1.0 + 2.0 / 9.0)}]
    list [format %.4f [dict get $reading devices XN1 w_il]] [format %.4f [dict get $reading devices XP1 w_ih]] \
         [expr {abs([dict get $reading sigma_pn_il] - sqrt($down * $down + $up * $up)) < 1e-12}]
} -result {0.5000 0.3333 1}

test weights-orientation {a held-on device stepped the wrong way gives a negative weight, which fails} -body {
    set changes $plain
    dict set changes XN1 {-0.003 -0.003}
    error_of {::gf::sigma::network_reading $nand3 $nand3_entry {0.10 0.12} $nand3_steps [shifted $changes] made-up}
} -result {made-up: XN1 has a weight of -0.5 on V_IL, against its network's switching device}

test weights-floor {a weight just above the floor is kept, one just below fails} -body {
    set kept $plain
    dict set kept XP1 {0.00027 0.00027}
    set failed $plain
    dict set failed XP1 {0.00033 0.00033}
    list [format %.2f [dict get [::gf::sigma::network_reading $nand3 $nand3_entry {0.10 0.12} $nand3_steps \
            [shifted $kept] made-up] devices XP1 w_il]] \
         [error_of {::gf::sigma::network_reading $nand3 $nand3_entry {0.10 0.12} $nand3_steps [shifted $failed] made-up}]
} -result {-0.09 {made-up: XP1 has a weight of -0.11 on V_IL, against its network's switching device}}

test weights-no-shift {a switching device that does not move V_IL fails} -body {
    set changes $plain
    dict set changes XN0 {0.0000005 0.006}
    error_of {::gf::sigma::network_reading $nand3 $nand3_entry {0.10 0.12} $nand3_steps [shifted $changes] made-up}
} -result {made-up: the step of XN0 shifts V_IL by less than 1 uV}

test weights-missing {a device without a stepped curve fails} -body {
    set changes $plain
    dict unset changes XN2
    error_of {::gf::sigma::network_reading $nand3 $nand3_entry {0.10 0.12} $nand3_steps [shifted $changes] made-up}
} -result {made-up: XN2 has no stepped curve}

test weights-stepped-missing {a stepped curve with two crossings but no V_IL fails with its folder} -body {
    error_of {::gf::curve::read {shift_xn1_crossings 2 shift_xn1_peak 3.0 shift_xn1_vih 0.12 shift_xn1_out_vil 0.14 shift_xn1_out_vih 0.01} \
        shift_xn1 -1 0.15 {} "ngspice run in build/runs/nokit, XN1 stepped"}
} -result {ngspice run in build/runs/nokit, XN1 stepped: curve shift_xn1 has two unity-gain points but no shift_xn1_vil}

test steps-orientation {a threshold step lowers an NMOS gate and raises a PMOS gate} -body {
    list [expr {[dict get $nand3_steps XN0] < 0}] [expr {[dict get $nand3_steps XP0] > 0}] \
         [format %.2f [expr {1e3 * [dict get $nand3_steps XN0]}]]
} -result {1 1 -12.57}

# ---- weights from the extraction -----------------------------------------------------

foreach cell {sg13g2_inv_1 sg13g2_buf_8} {
    test readings-agree-$cell "$cell: both readings agree within 0.1 mV at every supply with gain" -body {
        set extraction [extraction_of $cell]
        set description [::gf::kit::describe $cell]
        set worst 0.0
        dict for {key arc} [dict get $extraction arcs] {
            dict for {index ladder} [dict get $arc stages] {
                set paper [dict get [::gf::sigma::stage $description [lindex [dict get $arc chain] $index]] sigma_pn]
                dict for {supply result} $ladder {
                    if {![dict exists $result network]} continue
                    foreach side {il ih} {
                        set worst [expr {max($worst, abs([dict get $result network sigma_pn_$side] - $paper))}]
                    }
                }
            }
        }
        expr {$worst < 1e-4}
    } -result 1
}

# The held-on NMOS weight of nand3_1 A at 0.15 V from a deck stepped the
# other way.
test weight-second-simulation {nand3_1 held-on NMOS: weights from +sigma_VT and -sigma_VT within 10 %} -body {
    set extraction [extraction_of sg13g2_nand3_1]
    set forward [dict get $extraction arcs sg13g2_nand3_1/A/B1C1 stages 0 0.15 network devices XN1]
    set arc {pin A side {B 1 C 1} sense negative_unate}
    set job [::gf::extract::stage_job $nand3 $arc $nand3_entry 0.15 -1]
    set outcome [lindex [with_runner $work {::gf::spice::run [list $job]}] 0]
    set result [::gf::extract::stage_result [dict get $outcome measures] 0.15 reversed $nand3 $nand3_entry [dict get $job steps]]
    set backward [dict get $result network devices XN1]
    set values {}
    foreach side {il ih} {
        lappend values [dict get $forward w_$side] [dict get $backward w_$side]
    }
    set within 1
    foreach {one two} $values {
        if {abs($one / $two - 1.0) > 0.10 || $one < 0 || $one > 1 || $two < 0 || $two > 1} {
            set within 0
        }
    }
    puts "held-on XN1 of nand3_1 at 0.15 V: w_IL [format %.3f [lindex $values 0]] and [format %.3f [lindex $values 1]],\
        w_IH [format %.3f [lindex $values 2]] and [format %.3f [lindex $values 3]] from +sigma_VT and -sigma_VT"
    set within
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
