# =============================================================================
# predict.tcl
# V_DDmin by eqs. (28), (29), (37), (40), (41) and (42)
# =============================================================================

namespace eval ::gf::predict {
    variable iterations 20
    variable converged  1e-4
    variable resolution 1e-5
}

# ---- arithmetic --------------------------------------------------------------

# log(1 + x) without the loss of digits of log() near one.
proc ::gf::predict::log1p {x} {
    if {$x <= -1.0} {
        ::gf::fail "log1p of $x, which is not above -1"
    }
    set sum [expr {1.0 + $x}]
    if {$sum == 1.0} {
        return [expr {double($x)}]
    }
    return [expr {log($sum) * $x / ($sum - 1.0)}]
}

# ---- stage models ------------------------------------------------------------

# The stages of every arc state of one cell, each with its ladder of fitted
# parameters, its ladder of threshold spreads in the reading asked for, and
# the lowest supply from which its own transfer curve has gain at every
# ladder supply above. The paper's reading holds at every fitted supply, and
# the network reading where the stage's curve has gain.
proc ::gf::predict::cell_model {extraction description {reading paper} {margins fit}} {
    if {$reading ni {paper network}} {
        ::gf::fail "unknown reading '$reading' of the threshold spread"
    }
    if {$margins ni {fit curve}} {
        ::gf::fail "unknown reading '$margins' of the margins"
    }
    set states [dict create]
    dict for {key arc} [dict get $extraction arcs] {
        set stages {}
        set index 0
        foreach entry [dict get $arc chain] {
            if {![dict exists $arc stages $index]} {
                ::gf::fail "$key: stage $index has no fit at any supply"
            }
            set ladder [dict create]
            set spreads [dict create]
            set curve [dict create]
            set gain {}
            set paper [::gf::sigma::stage $description $entry]
            dict for {supply result} [dict get $arc stages $index] {
                set values [dict create]
                foreach side {pull_down pull_up} suffix {n p} {
                    foreach name {n eta ln_beta} {
                        dict set values ${name}_$suffix [dict get $result $side $name]
                    }
                }
                dict set ladder $supply $values
                lappend gain [list $supply [expr {[dict get $result curve gain] eq "yes"}]]
                if {[dict exists $result margin f_curve]} {
                    dict set curve $supply [dict create f [dict get $result margin f_curve] \
                        g [dict get $result margin g_curve]]
                }
                # the networks' own spreads, the mean of the two sides, split
                # the draws of the model chains
                if {$reading eq "paper"} {
                    dict set spreads $supply [dict create sigma_il [dict get $paper sigma_pn] \
                        sigma_ih [dict get $paper sigma_pn] \
                        sigma_n [dict get $paper sigma_n] sigma_p [dict get $paper sigma_p]]
                } elseif {[dict exists $result network]} {
                    set network [dict get $result network]
                    dict set spreads $supply [dict create sigma_il [dict get $network sigma_pn_il] \
                        sigma_ih [dict get $network sigma_pn_ih] \
                        sigma_n [expr {0.5 * ([dict get $network sigma_il_n] + [dict get $network sigma_ih_n])}] \
                        sigma_p [expr {0.5 * ([dict get $network sigma_il_p] + [dict get $network sigma_ih_p])}]]
                }
            }
            if {![dict size $spreads]} {
                ::gf::fail "$key: stage $index has no threshold spread in the $reading reading at any supply"
            }
            set gain_from ""
            foreach pair [lsort -real -decreasing -index 0 $gain] {
                lassign $pair supply working
                if {!$working} break
                set gain_from $supply
            }
            set stage [dict create key $key index $index ladder $ladder spreads $spreads \
                sigma $paper gain_from $gain_from reading $reading margins $margins \
                label "[dict get $entry input] to [dict get $entry output]"]

            # The curve reading holds the margins of the supplies from which
            # the stage's own curve has gain at every ladder supply above.
            if {$margins eq "curve"} {
                if {$gain_from eq ""} {
                    ::gf::fail "$key: stage $index has no gain at the top of the ladder, so no curve margins"
                }
                dict set stage curve [dict filter $curve script {supply values} {
                    expr {$supply >= $gain_from - 1e-12}
                }]
            }
            lappend stages $stage
            incr index
        }
        dict set states $key $stages
    }
    return [dict create cell [dict get $extraction cell] reading $reading margins $margins states $states]
}

