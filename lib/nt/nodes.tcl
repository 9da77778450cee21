# =============================================================================
# nodes.tcl
# Multi-node table-current transient of one stage, and its fit
# =============================================================================

namespace eval ::gf::nt {
    # Rosenbrock constant of the two-stage L-stable scheme
    variable gamma [expr {1.0 + 1.0 / sqrt(2.0)}]

    # node move a step, in parts of the supply: twice the one-node limit;
    # halving it moved nor2_1 A by at most 0.049 %
    variable node_volt_step 0.004

    # DC solutions of a model's nodes, per model name and input level
    variable settled_nodes
    array set settled_nodes {}
}

# ---- device look-up ----------------------------------------------------------

# Current of a device grid {axes values} or {axes packed} at its moving
# voltages, and its slope along each axis, by multilinear look-up; a point
# outside fails.
proc ::gf::nt::device_lookup {grid voltages} {
    lookup_flat [concat {*}[dict get $grid axes]] [packed_values $grid] $voltages
}

# The values of a device grid as packed doubles, 8 bytes a value.
proc ::gf::nt::packed_values {grid} {
    if {[dict exists $grid packed]} {
        return [dict get $grid packed]
    }
    binary format d* [dict get $grid values]
}

# The look-up of device_lookup on axes given flat, start step count of each
# axis in turn, and on packed values, as node_currents keeps them.
proc ::gf::nt::lookup_flat {axes values voltages} {
    set fractions {}
    set steps {}
    set strides {}
    set stride 1
    set base 0
    foreach {start step count} $axes voltage $voltages {
        set x [expr {($voltage - $start) / $step}]
        if {!($x >= -1e-9 && $x <= $count - 1 + 1e-9)} {
            ::gf::fail [format "device current look-up at %s V lies outside the grid" \
                [join [lmap value $voltages {format %.6g $value}] {, }]]
        }
        set index [expr {min($count - 2, max(0, int(floor($x))))}]
        lappend fractions [expr {$x - $index}]
        lappend steps $step
        lappend strides $stride
        incr base [expr {$index * $stride}]
        set stride [expr {$stride * $count}]
    }
    switch -- [llength $steps] {
        1 {
            lassign $fractions u
            binary scan $values @[expr {8 * $base}]dd a b
            return [list [expr {$a + $u * ($b - $a)}] [list [expr {($b - $a) / [lindex $steps 0]}]]]
        }
        2 - 3 {
            # bilinear in the first two axes on each plane of the third
            lassign $fractions u v w
            set row [lindex $strides 1]
            set planes {}
            foreach offset [expr {[llength $steps] == 2 ? [list $base] : [list $base [expr {$base + [lindex $strides 2]}]]}] {
                binary scan $values @[expr {8 * $offset}]dd a b
                binary scan $values @[expr {8 * ($offset + $row)}]dd c d
                set low [expr {$a + $u * ($b - $a)}]
                set high [expr {$c + $u * ($d - $c)}]
                lappend planes [expr {$low + $v * ($high - $low)}] \
                    [expr {(1.0 - $v) * ($b - $a) + $v * ($d - $c)}] [expr {$high - $low}]
            }
            lassign $steps step_u step_v step_w
            if {[llength $steps] == 2} {
                lassign $planes value du dv
                return [list $value [list [expr {$du / $step_u}] [expr {$dv / $step_v}]]]
            }
            lassign $planes p0 du0 dv0 p1 du1 dv1
            return [list [expr {$p0 + $w * ($p1 - $p0)}] [list \
                [expr {((1.0 - $w) * $du0 + $w * $du1) / $step_u}] \
                [expr {((1.0 - $w) * $dv0 + $w * $dv1) / $step_v}] \
                [expr {($p1 - $p0) / $step_w}]]]
        }
    }
    ::gf::fail "a device grid over [llength $steps] voltages is not built"
}

# ---- node equations ----------------------------------------------------------

