# =============================================================================
# model.tcl
# Model chains of equivalent inverters and stage failure probability
# =============================================================================

namespace eval ::gf::model {
    # stage solver: output tolerance in volts and a step limit
    variable output_tolerance 1e-7
    variable solver_steps     200

    # supply searches: bracket width in volts
    variable supply_tolerance 1e-4

    # Rays of the stage failure region. A ray that meets no failure within
    # ray_reach standard deviations adds nothing; the probability beyond that
    # radius is exp(-ray_reach^2 / 2), below 1e-31 at 12.
    variable rays          256
    variable ray_reach     12.0
    variable ray_tolerance 1e-9

    # nominal levels: periods of the chain iterated at most
    variable periods 2000
    variable settled 1e-11
}

# ---- stage -------------------------------------------------------------------

# Constants of eq. (5) for one stage at a supply, with the threshold offsets
# X_n and X_p entering the gate drives of eq. (1):
#   h(V_out) = c V_out + ln(1 - exp(-V_out/U_T)) - ln(1 - exp(-(V - V_out)/U_T))
#   K        = base - slope V_in + k_n X_n - k_p X_p
# and h(V_out) = K is the balance of the two network currents.
proc ::gf::model::constants {stage supply ut} {
    set label "[dict get $stage key] stage [dict get $stage index]"
    set values [::gf::fit::lookup [dict get $stage ladder] $supply $label]
    set spread [::gf::fit::lookup [dict get $stage spreads] $supply \
        "$label, spread of the [dict get $stage reading] reading"]
    dict with values {}
    set k_n [expr {1.0 / ($n_n * $ut)}]
    set k_p [expr {1.0 / ($n_p * $ut)}]
    set sigma_n [dict get $spread sigma_n]
    set sigma_p [dict get $spread sigma_p]
    set sigma_pn [expr {0.5 * ([dict get $spread sigma_il] + [dict get $spread sigma_ih])}]
    set total [expr {$sigma_n * $sigma_n + $sigma_p * $sigma_p}]
    if {$total <= 0} {
        ::gf::fail "$label: no threshold spread at $supply V"
    }
    return [dict create supply $supply ut $ut \
        c     [expr {($eta_n * $k_n + $eta_p * $k_p)}] \
        base  [expr {$ln_beta_p - $ln_beta_n + $k_p * $supply * (1.0 + $eta_p)}] \
        slope [expr {$k_n + $k_p}] \
        k_n $k_n k_p $k_p \
        sigma_pn $sigma_pn \
        sigma_v [expr {$sigma_n * $sigma_p / sqrt($total)}] \
        share_n [expr {$sigma_n * $sigma_n / $total}] \
        share_p [expr {$sigma_p * $sigma_p / $total}]]
}

# The offset term k_n X_n - k_p X_p of a stage whose draws are z_u and z_v,
# as weight_u z_u + weight_v z_v: u = X_n - X_p = sigma_pn z_u by eq. (20),
# and v, the common part, has the variance
# sigma_n^2 sigma_p^2 / (sigma_n^2 + sigma_p^2), so that
# X_n = v + u share_n and X_p = v - u share_p.
proc ::gf::model::weights {constants} {
    dict with constants {}
    return [list [expr {$sigma_pn * ($k_n * $share_n + $k_p * $share_p)}] [expr {$sigma_v * ($k_n - $k_p)}]]
}

proc ::gf::model::offset {constants z_u z_v} {
    lassign [weights $constants] weight_u weight_v
    return [expr {$weight_u * $z_u + $weight_v * $z_v}]
}

# h of eq. (5) at an output.
proc ::gf::model::balance {constants output} {
    dict with constants {}
    return [expr {$c * $output + log(1.0 - exp(-$output / $ut)) - log(1.0 - exp(-($supply - $output) / $ut))}]
}

