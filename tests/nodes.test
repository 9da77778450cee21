# =============================================================================
# nodes.test
# Multi-node E model: device look-up, node solution, transient and fit
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ---- synthetic grids ---------------------------------------------------------

# A device grid over axes {start step count}, first axis fastest, with each
# value from a command of the axis voltages.
proc synthetic_device {axes command} {
    set values {}
    set counts [lmap axis $axes {lindex $axis 2}]
    set total 1
    foreach count $counts {
        set total [expr {$total * $count}]
    }
    for {set index 0} {$index < $total} {incr index} {
        set rest $index
        set voltages {}
        foreach axis $axes count $counts {
            lappend voltages [expr {[lindex $axis 0] + ($rest % $count) * [lindex $axis 1]}]
            set rest [expr {$rest / $count}]
        }
        lappend values [{*}$command {*}$voltages]
    }
    dict create axes $axes values $values
}

# Trilinear in its three voltages, so that the look-up is exact anywhere.
proc trilinear {a b c} {
    expr {1.0 + 2.0 * $a - 3.0 * $b + 0.5 * $c + 4.0 * $a * $b - 1.5 * $b * $c + 2.5 * $a * $c + 7.0 * $a * $b * $c}
}

# Linear conductances: g (V_drain) to a rail, and g (V_drain - V_source).
proc to_rail {g drain} {
    expr {$g * $drain}
}
proc between {g source drain} {
    expr {$g * ($drain - $source)}
}

set wide {-1.0 0.1 31}

# ---- device look-up ----------------------------------------------------------

test device-lookup-three-off {over three voltages, off the grid on every axis and in the last interval, the trilinear value and slopes are found} -body {
    set grid [synthetic_device {{0.0 0.1 5} {-0.24 0.11 9} {-0.24 0.22 5}} trilinear]
    set results {}
    foreach point {{0.137 0.031 0.05} {0.371 0.61 0.59} {0.05 -0.2 0.6}} {
        lassign [::gf::nt::device_lookup $grid $point] value slopes
        lassign $point a b c
        lappend results [close_to $value [trilinear $a $b $c] 1e-12] \
            [close_to [lindex $slopes 0] [expr {2.0 + 4.0 * $b + 2.5 * $c + 7.0 * $b * $c}] 1e-9] \
            [close_to [lindex $slopes 1] [expr {-3.0 + 4.0 * $a - 1.5 * $c + 7.0 * $a * $c}] 1e-9] \
            [close_to [lindex $slopes 2] [expr {0.5 - 1.5 * $b + 2.5 * $a + 7.0 * $a * $b}] 1e-9]
    }
    lsort -unique $results
} -result 1

test device-lookup-three-corners {the eight corners of a three-voltage grid differ and are found} -body {
    set grid [synthetic_device {{0.0 0.1 5} {-0.24 0.11 9} {-0.24 0.22 5}} trilinear]
    set values {}
    foreach a {0.0 0.4} {
        foreach b {-0.24 0.64} {
            foreach c {-0.24 0.64} {
                lappend values [format %.9g [lindex [::gf::nt::device_lookup $grid [list $a $b $c]] 0]]
            }
        }
    }
    list [llength [lsort -unique $values]] [expr {[lindex $values end] == [format %.9g [trilinear 0.4 0.64 0.64]]}]
} -result {8 1}

test device-lookup-outside {a point just outside a grid of one, two or three voltages fails} -body {
    set one [synthetic_device {{0.0 0.1 5}} {to_rail 1.0}]
    set two [synthetic_device {{0.0 0.1 5} {0.0 0.1 5}} {between 1.0}]
    set three [synthetic_device {{0.0 0.1 5} {-0.24 0.11 9} {-0.24 0.22 5}} trilinear]
    list [string match "*outside the grid*" [error_of {::gf::nt::device_lookup $one {0.4001}}]] \
        [string match "*outside the grid*" [error_of {::gf::nt::device_lookup $two {0.2 -0.0001}}]] \
        [string match "*outside the grid*" [error_of {::gf::nt::device_lookup $three {0.2 0.2 0.6401}}]] \
        [error_of {::gf::nt::device_lookup $three {0.4 0.64 0.64}}]
} -result {1 1 1 {no error}}