# The model of an arc state's stages: its node names, per device the node
# index of its drain and source (-1 for a rail), the source of each grid
# axis (in, or a node index) and its grid, and per node its coupling
# terminals (in, or a node index).
proc ::gf::nt::node_model {network grids} {
    set nodes [dict get $network nodes]
    set devices {}
    foreach device [dict get $network devices] {
        set terminals {}
        foreach role [dict get $device moving] {
            set net [dict get $device $role]
            lappend terminals [expr {$net eq "in" ? "in" : [lsearch -exact $nodes $net]}]
        }
        set drain [lsearch -exact $nodes [dict get $device drain]]
        set source [lsearch -exact $nodes [dict get $device source]]
        if {![dict exists $grids [dict get $device name]]} {
            ::gf::fail "device [dict get $device name] has no current grid"
        }
        lappend devices [list $drain $source $terminals [dict get $grids [dict get $device name]]]
    }
    set couplings [lmap terminals [network_couplings $network] {
        lmap terminal $terminals {expr {$terminal eq "in" ? "in" : [lsearch -exact $nodes $terminal]}}
    }]
    return [dict create nodes $nodes devices $devices couplings $couplings]
}

# The devices of a model in the flat form that node_currents reads: per
# device its drain, source, axis sources, and per axis start, step and
# count, then the grid's values.
proc ::gf::nt::compiled_model {model} {
    if {[dict exists $model compiled]} {
        return $model
    }
    set compiled {}
    foreach device [dict get $model devices] {
        lassign $device drain source terminals grid
        set axes [dict get $grid axes]
        if {[llength $axes] != [llength $terminals] || [llength $axes] < 1 || [llength $axes] > 3} {
            ::gf::fail "a device grid over [llength $axes] voltages for [llength $terminals] moving terminals"
        }
        lappend compiled [list $drain $source $terminals [concat {*}$axes] [packed_values $grid]]
    }
    dict set model compiled $compiled
    return $model
}

# Net current into each node at an input and node voltages, and with
# gradients 1 its derivatives by every node voltage and by the input.
proc ::gf::nt::node_currents {model input voltages {gradients 0}} {
    set model [compiled_model $model]
    set count [llength $voltages]
    set currents [lrepeat $count 0.0]
    set by_nodes [lrepeat $count [lrepeat $count 0.0]]
    set by_input [lrepeat $count 0.0]
    foreach device [dict get $model compiled] {
        lassign $device drain source terminals axes values
        set point {}
        foreach terminal $terminals {
            lappend point [expr {$terminal eq "in" ? $input : [lindex $voltages $terminal]}]
        }
        lassign [lookup_flat $axes $values $point] value slopes
        if {$source >= 0} {
            lset currents $source [expr {[lindex $currents $source] + $value}]
        }
        if {$drain >= 0} {
            lset currents $drain [expr {[lindex $currents $drain] - $value}]
        }
        if {!$gradients} continue
        foreach terminal $terminals slope $slopes {
            if {$terminal eq "in"} {
                if {$source >= 0} {
                    lset by_input $source [expr {[lindex $by_input $source] + $slope}]
                }
                if {$drain >= 0} {
                    lset by_input $drain [expr {[lindex $by_input $drain] - $slope}]
                }
            } else {
                if {$source >= 0} {
                    lset by_nodes $source $terminal [expr {[lindex $by_nodes $source $terminal] + $slope}]
                }
                if {$drain >= 0} {
                    lset by_nodes $drain $terminal [expr {[lindex $by_nodes $drain $terminal] - $slope}]
                }
            }
        }
    }
    return [list $currents $by_nodes $by_input]
}

# Node voltages at which every node's net current is zero for a fixed
# input, by damped Newton from mid-supply; fails when it does not settle.
proc ::gf::nt::settled_nodes {model input supply} {
    set model [compiled_model $model]
    set count [llength [dict get $model nodes]]
    set voltages [lrepeat $count [expr {0.5 * $supply}]]
    set limit [expr {0.05 * $supply}]
    for {set round 0} {$round < 400} {incr round} {
        lassign [node_currents $model $input $voltages 1] currents by_nodes
        set step [solve_linear $by_nodes [lmap value $currents {expr {-$value}}]]
        set largest 0.0
        foreach value $step {
            set largest [expr {max($largest, abs($value))}]
        }
        set scale [expr {$largest > $limit ? $limit / $largest : 1.0}]
        set voltages [lmap voltage $voltages value $step {expr {$voltage + $scale * $value}}]
        if {$largest < 1e-9} {
            return $voltages
        }
    }
    ::gf::fail [format "the stage's node currents do not balance at %.6g V in" $input]
}

