# =============================================================================
# anchor.test
# Anchor decks, their measures, table lookup and refinement
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests waveform.tcl]

set work [scratch anchor]

# ---- crossings of the waveform route -------------------------------------------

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

# ---- wrdata files of the waveform route ----------------------------------------

test wrdata-good {columns by name} -body {
    set path [::gf::write_text [file join $work good.txt] " time v(a)\n 0 1\n 1e-9 2\n"]
    ::gf::wave::parse_wrdata $path
} -result {names {time v(a)} columns {{0 1e-9} {1 2}}}

test wrdata-garbled {a non-numeric field fails} -body {
    set path [::gf::write_text [file join $work bad.txt] " time v(a)\n 0 1\n 1e-9 x\n"]
    error_of {::gf::wave::parse_wrdata $path}
} -match glob -result {*'x', which is not a number*}

test wrdata-short-row {a short row fails} -body {
    set path [::gf::write_text [file join $work short.txt] " time v(a)\n 0 1\n 1e-9\n"]
    error_of {::gf::wave::parse_wrdata $path}
} -match glob -result {*holds 1 fields, not 2*}

test wrdata-missing {a missing data file fails} -body {
    error_of {::gf::wave::parse_wrdata [file join $work none.txt]}
} -match glob -result {*missing data file*}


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

# The midpoint of 0.0485 and 0.107 is 0.07775 exactly, but its double sum is
# not, so an unrounded midpoint would be a new point in the next round.
test midpoints-rounded {a checked midpoint is the point that refine writes} -body {
    list [::gf::table::midpoints {0.0485 0.107 0.235}] [::gf::table::refine {0.0485 0.107 0.235} {0 1}]
} -result {{0.07775 0.171} {0.0485 0.07775 0.107 0.171 0.235}}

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

# ---- scalars of one load -----------------------------------------------------

# Input rises at 1.5 ns; the output falls through 80 % at 1.9 ns, 50 % at
# 2.5 ns and 20 % at 3.1 ns, and the input source delivers 1 fC. By hand:
# delay 1.0 ns, fall transition 1.2 ns, 1 fC over 1.2 V = 0.8333 fF.
proc hand_measures {args} {
    set values [dict create t_in 1.5e-9 t_mid 2.5e-9 t_mid_last 2.5e-9 t_low 3.1e-9 \
        t_low_last 3.1e-9 t_high 1.9e-9 t_high_last 1.9e-9 v_final 0.0 charge -1.0 points 120.0]
    foreach {name value} $args {
        dict set values $name $value
    }
    set measures [dict create]
    dict for {name value} $values {
        dict set measures ${name}_0 $value
    }
    return $measures
}
set inverterArc {pin A side {} sense negative_unate}
set levels [::gf::anchor::thresholds]

test point-hand {delay, transition and capacitance by hand} -body {
    set result [::gf::anchor::point [hand_measures] 0 $inverterArc fall $levels hand]
    list [close_to [dict get $result delay] 1.0 1e-9] [close_to [dict get $result transition] 1.2 1e-9] \
        [close_to [dict get $result capacitance] [expr {1e-3 / 1.2}] 1e-12] [dict get $result points] \
        [close_to [dict get $result edge_time] 1.2e-9 1e-18] [dict get $result mid]
} -result {1 1 1 120 1 2.5e-9}

# Rail tolerance is 1 % of 1.20 V, so 12 mV, on either rail.
test point-settled-inside {an output 11.9 mV off the rail is settled} -body {
    set low  [::gf::anchor::point [hand_measures v_final 0.0119] 0 $inverterArc fall $levels hand]
    set high [::gf::anchor::point [hand_measures v_final 1.1881 charge 1.0] 0 $inverterArc rise $levels hand]
    list [dict exists $low delay] [dict exists $high delay]
} -result {1 1}