# Supplies at which every stage of a set has fitted parameters and a spread,
# and the lowest fitted supply alone.
proc ::gf::predict::common_range {stages} {
    set lowest -Inf
    set highest Inf
    set fitted -Inf
    foreach stage $stages {
        set parts {ladder spreads}
        if {[dict exists $stage curve]} {
            lappend parts curve
        }
        foreach part $parts {
            set supplies [lsort -real [dict keys [dict get $stage $part]]]
            set lowest [expr {max($lowest, [lindex $supplies 0])}]
            set highest [expr {min($highest, [lindex $supplies end])}]
        }
        set fitted [expr {max($fitted, [lindex [lsort -real [dict keys [dict get $stage ladder]]] 0])}]
    }
    return [list $lowest $highest $fitted]
}

# Why an answer below the common range lies outside the model: below the
# fitted supplies, or where a stage has no spread of the network reading
# because its curve has no gain.
proc ::gf::predict::below_status {lowest fitted} {
    expr {$lowest > $fitted + 1e-12 ? "no gain" : "below the fitted supplies"}
}

# Parameters of a stage at a supply: a_f, a_g, b and c, with n, the ratio
# and sigma_pn.
proc ::gf::predict::parameters {stage supply ut} {
    # The look-up in the fitted ladder also fails a supply outside it, in
    # either reading of the margins.
    set values [::gf::fit::lookup [dict get $stage ladder] $supply \
        "[dict get $stage key] stage [dict get $stage index]"]
    if {[dict exists $stage curve]} {
        set result [curve_line [dict get $stage curve] $supply "[dict get $stage key] stage [dict get $stage index]"]
    } else {
        set pull_down [dict create n [dict get $values n_n] eta [dict get $values eta_n] ln_beta [dict get $values ln_beta_n]]
        set pull_up   [dict create n [dict get $values n_p] eta [dict get $values eta_p] ln_beta [dict get $values ln_beta_p]]
        set result [::gf::fit::equivalent $pull_down $pull_up $ut]
        dict set result dead 0
    }

    # A calibrated stage moves the intercept of its binding side by its shift.
    if {[dict exists $stage shift] && [dict get $stage shift] != 0} {
        set b [dict get $result b]
        set a [expr {$b < 0 ? [dict get $result a_f] : ($b > 0 ? [dict get $result a_g] \
            : min([dict get $result a_f], [dict get $result a_g]))}]
        dict set result c [expr {[dict get $result c] + $a * [dict get $stage shift]}]
    }
    set spread [::gf::fit::lookup [dict get $stage spreads] $supply \
        "[dict get $stage key] stage [dict get $stage index], spread of the [dict get $stage reading] reading"]
    dict set result sigma_il [dict get $spread sigma_il]
    dict set result sigma_ih [dict get $spread sigma_ih]
    dict set result sigma_pn [expr {0.5 * ([dict get $spread sigma_il] + [dict get $spread sigma_ih])}]
    return $result
}

# The curve reading at a supply inside the ladder: a_f, a_g, b and c of the
# lines f = a_f V + b - c and g = -a_g V + b + c through the curve margins at
# the two ladder supplies that bracket it, the upper interval at a ladder
# supply. Below the lowest supply with gain the stage cannot work, which is
# returned as dead.
proc ::gf::predict::curve_line {curve supply label} {
    set supplies [lsort -real [dict keys $curve]]
    if {[llength $supplies] < 2} {
        ::gf::fail "$label: curve margins at [llength $supplies] supplies, and a line needs two"
    }
    if {$supply < [lindex $supplies 0] - 1e-12} {
        return [dict create a_f 0.0 a_g 0.0 b 0.0 c 0.0 n {} dead 1]
    }
    if {$supply > [lindex $supplies end] + 1e-12} {
        ::gf::fail [format "%s: %.4g V lies above the curve margins, which end at %.4g V" \
            $label $supply [lindex $supplies end]]
    }
    set upper 1
    while {$upper < [llength $supplies] - 1 && [lindex $supplies $upper] <= $supply + 1e-12} {
        incr upper
    }
    set low [lindex $supplies [expr {$upper - 1}]]
    set high [lindex $supplies $upper]
    foreach name {f g} {
        foreach end [list $low $high] {
            if {![string is double -strict [dict get $curve $end $name]]} {
                ::gf::fail "$label: curve margin $name at $end V is not a number"
            }
        }
        set slope_$name [expr {([dict get $curve $high $name] - [dict get $curve $low $name]) / ($high - $low)}]
        set offset_$name [expr {[dict get $curve $low $name] - [set slope_$name] * $low}]
    }
    return [dict create a_f $slope_f a_g [expr {-$slope_g}] b [expr {0.5 * ($offset_f + $offset_g)}] \
        c [expr {0.5 * ($offset_g - $offset_f)}] n {} dead 0 bracket [list $low $high]]
}