# Solution of a small dense linear system, one and two unknowns in closed
# form and more by Gaussian elimination; a singular matrix fails.
proc ::gf::nt::solve_linear {matrix vector} {
    set size [llength $vector]

    # one and two unknowns in closed form, the usual stage sizes
    if {$size == 1} {
        set a [lindex $matrix 0 0]
        if {$a == 0.0} {
            ::gf::fail "the node equations are singular"
        }
        return [list [expr {[lindex $vector 0] / $a}]]
    }
    if {$size == 2} {
        lassign [lindex $matrix 0] a b
        lassign [lindex $matrix 1] c d
        lassign $vector e f
        set determinant [expr {$a * $d - $b * $c}]
        if {$determinant == 0.0 || abs($determinant) < 1e-14 * max(abs($a * $d), abs($b * $c))} {
            ::gf::fail "the node equations are singular"
        }
        return [list [expr {($e * $d - $b * $f) / $determinant}] [expr {($a * $f - $e * $c) / $determinant}]]
    }
    ::gf::linear::solve $matrix $vector 0.0 "the node equations are singular"
}

# ---- integration -------------------------------------------------------------

# Node slopes dV/dt for C dV/dt = I + c_in dV_in/dt, with C the capacitance
# matrix and c_in the couplings to the input (mass_matrix), and with
# gradients 1 their Jacobian by the node voltages and by the input. A
# diagonal C is divided out directly.
proc ::gf::nt::node_slopes {model input voltages input_slope mass {gradients 0}} {
    lassign [node_currents $model $input $voltages $gradients] currents by_nodes by_input
    set injection [dict get $mass injection]
    if {[dict get $mass diagonal]} {
        set totals [dict get $mass totals]
        set slopes [lmap current $currents total $totals coupling $injection {
            expr {($current + $coupling * $input_slope) / $total}
        }]
        if {!$gradients} {
            return [list $slopes]
        }
        set jacobian [lmap row $by_nodes total $totals {
            lmap value $row {expr {$value / $total}}
        }]
        set by_input [lmap value $by_input total $totals {expr {$value / $total}}]
        return [list $slopes $jacobian $by_input]
    }
    set inverse [dict get $mass inverse]
    set slopes [matrix_vector $inverse [lmap current $currents coupling $injection {
        expr {$current + $coupling * $input_slope}
    }]]
    if {!$gradients} {
        return [list $slopes]
    }
    set jacobian {}
    foreach row $inverse {
        set line [lrepeat [llength $row] 0.0]
        foreach weight $row other $by_nodes {
            if {$weight == 0.0} continue
            set line [lmap value $line entry $other {expr {$value + $weight * $entry}}]
        }
        lappend jacobian $line
    }
    return [list $slopes $jacobian [matrix_vector $inverse $by_input]]
}

proc ::gf::nt::matrix_vector {matrix vector} {
    lmap row $matrix {
        set sum 0.0
        foreach a $row b $vector {
            set sum [expr {$sum + $a * $b}]
        }
        set sum
    }
}