# The output of a stage with h(V_out) = K. h rises from -Inf at 0 to +Inf at
# the supply, so the root lies in the rails; Newton's steps are taken in
# s = ln(V_out / (V - V_out)), inside a bracket that only narrows, and a
# step that leaves it is a bisection (or a step of 2 while one end is open).
# The last step must be below output_tolerance in volts and below 1e-4 in s,
# so that an output within nanovolts of a rail still balances the currents.
# A start {s dK/ds K} from an earlier solution is moved by one Newton step
# to the new target first. Returns V_out, s and dK/ds there.
proc ::gf::model::solve {supply ut c target {start ""}} {
    variable output_tolerance
    variable solver_steps
    if {!($target == $target) || abs($target) > 700} {
        ::gf::fail "stage balance $target at $supply V has no root in the rails"
    }
    set s 0.0
    if {$start ne ""} {
        lassign $start s slope before
        set s [expr {$s + ($target - $before) / $slope}]
    }
    set low -Inf
    set high Inf
    for {set step 0} {$step < $solver_steps} {incr step} {
        set tail [expr {exp(-$s)}]
        set output [expr {$supply / (1.0 + $tail)}]
        set rest [expr {$output * $tail}]
        if {!($output > 0 && $rest > 0)} {
            ::gf::fail "stage balance $target at $supply V has no root in the rails"
        }
        # exp(x) - 1, kept exact for the small x of an output at a rail
        set up [expr {$output / $ut}]
        set up [expr {$up < 1e-5 ? $up * (1.0 + 0.5 * $up) : exp($up) - 1.0}]
        set down [expr {$rest / $ut}]
        set down [expr {$down < 1e-5 ? $down * (1.0 + 0.5 * $down) : exp($down) - 1.0}]
        set h [expr {$c * $output + log($up * ($down + 1.0) / (($up + 1.0) * $down)) - $target}]
        set scale [expr {$output * $rest / $supply}]
        set slope [expr {($c + 1.0 / ($ut * $up) + 1.0 / ($ut * $down)) * $scale}]
        set next [expr {$s - $h / $slope}]
        if {$h < 0} {
            set low $s
        } else {
            set high $s
        }
        if {!($next > $low && $next < $high)} {
            if {$low == -Inf} {
                set next [expr {$high - 2.0}]
            } elseif {$high == Inf} {
                set next [expr {$low + 2.0}]
            } else {
                set next [expr {0.5 * ($low + $high)}]
            }
        }
        if {abs($next - $s) * $scale < $output_tolerance && abs($next - $s) < 1e-4} {
            return [list [expr {$output + ($next - $s) * $scale}] $next $slope [expr {$target + ($next - $s) * $slope}]]
        }
        set s $next
    }
    ::gf::fail "stage balance $target at $supply V did not converge in $solver_steps steps"
}

# Output of one stage for an input and an offset term.
proc ::gf::model::output {constants input offset} {
    dict with constants {}
    return [lindex [solve $supply $ut $c [expr {$base - $slope * $input + $offset}]] 0]
}

# ---- chains ------------------------------------------------------------------

# A chain kind as a list of stages in chain order and the position after
# which each tap lies. cells is the kind's cell sequence and states maps a
# cell to the stages of its arc state.
proc ::gf::model::layout {sequence states taps} {
    set stages {}
    set ends [dict create]
    set count 0
    foreach cell $sequence {
        if {![dict exists $states $cell]} {
            ::gf::fail "no stages of $cell for the model chain"
        }
        lappend stages {*}[dict get $states $cell]
        incr count
        dict set ends $count [llength $stages]
    }
    set positions [dict create]
    foreach tap $taps {
        if {![dict exists $ends $tap]} {
            ::gf::fail "a tap after $tap cells of a chain of $count"
        }
        dict set positions $tap [dict get $ends $tap]
    }
    return [dict create stages $stages taps $positions]
}

# The stages of a layout at a supply, up to count, as a flat list of c,
# base, slope and offset term per stage, each distinct stage looked up once.
proc ::gf::model::plan {layout draws supply ut count} {
    set known [dict create]
    set result {}
    foreach stage [lrange [dict get $layout stages] 0 [expr {$count - 1}]] \
            {z_u z_v} [lrange $draws 0 [expr {2 * $count - 1}]] {
        set name "[dict get $stage key]/[dict get $stage index]"
        if {![dict exists $known $name]} {
            set constants [constants $stage $supply $ut]
            dict set known $name [list [dict get $constants c] [dict get $constants base] \
                [dict get $constants slope] {*}[weights $constants]]
        }
        if {$z_u eq "" || $z_v eq ""} {
            ::gf::fail "the draws of a model sample hold fewer than two a stage"
        }
        lassign [dict get $known $name] c base slope weight_u weight_v
        lappend result $c $base $slope [expr {$weight_u * $z_u + $weight_v * $z_v}]
    }
    return $result
}