test node-currents-lookup {the look-up written out in node_currents gives device_lookup's currents and slopes, off the grid in every axis and in the last interval} -body {
    set three [synthetic_device {{0.0 0.1 5} {-0.24 0.11 9} {-0.24 0.22 5}} trilinear]
    set two [synthetic_device {{0.0 0.1 5} {-0.24 0.11 9}} {trilinear 0.05}]
    set one [synthetic_device {{-0.24 0.11 9}} {trilinear 0.05 0.03}]
    set model [dict create nodes {out n} devices [list \
        [list 0 1 {in 1 0} $three] [list 0 -1 {in 0} $two] [list 1 -1 {1} $one]]]
    set results {}
    foreach {input out node} {0.137 0.59 0.031 0.371 0.05 0.61 0.05 0.6 -0.2} {
        lassign [::gf::nt::node_currents $model $input [list $out $node] 1] currents by_nodes by_input
        lassign [::gf::nt::device_lookup $three [list $input $node $out]] i3 g3
        lassign [::gf::nt::device_lookup $two [list $input $out]] i2 g2
        lassign [::gf::nt::device_lookup $one [list $node]] i1 g1
        set expected_out [expr {-$i3 - $i2}]
        set expected_node [expr {$i3 - $i1}]
        set expected_by_input [expr {-[lindex $g3 0] - [lindex $g2 0]}]
        set expected_out_by_node [expr {-[lindex $g3 1]}]
        set expected_node_by_node [expr {[lindex $g3 1] - [lindex $g1 0]}]
        lappend results [close_to [lindex $currents 0] $expected_out 1e-12] [close_to [lindex $currents 1] $expected_node 1e-12] \
            [close_to [lindex $by_input 0] $expected_by_input 1e-9] [close_to [lindex $by_nodes 0 1] $expected_out_by_node 1e-9] \
            [close_to [lindex $by_nodes 1 1] $expected_node_by_node 1e-9]
    }
    list [lsort -unique $results] [string match "*outside the grid*" [error_of {::gf::nt::node_currents $model 0.2 {0.65 0.1} 1}]]
} -result {1 1}

# ---- two-node network --------------------------------------------------------

# out (node 0) is fed from the input through g_in and joined to node 1
# through g_join; node 1 goes to ground through g_ground.
proc two_node_model {g_ground g_join g_in} {
    global wide
    dict create nodes {out n} devices [list \
        [list 1 -1 {1} [synthetic_device [list $wide] [list to_rail $g_ground]]] \
        [list 0 1 {1 0} [synthetic_device [list $wide $wide] [list between $g_join]]] \
        [list 0 -1 {in 0} [synthetic_device [list $wide $wide] [list between $g_in]]]]
}