# ---- failure probability, eq. (28) -------------------------------------------

# The probability that a stage fails, Q = Phi(-f/sigma_IL) + Phi(g/sigma_IH),
# so that P_INV = max(0, 1 - Q) keeps the digits of a small Q. In the
# paper's reading both spreads are sigma_pn.
proc ::gf::predict::failure {parameters supply} {
    if {[dict get $parameters dead]} {
        return 1.0
    }
    dict with parameters {
        set f [expr {$a_f * $supply + $b - $c}]
        set g [expr {-$a_g * $supply + $b + $c}]
        return [expr {[::gf::normal::cdf [expr {-$f / $sigma_il}]] + [::gf::normal::cdf [expr {$g / $sigma_ih}]]}]
    }
}

proc ::gf::predict::pass {parameters supply} {
    return [expr {max(0.0, 1.0 - [failure $parameters $supply])}]
}

# ln P of one copy of a state's stages, -Inf where a stage cannot work.
proc ::gf::predict::log_pass {stages supply ut} {
    set sum 0.0
    foreach stage $stages {
        set q [failure [parameters $stage $supply $ut] $supply]
        if {$q >= 1.0} {
            return -Inf
        }
        set sum [expr {$sum + [log1p [expr {-$q}]]}]
    }
    return $sum
}

# ---- closed forms, eqs. (37), (40) and (41) ----------------------------------

# The three closed forms of one stage at its parameters. The side that binds
# follows the sign of b: f when b < 0 (beta_p > beta_n, eq. 40), g when b > 0
# (eq. 41), and the smaller slope when b is zero. The branch takes the spread
# of its side and eq. (37) the mean of the two.
proc ::gf::predict::closed_forms {parameters count yield} {
    dict with parameters {}
    set pi [expr {acos(-1.0)}]
    if {$b < 0} {
        set side f
        set a $a_f
        set equation 40
    } elseif {$b > 0} {
        set side g
        set a $a_g
        set equation 41
    } else {
        set side [expr {$a_f <= $a_g ? "f" : "g"}]
        set a [expr {min($a_f, $a_g)}]
        set equation 40
    }
    set sigma_side [expr {$side eq "f" ? $sigma_il : $sigma_ih}]
    set both [expr {$count / (2.0 * (1.0 - $yield))}]
    set one  [expr {$count / (4.0 * (1.0 - $yield))}]
    set result [dict create side $side a $a b $b c $c sigma_pn $sigma_pn sigma_side $sigma_side \
        equation $equation eq37 {} branch {} closed {}]
    if {$both > 1.0} {
        dict set result eq37 [expr {$sigma_pn / $a * sqrt($pi / 2.0 * log($both)) + $c / $a}]
    }
    if {$one > 1.0} {
        if {$equation == 40} {
            dict set result branch [expr {$sigma_side / $a * sqrt($pi / 2.0 * log($one)) + ($c - $b) / $a}]
        } else {
            dict set result branch [expr {$sigma_side / $a * sqrt($pi / 2.0 * log($one)) + ($c + $b) / $a}]
        }
        dict set result closed [expr {max([dict get $result eq37], [dict get $result branch])}]
    }
    return $result
}