# |V(in = V) - V(in = 0)| - V/2 at the end of the first count stages, the
# 50 % criterion of the reference, for a sample's draws {z_u z_v ...}. Each
# stage starts from its own solution at the supply of the last call that
# left one in the variable named memory, else from the stage two places
# before it.
proc ::gf::model::margin {layout draws supply ut count {memory ""}} {
    if {$memory ne ""} {
        upvar 1 $memory starts
    }
    if {![info exists starts]} {
        set starts {}
    }
    set low 0.0
    set high $supply
    set before {"" ""}
    set last {"" ""}
    set solutions {}
    set index 0
    foreach {c base slope offset} [plan $layout $draws $supply $ut $count] {
        if {$index < [llength $starts]} {
            set before [lindex $starts $index]
        }
        set solved_low [solve $supply $ut $c [expr {$base - $slope * $low + $offset}] [lindex $before 0]]
        set solved_high [solve $supply $ut $c [expr {$base - $slope * $high + $offset}] [lindex $before 1]]
        set low [lindex $solved_low 0]
        set high [lindex $solved_high 0]
        set before $last
        set last [list [lrange $solved_low 1 end] [lrange $solved_high 1 end]]
        lappend solutions $last
        incr index
    }
    set starts $solutions
    return [expr {abs($high - $low) - 0.5 * $supply}]
}

# The supply of the crossing of the margin at a tap, by bisection to
# supply_tolerance. The margin steps from about -V/2 to a positive value
# within a fraction of a millivolt, so a secant gains nothing over halving.
# Given near, the search steps from it by 2 mV, doubling each step, until
# the margin changes sign; otherwise it starts from start and top. It never
# leaves start to top. A margin that is not negative at
# start or not positive at top gives a status instead of a value.
proc ::gf::model::crossing {layout draws ut count start top {near ""}} {
    variable supply_tolerance
    if {$near ne "" && $near > $start && $near < $top} {
        set width 0.001
        if {[margin $layout $draws $near $ut $count starts] < 0} {
            set low $near
            while {1} {
                set high [expr {min($top, $low + $width)}]
                if {[margin $layout $draws $high $ut $count starts] >= 0} break
                if {$high >= $top} {
                    return [dict create status "above the sweep" value {}]
                }
                set low $high
                set width [expr {2.0 * $width}]
            }
        } else {
            set high $near
            while {1} {
                set low [expr {max($start, $high - $width)}]
                if {[margin $layout $draws $low $ut $count starts] < 0} break
                if {$low <= $start} {
                    return [dict create status "below the sweep" value {}]
                }
                set high $low
                set width [expr {2.0 * $width}]
            }
        }
    } else {
        set low $start
        set high $top
        if {[margin $layout $draws $low $ut $count starts] >= 0} {
            return [dict create status "below the sweep" value {}]
        }
        if {[margin $layout $draws $high $ut $count starts] < 0} {
            return [dict create status "above the sweep" value {}]
        }
    }
    while {$high - $low > $supply_tolerance} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[margin $layout $draws $middle $ut $count starts] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create status ok value [expr {0.5 * ($low + $high)}]]
}

# ---- stage failure probability -----------------------------------------------