# The capacitance matrix of a model's nodes from capacitances per node
# {ground coupling...} (F), one coupling per coupling terminal of the node,
# with the load (F) on the output: a coupling to the input enters the node's
# diagonal and its injection, one to another node both diagonals and the
# two entries between them. Returns {diagonal totals injection inverse}.
proc ::gf::nt::mass_matrix {model capacitances load} {
    set nodes [dict get $model nodes]
    set count [llength $nodes]
    if {$count != [llength $capacitances]} {
        ::gf::fail "the model has $count nodes and [llength $capacitances] capacitance pairs"
    }
    set couplings [expr {[dict exists $model couplings] ? [dict get $model couplings] : [lrepeat $count {in}]}]
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    set injection [lrepeat $count 0.0]
    set index 0
    foreach values $capacitances terminals $couplings {
        set node [lindex $nodes $index]
        set values [lassign $values ground]
        if {[llength $values] != [llength $terminals]} {
            ::gf::fail "node $node has [llength $values] coupling capacitances for [llength $terminals] coupling terminals"
        }
        foreach value [list $ground {*}$values] {
            if {$value < 0} {
                ::gf::fail "node $node has capacitances $ground F and [join $values { F and }] F"
            }
        }
        lset matrix $index $index [expr {[lindex $matrix $index $index] + $ground + ($index == 0 ? $load : 0.0)}]
        foreach value $values terminal $terminals {
            lset matrix $index $index [expr {[lindex $matrix $index $index] + $value}]
            if {$terminal eq "in"} {
                lset injection $index [expr {[lindex $injection $index] + $value}]
            } else {
                lset matrix $terminal $terminal [expr {[lindex $matrix $terminal $terminal] + $value}]
                lset matrix $index $terminal [expr {[lindex $matrix $index $terminal] - $value}]
                lset matrix $terminal $index [expr {[lindex $matrix $terminal $index] - $value}]
            }
        }
        incr index
    }
    set diagonal 1
    set totals {}
    for {set row 0} {$row < $count} {incr row} {
        set total [lindex $matrix $row $row]
        if {!($total > 0)} {
            ::gf::fail "node [lindex $nodes $row] has capacitances [lindex $capacitances $row] F, adding to no capacitance"
        }
        lappend totals $total
        for {set column 0} {$column < $count} {incr column} {
            if {$column != $row && [lindex $matrix $row $column] != 0.0} {
                set diagonal 0
            }
        }
    }
    set inverse {}
    if {!$diagonal} {
        set columns {}
        for {set column 0} {$column < $count} {incr column} {
            set unit [lrepeat $count 0.0]
            lset unit $column 1.0
            lappend columns [solve_linear $matrix $unit]
        }
        for {set row 0} {$row < $count} {incr row} {
            lappend inverse [lmap column $columns {lindex $column $row}]
        }
    }
    return [dict create diagonal $diagonal totals $totals injection $injection inverse $inverse]
}