test point-settled-past-low {an output 12.1 mV above the low rail fails} -body {
    error_of {::gf::anchor::point [hand_measures v_final 0.0121] 0 $inverterArc fall $levels "run in /x"}
} -match glob -result {run in /x: output ends at 0.0121 V, not settled at 0.0 V}

test point-settled-past-high {an output 12.1 mV below the high rail fails} -body {
    error_of {::gf::anchor::point [hand_measures v_final 1.1879 charge 1.0] 0 $inverterArc rise $levels hand}
} -match glob -result {hand: output ends at 1.1879 V, not settled at 1.2*}

test point-two-crossings {an output that crosses its 50 % level twice fails} -body {
    error_of {::gf::anchor::point [hand_measures t_mid_last 2.7e-9] 0 $inverterArc fall $levels hand}
} -match glob -result {hand: output crosses its mid level more than once (2.5 ns and 2.7 ns)}

test point-two-crossings-low {an output that crosses its 20 % level twice fails} -body {
    error_of {::gf::anchor::point [hand_measures t_low 2.9e-9] 0 $inverterArc fall $levels hand}
} -match glob -result {hand: output crosses its low level more than once*}

test point-negative-charge {a charge of the wrong sign fails} -body {
    error_of {::gf::anchor::point [hand_measures charge 1.0] 0 $inverterArc fall $levels hand}
} -match glob -result {*not positive}

test point-missing {a load without its charge measure fails} -body {
    error_of {::gf::anchor::point [dict remove [hand_measures] charge_0] 0 $inverterArc fall $levels hand}
} -result {hand: no measure charge_0}

# ---- deck text ---------------------------------------------------------------

set description [::gf::kit::describe sg13g2_inv_1]

test job-loads-rise {loads that do not rise fail} -body {
    error_of {::gf::anchor::job $description $inverterArc fall 0.107 {0.0115 0.0051} $levels}
} -result {anchor deck of sg13g2_inv_1 A: loads do not rise at 0.0051 pF}

test job-previous-below {a previous point at the first load fails} -body {
    error_of {::gf::anchor::job $description $inverterArc fall 0.107 {0.0115 0.026} $levels \
        {load 0.0115 edge_time 1e-11 mid 1e-10}}
} -result {anchor deck of sg13g2_inv_1 A: loads do not rise at 0.0115 pF}

test job-no-loads {a deck without loads fails} -body {
    error_of {::gf::anchor::job $description $inverterArc fall 0.107 {} $levels}
} -result {anchor deck of sg13g2_inv_1 A without loads}

test job-expect {every load has its named scalars} -body {
    set job [::gf::anchor::job $description $inverterArc fall 0.107 {0.0051 0.0115} $levels]
    list [llength [dict get $job expect]] [lrange [dict get $job expect] 0 2] \
        [regexp {compose loads values 0 5.100000e-15 1.150000e-14 0} [dict get $job deck]]
} -result {20 {t_in_0 t_mid_0 t_mid_last_0} 1}

test job-ramp-pieces {the ramp is drawn in equal pieces from start to end} -body {
    set job [::gf::anchor::job $description $inverterArc fall 0.06 {0.0051} $levels]
    regexp {pwl\(([^)]*)\)} [dict get $job deck] -> points
    list [llength $points] [lrange $points 0 1] [lrange $points end-1 end]
} -result {24 {0 0} {1.500000000e-10 1.2}}

test anchor-ramp {the index slew is the 20 % to 80 % time of the ramp} -body {
    format %.6f [::gf::anchor::ramp_ns 0.06 rise $levels]
} -result 0.100000

test anchor-edges {input edge for each sense} -body {
    list [::gf::anchor::input_edge negative_unate rise] [::gf::anchor::input_edge negative_unate fall] \
         [::gf::anchor::input_edge positive_unate rise] [::gf::anchor::input_edge positive_unate fall]
} -result {fall rise rise fall}

# ---- anchor decks ------------------------------------------------------------