# The nominal chain of a state's stages at a supply: the input level of
# each stage of two periods with the chain input low and high, and the
# switching threshold of each stage of one period, the input at which its
# nominal output equals its input. Returns {} where the nominal chain holds
# no two levels a half supply apart.
proc ::gf::model::levels {stages supply ut} {
    variable periods
    variable settled
    set constants [lmap stage $stages {constants $stage $supply $ut}]
    set doubled [concat $constants $constants]
    set runs {}
    foreach start [list 0.0 $supply] {
        set level $start
        set done 0
        for {set period 0} {$period < $periods} {incr period} {
            set next [pass $doubled $level]
            set step [expr {abs($next - $level)}]
            set level $next
            if {$step < $settled} {
                set done 1
                break
            }
        }
        if {!$done} {
            ::gf::fail "the nominal chain of [dict get [lindex $stages 0] key] at $supply V did not settle in $periods periods"
        }
        set inputs [list $level]
        foreach item [lrange $doubled 0 end-1] {
            lappend inputs [output $item [lindex $inputs end] 0.0]
        }
        lappend runs $inputs
    }
    lassign $runs low high
    if {abs([lindex $high 0] - [lindex $low 0]) < 0.5 * $supply} {
        return {}
    }

    # switching thresholds; every stage inverts, so G(x) - x falls through
    # zero once in the rails
    set thresholds {}
    foreach item $constants {
        set lower 0.0
        set upper $supply
        while {$upper - $lower > 1e-9} {
            set middle [expr {0.5 * ($lower + $upper)}]
            if {[output $item $middle 0.0] > $middle} {
                set lower $middle
            } else {
                set upper $middle
            }
        }
        lappend thresholds [expr {0.5 * ($lower + $upper)}]
    }
    return [dict create constants $constants low $low high $high thresholds $thresholds]
}

# The level after a list of nominal stages.
proc ::gf::model::pass {constants level} {
    foreach item $constants {
        set level [output $item $level 0.0]
    }
    return $level
}

# The smallest radius along a ray, in standard deviations of z_u and z_v,
# at which the stage at a position fails for one of the two runs, or "" if
# it holds to ray_reach.
proc ::gf::model::ray {chain position angle} {
    variable ray_reach
    variable ray_tolerance
    set count [llength [dict get $chain constants]]
    set constants [lindex [dict get $chain constants] [expr {$position % $count}]]
    lassign [weights $constants] weight_u weight_v
    set rate [expr {$weight_u * cos($angle) + $weight_v * sin($angle)}]
    set threshold [lindex [dict get $chain thresholds] [expr {($position + 1) % $count}]]
    set nearest ""
    foreach run {low high} {
        set input [lindex [dict get $chain $run] $position]
        set nominal [lindex [dict get $chain $run] [expr {($position + 1) % (2 * $count)}]]
        set side [expr {$nominal > $threshold ? 1.0 : -1.0}]
        # distance past the threshold on the nominal side, negative on failure
        set far [expr {$side * ([output $constants $input [expr {$rate * $ray_reach}]] - $threshold)}]
        if {$far > 0} continue
        set low 0.0
        set high $ray_reach
        set f_low [expr {$side * ($nominal - $threshold)}]
        set f_high $far
        set turn 0
        while {$high - $low > $ray_tolerance} {
            set middle [expr {$high - $f_high * ($high - $low) / ($f_high - $f_low)}]
            if {!($middle > $low && $middle < $high)} {
                set middle [expr {0.5 * ($low + $high)}]
            }
            set f_middle [expr {$side * ([output $constants $input [expr {$rate * $middle}]] - $threshold)}]
            if {$f_middle > 0} {
                set low $middle
                set f_low $f_middle
                if {$turn == 1} {
                    set f_high [expr {0.5 * $f_high}]
                }
                set turn 1
            } else {
                set high $middle
                set f_high $f_middle
                if {$turn == -1} {
                    set f_low [expr {0.5 * $f_low}]
                }
                set turn -1
            }
            if {$f_middle == 0} break
        }
        if {$nearest eq "" || $high < $nearest} {
            set nearest $high
        }
    }
    return $nearest
}

# The probability that one stage of a state fails at a supply, with every
# other stage nominal: the mean over rays of exp(-r^2/2), the tail of the
# radius of a standard normal pair beyond the boundary r of the failure
# region on each ray. position is the stage's index in the state.
proc ::gf::model::stage_failure {chain position} {
    variable rays
    set two_pi [expr {2.0 * acos(-1.0)}]
    set sum 0.0
    for {set index 0} {$index < $rays} {incr index} {
        set angle [expr {$two_pi * ($index + 0.5) / $rays}]
        set radius [ray $chain $position $angle]
        if {$radius ne ""} {
            set sum [expr {$sum + exp(-0.5 * $radius * $radius)}]
        }
    }
    return [expr {$sum / $rays}]
}