# The transient of a multi-node stage for an input ramp {start duration
# from to} (s, V), with capacitances per node {ground coupling} (F) and the
# load (F) on the output, by the two-stage Rosenbrock scheme of order two
# (L-stable, so a stack node much faster than the output does not bound the
# step), from the nodes' DC solution at the ramp's first level. The input
# is a state of its own with the ramp's slope, and no step crosses a corner
# of the ramp. Each step moves every node by at most node_volt_step of the
# supply and the input by at most ramp_step of the ramp. Returns the
# output's crossing times of levels (in order of travel) by the cubic
# through each step's end values and slopes, the node voltages at each
# crossing, and the number of steps.
proc ::gf::nt::node_transient {model ramp capacitances load supply levels {scale 1.0}} {
    variable node_volt_step
    variable ramp_step
    variable step_limit
    variable integrations
    variable gamma
    incr integrations
    lassign $ramp start duration from to
    set mass [mass_matrix $model $capacitances $load]
    set count [llength $capacitances]
    set model [compiled_model $model]
    set move [expr {$node_volt_step * $supply / $scale}]
    set ramp_move [expr {$ramp_step * $duration / $scale}]
    set voltages [settled_cached $model $from $supply]
    set rising [expr {[lindex $levels 0] > [lindex $voltages 0]}]
    set time 0.0
    set input $from
    set crossings {}
    set at_crossings {}
    set next 0
    set steps 0
    set corners [list $start [expr {$start + $duration}]]
    set input_slope [piece_slope $ramp $time]
    lassign [node_slopes $model $input $voltages $input_slope $mass 1] slopes jacobian by_input
    while {$next < [llength $levels]} {
        if {[incr steps] > $step_limit} {
            ::gf::fail "the stage transient took more than $step_limit steps"
        }

        # step: bounded by every node's move, the ramp and its corners
        set fastest 0.0
        foreach slope $slopes {
            set fastest [expr {max($fastest, abs($slope))}]
        }
        set dt [expr {$fastest > 0 ? $move / $fastest : Inf}]
        if {$time < $start + $duration} {
            set dt [expr {min($dt, $ramp_move)}]
            foreach corner $corners {
                if {$time < $corner && $time + $dt > $corner} {
                    set dt [expr {$corner - $time}]
                }
            }
        }
        if {$dt == Inf} {
            ::gf::fail "the stage output does not move after the ramp"
        }
        while {1} {
            # (I - gamma dt J) k1 = F, (I - gamma dt J) k2 = F(y + dt k1) - 2 k1
            set matrix {}
            for {set row 0} {$row < $count} {incr row} {
                set line {}
                for {set column 0} {$column < $count} {incr column} {
                    lappend line [expr {($row == $column ? 1.0 : 0.0) - $gamma * $dt * [lindex $jacobian $row $column]}]
                }
                lappend matrix $line
            }
            set right [lmap slope $slopes derivative $by_input {
                expr {$slope + $gamma * $dt * $derivative * $input_slope}
            }]
            set k1 [solve_linear $matrix $right]
            set probe [lmap voltage $voltages k $k1 {expr {$voltage + $dt * $k}}]
            set probe_input [expr {$input + $dt * $input_slope}]
            lassign [node_slopes $model $probe_input $probe $input_slope $mass] probe_slopes
            set right [lmap slope $probe_slopes k $k1 derivative $by_input {
                expr {$slope - 2.0 * $k - $gamma * $dt * $derivative * $input_slope}
            }]
            set k2 [solve_linear $matrix $right]
            set new [lmap voltage $voltages a $k1 b $k2 {expr {$voltage + $dt * (1.5 * $a + 0.5 * $b)}}]
            set largest 0.0
            foreach before $voltages after $new {
                set largest [expr {max($largest, abs($after - $before))}]
            }
            if {$largest > 2.0 * $move} {
                set dt [expr {0.5 * $dt}]
                continue
            }
            break
        }
        set end [expr {$time + $dt}]
        set next_slope [piece_slope $ramp $end]
        set new_input [expr {$next_slope == 0.0 && $end > $start ? $to : $input + $dt * $input_slope}]
        lassign [node_slopes $model $new_input $new $next_slope $mass 1] new_slopes new_jacobian new_by_input

        # crossings inside the step, by the slope at the step's end from its left
        set left_slope [expr {$next_slope == $input_slope ? [lindex $new_slopes 0] \
            : [lindex [node_slopes $model $new_input $new $input_slope $mass] 0 0]}]
        set output [lindex $voltages 0]
        set new_output [lindex $new 0]
        while {$next < [llength $levels]} {
            set level [lindex $levels $next]
            if {($rising && $new_output < $level) || (!$rising && $new_output > $level)} break
            set crossing [hermite_crossing $time $dt $output $new_output [lindex $slopes 0] $left_slope $level]
            lappend crossings $crossing
            set fraction [expr {($crossing - $time) / $dt}]
            lappend at_crossings [lmap before $voltages after $new {expr {$before + $fraction * ($after - $before)}}]
            incr next
        }
        set time $end
        set input $new_input
        set input_slope $next_slope
        set voltages $new
        set slopes $new_slopes
        set jacobian $new_jacobian
        set by_input $new_by_input
    }
    return [dict create crossings $crossings nodes $at_crossings steps $steps]
}

# Slope of the ramp's piece that starts at a time.
proc ::gf::nt::piece_slope {ramp time} {
    lassign $ramp start duration from to
    if {$time < $start - 1e-12 * $duration || $time >= $start + $duration * (1.0 - 1e-12)} {
        return 0.0
    }
    return [expr {($to - $from) / $duration}]
}

# The DC solution of a model's nodes at an input level, once per process.
proc ::gf::nt::settled_cached {model input supply} {
    variable settled_nodes
    if {![dict exists $model name]} {
        return [settled_nodes $model $input $supply]
    }
    set key [list [dict get $model name] $input $supply]
    if {![info exists settled_nodes($key)]} {
        set settled_nodes($key) [settled_nodes $model $input $supply]
    }
    return $settled_nodes($key)
}

# ---- table point -------------------------------------------------------------

# Delay and transition (ns) of one table point of the multi-node model: an
# index slew (ns) and load (pF), capacitances per node {ground coupling}
# in pF, by the library's thresholds; also the node voltages at the
# output's middle crossing.
proc ::gf::nt::node_point {model sense output_edge slew load capacitances supply levels {scale 1.0}} {
    lassign [point_ramp $sense $output_edge $slew $supply $levels] edge ramp order
    set farads [lmap pair $capacitances {lmap value $pair {expr {$value * 1e-12}}}]
    set run [node_transient $model $ramp $farads [expr {$load * 1e-12}] $supply $order $scale]
    return [dict merge [point_figures [dict get $run crossings] $ramp $edge $levels] \
        [dict create nodes [lindex [dict get $run nodes] 1] steps [dict get $run steps]]]
}

