# =============================================================================
# anchor.test
# Crossings, table lookup, measurement and anchor decks
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch anchor]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---- crossings ---------------------------------------------------------------

test crossing-off-grid {a rising crossing between samples} -body {
    ::gf::wave::crossing {0 1 2 3} {0 0.4 0.8 1.2} 0.6 rise t
} -result 1.5

test crossing-last-interval {a crossing in the last interval} -body {
    ::gf::wave::crossing {0 1 2 3} {0 0.1 0.2 1.2} 0.6 rise t
} -result 2.4

test crossing-falling {a falling crossing, values in the other order} -body {
    ::gf::wave::crossing {0 1 2 3} {1.2 0.8 0.4 0} 0.6 fall t
} -result 1.5

test crossing-unequal-steps {unequal samples in both orders give the mirrored time} -body {
    list [format %.12g [::gf::wave::crossing {0 1 3} {0 0.2 1.2} 0.6 rise t]] \
         [format %.12g [::gf::wave::crossing {0 1 3} {1.2 1.0 0} 0.6 fall t]]
} -result {1.8 1.8}

test crossing-on-sample {a sample on the level counts once} -body {
    ::gf::wave::crossings {0 1 2} {0 0.6 1.2} 0.6 rise
} -result 1.0

test crossing-direction {a falling crossing is no rising one} -body {
    ::gf::wave::crossings {0 1 2} {1.2 0.6 0} 0.3 rise
} -result {}

test crossing-none {no crossing fails} -body {
    error_of {::gf::wave::crossing {0 1 2} {0 0.1 0.2} 0.6 rise output}
} -match glob -result {output: 0 rise crossings of 0.6 V, not one}

test crossing-two {two crossings fail} -body {
    error_of {::gf::wave::crossing {0 1 2 3 4} {0 1 0 1 1} 0.6 rise output}
} -match glob -result {output: 2 rise crossings*}

test crossing-garbled {times and values of unequal length fail} -body {
    error_of {::gf::wave::crossings {0 1 2} {0 1} 0.5 rise}
} -match glob -result {*3 times and 2 values}

test integral-triangle {trapezoid integral of a sampled triangle} -body {
    ::gf::wave::integral {0 1 2 3 4} {0 1 2 1 0}
} -result 4.0

# ---- table lookup ------------------------------------------------------------

# Every corner differs; expected values are bilinear by hand.
set index1 {1 2 4}
set index2 {10 20 40}
set values {{1 2 3} {5 7 11} {13 17 19}}

test lookup-grid {a grid point returns its entry} -body {
    ::gf::table::lookup $index1 $index2 $values 2 40
} -result 11.0

test lookup-first-intervals {off the grid in both axes} -body {
    ::gf::table::lookup $index1 $index2 $values 1.5 15
} -result 3.75

test lookup-last-intervals {last interval of both axes} -body {
    ::gf::table::lookup $index1 $index2 $values 3 30
} -result 13.5

test lookup-asymmetric {unequal fractions in the two axes} -body {
    ::gf::table::lookup $index1 $index2 $values 1.25 35
} -result 4.5625

test lookup-axes-swapped {the transposed table gives the same value with the axes swapped} -body {
    set transposed {{1 5 13} {2 7 17} {3 11 19}}
    ::gf::table::lookup $index2 $index1 [lmap row {0 1 2} {lmap column {0 1 2} {lindex $values $column $row}}] 35 1.25
} -result 4.5625

test lookup-outside {a point outside the index fails} -body {
    error_of {::gf::table::lookup $index1 $index2 $values 4.5 20}
} -match glob -result {*outside the index 1 to 4}

test lookup-garbled {a row of the wrong length fails} -body {
    error_of {::gf::table::lookup $index1 $index2 {{1 2 3} {5 7} {13 17 19}} 2 20}
} -match glob -result {*row has 2 values for 3 index_2 points}

test lookup-not-increasing {an index that is not increasing fails} -body {
    error_of {::gf::table::lookup {1 4 2} $index2 $values 2 20}
} -match glob -result {*not increasing*}

test refine-midpoints {midpoints of the listed intervals are added} -body {
    ::gf::table::refine {0.01 0.02 0.04 0.08} {0 2}
} -result {0.01 0.015 0.02 0.04 0.06 0.08}

# Allowance is max(5 % of 1.0, 2 ps) for the first pair, max(5 % of 10 ps, 2 ps) for the second.
test error-ratio-limits {just inside and just past the percentage and the floor} -body {
    list [expr {[::gf::table::error_ratio 1.0499 1.0 5 0.002] <= 1}] \
         [expr {[::gf::table::error_ratio 1.0501 1.0 5 0.002] > 1}] \
         [expr {[::gf::table::error_ratio 0.0119 0.010 5 0.002] <= 1}] \
         [expr {[::gf::table::error_ratio 0.0121 0.010 5 0.002] > 1}]
} -result {1 1 1 1}