# Runs one deck and returns its points, one dict per load.
proc deck_points {job arc output_edge} {
    set outcome [lindex [::gf::spice::run [list $job]] 0]
    set result {}
    for {set index 0} {$index < [llength [dict get $job expect]] / [llength [::gf::anchor::quantities]]} {incr index} {
        lappend result [::gf::anchor::point [dict get $outcome measures] $index $arc $output_edge \
            $::levels "[dict get $outcome folder] load $index"]
    }
    return $result
}

# The waveform route writes the same deck's waveforms and measures them in Tcl.
test anchor-waveform-route {measures agree with the waveform route within 0.2 %} -body {
    set job [::gf::anchor::job $description $inverterArc fall 0.107 {0.0115} $levels]
    dict set job deck [string map [list \
        ".control\n" ".control\nset wr_singlescale\nset wr_vecnames\n" \
        "  tran \$&step \$&stop 0 \$&step\n" "  tran \$&step \$&stop 0 \$&step\n  wrdata wave.txt v(A) v(Y) i(vin)\n"] \
        [dict get $job deck]]
    with_runner [file join $work waveform] {
        ::gf::spice::configure -use_cache 0
        set outcome [lindex [::gf::spice::run [list $job]] 0]
    }
    set measured [::gf::anchor::point [dict get $outcome measures] 0 $inverterArc fall $levels route]
    set table [::gf::wave::parse_wrdata [file join [dict get $outcome folder] wave.txt]]
    set waveform [::gf::wave::anchor_point $table A Y rise fall $levels 1.2]
    puts "waveform route: measures $measured, waveform $waveform"
    lmap quantity {delay transition capacitance} {
        expr {[relative [dict get $measured $quantity] [dict get $waveform $quantity]] < 0.002}
    }
} -result {1 1 1}

# Fastest and slowest slew with every load of the base grid, so that the
# largest load is reached through the chain of steps; the smallest and the
# largest load are compared.
set cornerErrors {}
foreach output_edge {rise fall} {
    foreach slew [list [lindex [::gf::config::get anchor slews] 0] [lindex [::gf::config::get anchor slews] end]] {
        set loads [::gf::config::get anchor loads]
        set coarse [with_runner $work {
            deck_points [::gf::anchor::job $description $inverterArc $output_edge $slew $loads $levels] \
                $inverterArc $output_edge
        }]
        set fine [with_runner $work {
            deck_points [::gf::anchor::job $description $inverterArc $output_edge $slew $loads $levels {} 10] \
                $inverterArc $output_edge
        }]
        foreach position {0 end} {
            set a [lindex $coarse $position]
            set b [lindex $fine $position]
            set load [lindex $loads $position]
            foreach quantity {delay transition capacitance} {
                set error [expr {100.0 * ([dict get $a $quantity] / [dict get $b $quantity] - 1)}]
                lappend cornerErrors [format "%s %s ns %s pF %s %+.3f %%" $output_edge $slew $load $quantity $error]
                test anchor-finer-step-$output_edge-$slew-$load-$quantity \
                    "$quantity at a grid corner within 1 % of a ten times finer step" -body {
                    expr {abs($error) < 1.0}
                } -result 1
            }
        }
    }
}
puts "finer step at the grid corners: [join $cornerErrors {; }]"

test anchor-charge-second-simulation {pin capacitance against ngspice's own integral} -body {
    set deck [::gf::read_text [file join $root tests cases pin_charge.sp]]
    set outcome [with_runner $work {::gf::spice::run [list [dict create name charge deck $deck expect {charge}]]}]
    set reference [expr {-[dict get [lindex $outcome 0] measures charge] / 1.2 * 1e12}]
    set ours [with_runner $work {
        dict get [lindex [deck_points [::gf::anchor::job $description $inverterArc fall 0.107 {0.0115} $levels] \
            $inverterArc fall] 0] capacitance
    }]
    list [expr {[relative $ours $reference] < 0.01}] [expr {$ours > 0.002 && $ours < 0.006}]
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
        lappend results [lmap outcome $outcomes {dict get $outcome measures}]
    }
    list [expr {[lindex $results 0] eq [lindex $results 1]}] [llength [lindex $results 0]]
} -result {1 4}