# The closed form of a chain of count copies of a state, with the parameters
# taken at the supply of the answer by fixed-point iteration (Wegstein's). A state of
# several stages is taken as count copies of each stage, and the stage with
# the largest answer is reported.
proc ::gf::predict::closed {stages count yield ut} {
    variable iterations
    variable converged
    lassign [common_range $stages] lowest highest fitted
    set total [expr {$count * [llength $stages]}]
    set supply [start $stages $lowest]
    for {set step 1} {$step <= $iterations} {incr step} {
        set best {}
        foreach stage $stages {
            set forms [closed_forms [parameters $stage $supply $ut] $total $yield]
            if {[dict get $forms closed] eq ""} {
                return [dict create status "not applicable" value {} forms $forms]
            }
            if {$best eq "" || [dict get $forms closed] > [dict get $best closed]} {
                set best $forms
                dict set best stage [dict get $stage index]
            }
        }
        set next [dict get $best closed]
        if {$next < $lowest || $next > $highest} {
            set status [expr {$next < $lowest ? [below_status $lowest $fitted] : "above the fitted supplies"}]
            return [dict create status $status value $next forms $best supply $supply]
        }
        if {abs($next - $supply) < $converged} {
            set status [gain_status $stages $next]
            return [dict create status $status value $next forms [dict merge $best \
                [closed_forms [parameters [lindex $stages [dict get $best stage]] $next $ut] $total $yield]] \
                supply $next steps $step]
        }

        # Wegstein's step, because the spreads of the network reading can make
        # the map fall steeply with the supply, where the plain step swings
        # about the answer and closes on it slowly.
        set following $next
        if {$step > 1 && $supply != $previous} {
            set slope [expr {($next - $previous_next) / ($supply - $previous)}]
            if {$slope != 1.0} {
                set weight [expr {min(0.9, max(-5.0, $slope / ($slope - 1.0)))}]
                set following [expr {$weight * $supply + (1.0 - $weight) * $next}]
            }
        }
        set previous $supply
        set previous_next $next
        set supply [expr {min($highest, max($lowest, $following))}]
    }
    ::gf::fail "closed form of [dict get [lindex $stages 0] key] at N = $count did not converge in $iterations steps"
}

# The fixed point starts at the lowest supply where every stage has gain.
proc ::gf::predict::start {stages lowest} {
    set supply $lowest
    foreach stage $stages {
        if {[dict get $stage gain_from] ne ""} {
            set supply [expr {max($supply, [dict get $stage gain_from])}]
        }
    }
    return $supply
}

# ok, or the reason why an answer lies outside the range of the model.
proc ::gf::predict::gain_status {stages supply} {
    foreach stage $stages {
        set from [dict get $stage gain_from]
        if {$from eq "" || $supply < $from - 1e-12} {
            return "no gain"
        }
    }
    return ok
}

# ---- exact solution, eqs. (29) and (42) --------------------------------------

# The supply where sum over groups of count ln P = ln Y, by bisection. A group
# is a list of arc states (each a list of stages) and a count; each copy takes
# the state with the least P at each supply, so that one cell's answer is the
# worst of its states. The bracket starts at the larger of the lowest fitted
# supply and the supply where f = g, and both ends are checked before the
# first step.
proc ::gf::predict::exact {groups yield ut} {
    variable resolution
    check_yield $yield
    set everything {}
    foreach group $groups {
        lassign $group states count
        if {![string is double -strict $count] || $count < 1} {
            ::gf::fail "a count of '$count' gates is below one"
        }
        foreach state $states {
            lappend everything {*}$state
        }
    }
    lassign [common_range $everything] lowest highest fitted
    set low $lowest
    foreach stage $everything {
        set low [expr {max($low, [opening $stage $lowest $highest $ut])}]
    }
    set high $highest
    if {$low >= $high} {
        return [dict create status "above the fitted supplies" value {} low $low high $high]
    }
    set target [expr {log($yield)}]
    if {[balance $groups $low $ut] - $target >= 0} {
        return [dict create status [below_status $lowest $fitted] value {} low $low high $high]
    }
    if {[balance $groups $high $ut] - $target < 0} {
        return [dict create status "above the fitted supplies" value {} low $low high $high]
    }
    while {$high - $low > $resolution} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[balance $groups $middle $ut] - $target < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set value [expr {0.5 * ($low + $high)}]
    set status ok
    foreach stage $everything {
        if {[gain_status [list $stage] $value] ne "ok"} {
            set status "no gain"
        }
    }
    return [dict create status $status value $value]
}