# ---- between-points check ----------------------------------------------------

# Linear tables on a 2 x 2 grid, checked at 3 x 3 points; two off-grid points
# are given errors of 10 % and 20 %.
proc between_points {first second} {
    set points [dict create]
    foreach edge {rise fall} {
        foreach slew {1 2 3} {
            foreach load {1 2 3} {
                set value [expr {double($slew + $load)}]
                dict set points 0 $edge $slew $load \
                    [dict create delay $value transition $value capacitance 1.0]
            }
        }
    }
    dict set points 0 rise 2 1 delay [expr {3.0 * (1 + $first)}]
    dict set points 0 rise 1 2 delay [expr {3.0 * (1 + $second)}]
    return $points
}

test between-worst-order1 {the larger error is the worst, second point larger} -body {
    set check [::gf::anchor::between_check [between_points 0.10 0.20] 1 {1 3} {1 3} {1 2 3} {1 2 3} 5 0]
    list [dict get $check worst slew] [dict get $check worst load] [dict get $check slew_intervals] \
        [dict get $check load_intervals]
} -result {1 2 0 0}

test between-worst-order2 {the larger error is the worst, first point larger} -body {
    set check [::gf::anchor::between_check [between_points 0.20 0.10] 1 {1 3} {1 3} {1 2 3} {1 2 3} 5 0]
    list [dict get $check worst slew] [dict get $check worst load]
} -result {2 1}

test between-clean {exact tables pass} -body {
    set check [::gf::anchor::between_check [between_points 0 0] 1 {1 3} {1 3} {1 2 3} {1 2 3} 5 0]
    list [dict get $check worst ratio] [dict get $check slew_intervals] [dict get $check count]
} -result {0.0 {} 20}

# ---- pin capacitance ---------------------------------------------------------

proc capacitance_points {first second} {
    set points [dict create]
    foreach arc {0 1} value [list $first $second] {
        foreach edge {rise fall} {
            dict set points $arc $edge 1 1 [dict create delay 1 transition 1 capacitance $value]
        }
    }
    return $points
}
set twoStates {
    {pin B1 side {A1 0 A2 0} sense negative_unate}
    {pin B1 side {A1 1 A2 0} sense negative_unate}
}

test capacitance-largest-order1 {the largest over a pin's states, second larger} -body {
    dict get [::gf::anchor::pin_capacitances $twoStates [capacitance_points 0.002 0.003] 1 1 B1] B1
} -result {rise_capacitance 0.003 fall_capacitance 0.003}

test capacitance-largest-order2 {the largest over a pin's states, first larger} -body {
    dict get [::gf::anchor::pin_capacitances $twoStates [capacitance_points 0.003 0.002] 1 1 B1] B1
} -result {rise_capacitance 0.003 fall_capacitance 0.003}

test capacitance-missing {an input without an arc state fails} -body {
    error_of {::gf::anchor::pin_capacitances $twoStates [capacitance_points 0.003 0.002] 1 1 {A1 B1}}
} -match glob -result {input A1 has no rise capacitance}

# ---- measurement on a waveform written by hand --------------------------------

# Input rises from 1 ns to 2 ns, output falls linearly from 1.5 ns to 3.5 ns,
# and the input source carries a triangle of -2 uA peak over 1 ns to 2 ns.
# By hand: delay 2.5 - 1.5 = 1.0 ns; fall transition (20 % to 80 %) 3.1 - 1.9
# = 1.2 ns; charge 1 fC over 1.2 V = 0.8333 fF.
proc hand_waveform {final} {
    set times {}
    set input {}
    set output {}
    set current {}
    for {set k 0} {$k <= 20} {incr k} {
        set t [expr {0.25 * $k}]
        lappend times [expr {$t * 1e-9}]
        lappend input [expr {1.2 * min(1.0, max(0.0, $t - 1.0))}]
        lappend output [expr {1.2 * (1.0 - min(1.0, max(0.0, ($t - 1.5) / 2.0)))}]
        lappend current [expr {abs($t - 1.5) < 0.5 ? -2e-6 * (1.0 - abs($t - 1.5) / 0.5) : 0.0}]
    }
    lset output end $final
    return [dict create names {time v(A) v(Y) i(vin)} columns [list $times $input $output $current]]
}
set inverterArc {pin A side {} sense negative_unate}

test measure-hand {delay, transition and capacitance by hand} -body {
    set levels [::gf::anchor::thresholds]
    set result [::gf::anchor::measure [hand_waveform 0.0] $inverterArc Y fall $levels hand]
    list [close_to [dict get $result delay] 1.0 1e-9] [close_to [dict get $result transition] 1.2 1e-9] \
        [close_to [dict get $result capacitance] [expr {1e-3 / 1.2}] 1e-9]
} -result {1 1 1}

