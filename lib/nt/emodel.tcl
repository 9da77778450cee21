# =============================================================================
# emodel.tcl
# Table-current transient of one stage, and its capacitance fit
# =============================================================================

namespace eval ::gf::nt {
    # integration limits: output move a step, in parts of the supply, and
    # ramp fraction a step
    variable volt_step   0.002
    variable ramp_step   0.02
    variable step_limit  200000

    # transients integrated since the interpreter started
    variable integrations 0
}

# ---- integration -------------------------------------------------------------

# dV_out/dt of (C_load + C_out + C_m) dV_out/dt = I_p - I_n + C_m dV_in/dt.
proc ::gf::nt::slope {grid input output input_slope capacitances} {
    lassign $capacitances load c_out c_m
    expr {([current $grid p $input $output] - [current $grid n $input $output] + $c_m * $input_slope) \
        / ($load + $c_out + $c_m)}
}

# Input voltage and slope of the index ramp at a time.
proc ::gf::nt::ramp_at {ramp time} {
    lassign $ramp start duration from to
    if {$time < $start} {
        return [list $from 0.0]
    }
    if {$time >= $start + $duration} {
        return [list $to 0.0]
    }
    return [list [expr {$from + ($to - $from) * ($time - $start) / $duration}] [expr {($to - $from) / $duration}]]
}