test anchor-one-load {a deck of one load runs} -body {
    with_runner $work {
        set points [deck_points [::gf::anchor::job $description $inverterArc rise 0.235 {0.026} $levels] \
            $inverterArc rise]
    }
    list [llength $points] [expr {[dict get [lindex $points 0] delay] > 0}]
} -result {1 1}

test anchor-upper-never {an output that never reaches the slew's upper level fails and names the folder} -body {
    set job [::gf::anchor::job $description $inverterArc fall 0.107 {0.0115} $levels]
    dict set job deck [string map {"v(Y)=0.96 fall" "v(Y)=1.5 fall"} [dict get $job deck]]
    with_runner [file join $work upper] {
        error_of {::gf::spice::run [list $job]}
    }
} -match regexp -result {ngspice run in \S+/runs/anchor-sg13g2_inv_1-A-none-fall-s0.107-[0-9a-f]+: .*t_high_0}

# The stop time is moved to 5 ps past the output's 20 % crossing, where the
# output is still 0.1 V or more above its rail.
test anchor-not-settled {a stop time at which the output has not settled fails and names the folder} -body {
    set job [::gf::anchor::job $description $inverterArc fall 0.107 {0.0115} $levels]
    with_runner [file join $work settled] {
        set clean [lindex [::gf::spice::run [list $job]] 0]
        set early [expr {[dict get $clean measures t_low_0] + 5e-12}]
        regexp {let stop = (\S+)\n} [dict get $job deck] -> stop
        dict set job deck [string map [list "let stop = $stop\n" "let stop = [format %.6e $early]\n"] [dict get $job deck]]
        error_of {deck_points $job $inverterArc fall}
    }
} -match regexp -result {\S+/runs/anchor-sg13g2_inv_1-A-none-fall-s0.107-[0-9a-f]+ load 0: output ends at 0\.[1-9]\d* V, not settled at 0.0 V}

# ---- refinement --------------------------------------------------------------

set inverterFunction [dict create function !A unate {A negative_unate} arcs [list $inverterArc]]

test anchor-refine-one-slew {a round with one new slew runs only that slew's points} -body {
    with_runner [file join $work refine] {
        ::gf::spice::configure -use_cache 0
        set first [::gf::anchor::simulate $description $inverterFunction {} {0.0485 0.235} {0.0051 0.0588}]
        set second [::gf::anchor::simulate $description $inverterFunction [dict get $first points] \
            {0.0485 0.107 0.235} {0.0051 0.0588}]
    }
    set kept 1
    foreach edge {rise fall} {
        foreach slew {0.0485 0.235} {
            if {[dict get $first points 0 $edge $slew] ne [dict get $second points 0 $edge $slew]} {
                set kept 0
            }
        }
    }
    list [dict get $first cost transients] [dict get $second cost transients] [dict get $second cost decks] \
        [dict get $second cost runs] [llength [dict keys [dict get $second points 0 rise]]] $kept
} -result {8 4 2 2 3 1}

test anchor-refine-nothing {a round with no new point runs no deck} -body {
    with_runner [file join $work refine] {
        set again [::gf::anchor::simulate $description $inverterFunction [dict get $second points] \
            {0.0485 0.107} {0.0051}]
    }
    list [dict get $again cost decks] [dict get $again cost transients]
} -result {0 0}