# Times at which the exact output of the two-node network, from rest, under
# a unit step at the input, crosses each level.
proc two_node_exact {g_ground g_join g_in c_out c_node levels} {
    set a [expr {-($g_join + $g_in) / $c_out}]
    set b [expr {$g_join / $c_out}]
    set c [expr {$g_join / $c_node}]
    set d [expr {-($g_ground + $g_join) / $c_node}]
    set determinant [expr {$a * $d - $b * $c}]
    set f [expr {-$g_in / $c_out}]
    set settled_out [expr {$f * $d / $determinant}]
    set settled_node [expr {-$c * $f / $determinant}]
    set half [expr {($a + $d) / 2.0}]
    set root [expr {sqrt($half * $half - $determinant)}]
    set l1 [expr {$half + $root}]
    set l2 [expr {$half - $root}]
    set e1 [list $b [expr {$l1 - $a}]]
    set e2 [list $b [expr {$l2 - $a}]]
    set m [expr {[lindex $e1 0] * [lindex $e2 1] - [lindex $e2 0] * [lindex $e1 1]}]
    set k1 [expr {(-$settled_out * [lindex $e2 1] + $settled_node * [lindex $e2 0]) / $m}]
    set k2 [expr {(-$settled_node * [lindex $e1 0] + $settled_out * [lindex $e1 1]) / $m}]
    set times {}
    foreach level $levels {
        set low 0.0
        set high 1e-3
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            set value [expr {$settled_out + $k1 * $b * exp($l1 * $middle) + $k2 * $b * exp($l2 * $middle)}]
            if {$value < $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend times $low
    }
    return $times
}

test two-node-hand {two capacitors and two linear conductances under a step: the crossings of the output within 0.2 %, the grids' own bound, of the exact two-node response} -body {
    set results {}
    foreach {g_ground g_join g_in c_out c_node levels} {
        1e-6 1e-6 1e-6 1e-14 1e-14 {0.2 0.4 0.6}
        1e-6 1e-6 1e-6 1e-14 1e-13 {0.2 0.3 0.45}
        1e-6 1e-4 1e-6 1e-14 1e-16 {0.2 0.3 0.45}
    } {
        set model [two_node_model $g_ground $g_join $g_in]
        set run [::gf::nt::node_transient $model {1e-15 1e-15 0.0 1.0} [list [list $c_out 0.0] [list $c_node 0.0]] \
            0.0 1.0 $levels]
        set exact [two_node_exact $g_ground $g_join $g_in $c_out $c_node $levels]
        set worst 0.0
        foreach time [dict get $run crossings] reference $exact {
            set worst [expr {max($worst, [relative [expr {$time - 1e-15}] $reference])}]
        }
        puts [format "two-node hand case C_node %.0e F, g_join %.0e S: worst crossing error %.4f %%, %d steps" \
            $c_node $g_join [expr {100.0 * $worst}] [dict get $run steps]]
        lappend results [expr {$worst < 2e-3}]
    }
    set results
} -result {1 1 1}

test two-node-settled {the DC solution of the two-node network at 1 V in is the resistive divider, and a network whose currents never balance fails} -body {
    set model [two_node_model 1e-6 2e-6 1e-6]
    lassign [::gf::nt::settled_nodes $model 1.0 1.0] out node
    set stuck [dict create nodes {out} devices [list [list -1 -1 {0} [synthetic_device [list $wide] {to_rail 0.0}]] \
        [list 0 -1 {in} [synthetic_device [list $wide] {to_rail -1e-6}]]]]
    list [close_to $out [expr {1.0 / (1.0 + 1.0 / (1.0 / 2.0 + 1.0))}] 1e-9] \
        [close_to $node [expr {$out * 2.0 / 3.0}] 1e-9] \
        [string match "*singular*" [error_of {::gf::nt::settled_nodes $stuck 1.0 1.0}]]
} -result {1 1 1}

test two-node-coupling {with no current, a 1 V ramp over 1 ns through 2 fF of coupling into 8 fF moves the output 0.2 V/ns} -body {
    set model [dict create nodes {out} devices [list [list 0 -1 {0} [synthetic_device [list $wide] {to_rail 1e-18}]]]]
    set run [::gf::nt::node_transient $model {1e-9 1e-9 0.0 1.0} {{8e-15 2e-15}} 0.0 1.0 {0.05 0.1 0.15}]
    lmap time [dict get $run crossings] expected {1.25e-9 1.5e-9 1.75e-9} {close_to $time $expected 1e-15}
} -result {1 1 1}

test node-capacitances-negative {a negative capacitance or a pair per node that does not match the nodes fails} -body {
    set model [two_node_model 1e-6 1e-6 1e-6]
    list [string match "*has capacitances*" [error_of {::gf::nt::node_transient $model {1e-15 1e-15 0.0 1.0} \
            {{1e-14 0.0} {-1e-15 0.0}} 0.0 1.0 {0.2}}]] \
        [string match "*capacitance pairs*" [error_of {::gf::nt::node_transient $model {1e-15 1e-15 0.0 1.0} \
            {{1e-14 0.0}} 0.0 1.0 {0.2}}]]
} -result {1 1}

# ---- two stages in series ---------------------------------------------------

# A network grid {in_start ... n p} of a linear inverting stage: the
# current g (1 - V_in - V_out) into its output, pulled up only.
proc linear_stage_grid {g in_axis} {
    lassign $in_axis in_start in_step in_count
    set rows {}
    set zeros {}
    for {set row 0} {$row < 31} {incr row} {
        set output [expr {-1.0 + 0.1 * $row}]
        lappend rows [lmap column [lseq_count $in_count] {
            expr {$g * (1.0 - ($in_start + $column * $in_step) - $output)}
        }]
        lappend zeros [lrepeat $in_count 0.0]
    }
    dict create in_start $in_start in_step $in_step in_count $in_count \
        out_start -1.0 out_step 0.1 out_count 31 p $rows n $zeros
}

proc lseq_count {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

set seriesChain {{stage n1 input A output n1 sides {} internal {}} {stage Y input n1 output Y sides {} internal {}}}

# Times at which the output of x' = K x + f, from x0, crosses each level on
# its way up, with K 2 x 2 of real distinct eigenvalues and x_inf its rest.
proc linear_pair_crossings {matrix settled start levels} {
    lassign [lindex $matrix 0] a b
    lassign [lindex $matrix 1] c d
    set half [expr {($a + $d) / 2.0}]
    set root [expr {sqrt($half * $half - ($a * $d - $b * $c))}]
    set roots [list [expr {$half + $root}] [expr {$half - $root}]]
    set vectors [lmap lambda $roots {list $b [expr {$lambda - $a}]}]
    lassign $vectors e1 e2
    lassign [lmap x $start y $settled {expr {$x - $y}}] r0 r1
    set m [expr {[lindex $e1 0] * [lindex $e2 1] - [lindex $e2 0] * [lindex $e1 1]}]
    set k1 [expr {($r0 * [lindex $e2 1] - $r1 * [lindex $e2 0]) / $m}]
    set k2 [expr {([lindex $e1 0] * $r1 - [lindex $e1 1] * $r0) / $m}]
    set times {}
    foreach level $levels {
        set low 0.0
        set high 1e-6
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            set value [expr {[lindex $settled 0] + $k1 * [lindex $e1 0] * exp([lindex $roots 0] * $middle) \
                + $k2 * [lindex $e2 0] * exp([lindex $roots 1] * $middle)}]
            if {$value < $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend times $low
    }
    return $times
}

test two-stage-hand {two linear inverting stages in series under a step: the output's crossings within 0.2 %, the grids' own bound, of the closed form without coupling, and of the exact solution with 3 fF between the stages} -body {
    set g1 1e-6
    set g2 2e-6
    set c1 1e-14
    set c2 3e-14
    set levels {0.2 0.5 0.8}
    set model [::gf::nt::stage_model $::seriesChain [list [linear_stage_grid $g1 {0.0 0.1 11}] \
        [linear_stage_grid $g2 {-1.0 0.1 31}]]]
    set results {}

    # no coupling: v_out = 1 - (t1 e^(-t/t1) - t2 e^(-t/t2)) / (t1 - t2)
    set t1 [expr {$c1 / $g1}]
    set t2 [expr {$c2 / $g2}]
    set exact {}
    foreach level $levels {
        set low 0.0
        set high 1e-6
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            set value [expr {1.0 - ($t1 * exp(-$middle / $t1) - $t2 * exp(-$middle / $t2)) / ($t1 - $t2)}]
            if {$value < $level} { set low $middle } else { set high $middle }
        }
        lappend exact $low
    }
    set run [::gf::nt::node_transient $model {1e-15 1e-15 0.0 1.0} [list [list $c2 0.0] [list $c1 0.0]] 0.0 1.0 $levels]
    set worst 0.0
    foreach time [dict get $run crossings] reference $exact {
        set worst [expr {max($worst, [relative [expr {$time - 1e-15}] $reference])}]
    }
    puts [format "two linear stages, no coupling: worst crossing error %.4f %%, %d steps" [expr {100.0 * $worst}] [dict get $run steps]]
    lappend results [expr {$worst < 2e-3}]

    # 3 fF from the output to n1: C dv/dt = A v + b with C = [c2+c -c; -c c1+c]
    set c 3e-15
    set mass [list [list [expr {$c2 + $c}] [expr {-$c}]] [list [expr {-$c}] [expr {$c1 + $c}]]]
    set determinant [expr {($c2 + $c) * ($c1 + $c) - $c * $c}]
    set inverse [list [list [expr {($c1 + $c) / $determinant}] [expr {$c / $determinant}]] \
        [list [expr {$c / $determinant}] [expr {($c2 + $c) / $determinant}]]]
    set conductance [list [list [expr {-$g2}] [expr {-$g2}]] [list 0.0 [expr {-$g1}]]]
    set matrix [lmap row $inverse {
        lmap column {0 1} {
            expr {[lindex $row 0] * [lindex $conductance 0 $column] + [lindex $row 1] * [lindex $conductance 1 $column]}
        }
    }]
    set exact [linear_pair_crossings $matrix {1.0 0.0} {0.0 1.0} $levels]
    set run [::gf::nt::node_transient $model {1e-15 1e-15 0.0 1.0} [list [list $c2 $c] [list $c1 0.0]] 0.0 1.0 $levels]
    set worst 0.0
    foreach time [dict get $run crossings] reference $exact {
        set worst [expr {max($worst, [relative [expr {$time - 1e-15}] $reference])}]
    }
    puts [format "two linear stages, 3 fF between them: worst crossing error %.4f %%, %d steps" [expr {100.0 * $worst}] [dict get $run steps]]
    lappend results [expr {$worst < 2e-3}] [expr {[lindex $exact 1] > [lindex [linear_pair_crossings \
        [list [list [expr {-$g2 / $c2}] [expr {-$g2 / $c2}]] [list 0.0 [expr {-$g1 / $c1}]]] {1.0 0.0} {0.0 1.0} $levels] 1]}]
} -result {1 1 1}

test stage-fit-delays {E2 of two stages: four capacitances fitted to the delays alone of four runs that the integrator made put every delay back within 0.1 %; the start is the stage outputs' AC ground and summed couplings} -body {
    set model [::gf::nt::stage_model $::seriesChain [list [linear_stage_grid 1e-6 {0.0 0.1 11}] \
        [linear_stage_grid 2e-6 {-1.0 0.1 31}]]]
    set levels [::gf::anchor::thresholds]
    set truth {{0.03 0.004} {0.01 0.002}}
    set runs {}
    foreach {slew load} {1.0 0.001 50.0 0.001 1.0 0.03 50.0 0.03} {
        set point [::gf::nt::node_point $model positive_unate rise $slew $load $truth 1.0 $levels]
        lappend runs [list $slew $load [dict get $point delay]]
    }
    set start [::gf::nt::stage_start {{0.02 0.001 0.002} {0.02 0.001} {0.005 0.001}} 2]
    if {[catch {::gf::nt::fit_nodes $model positive_unate rise $runs $start 1.0 $levels "stage fit"} fitted]} {
        puts "stage fit: $fitted"
        return [list $start fit-failed]
    }
    set worst 0.0
    foreach run $runs {
        lassign $run slew load delay
        set point [::gf::nt::node_point $model positive_unate rise $slew $load $fitted 1.0 $levels]
        set worst [expr {max($worst, abs([dict get $point delay] / $delay - 1.0))}]
    }
    puts [format "stage fit: %s pF against %s pF, worst delay ratio off by %.4f %%" $fitted $truth [expr {100.0 * $worst}]]
    list $start [expr {$worst <= 1e-3}] [llength [lindex $fitted 0]] [llength [lindex $fitted 1]]
} -result {{{0.02 0.003} {0.02 0.001}} 1 2 2}

test stage-model-garbled {a stage driven by a net that no earlier stage drives, or a grid short of the stages, fails} -body {
    set grid [linear_stage_grid 1e-6 {0.0 0.1 11}]
    list [error_of {::gf::nt::stage_model [list [lindex $::seriesChain 0] [dict replace [lindex $::seriesChain 1] input n9]] \
            [list $grid $grid]}] \
        [error_of {::gf::nt::stage_model $::seriesChain [list $grid]}]
} -result {{stage Y is driven by n9, which no earlier stage drives} {1 network grids for 2 stages}}

test mass-matrix {a coupling to the input enters the diagonal and the injection, one between nodes both diagonals and the entries between; the load sits on the output; a negative or a miscounted coupling fails} -body {
    set model [dict create nodes {out n1 n2} devices {} couplings {{1} {in} {in 1}}]
    set mass [::gf::nt::mass_matrix $model {{1.0 0.5} {2.0 0.25} {3.0 0.125 0.75}} 10.0]
    set inverse [dict get $mass inverse]
    set product [lmap row {{11.5 -0.5 0.0} {-0.5 3.5 -0.75} {0.0 -0.75 3.875}} {
        lmap column {0 1 2} {
            set sum 0.0
            foreach a $row k {0 1 2} {
                set sum [expr {$sum + $a * [lindex $inverse $k $column]}]
            }
            format %.12f $sum
        }
    }]
    list [dict get $mass diagonal] [dict get $mass totals] [dict get $mass injection] $product \
        [string match "*has capacitances*" [error_of {::gf::nt::mass_matrix $model {{1.0 0.5} {2.0 -0.25} {3.0 0.1 0.7}} 0.0}]] \
        [string match "*coupling terminals*" [error_of {::gf::nt::mass_matrix $model {{1.0 0.5} {2.0 0.25} {3.0 0.1}} 0.0}]] \
        [dict get [::gf::nt::mass_matrix [dict create nodes {out n1} devices {}] {{1.0 0.5} {2.0 0.25}} 1.0] diagonal]
} -result {0 {11.5 3.5 3.875} {0.0 0.25 0.125} {{1.000000000000 0.000000000000 0.000000000000} {0.000000000000 1.000000000000 0.000000000000} {0.000000000000 0.000000000000 1.000000000000}} 1 1 1}

test linear-solve {a 3 x 3 system that needs a row swap is solved, and a singular one fails} -body {
    set x [::gf::nt::solve_linear {{0.0 2.0 1.0} {1.0 1.0 0.0} {2.0 0.0 3.0}} {7.0 3.0 11.0}]
    list [lmap value $x expected {1.0 2.0 3.0} {close_to $value $expected 1e-12}] \
        [string match "*singular*" [error_of {::gf::nt::solve_linear {{1.0 2.0} {2.0 4.0}} {1.0 2.0}}]]
} -result {{1 1 1} 1}

# ---- stage at V_NT -----------------------------------------------------------

# The stage's results, and the multi-node model of an arc state from its
# device grid files.
set results [::gf::data::read [file join $build nt results.tcl]]
set supply [dict get $results rule supply]
set levels [::gf::anchor::thresholds]
set work [scratch nodes]

proc stage_model {key} {
    ::gf::nt::node_model_of [dict get $::results cases $key inputs]
}

test node-step-halving {nor2_1 A at V_NT: halving the node step moves no delay or transition by more than 0.1 %, half the grids' own bound} -body {
    set key sg13g2_nor2_1/A/B0
    set model [stage_model $key]
    set worst 0.0
    foreach edge {rise fall} {
        set capacitances [dict get $results cases $key inputs capacitances M2 $edge]
        foreach {slew load} {0.5 0.001 50.0 0.001 200.0 0.3} {
            set coarse [::gf::nt::node_point $model negative_unate $edge $slew $load $capacitances $supply $levels 1.0]
            set fine [::gf::nt::node_point $model negative_unate $edge $slew $load $capacitances $supply $levels 2.0]
            foreach kind {delay transition} {
                set worst [expr {max($worst, 100.0 * [relative [dict get $coarse $kind] [dict get $fine $kind]])}]
            }
        }
    }
    puts [format "node step: halving it moves the multi-node model by at most %.4f %%" $worst]
    expr {$worst <= 0.1}
} -result 1

test node-fit-recovers {four capacitances of nor2_1 A rise are recovered within 1 % from two runs the integrator made, in both orders of the runs} -body {
    set key sg13g2_nor2_1/A/B0
    set model [stage_model $key]
    set truth {{0.0019 0.00048} {0.0018 0.00033}}
    set runs {}
    foreach {slew load} {0.5 0.001 200.0 0.001} {
        set point [::gf::nt::node_point $model negative_unate rise $slew $load $truth $supply $levels]
        lappend runs [list $slew $load [dict get $point delay] [dict get $point transition]]
    }
    set start {{0.0025 0.0004} {0.0014 0.0004}}
    set results_list {}
    foreach order [list $runs [lreverse $runs]] {
        set fitted [::gf::nt::fit_nodes $model negative_unate rise $order $start $supply $levels]
        foreach pair $fitted reference $truth {
            foreach value $pair expected $reference {
                lappend results_list [expr {[relative $value $expected] < 0.01}]
            }
        }
    }
    set results_list
} -result {1 1 1 1 1 1 1 1}

test node-fit-matches {the capacitances fitted to two runs of nor2_1 A rise that the integrator made reproduce both runs' delays and transitions within 0.1 %, in both orders of the runs} -body {
    set key sg13g2_nor2_1/A/B0
    set model [stage_model $key]
    set truth {{0.0019 0.00048} {0.0018 0.00033}}
    set runs {}
    foreach {slew load} {0.5 0.001 200.0 0.001} {
        set point [::gf::nt::node_point $model negative_unate rise $slew $load $truth $supply $levels]
        lappend runs [list $slew $load [dict get $point delay] [dict get $point transition]]
    }
    set results_list {}
    foreach order [list $runs [lreverse $runs]] {
        set fitted [::gf::nt::fit_nodes $model negative_unate rise $order {{0.0025 0.0004} {0.0014 0.0004}} $supply $levels]
        puts "node fit: [lmap pair $fitted {lmap value $pair {format %.4g $value}}] pF against [lmap pair $truth {lmap value $pair {format %.4g $value}}] pF"
        foreach run $order {
            lassign $run slew load delay transition
            set point [::gf::nt::node_point $model negative_unate rise $slew $load $fitted $supply $levels]
            lappend results_list [expr {[relative [dict get $point delay] $delay] <= 1e-3}] \
                [expr {[relative [dict get $point transition] $transition] <= 1e-3}]
        }
    }
    set results_list
} -result {1 1 1 1 1 1 1 1}

test node-fit-garbled {a fit with one run, or a run with a delay at or below zero, fails} -body {
    set model [stage_model sg13g2_nor2_1/A/B0]
    list [string match "*takes two runs*" [error_of {::gf::nt::fit_nodes $model negative_unate rise {{0.5 0.001 5.0 3.0}} \
            {{0.002 0.0005} {0.002 0.0003}} $supply $levels}]] \
        [string match "*cannot be fitted*" [error_of {::gf::nt::fit_nodes $model negative_unate rise \
            {{0.5 0.001 -0.1 3.0} {200.0 0.001 30.0 6.0}} {{0.002 0.0005} {0.002 0.0003}} $supply $levels}]]
} -result {1 1}

test third-axis-halving {nor2_1 B at V_NT: a three-voltage grid at half the third axis's step moves no M2 delay or transition by more than 0.2 %} -body {
    set key sg13g2_nor2_1/B/A0
    set inputs [dict get $results cases $key inputs]
    set settings [::gf::config::get nt]
    set finer $settings
    dict set finer grid_third_factor [expr {[dict get $settings grid_third_factor] / 2}]
    set network [dict get $inputs network]
    set grids [dict map {device path} [dict get $inputs device_files] {::gf::nt::device_grid_file $path}]
    set fine_grids $grids
    set three 0
    with_runner $work {
        foreach device [dict get $network devices] {
            if {[llength [dict get $device moving]] != 3} continue
            incr three

            # part by part, each packed, as the nt stage reads them
            set blocks {}
            foreach part [::gf::nt::device_parts $device $supply $finer] {
                set outcome [lindex [::gf::spice::run [list [::gf::nt::device_job $device $supply $finer $part]]] 0]
                foreach block [::gf::nt::device_blocks [dict get $outcome measures] "finer grid"] {
                    lappend blocks [binary format d* $block]
                }
                unset outcome
            }
            dict set fine_grids [dict get $device name] [::gf::nt::device_pack $blocks \
                [::gf::nt::device_axes $device $supply $finer] "finer grid"]
            unset blocks
        }
    }
    set coarse_model [::gf::nt::node_model $network $grids]
    set fine_model [::gf::nt::node_model $network $fine_grids]
    set worst 0.0
    foreach edge {rise fall} {
        set capacitances [dict get $inputs capacitances M2 $edge]
        foreach point [concat [dict get $inputs points $edge fitting] [dict get $inputs points $edge scoring]] {
            lassign $point slew load
            set coarse [::gf::nt::node_point $coarse_model negative_unate $edge $slew $load $capacitances $supply $levels]
            set fine [::gf::nt::node_point $fine_model negative_unate $edge $slew $load $capacitances $supply $levels]
            foreach kind {delay transition} {
                set worst [expr {max($worst, 100.0 * [relative [dict get $coarse $kind] [dict get $fine $kind]])}]
            }
        }
    }
    puts [format "third axis: %d grid over three voltages, halving its third step moves M2 by at most %.3f %%" $three $worst]
    list $three [expr {$worst <= 0.2}]
} -result {1 1}

test stack-node-second-simulation {nor2_1 A rise at the fastest slew and smallest load: net1 at the output's 50 % crossing, direct run against the M2 trace} -body {
    set key sg13g2_nor2_1/A/B0
    set inputs [dict get $results cases $key inputs]
    lassign [lindex [dict get $inputs points rise fitting] 0] slew load
    set description [::gf::kit::describe sg13g2_nor2_1]
    set arc [dict get $inputs arc]
    set k [dict get $results sg13g2_nor2_1 scores $key rise k]
    set job [::gf::anchor::job $description $arc rise $slew [list $load] $levels {} 1 $supply [expr {2.0 * $k}]]
    set mid [format %.9g [expr {[dict get $levels output_rise] * $supply}]]
    set measure "  meas tran v_net1_{\$&point} find v(xdut.net1) when v(Y)=$mid rise=1"
    set deck [string map [list "  let points = length(time)" "$measure\n  let points = length(time)"] [dict get $job deck]]
    dict set job deck $deck
    dict set job name stack-node-nor2_1
    dict lappend job expect v_net1_0
    with_runner $work {
        set outcome [lindex [::gf::spice::run [list $job]] 0]
    }
    set direct [dict get $outcome measures v_net1_0]
    set model [stage_model $key]
    set point [::gf::nt::node_point $model negative_unate rise $slew $load \
        [dict get $inputs capacitances M2 rise] $supply $levels]
    set modelled [lindex [dict get $point nodes] 1]
    puts [format "net1 at the output's 50 %% crossing: direct %.2f mV, M2 %.2f mV, off by %+.2f mV" \
        [expr {1e3 * $direct}] [expr {1e3 * $modelled}] [expr {1e3 * ($modelled - $direct)}]]
    expr {abs($modelled - $direct) <= 0.005}
} -result 1

file delete -force $work

cleanupTests