# The output at which the stage's currents balance for a fixed input, by
# bisection over the grid's output span.
proc ::gf::nt::settled_output {grid input} {
    set low [dict get $grid out_start]
    set high [expr {$low + ([dict get $grid out_count] - 1) * [dict get $grid out_step]}]
    set f_low [expr {[current $grid p $input $low] - [current $grid n $input $low]}]
    set f_high [expr {[current $grid p $input $high] - [current $grid n $input $high]}]
    if {$f_low <= 0 || $f_high >= 0} {
        ::gf::fail [format "the stage's currents do not balance inside the grid at %.6g V in" $input]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[current $grid p $input $middle] - [current $grid n $input $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# The transient of one stage for an input ramp {start duration from to} in
# seconds and volts, with capacitances {C_load C_out C_m} in farads, by
# classical Runge-Kutta, from the output where the currents balance at the
# ramp's first level, or from initial. Each step moves the output by at most volt_step of
# the supply and the input by at most ramp_step of the ramp. Returns the
# times at which the output crosses each level of levels (volts, in order of
# the output's travel), interpolated by the cubic through the two steps'
# values and slopes, and the number of steps.
proc ::gf::nt::transient {grid ramp capacitances supply levels {scale 1.0} {initial ""}} {
    variable volt_step
    variable ramp_step
    variable step_limit
    variable integrations
    incr integrations
    lassign $ramp start duration from to
    if {[::tcl::mathop::+ {*}$capacitances] <= 0} {
        ::gf::fail "the stage's capacitances add up to [::tcl::mathop::+ {*}$capacitances] F, not above zero"
    }
    set move [expr {$volt_step * $supply / $scale}]
    set ramp_move [expr {$ramp_step * $duration / $scale}]
    set time 0.0
    if {$initial eq ""} {
        set output [settled_output $grid $from]
        set rising [expr {[settled_output $grid $to] > $output}]
    } else {
        set output $initial
        set rising [expr {[lindex $levels 0] > $output}]
    }
    lassign [ramp_at $ramp $time] input input_slope
    set derivative [slope $grid $input $output $input_slope $capacitances]
    set crossings {}
    set next 0
    set steps 0
    while {$next < [llength $levels]} {
        if {[incr steps] > $step_limit} {
            ::gf::fail "the stage transient took more than $step_limit steps"
        }
        # step: bounded by the output move, the ramp and the ramp's corners
        set dt [expr {abs($derivative) > 0 ? $move / abs($derivative) : Inf}]
        if {$time < $start + $duration} {
            set dt [expr {min($dt, $ramp_move)}]
            foreach corner [list $start [expr {$start + $duration}]] {
                if {$time < $corner && $time + $dt > $corner} {
                    set dt [expr {$corner - $time}]
                }
            }
        }
        if {$dt == Inf} {
            ::gf::fail "the stage output does not move after the ramp"
        }
        # A step whose move exceeds twice the limit, because the slope
        # changed within it, is taken again at half the length.
        while {1} {
            set half [expr {$time + 0.5 * $dt}]
            set end [expr {$time + $dt}]
            lassign [ramp_at $ramp $half] input_half slope_half
            # the step's own end takes the ramp's slope from the left, so
            # that a step ending on a corner of the ramp does not see the
            # next piece's slope
            lassign [ramp_at $ramp [expr {$end - 1e-9 * $dt}]] input_left slope_end
            lassign [ramp_at $ramp $end] input_end slope_right
            set k1 $derivative
            set k2 [slope $grid $input_half [expr {$output + 0.5 * $dt * $k1}] $slope_half $capacitances]
            if {abs($k2) * $dt > 2.0 * $move} {
                set dt [expr {0.5 * $dt}]
                continue
            }
            set k3 [slope $grid $input_half [expr {$output + 0.5 * $dt * $k2}] $slope_half $capacitances]
            set k4 [slope $grid $input_end [expr {$output + $dt * $k3}] $slope_end $capacitances]
            set new [expr {$output + $dt / 6.0 * ($k1 + 2.0 * $k2 + 2.0 * $k3 + $k4)}]
            if {abs($new - $output) > 2.0 * $move} {
                set dt [expr {0.5 * $dt}]
                continue
            }
            break
        }
        set new_derivative [slope $grid $input_end $new $slope_right $capacitances]

        # crossings inside the step
        while {$next < [llength $levels]} {
            set level [lindex $levels $next]
            if {($rising && $new < $level) || (!$rising && $new > $level)} break
            lappend crossings [hermite_crossing $time $dt $output $new $derivative $new_derivative $level]
            incr next
        }
        set time $end
        set output $new
        set derivative $new_derivative
    }
    return [dict create crossings $crossings steps $steps]
}

# The time inside a step at which the cubic through both ends' values and
# slopes passes a level, by bisection on the step.
proc ::gf::nt::hermite_crossing {time dt first second first_slope second_slope level} {
    set low 0.0
    set high 1.0
    set sign [expr {$second >= $first ? 1.0 : -1.0}]
    for {set step 0} {$step < 50} {incr step} {
        set s [expr {0.5 * ($low + $high)}]
        set h00 [expr {2 * $s ** 3 - 3 * $s ** 2 + 1}]
        set h10 [expr {$s ** 3 - 2 * $s ** 2 + $s}]
        set h01 [expr {-2 * $s ** 3 + 3 * $s ** 2}]
        set h11 [expr {$s ** 3 - $s ** 2}]
        set value [expr {$h00 * $first + $h10 * $dt * $first_slope + $h01 * $second + $h11 * $dt * $second_slope}]
        if {$sign * ($value - $level) < 0} {
            set low $s
        } else {
            set high $s
        }
    }
    return [expr {$time + 0.5 * ($low + $high) * $dt}]
}

# ---- table point -------------------------------------------------------------

# Delay and transition (ns) of one table point: an index slew (ns) and load
# (pF), for the output edge of an arc of the given sense, with capacitances
# C_out and C_m in pF, by the library's thresholds.
proc ::gf::nt::point {grid sense output_edge slew load c_out c_m supply levels {scale 1.0}} {
    lassign [point_ramp $sense $output_edge $slew $supply $levels] edge ramp order
    set run [transient $grid $ramp [list [expr {$load * 1e-12}] [expr {$c_out * 1e-12}] [expr {$c_m * 1e-12}]] \
        $supply $order $scale]
    return [dict merge [point_figures [dict get $run crossings] $ramp $edge $levels] \
        [dict create steps [dict get $run steps]]]
}

# The input edge, the ramp {start duration from to} (s, V) of an index slew
# (ns) and the output levels in order of travel of a table point.
proc ::gf::nt::point_ramp {sense output_edge slew supply levels} {
    set edge [::gf::anchor::input_edge $sense $output_edge]
    set duration [expr {[::gf::anchor::ramp_ns $slew $edge $levels] * 1e-9}]
    set from [expr {$edge eq "rise" ? 0.0 : $supply}]
    set to [expr {$edge eq "rise" ? $supply : 0.0}]
    set mid [expr {[dict get $levels output_$output_edge] * $supply}]
    set lower [expr {[dict get $levels lower_$output_edge] * $supply}]
    set upper [expr {[dict get $levels upper_$output_edge] * $supply}]
    set order [expr {$output_edge eq "rise" ? [list $lower $mid $upper] : [list $upper $mid $lower]}]
    return [list $edge [list 1e-12 $duration $from $to] $order]
}

# Delay and transition (ns) of a table point from the output's crossings of
# its three levels.
proc ::gf::nt::point_figures {crossings ramp edge levels} {
    lassign $crossings first middle last
    lassign $ramp start duration
    set input_mid [expr {$start + $duration * [dict get $levels input_$edge]}]
    return [dict create \
        delay      [expr {($middle - $input_mid) * 1e9}] \
        transition [expr {abs($last - $first) / [dict get $levels derate] * 1e9}]]
}

# ---- capacitance fit ---------------------------------------------------------

# C_out and C_m (pF) that put the model's delay on the measured delay of two
# runs, each {slew load delay}, by Newton's method on the two delays with
# differences of 1e-4 pF, until both delays match within 0.1 % or a step
# moves each capacitance by less than 0.1 % (or 1e-7 pF). A step that leaves a capacitance below zero, or
# drives the output out of the current grid, is halved, at most ten times. A
# fit that does not settle, or settles on a negative capacitance, fails.
proc ::gf::nt::fit_capacitances {grid sense output_edge runs supply levels {label "capacitance fit"} {start {0.001 0.001}}} {
    if {[llength $runs] != 2} {
        ::gf::fail "$label: the fit takes two runs, not [llength $runs]"
    }
    lassign $start c_out c_m
    set delta 1e-4
    set residuals [fit_residuals $grid $sense $output_edge $runs $supply $levels $c_out $c_m]
    for {set round 0} {$round < 30} {incr round} {
        set jacobian {}
        foreach run $runs residual $residuals {
            lassign $run slew load measured
            set base [expr {$residual + $measured}]
            set by_out [dict get [point $grid $sense $output_edge $slew $load [expr {$c_out + $delta}] $c_m $supply $levels] delay]
            set by_m [dict get [point $grid $sense $output_edge $slew $load $c_out [expr {$c_m + $delta}] $supply $levels] delay]
            lappend jacobian [list [expr {($by_out - $base) / $delta}] [expr {($by_m - $base) / $delta}]]
        }
        lassign $jacobian row_1 row_2
        lassign $row_1 a b
        lassign $row_2 c d
        set determinant [expr {$a * $d - $b * $c}]
        if {abs($determinant) < 1e-30} {
            ::gf::fail "$label: the two runs do not fix C_out and C_m apart"
        }
        lassign $residuals r1 r2
        set step_out [expr {($d * $r1 - $b * $r2) / $determinant}]
        set step_m [expr {(-$c * $r1 + $a * $r2) / $determinant}]
        set taken 0
        for {set halving 0} {$halving <= 10} {incr halving} {
            set next_out [expr {$c_out - $step_out}]
            set next_m [expr {$c_m - $step_m}]
            if {$next_out >= 0 && $next_m >= 0 && ![catch {
                    fit_residuals $grid $sense $output_edge $runs $supply $levels $next_out $next_m} next_residuals]} {
                set taken 1
                break
            }
            if {$halving == 10 && ($next_out < 0 || $next_m < 0)} {
                ::gf::fail [format "%s: the fit gives a negative capacitance (C_out %.4g pF, C_m %.4g pF)" $label $next_out $next_m]
            }
            set step_out [expr {0.5 * $step_out}]
            set step_m [expr {0.5 * $step_m}]
        }
        if {!$taken} {
            ::gf::fail "$label: the fit leaves the current grid on every step it tries: $next_residuals"
        }
        set c_out $next_out
        set c_m $next_m
        set residuals $next_residuals
        set matched 1
        foreach run $runs residual $residuals {
            if {abs($residual) > 1e-3 * abs([lindex $run 2])} {
                set matched 0
            }
        }
        if {$matched || (abs($step_out) < 1e-3 * max($c_out, 1e-4) && abs($step_m) < 1e-3 * max($c_m, 1e-4))} {
            return [list $c_out $c_m]
        }
    }
    ::gf::fail "$label: the fit did not settle in 30 rounds (C_out $c_out pF, C_m $c_m pF, residuals $residuals ns)"
}

# Model delay less measured delay of each run.
proc ::gf::nt::fit_residuals {grid sense output_edge runs supply levels c_out c_m} {
    lmap run $runs {
        lassign $run slew load measured
        expr {[dict get [point $grid $sense $output_edge $slew $load $c_out $c_m $supply $levels] delay] - $measured}
    }
}