# The lowest supply at which f = g for a stage, that is V = 2c/(a_f + a_g)
# with the parameters taken at V itself; below it eq. (28) is negative. It is
# the lowest supply when f > g there already, and the highest when f < g
# there still.
proc ::gf::predict::opening {stage lowest highest ut} {
    variable resolution
    set low $lowest
    set high $highest
    if {[separation $stage $low $ut] >= 0} {
        return $low
    }
    if {[separation $stage $high $ut] < 0} {
        return $high
    }
    while {$high - $low > $resolution} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[separation $stage $middle $ut] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# f - g = (a_f + a_g) V - 2c at a supply.
proc ::gf::predict::separation {stage supply ut} {
    set parameters [parameters $stage $supply $ut]
    return [expr {([dict get $parameters a_f] + [dict get $parameters a_g]) * $supply - 2.0 * [dict get $parameters c]}]
}

# sum of count ln P over the groups at a supply.
proc ::gf::predict::balance {groups supply ut} {
    set total 0.0
    foreach group $groups {
        lassign $group states count
        set worst Inf
        foreach state $states {
            set worst [expr {min($worst, [log_pass $state $supply $ut])}]
        }
        if {$worst == -Inf} {
            return -Inf
        }
        set total [expr {$total + $count * $worst}]
    }
    return $total
}

proc ::gf::predict::check_yield {yield} {
    if {![string is double -strict $yield] || $yield <= 0 || $yield >= 1} {
        ::gf::fail "a yield of '$yield' is not between 0 and 1"
    }
}

# ---- cells -------------------------------------------------------------------

# Closed forms and the exact value of a chain of count copies of one cell.
# Its closed form is the largest over its arc states.
proc ::gf::predict::chain {model count yield ut} {
    check_yield $yield
    if {![string is double -strict $count] || $count < 1} {
        ::gf::fail "a count of '$count' gates is below one"
    }
    set states [dict create]
    set worst {}
    dict for {key stages} [dict get $model states] {
        set closed [closed $stages $count $yield $ut]
        set exact [exact [list [list [list $stages] $count]] $yield $ut]
        dict set states $key [dict create closed $closed exact $exact]
        if {[dict get $closed value] ne "" && ($worst eq "" || [dict get $closed value] > [dict get $states $worst closed value])} {
            set worst $key
        }
    }
    set exact [exact [list [list [dict values [dict get $model states]] $count]] $yield $ut]
    return [dict create states $states worst $worst exact $exact]
}

# Exact value of a block given as cell and count pairs, by eq. (42).
proc ::gf::predict::mix {models pairs yield ut} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        ::gf::fail "a mix needs cell and count pairs, not '$pairs'"
    }
    set groups {}
    foreach {cell count} $pairs {
        if {![dict exists $models $cell]} {
            ::gf::fail "unknown cell '$cell'; cells with fits: [join [dict keys $models] {, }]"
        }
        if {![string is double -strict $count] || $count < 1} {
            ::gf::fail "a count of '$count' gates of $cell is below one"
        }
        lappend groups [list [dict values [dict get $models $cell states]] $count]
    }
    return [exact $groups $yield $ut]
}

# ---- near-threshold supply ---------------------------------------------------

# The lowest multiple of the step that is at least the factor times the
# largest prediction at the design point, over every cell and arc state.
proc ::gf::predict::near_threshold {designs factor step highest} {
    set largest {}
    set where {}
    dict for {margins design} $designs {
        dict for {cell result} $design {
            dict for {key state} [dict get $result states] {
                foreach {kind value status} [list \
                        closed [dict get $state closed value] [dict get $state closed status] \
                        exact  [dict get $state exact value]  [dict get $state exact status]] {
                    if {$status ne "ok"} {
                        ::gf::fail "the near-threshold rule needs the $kind V_DDmin of $key in the $margins reading at the design point, which is $status"
                    }
                    if {$largest eq "" || $value > $largest} {
                        set largest $value
                        set where [list $key "$kind value in the $margins reading"]
                    }
                }
            }
        }
    }
    if {$largest eq ""} {
        ::gf::fail "the near-threshold rule has no prediction"
    }
    return [dict create supply [rule_supply $largest $factor $step $highest] largest $largest \
        state [lindex $where 0] kind [lindex $where 1]]
}