# ln(1 - p) of one copy of a state at a supply: the sum over its stages,
# -Inf where the nominal chain holds no two levels. Results are kept per
# state and supply in the array named memory, when one is given.
proc ::gf::model::log_pass {stages supply ut {memory ""}} {
    if {$memory ne ""} {
        upvar 1 $memory known
        set name "[dict get [lindex $stages 0] key] [format %.9f $supply]"
        if {[info exists known($name)]} {
            return $known($name)
        }
    }
    set chain [levels $stages $supply $ut]
    set sum 0.0
    if {$chain eq ""} {
        set sum -Inf
    } else {
        for {set position 0} {$position < [llength $stages]} {incr position} {
            set p [stage_failure $chain $position]
            if {$p >= 1.0} {
                set sum -Inf
                break
            }
            set sum [expr {$sum + [::gf::predict::log1p [expr {-$p}]]}]
        }
    }
    if {$memory ne ""} {
        set known($name) $sum
    }
    return $sum
}

# The supply where sum over groups of count ln(1 - p) = ln Y, by bisection
# to supply_tolerance between the lowest and highest supplies at which every
# stage has fitted parameters and spreads. A group is a list of arc states
# (each a list of stages) and a count; each copy takes the state with the
# larger p at each supply, as eq. (42) is solved in the predictor.
proc ::gf::model::stage_answer {groups yield ut {memory ""}} {
    variable supply_tolerance
    if {$memory ne ""} {
        upvar 1 $memory known
    }
    ::gf::predict::check_yield $yield
    set everything {}
    foreach group $groups {
        lassign $group states count
        if {![string is double -strict $count] || $count < 1} {
            ::gf::fail "a count of '$count' gates is below one"
        }
        foreach stages $states {
            lappend everything {*}$stages
        }
    }
    lassign [::gf::predict::common_range $everything] lowest highest fitted
    set target [expr {log($yield)}]
    set low $lowest
    set high $highest
    if {[total $groups $low $ut known] - $target >= 0} {
        return [dict create status [::gf::predict::below_status $lowest $fitted] value {}]
    }
    if {[total $groups $high $ut known] - $target < 0} {
        return [dict create status "above the fitted supplies" value {}]
    }
    while {$high - $low > $supply_tolerance} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[total $groups $middle $ut known] - $target < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create status ok value [expr {0.5 * ($low + $high)}]]
}

proc ::gf::model::total {groups supply ut memory} {
    upvar 1 $memory known
    set sum 0.0
    foreach group $groups {
        lassign $group states count
        set worst 0.0
        foreach stages $states {
            set worst [expr {min($worst, [log_pass $stages $supply $ut known])}]
        }
        if {$worst == -Inf} {
            return -Inf
        }
        set sum [expr {$sum + $count * $worst}]
    }
    return $sum
}

# ---- model Monte Carlo -------------------------------------------------------

# The stages of the arc state that a chain kind switches in each of its
# cells, from models of ::gf::predict::cell_model.
proc ::gf::model::kind_states {kind models} {
    set states [dict create]
    foreach cell [dict get $kind cells] arc [dict get $kind arcs] {
        if {![dict exists $models $cell states $cell/$arc]} {
            ::gf::fail "chain kind [dict get $kind name]: no model of $cell/$arc"
        }
        dict set states $cell [dict get $models $cell states $cell/$arc]
    }
    return $states
}

# The model chains of a kind as the ngspice study builds them: one chain of
# the longest length with a tap at every length, or one chain per length for
# a block kind.
proc ::gf::model::kind_chains {kind states lengths} {
    set longest [lindex [lsort -integer $lengths] end]
    if {[dict get $kind order] eq "block"} {
        return [lmap length $lengths {layout [::gf::chains::sequence $kind $length] $states [list $length]}]
    }
    return [list [layout [::gf::chains::sequence $kind $longest] $states $lengths]]
}

# The lowest supply at which every stage of a kind has parameters and a
# spread.
proc ::gf::model::kind_floor {states} {
    set stages {}
    dict for {cell list} $states {
        lappend stages {*}$list
    }
    return [lindex [::gf::predict::common_range $stages] 0]
}

