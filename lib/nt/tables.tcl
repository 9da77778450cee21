# =============================================================================
# tables.tcl
# Near-threshold tables by methods A to M2, scored on direct runs
# =============================================================================

namespace eval ::gf::nt {
    # cheapest first: no run at V_NT, then two direct runs; one-node first
    variable methods {A B E0 M0 E2 M2}
}

# ---- method A ----------------------------------------------------------------

# k = (V_NT / I_3(V_NT)) / (V_nom / I_sim(V_nom)) of the network that drives
# an output edge: I_3 is eq. (3) of its fit at V_NT at full drive, and I_sim
# its simulated current at V_nom at full drive, from the grid at V_nom.
proc ::gf::nt::scale_factor {fit nominal_grid output_edge supply vnom ut} {
    set side [expr {$output_edge eq "rise" ? "pull_up" : "pull_down"}]
    set network [dict get $fit $side]
    set n [dict get $network n]
    set eq3 [expr {[dict get $network beta] * exp($supply / ($n * $ut)) * exp([dict get $network eta] * $supply / ($n * $ut))}]
    if {$output_edge eq "rise"} {
        set simulated [current $nominal_grid p 0.0 0.0]
    } else {
        set simulated [current $nominal_grid n $vnom $vnom]
    }
    if {$eq3 <= 0 || $simulated <= 0} {
        ::gf::fail "the $side currents for k are not positive ($eq3 A and $simulated A)"
    }
    return [expr {($supply / $eq3) / ($vnom / $simulated)}]
}

# ---- method B ----------------------------------------------------------------

# A grid of the fitted eq. (1) currents on the axes of another grid.
proc ::gf::nt::fitted_grid {fit axes supply ut} {
    set result [dict merge $axes [dict create n {} p {}]]
    foreach network {n p} side {pull_down pull_up} {
        set values [dict get $fit $side]
        set beta [dict get $values beta]
        set n [dict get $values n]
        set eta [dict get $values eta]
        set rows {}
        for {set row 0} {$row < [dict get $axes out_count]} {incr row} {
            set output [expr {[dict get $axes out_start] + $row * [dict get $axes out_step]}]
            set currents {}
            for {set column 0} {$column < [dict get $axes in_count]} {incr column} {
                set input [expr {[dict get $axes in_start] + $column * [dict get $axes in_step]}]
                if {$network eq "n"} {
                    set gate $input
                    set drain $output
                } else {
                    set gate [expr {$supply - $input}]
                    set drain [expr {$supply - $output}]
                }
                lappend currents [expr {$beta * exp($gate / ($n * $ut)) * exp($eta * $drain / ($n * $ut)) \
                    * (1.0 - exp(-$drain / $ut))}]
            }
            lappend rows $currents
        }
        dict set result $network $rows
    }
    return $result
}

# The output capacitance (pF) that the zero-load intercept of a transition
# table's fastest row gives: transition = slope * (load + C_out) through its
# first two loads.
proc ::gf::nt::intercept_capacitance {table loads} {
    set row [lindex $table 0]
    lassign $row first second
    lassign $loads low high
    set slope [expr {($second - $first) / ($high - $low)}]
    if {$slope <= 0} {
        ::gf::fail "the transition table does not rise with the load"
    }
    set capacitance [expr {$first / $slope - $low}]
    if {$capacitance < 0} {
        ::gf::fail [format "the zero-load intercept gives a negative output capacitance, %.4g pF" $capacitance]
    }
    return $capacitance
}

# ---- scoring -----------------------------------------------------------------

# Error of a predicted value against a direct run, in per cent and in ns.
proc ::gf::nt::error_of {predicted direct} {
    list [expr {100.0 * ($predicted - $direct) / $direct}] [expr {$predicted - $direct}]
}

# Whether every error {percent ns} of a list lies within the bound: at most
# percent per cent or floor_ns, whichever is larger.
proc ::gf::nt::within {errors percent floor_ns} {
    if {![llength $errors]} {
        return 0
    }
    foreach error $errors {
        lassign $error relative absolute
        if {abs($relative) > $percent && abs($absolute) > $floor_ns} {
            return 0
        }
    }
    return 1
}

# The method of least worst error among those whose errors all lie within
# the bound, or "". order runs from the cheapest method; of methods whose
# worst errors lie within tie per cent of the least, the first in order is
# taken. A worst error is counted in per cent of the value, or, where the
# floor allows more, as the same share of the bound. errors is method ->
# list of {percent ns}.
proc ::gf::nt::choose {order errors percent floor_ns {tie 0.1}} {
    set passing {}
    foreach method $order {
        if {![dict exists $errors $method]} {
            ::gf::fail "method $method has no scored run"
        }
        if {[within [dict get $errors $method] $percent $floor_ns]} {
            lappend passing $method [margin [dict get $errors $method] $percent $floor_ns]
        }
    }
    if {![llength $passing]} {
        return ""
    }
    set least Inf
    foreach {method value} $passing {
        set least [expr {min($least, $value)}]
    }
    foreach {method value} $passing {
        if {$value <= $least + $tie} {
            return $method
        }
    }
}

# The worst error of a list in per cent, each error taken as the smaller of
# its percentage and its share of the ps floor times the bound.
proc ::gf::nt::margin {errors percent floor_ns} {
    set largest 0.0
    foreach error $errors {
        lassign $error relative absolute
        set largest [expr {max($largest, min(abs($relative), abs($absolute) / $floor_ns * $percent))}]
    }
    return $largest
}

# The worst error {percent ns} of a list, by the ratio to its allowance.
proc ::gf::nt::worst {errors percent floor_ns} {
    set result {}
    set largest -1.0
    foreach error $errors {
        lassign $error relative absolute
        set ratio [expr {min(abs($relative) / $percent, abs($absolute) / $floor_ns)}]
        if {$ratio > $largest} {
            set largest $ratio
            set result $error
        }
    }
    return $result
}