# A load added in a later round starts its deck from the measured load below.
test anchor-previous-chain {a deck that starts from an earlier point agrees with a finer step within 0.2 %} -body {
    with_runner [file join $work chain] {
        set first [::gf::anchor::simulate $description $inverterFunction {} {0.107} {0.0051}]
        set second [::gf::anchor::simulate $description $inverterFunction [dict get $first points] \
            {0.107} {0.0051 0.0588}]
        set fine [deck_points [::gf::anchor::job $description $inverterArc fall 0.107 {0.0051 0.0588} $levels {} 10] \
            $inverterArc fall]
    }
    set job [::gf::anchor::job $description $inverterArc fall 0.107 {0.0588} $levels \
        [::gf::anchor::below [dict get $first points] 0 fall 0.107 0.0588]]
    set chained [dict get $second points 0 fall 0.107 0.0588]
    list [regexp {compose loads values 5.100000e-15 5.880000e-14 0} [dict get $job deck]] \
        {*}[lmap quantity {delay transition capacitance} {
            expr {[relative [dict get $chained $quantity] [dict get [lindex $fine 1] $quantity]] < 0.002}
        }]
} -result {1 1 1 1}

test anchor-below-order {the nearest load below is picked whatever the order of the points} -body {
    set points [dict create]
    foreach load {0.0115 0.001 0.0051} {
        dict set points 0 fall 0.107 $load [dict create edge_time $load mid 1.0]
    }
    set reversed [dict create]
    foreach load {0.0051 0.001 0.0115} {
        dict set reversed 0 fall 0.107 $load [dict create edge_time $load mid 1.0]
    }
    list [dict get [::gf::anchor::below $points 0 fall 0.107 0.0115] load] \
         [dict get [::gf::anchor::below $reversed 0 fall 0.107 0.0115] load] \
         [::gf::anchor::below $points 0 fall 0.107 0.001] [::gf::anchor::below $points 0 rise 0.107 0.02]
} -result {0.0051 0.0051 {} {}}

# ---- previous build ----------------------------------------------------------

# Entries of the build at 1363c0d that differ from this build's by more than
# 0.5 % are run again with the present deck and with a ten times finer step.
set previous [::gf::liberty::read_timing [file join $root [::gf::config::get report previous_liberty]]]
set previousTables [dict get [lindex [dict get $previous sg13g2_inv_1] 0] tables]
set groups [dict create]
foreach entry [::gf::config::get report previous_checked] {
    lassign $entry cell table slew load
    dict lappend groups [list [string range $table 0 3] $slew] $load
}
set previousErrors {}
dict for {group loads} $groups {
    lassign $group output_edge slew
    set loads [lsort -real $loads]
    with_runner [file join $work previous] {
        set present [deck_points [::gf::anchor::job $description $inverterArc $output_edge $slew $loads $levels] \
            $inverterArc $output_edge]
        set fine [deck_points [::gf::anchor::job $description $inverterArc $output_edge $slew $loads $levels {} 10] \
            $inverterArc $output_edge]
    }
    foreach load $loads a $present b $fine {
        set table [dict get $previousTables ${output_edge}_transition]
        set row [lsearch -real -exact [dict get $table index_1] $slew]
        set column [lsearch -real -exact [dict get $table index_2] $load]
        set old [lindex [dict get $table values] $row $column]
        set reference [dict get $b transition]
        lappend previousErrors [format "%s %s ns %s pF: 1363c0d %+.2f %%, present %+.3f %%" $output_edge $slew $load \
            [expr {100.0 * ($old / $reference - 1)}] [expr {100.0 * ([dict get $a transition] / $reference - 1)}]]
        test anchor-previous-entries-$output_edge-$slew-$load \
            "the present deck is within 0.2 % of a finer step, the previous build 0.5 % or more off" -body {
            list [expr {[relative [dict get $a transition] $reference] < 0.002}] \
                 [expr {[relative $old $reference] >= 0.005}]
        } -result {1 1}
    }
}
puts "previous entries against a ten times finer step: [join $previousErrors {; }]"

file delete -force $work
cleanupTests