# Rail tolerance is 1 % of 1.20 V, so 12 mV.
test measure-settled-inside {an output 11.9 mV off the rail is settled} -body {
    set result [::gf::anchor::measure [hand_waveform 0.0119] $inverterArc Y fall [::gf::anchor::thresholds] hand]
    dict exists $result delay
} -result 1

test measure-settled-past {an output 12.1 mV off the rail fails} -body {
    error_of {::gf::anchor::measure [hand_waveform 0.0121] $inverterArc Y fall [::gf::anchor::thresholds] hand}
} -match glob -result {hand: output ends at 0.0121 V, not settled*}

test measure-negative-charge {a charge of the wrong sign fails} -body {
    set table [hand_waveform 0.0]
    set current [lmap value [lindex [dict get $table columns] 3] {expr {-$value}}]
    dict set table columns [lreplace [dict get $table columns] 3 3 $current]
    error_of {::gf::anchor::measure $table $inverterArc Y fall [::gf::anchor::thresholds] hand}
} -match glob -result {*not positive}

test measure-missing-vector {a waveform without the output fails} -body {
    set table [hand_waveform 0.0]
    dict set table names {time v(A) v(Z) i(vin)}
    error_of {::gf::anchor::measure $table $inverterArc Y fall [::gf::anchor::thresholds] hand}
} -match glob -result {data holds no vector v(y)*}

# ---- anchor decks ------------------------------------------------------------

set description [::gf::kit::describe sg13g2_inv_1]
set levels [::gf::anchor::thresholds]

proc anchor_point {divider} {
    set job [::gf::anchor::job $::description $::inverterArc fall 0.107 {0.0115 0.133} $::levels $divider]
    set outcome [lindex [::gf::spice::run [list $job]] 0]
    lmap file {wave_0.txt wave_1.txt} {
        ::gf::anchor::measure [dict get $outcome data $file] $::inverterArc Y fall $::levels $file
    }
}

set coarse [with_runner $work {anchor_point 1}]
set fine   [with_runner $work {anchor_point 10}]

test anchor-finer-step {a deck with a ten times finer step agrees within 1 %} -body {
    set result {}
    foreach a $coarse b $fine {
        foreach kind {delay transition capacitance} {
            lappend result [expr {abs([dict get $a $kind] / [dict get $b $kind] - 1) < 0.01}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test anchor-charge-second-simulation {pin capacitance against ngspice's own integral} -body {
    set deck [read [set channel [open [file join $root tests cases pin_charge.sp]]]][close $channel]
    set outcome [with_runner $work {::gf::spice::run [list [dict create name charge deck $deck expect {charge}]]}]
    set reference [expr {-[dict get [lindex $outcome 0] measures charge] / 1.2 * 1e12}]
    set job [::gf::anchor::job $description $inverterArc fall 0.107 {0.0115} $levels]
    set ours [with_runner $work {
        set data [dict get [lindex [::gf::spice::run [list $job]] 0] data wave_0.txt]
        dict get [::gf::anchor::measure $data $inverterArc Y fall $levels point] capacitance
    }]
    list [expr {abs($ours / $reference - 1) < 0.01}] [expr {$ours > 0.002 && $ours < 0.006}]
} -result {1 1}

test anchor-workers {the same anchor decks give identical results with one worker and with four} -body {
    set jobs [lmap slew {0.01 0.0485 0.235 1.14} {
        ::gf::anchor::job $description $inverterArc rise $slew {0.001 0.0588} $levels
    }]
    set results {}
    foreach workers {1 4} {
        with_runner [file join $work workers$workers] {
            ::gf::spice::configure -use_cache 0
            set outcomes [::gf::spice::run $jobs -jobs $workers]
        }
        lappend results [lmap outcome $outcomes {
            lmap file {wave_0.txt wave_1.txt} {
                ::gf::anchor::measure [dict get $outcome data $file] $inverterArc Y rise $levels $file
            }
        }]
    }
    list [expr {[lindex $results 0] eq [lindex $results 1]}] [llength [lindex $results 0]]
} -result {1 4}

test anchor-ramp {the index slew is the 20 % to 80 % time of the ramp} -body {
    format %.6f [::gf::anchor::ramp_ns 0.06 rise $levels]
} -result 0.100000

test anchor-edges {input edge for each sense} -body {
    list [::gf::anchor::input_edge negative_unate rise] [::gf::anchor::input_edge negative_unate fall] \
         [::gf::anchor::input_edge positive_unate rise] [::gf::anchor::input_edge positive_unate fall]
} -result {fall rise rise fall}

file delete -force $work
cleanupTests