# V_DDmin of every sample at every tap of every kind. Sample i takes its
# draws, two a stage over the kind's chains in order, from seed seed_base + i
# by the generator command (::gf::draw::normals). Each tap's search starts
# from the median of the earlier samples' values there. Returns kind -> length -> list of
# {status value}.
proc ::gf::model::study {kinds models lengths samples seed_base start top ut {generator ::gf::draw::normals}} {
    set result [dict create]
    foreach kind $kinds {
        set name [dict get $kind name]
        set states [kind_states $kind $models]
        set chains [kind_chains $kind $states $lengths]
        set floor [expr {max($start, [kind_floor $states])}]
        set needed 0
        foreach chain $chains {
            incr needed [expr {2 * [llength [dict get $chain stages]]}]
        }
        set near [dict create]
        for {set sample 0} {$sample < $samples} {incr sample} {
            set draws [{*}$generator [expr {$seed_base + $sample}] $needed]
            if {[llength $draws] != $needed} {
                ::gf::fail "the generator gave [llength $draws] draws for sample $sample of $name, not $needed"
            }
            set first 0
            foreach chain $chains {
                set size [expr {2 * [llength [dict get $chain stages]]}]
                set own [lrange $draws $first [expr {$first + $size - 1}]]
                incr first $size
                dict for {length position} [dict get $chain taps] {
                    set guess [expr {[dict exists $near $length] ? [::gf::stats::median [dict get $near $length]] : ""}]
                    set answer [crossing $chain $own $ut $position $floor $top $guess]
                    if {[dict get $answer status] eq "ok"} {
                        dict lappend near $length [dict get $answer value]
                    }
                    set entries [expr {[dict exists $result $name $length] ? [dict get $result $name $length] : {}}]
                    lappend entries [list [dict get $answer status] [dict get $answer value]]
                    dict set result $name $length $entries
                }
            }
        }
    }
    # lengths in ascending order within each kind
    dict map {name entries} $result {
        set sorted [dict create]
        foreach length [lsort -integer [dict keys $entries]] {
            dict set sorted $length [dict get $entries $length]
        }
        set sorted
    }
}

# Median and bootstrap band per kind and length. A sample without a crossing
# in the sweep leaves the median undefined.
proc ::gf::model::summary {study resamples band_seed} {
    set result [dict create]
    dict for {name lengths} $study {
        dict for {length entries} $lengths {
            set values {}
            set missing 0
            foreach entry $entries {
                lassign $entry status value
                if {$status eq "ok"} {
                    lappend values $value
                } else {
                    incr missing
                }
            }
            set entry [dict create count [llength $entries] missing $missing median {} low {} high {}]
            if {!$missing} {
                lassign [::gf::chains::band $values $resamples $band_seed] low high
                dict set entry median [::gf::stats::median $values]
                dict set entry low $low
                dict set entry high $high
            }
            dict set result $name $length $entry
        }
    }
    return $result
}

# V_DDmin of each kind's chains with every offset zero.
proc ::gf::model::nominal {kinds models lengths start top ut} {
    set result [dict create]
    foreach kind $kinds {
        set states [kind_states $kind $models]
        set floor [expr {max($start, [kind_floor $states])}]
        foreach chain [kind_chains $kind $states $lengths] {
            set zero [lrepeat [expr {2 * [llength [dict get $chain stages]]}] 0.0]
            dict for {length position} [dict get $chain taps] {
                dict set result [dict get $kind name] $length [crossing $chain $zero $ut $position $floor $top]
            }
        }
    }
    return $result
}

# ---- stage answers -----------------------------------------------------------

# The groups of eq. (42) for a kind of a given length: the kind's state of
# each cell and its count.
proc ::gf::model::kind_groups {kind states length} {
    if {[dict get $kind order] eq "single"} {
        return [list [list [list [dict get $states [lindex [dict get $kind cells] 0]]] $length]]
    }
    set groups {}
    foreach cell [dict get $kind cells] count [::gf::predict::mixed_counts [dict get $kind order] $length] {
        if {$count >= 1} {
            lappend groups [list [list [dict get $states $cell]] $count]
        }
    }
    return $groups
}