# The lowest multiple of the step at least factor times the largest value.
proc ::gf::predict::rule_supply {largest factor step highest} {
    set count [expr {int(ceil($factor * $largest / $step - 1e-9))}]
    set supply [expr {$count * $step}]
    if {$supply > $highest + 1e-12} {
        ::gf::fail [format "the near-threshold supply %.2f V lies above the fitted supplies" $supply]
    }
    return [format %.2f $supply]
}

# ---- flow stage --------------------------------------------------------------

# Counts of the two cells of a mixed kind of length N.
proc ::gf::predict::mixed_counts {order count} {
    set high [expr {($count + 1) / 2}]
    set low [expr {$count / 2}]
    switch -- $order {
        alternating { return [list $high $low] }
        block       { return [list $low $high] }
    }
    ::gf::fail "unknown order '$order' of a mixed kind"
}

# Predictions in both readings of the margins (fit and curve) and of the
# threshold spread (paper and network), at the chains' yield, at the tail
# yield and at the design point. The configuration names the spread reading
# that the results carry and the near-threshold rule of this stage uses.
proc ::gf::predict::run {build {lengths {}}} {
    if {![llength $lengths]} {
        set lengths [::gf::config::get chain_lengths_ci]
    }
    set ut [::gf::fit::thermal_voltage [::gf::config::get temperature]]
    set settings [::gf::config::get vddmin]
    set carried [dict get $settings reading]
    set yield [dict get $settings yield]
    set tail_yield [dict get $settings tail_yield]
    set gates [dict get $settings design_gates]
    set design_yield [dict get $settings design_yield]
    set extractions [dict create]
    foreach cell [::gf::config::get cells] {
        dict set extractions $cell [::gf::data::read [file join $build extract $cell.tcl]]
    }

    set predictions [dict create]
    foreach margins {fit curve} {
        foreach reading {paper network} {
            set models [dict create]
            dict for {cell extraction} $extractions {
                dict set models $cell [cell_model $extraction [::gf::kit::describe $cell] $reading $margins]
            }
            set entry [dict create chains {} tail {} design {} mixes {} tail_mixes {}]
            dict for {cell model} $models {
                foreach count $lengths {
                    dict set entry chains $cell $count [chain $model $count $yield $ut]
                    dict set entry tail $cell $count [chain $model $count $tail_yield $ut]
                }
                dict set entry design $cell [chain $model $gates $design_yield $ut]
            }
            foreach {name order cells} [dict get $settings mixes] {
                foreach count $lengths {
                    set pairs {}
                    foreach cell $cells part [mixed_counts $order $count] {
                        if {$part > 0} {
                            lappend pairs $cell $part
                        }
                    }
                    dict set entry mixes $name $count [dict create pairs $pairs exact [mix $models $pairs $yield $ut]]
                    dict set entry tail_mixes $name $count [dict create pairs $pairs \
                        exact [mix $models $pairs $tail_yield $ut]]
                }
            }
            dict set predictions $margins $reading $entry
        }
    }

    set supplies [::gf::config::get vfit]
    set designs [dict create]
    foreach margins {fit curve} {
        dict set designs $margins [dict get $predictions $margins $carried design]
    }
    set rule [near_threshold $designs [dict get $settings vnt_factor] \
        [dict get $settings vnt_step] [lindex [lsort -real $supplies] end]]
    set sigmas [dict create]
    dict for {cell extraction} $extractions {
        set description [::gf::kit::describe $cell]
        dict for {key arc} [dict get $extraction arcs] {
            dict set sigmas $key [lmap entry [dict get $arc chain] {::gf::sigma::stage $description $entry}]
        }
    }
    return [dict create ut $ut yield $yield tail_yield $tail_yield design_gates $gates \
        design_yield $design_yield carried $carried predictions $predictions near_threshold $rule \
        sigmas $sigmas sigma_source [::gf::sigma::source]]
}

# One part of the predictions: margins fit or curve, reading paper or
# network, part chains, tail, design, mixes or tail_mixes.
proc ::gf::predict::part {prediction margins reading part} {
    if {![dict exists $prediction predictions $margins $reading $part]} {
        ::gf::fail "the predictions hold no $part in the $margins reading of the margins and the $reading reading of the spread"
    }
    return [dict get $prediction predictions $margins $reading $part]
}