# ---- capacitance fit ---------------------------------------------------------

# Capacitances per node {ground coupling...} (pF) of the multi-node model
# fitted to the delay and transition of runs {slew load delay transition},
# or to the delay alone of runs {slew load delay}, by damped Gauss-Newton
# in the logarithms of four factors, starting from the capacitances given:
# one on the output's ground capacitance, one on its couplings, and one
# each on the ground and the coupling capacitances of the other nodes. The
# output's start values are taken as at least 1e-6 pF, and a factor on the
# other nodes whose capacitances are all zero is not fitted. The fit stops
# when every run matches within 0.1 %, when a step moves no parameter by
# more than 0.01 %, or when every run matches within 1 % and a step lowers
# the sum of squared ratios by less than 1 % of itself (the least-squares
# point, where the ratios cannot all be met), and fails after 40 rounds.
proc ::gf::nt::fit_nodes {model sense output_edge runs start supply levels {label "node capacitance fit"}} {
    if {[llength $runs] < 2} {
        ::gf::fail "$label: the fit takes two runs or more, not [llength $runs]"
    }
    foreach run $runs {
        lassign $run slew load delay transition
        if {$delay <= 0 || ($transition ne "" && $transition <= 0)} {
            ::gf::fail "$label: a run with delay $delay ns and transition $transition ns cannot be fitted by ratio"
        }
    }
    set base [list [lmap value [lindex $start 0] {expr {max($value, 1e-6)}}] {*}[lrange $start 1 end]]
    set names {out_ground out_coupling}
    set has_ground 0
    set has_coupling 0
    foreach values [lrange $start 1 end] {
        set couplings [lassign $values ground]
        if {$ground > 0} { set has_ground 1 }
        foreach coupling $couplings {
            if {$coupling > 0} { set has_coupling 1 }
        }
    }
    if {$has_ground} {
        lappend names ground_factor
    }
    if {$has_coupling} {
        lappend names coupling_factor
    }
    set parameters [lrepeat [llength $names] 0.0]
    set residuals [fit_node_residuals $model $sense $output_edge $runs $base $names $parameters $supply $levels]
    set damping 1e-3
    set delta 1e-3
    for {set round 0} {$round < 40} {incr round} {
        set matched 1
        foreach residual $residuals {
            if {abs($residual) > 1e-3} {
                set matched 0
            }
        }
        if {$matched} {
            return [node_capacitances $base $names $parameters]
        }

        # Jacobian of the ratios by forward differences in the logarithms
        set columns {}
        for {set index 0} {$index < [llength $parameters]} {incr index} {
            set moved [lreplace $parameters $index $index [expr {[lindex $parameters $index] + $delta}]]
            set shifted [fit_node_residuals $model $sense $output_edge $runs $base $names $moved $supply $levels]
            lappend columns [lmap after $shifted before $residuals {expr {($after - $before) / $delta}}]
        }
        set size [llength $parameters]
        set normal {}
        set gradient {}
        for {set row 0} {$row < $size} {incr row} {
            set line {}
            for {set column 0} {$column < $size} {incr column} {
                set sum 0.0
                foreach a [lindex $columns $row] b [lindex $columns $column] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend line $sum
            }
            lappend normal $line
            set sum 0.0
            foreach a [lindex $columns $row] r $residuals {
                set sum [expr {$sum + $a * $r}]
            }
            lappend gradient [expr {-$sum}]
        }
        set before [sum_squares $residuals]
        set taken 0
        for {set attempt 0} {$attempt < 12} {incr attempt} {
            set damped $normal
            for {set row 0} {$row < $size} {incr row} {
                lset damped $row $row [expr {[lindex $normal $row $row] * (1.0 + $damping) + 1e-12}]
            }
            set step [solve_linear $damped $gradient]
            set trial [lmap value $parameters change $step {expr {$value + max(-1.0, min(1.0, $change))}}]
            if {![catch {fit_node_residuals $model $sense $output_edge $runs $base $names $trial $supply $levels} next]
                    && [sum_squares $next] < $before} {
                set taken 1
                break
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$taken} {
            return [node_capacitances $base $names $parameters]
        }
        set damping [expr {max(1e-6, $damping / 10.0)}]
        set largest 0.0
        foreach value $parameters other $trial {
            set largest [expr {max($largest, abs($other - $value))}]
        }
        set parameters $trial
        set residuals $next
        set worst 0.0
        foreach residual $next {
            set worst [expr {max($worst, abs($residual))}]
        }
        if {$largest < 1e-4 || ($worst < 1e-2 && [sum_squares $next] > (1.0 - 1e-2) * $before)} {
            return [node_capacitances $base $names $parameters]
        }
    }
    ::gf::fail "$label: the fit did not settle in 40 rounds (residuals $residuals)"
}

proc ::gf::nt::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Capacitances per node of a parameter set of fit_nodes: the output's
# ground and couplings and the other nodes' grounds and couplings, each
# group times the exponential of its parameter.
proc ::gf::nt::node_capacitances {base names parameters} {
    set values [dict create out_ground 0.0 out_coupling 0.0 ground_factor 0.0 coupling_factor 0.0]
    foreach name $names value $parameters {
        dict set values $name $value
    }
    set result {}
    set index 0
    foreach capacitances $base {
        set ground_scale [expr {exp([dict get $values [expr {$index ? "ground_factor" : "out_ground"}]])}]
        set coupling_scale [expr {exp([dict get $values [expr {$index ? "coupling_factor" : "out_coupling"}]])}]
        set couplings [lassign $capacitances ground]
        lappend result [list [expr {$ground * $ground_scale}] {*}[lmap coupling $couplings {
            expr {$coupling * $coupling_scale}
        }]]
        incr index
    }
    return $result
}

# Model over measured delay and transition, less one, of every run; a run
# {slew load delay} gives its delay's ratio only.
proc ::gf::nt::fit_node_residuals {model sense output_edge runs base names parameters supply levels} {
    set capacitances [node_capacitances $base $names $parameters]
    set result {}
    foreach run $runs {
        lassign $run slew load delay transition
        set point [node_point $model $sense $output_edge $slew $load $capacitances $supply $levels]
        lappend result [expr {[dict get $point delay] / $delay - 1.0}]
        if {$transition ne ""} {
            lappend result [expr {[dict get $point transition] / $transition - 1.0}]
        }
    }
    return $result
}

# ---- stage model -------------------------------------------------------------

# The model of an arc state with one node a stage, for E0 and E2 over two
# stages: each stage's network grid {in_start ... n p} is one current
# source into its output, driven by the arc's input or by the earlier
# stage's output, and each output couples to the node that drives it.
proc ::gf::nt::stage_model {chain grids} {
    if {[llength $grids] != [llength $chain]} {
        ::gf::fail "[llength $grids] network grids for [llength $chain] stages"
    }
    set pin [dict get [lindex $chain 0] input]
    set nodes [list out {*}[lmap entry [lrange $chain 0 end-1] {dict get $entry output}]]
    set devices {}
    set couplings [lrepeat [llength $nodes] {}]
    set last [expr {[llength $chain] - 1}]
    set index 0
    foreach entry $chain grid $grids {
        set node [expr {$index == $last ? 0 : $index + 1}]
        set input [dict get $entry input]
        set gate [expr {$input eq $pin ? "in" : [lsearch -exact $nodes $input]}]
        if {$gate eq "-1"} {
            ::gf::fail "stage [dict get $entry stage] is driven by $input, which no earlier stage drives"
        }
        set packed {}
        foreach up [dict get $grid p] down [dict get $grid n] {
            append packed [binary format d* [lmap p $up n $down {expr {$p - $n}}]]
        }
        set axes [list [list [dict get $grid in_start] [dict get $grid in_step] [dict get $grid in_count]] \
            [list [dict get $grid out_start] [dict get $grid out_step] [dict get $grid out_count]]]
        lappend devices [list -1 $node [list $gate $node] [dict create axes $axes packed $packed]]
        lset couplings $node [list $gate]
        incr index
    }
    return [dict create nodes $nodes devices $devices couplings $couplings]
}

# Start capacitances of the stage model: per stage output, its ground
# capacitance and the sum of its couplings from the AC analysis at V_NT.
proc ::gf::nt::stage_start {capacitances stages} {
    lmap values [lrange $capacitances 0 [expr {$stages - 1}]] {
        set couplings [lassign $values ground]
        list $ground [::tcl::mathop::+ 0.0 {*}$couplings]
    }
}