# The stage answer of every kind at every length.
proc ::gf::model::kind_answers {kinds models lengths yield ut memory} {
    upvar 1 $memory known
    set result [dict create]
    foreach kind $kinds {
        set states [kind_states $kind $models]
        foreach length $lengths {
            dict set result [dict get $kind name] $length \
                [stage_answer [kind_groups $kind $states $length] $yield $ut known]
        }
    }
    return $result
}

# The stage answer of every arc state of every cell for a block of gates
# copies, and the worst state of each cell. A state without an answer makes
# the cell's answer undefined.
proc ::gf::model::design {models gates yield ut memory} {
    upvar 1 $memory known
    set result [dict create]
    dict for {cell model} $models {
        set states [dict create]
        set worst ""
        set status ok
        dict for {key stages} [dict get $model states] {
            set answer [stage_answer [list [list [list $stages] $gates]] $yield $ut known]
            dict set states $key $answer
            if {[dict get $answer status] ne "ok"} {
                set status [dict get $answer status]
            } elseif {$worst eq "" || [dict get $answer value] > [dict get $states $worst value]} {
                set worst $key
            }
        }
        set value [expr {$status eq "ok" ? [dict get $states $worst value] : ""}]
        dict set result $cell [dict create states $states worst $worst status $status value $value]
    }
    return $result
}

# ---- flow stage --------------------------------------------------------------

# Model Monte Carlo of the chain kinds, the stage answers at their lengths
# and at the design point, and the model chains with every offset zero. The
# supplies searched are those of the chain study's sweep, and the threshold
# spread is the reading that the configuration carries.
proc ::gf::model::run {build kind_names lengths} {
    set ut [::gf::fit::thermal_voltage [::gf::config::get temperature]]
    set settings [::gf::config::get model]
    set vddmin [::gf::config::get vddmin]
    set reading [dict get $vddmin reading]
    set chain_settings [::gf::config::get chains]
    set kinds [::gf::chains::kinds $kind_names]
    set prediction [::gf::data::read [file join $build vddmin predict.tcl]]
    lassign [::gf::chains::window $kinds $prediction $lengths $chain_settings] start top

    set models [dict create]
    foreach cell [::gf::config::get cells] {
        dict set models $cell [::gf::predict::cell_model \
            [::gf::data::read [file join $build extract $cell.tcl]] [::gf::kit::describe $cell] $reading]
    }

    set before [dict get [::gf::usage::cpu_seconds] own]
    set study [study $kinds $models $lengths [dict get $settings samples] [dict get $settings seed_base] $start $top $ut]
    set chains_seconds [expr {[dict get [::gf::usage::cpu_seconds] own] - $before}]
    set summary [summary $study [dict get $chain_settings resamples] [dict get $chain_settings band_seed]]
    set zero [nominal $kinds $models $lengths $start $top $ut]

    set before [dict get [::gf::usage::cpu_seconds] own]
    array set known {}
    set answers [kind_answers $kinds $models $lengths [dict get $vddmin yield] $ut known]
    set design [design $models [dict get $vddmin design_gates] [dict get $vddmin design_yield] $ut known]

    # the design point in the network reading, for the near-threshold rule
    set network [dict create]
    foreach cell [::gf::config::get cells] {
        dict set network $cell [::gf::predict::cell_model \
            [::gf::data::read [file join $build extract $cell.tcl]] [::gf::kit::describe $cell] network]
    }
    array set network_known {}
    set design_network [design $network [dict get $vddmin design_gates] [dict get $vddmin design_yield] $ut network_known]
    set stage_seconds [expr {[dict get [::gf::usage::cpu_seconds] own] - $before}]

    variable rays
    variable ray_reach
    variable supply_tolerance
    return [dict create reading $reading samples [dict get $settings samples] \
        seed_base [dict get $settings seed_base] start $start top $top \
        supply_tolerance $supply_tolerance rays $rays ray_reach $ray_reach \
        design_gates [dict get $vddmin design_gates] design_yield [dict get $vddmin design_yield] \
        summary $summary nominal $zero answers $answers design $design design_network $design_network \
        values [dict map {name lengths} $study {dict map {length entries} $lengths {
            lmap entry $entries {lindex $entry 1}}}] \
        cost [dict create chains_cpu_seconds $chains_seconds stage_cpu_seconds $stage_seconds \
            supplies [expr {[array size known] + [array size network_known]}]]]
}
