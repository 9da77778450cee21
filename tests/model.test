# =============================================================================
# model.test
# Model chains, stage solver and stage failure probability
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch model]
set build [file join $root build]
set ut [::gf::fit::thermal_voltage 25]
set lengths [::gf::config::get chain_lengths_ci]
set kind_names [::gf::config::get chains kinds_ci]

set models [dict create]
foreach cell [::gf::config::get cells] {
    dict set models $cell [::gf::predict::cell_model \
        [::gf::data::read [file join $build extract $cell.tcl]] [::gf::kit::describe $cell] paper]
}
set inverter [dict get $models sg13g2_inv_1 states sg13g2_inv_1/A/none]
set stage [lindex $inverter 0]

# Current of one network by eq. (1) with a threshold offset on its gate drive.
proc network_current {beta n eta drive drop offset} {
    expr {$beta * exp(($drive - $offset + $eta * $drop) / ($n * $::ut)) * (1.0 - exp(-$drop / $::ut))}
}

# Pull-down over pull-up current of inv_1 at a supply, an input, an output
# and offsets X_n and X_p, from the fitted parameters of the extraction.
proc current_ratio {supply input output x_n x_p} {
    set values [dict get $::stage ladder $supply]
    dict with values {}
    set down [network_current [expr {exp($ln_beta_n)}] $n_n $eta_n $input $output $x_n]
    set up [network_current [expr {exp($ln_beta_p)}] $n_p $eta_p [expr {$supply - $input}] \
        [expr {$supply - $output}] $x_p]
    expr {$down / $up}
}

# Offset term k_n X_n - k_p X_p of inv_1 at a ladder supply, by hand.
proc offset_term {supply x_n x_p} {
    set values [dict get $::stage ladder $supply]
    expr {$x_n / ([dict get $values n_n] * $::ut) - $x_p / ([dict get $values n_p] * $::ut)}
}

# ---- stage solver ------------------------------------------------------------

test stage-hand-inv {inv_1 at 0.08 V, 50 mV in, X_n = +5 mV, X_p = -3 mV: the two currents of eq. (1) balance at the solved output} -body {
    set constants [::gf::model::constants $stage 0.08 $ut]
    set output [::gf::model::output $constants 0.050 [offset_term 0.08 0.005 -0.003]]
    list [expr {abs([current_ratio 0.08 0.050 $output 0.005 -0.003] - 1.0) < 1e-6}] \
        [expr {[current_ratio 0.08 0.050 [expr {$output - 0.001}] 0.005 -0.003] < 1.0}] \
        [expr {[current_ratio 0.08 0.050 [expr {$output + 0.001}] 0.005 -0.003] > 1.0}] \
        [expr {$output > 0 && $output < 0.08}]
} -result {1 1 1 1}

test stage-offset-sense {a larger X_n weakens the pull-down and raises the output; a larger X_p lowers it} -body {
    set constants [::gf::model::constants $stage 0.08 $ut]
    set base [::gf::model::output $constants 0.050 0.0]
    list [expr {[::gf::model::output $constants 0.050 [offset_term 0.08 0.005 0.0]] > $base}] \
        [expr {[::gf::model::output $constants 0.050 [offset_term 0.08 0.0 0.005]] < $base}]
} -result {1 1}

test stage-rail {root in the last interval: 0 V in at 0.30 V with X_p = -60 mV leaves the output within 10 uV of the supply, currents balanced} -body {
    set constants [::gf::model::constants $stage 0.30 $ut]
    set output [::gf::model::output $constants 0.0 [offset_term 0.30 0.0 -0.060]]
    list [expr {0.30 - $output > 0 && 0.30 - $output < 1e-5}] \
        [expr {abs([current_ratio 0.30 0.0 $output 0.0 -0.060] - 1.0) < 1e-6}]
} -result {1 1}

test stage-mirror {with the pull-up and pull-down parameters swapped, the output for V - V_in is V minus the original output} -body {
    set swapped $stage
    set ladder [dict create]
    dict for {supply values} [dict get $stage ladder] {
        set other [dict create]
        foreach name {n eta ln_beta} {
            dict set other ${name}_n [dict get $values ${name}_p]
            dict set other ${name}_p [dict get $values ${name}_n]
        }
        dict set ladder $supply $other
    }
    dict set swapped ladder $ladder
    set worst 0.0
    foreach input {0.010 0.030 0.050 0.070} {
        set original [::gf::model::output [::gf::model::constants $stage 0.08 $ut] $input 0.0]
        set mirrored [::gf::model::output [::gf::model::constants $swapped 0.08 $ut] [expr {0.08 - $input}] 0.0]
        set worst [expr {max($worst, abs($mirrored - (0.08 - $original)))}]
    }
    expr {$worst < 1e-9}
} -result 1

test stage-garbled {a target that is not a number, too few draws and a supply outside the ladder fail} -body {
    list [string match "*no root in the rails*" [error_of {::gf::model::solve 0.08 $ut 4.0 NaN}]] \
        [string match "*fewer than two a stage*" [error_of {
            ::gf::model::plan [::gf::model::layout {sg13g2_inv_1 sg13g2_inv_1} [dict create sg13g2_inv_1 $inverter] {2}] \
                {0.1 0.2 0.3} 0.08 $ut 2}]] \
        [string match "*outside the fitted supplies*" [error_of {::gf::model::constants $stage 0.60 $ut}]]
} -result {1 1 1}

test constants-last-interval {constants at 0.485 V, in the last ladder interval, come from the parameters interpolated by hand} -body {
    set low [dict get $stage ladder 0.45]
    set high [dict get $stage ladder 0.50]
    set weight [expr {(0.485 - 0.45) / 0.05}]
    foreach name {n_n n_p eta_n eta_p ln_beta_n ln_beta_p} {
        set $name [expr {[dict get $low $name] + $weight * ([dict get $high $name] - [dict get $low $name])}]
    }
    set constants [::gf::model::constants $stage 0.485 $ut]
    set base [expr {$ln_beta_p - $ln_beta_n + 0.485 * (1.0 + $eta_p) / ($n_p * $ut)}]
    set c [expr {$eta_n / ($n_n * $ut) + $eta_p / ($n_p * $ut)}]
    list [expr {[relative [dict get $constants base] $base] < 1e-12}] [expr {[relative [dict get $constants c] $c] < 1e-12}] \
        [expr {[relative [dict get $constants slope] [expr {1.0 / ($n_n * $ut) + 1.0 / ($n_p * $ut)}]] < 1e-12}]
} -result {1 1 1}

# ---- draws through eq. (20) --------------------------------------------------

test draw-hand {z_u and z_v map to X_n and X_p by hand, and the mapping gives independent offsets of spreads sigma_n and sigma_p} -body {
    set constants [::gf::model::constants $stage 0.08 $ut]
    set sigma_n 0.012574104664273639
    set sigma_p 0.005765566601970551
    set total [expr {$sigma_n ** 2 + $sigma_p ** 2}]
    set u [expr {sqrt($total) * 0.7}]
    set v [expr {$sigma_n * $sigma_p / sqrt($total) * -1.3}]
    set x_n [expr {$v + $u * $sigma_n ** 2 / $total}]
    set x_p [expr {$v - $u * $sigma_p ** 2 / $total}]
    set term [::gf::model::offset $constants 0.7 -1.3]
    # covariance of (X_n, X_p) from the mapping's coefficients
    set a_n [expr {sqrt($total) * $sigma_n ** 2 / $total}]
    set a_p [expr {-sqrt($total) * $sigma_p ** 2 / $total}]
    set b [expr {$sigma_n * $sigma_p / sqrt($total)}]
    list [expr {[relative $term [offset_term 0.08 $x_n $x_p]] < 1e-9}] \
        [expr {[relative [expr {$a_n * $a_n + $b * $b}] [expr {$sigma_n ** 2}]] < 1e-12}] \
        [expr {[relative [expr {$a_p * $a_p + $b * $b}] [expr {$sigma_p ** 2}]] < 1e-12}] \
        [expr {abs($a_n * $a_p + $b * $b) < 1e-18}]
} -result {1 1 1 1}

# ---- model chains ------------------------------------------------------------

proc zero_draws {seed count} {
    lrepeat $count 0.0
}

test chain-zero-offsets {with every offset zero, each sample's V_DDmin is the nominal chain's, at 1 and at 3 samples} -body {
    set kinds [::gf::chains::kinds {inv_1}]
    set nominal [::gf::model::nominal $kinds $models $lengths 0.040 0.247 $ut]
    set results {}
    foreach samples {1 3} {
        set study [::gf::model::study $kinds $models $lengths $samples 3001 0.040 0.247 $ut zero_draws]
        foreach length $lengths {
            foreach entry [dict get $study inv_1 $length] {
                lappend results [expr {abs([lindex $entry 1] - [dict get $nominal inv_1 $length value]) < 1e-4}]
            }
        }
    }
    lsort -unique $results
} -result 1

# The failure radius of stage 4 of a 9-cell inv_1 chain along z_u, from the
# ray search with the other stages nominal.
test chain-boundary {stage 4 of a 9-cell inv_1 chain at 0.09 V: offsets at 0.9 of the failure radius keep the chain, at 1.1 fail it, on both sides} -body {
    set layout [::gf::model::layout [lrepeat 9 sg13g2_inv_1] [dict create sg13g2_inv_1 $inverter] {9}]
    set chain [::gf::model::levels $inverter 0.09 $ut]
    set results {}
    foreach angle [list 0.0 [expr {acos(-1.0)}]] sign {1.0 -1.0} {
        set radius [::gf::model::ray $chain 0 $angle]
        foreach factor {0.9 1.1} {
            set draws [lrepeat 18 0.0]
            lset draws 8 [expr {$sign * $factor * $radius}]
            lappend results [expr {[::gf::model::margin $layout $draws 0.09 $ut 9] >= 0}]
        }
    }
    set results
} -result {1 0 1 0}

test chain-seeded {the same seed gives the same inv_1 medians; another seed moves them within the first seed's bootstrap band} -body {
    set kinds [::gf::chains::kinds {inv_1}]
    set settings [::gf::config::get chains]
    set summaries {}
    foreach seed {3001 3001 7001} {
        lappend summaries [::gf::model::summary [::gf::model::study $kinds $models $lengths 100 $seed 0.040 0.247 $ut] \
            [dict get $settings resamples] [dict get $settings band_seed]]
    }
    lassign $summaries first again other
    set inside {}
    foreach length $lengths {
        set entry [dict get $first inv_1 $length]
        set moved [dict get $other inv_1 $length median]
        puts [format "seeded: inv_1 N=%s median %.2f mV (band %.2f to %.2f), seed 7001 %.2f mV" $length \
            [expr {1e3 * [dict get $entry median]}] [expr {1e3 * [dict get $entry low]}] \
            [expr {1e3 * [dict get $entry high]}] [expr {1e3 * $moved}]]
        lappend inside [expr {$moved != [dict get $entry median] && $moved >= [dict get $entry low] && $moved <= [dict get $entry high]}]
    }
    list [expr {$first eq $again}] [lsort -unique $inside]
} -result {1 1}

test chain-model-file {the model stage's medians lie within 10 % of the ngspice medians of inv_1, nor2_1 and buf_8, and each kind has a median at every length} -body {
    set model [::gf::data::read [file join $build vddmin model.tcl]]
    set study [::gf::data::read [file join $build mc chains.tcl]]
    set results {}
    foreach name $kind_names {
        foreach length $lengths {
            set value [dict get $model summary $name $length median]
            set median [dict get $study summary kinds $name $length median]
            if {$name in {inv_1 nor2_1 buf_8}} {
                lappend results [expr {abs($value / $median - 1.0) < 0.10}]
            } else {
                lappend results [string is double -strict $value]
            }
        }
    }
    lsort -unique $results
} -result 1

test chain-nominal-second {the model chains with every offset zero against the ngspice chains without mismatch, inv_1 and buf_8 within 2 %} -body {
    set model [::gf::data::read [file join $build vddmin model.tcl]]
    set study [::gf::data::read [file join $build mc chains.tcl]]
    set results {}
    dict for {tap info} [dict get $study taps] {
        set name [dict get $info kind]
        set length [dict get $info length]
        set reference [dict get $study nominal $tap]
        set value [dict get $model nominal $name $length value]
        puts [format "nominal: %-16s N=%-3s model %.2f mV, ngspice %.2f mV, %+.1f %%" $name $length \
            [expr {1e3 * $value}] [expr {1e3 * $reference}] [expr {100.0 * ($value / $reference - 1.0)}]]
        if {$name in {inv_1 buf_8}} {
            lappend results [expr {abs($value / $reference - 1.0) < 0.02}]
        }
    }
    lsort -unique $results
} -result 1

# ---- stage failure probability -----------------------------------------------

# The failure region is a strip in the offset term k_n X_n - k_p X_p, whose
# Gaussian probability the exact CDF gives without rays.
proc strip_probability {chain} {
    set constants [lindex [dict get $chain constants] 0]
    lassign [::gf::model::weights $constants] weight_u weight_v
    set spread [expr {hypot($weight_u, $weight_v)}]
    set threshold [lindex [dict get $chain thresholds] 0]
    set edge [::gf::model::balance $constants $threshold]
    set total 0.0
    foreach run {low high} {
        set input [lindex [dict get $chain $run] 0]
        set needed [expr {$edge - [dict get $constants base] + [dict get $constants slope] * $input}]
        set total [expr {$total + [::gf::normal::cdf [expr {-abs($needed) / $spread}]]}]
    }
    return $total
}

test stage-probability-strip {inv_1 at 0.08 and 0.15 V: the ray integral equals the strip's Gaussian probability by the exact CDF within 1e-6} -body {
    set results {}
    foreach supply {0.08 0.15} {
        set chain [::gf::model::levels $inverter $supply $ut]
        set rays [::gf::model::stage_failure $chain 0]
        set strip [strip_probability $chain]
        puts [format "stage probability: inv_1 at %.2f V, rays %.6e, strip %.6e" $supply $rays $strip]
        lappend results [expr {[relative $rays $strip] < 1e-6}]
    }
    set results
} -result {1 1}

test stage-ray-reach {a boundary just inside the ray reach is found, one just past it is not} -body {
    set chain [::gf::model::levels $inverter 0.15 $ut]
    set radius [::gf::model::ray $chain 0 0.0]
    set saved $::gf::model::ray_reach
    try {
        set ::gf::model::ray_reach [expr {$radius * 1.001}]
        set inside [::gf::model::ray $chain 0 0.0]
        set ::gf::model::ray_reach [expr {$radius * 0.999}]
        set outside [::gf::model::ray $chain 0 0.0]
    } finally {
        set ::gf::model::ray_reach $saved
    }
    list [expr {abs($inside - $radius) < 1e-6}] [expr {$outside eq ""}]
} -result {1 1}

test levels-threshold {the switching threshold of inv_1 at 0.08 V is its own output, and the levels are a two-stage cycle} -body {
    set chain [::gf::model::levels $inverter 0.08 $ut]
    set constants [lindex [dict get $chain constants] 0]
    set threshold [lindex [dict get $chain thresholds] 0]
    set low [lindex [dict get $chain low] 0]
    set high [lindex [dict get $chain low] 1]
    list [expr {abs([::gf::model::output $constants $threshold 0.0] - $threshold) < 1e-8}] \
        [expr {abs([::gf::model::output $constants $high 0.0] - $low) < 1e-9}] \
        [expr {[::gf::model::levels $inverter 0.05 $ut] eq ""}]
} -result {1 1 1}

test stage-answer-hand {at the stage answer for 81 inv_1 cells, 81 ln(1 - p) crosses ln 0.5 within the supply tolerance} -body {
    array set memory {}
    set answer [::gf::model::stage_answer [list [list [list $inverter] 81]] 0.5 $ut memory]
    set value [dict get $answer value]
    set tolerance $::gf::model::supply_tolerance
    set below [expr {81 * [::gf::model::log_pass $inverter [expr {$value - $tolerance}] $ut]}]
    set above [expr {81 * [::gf::model::log_pass $inverter [expr {$value + $tolerance}] $ut]}]
    list [expr {$below < log(0.5)}] [expr {$above > log(0.5)}]
} -result {1 1}

test stage-answer-garbled {a count below one and a yield of one fail} -body {
    list [string match "*below one*" [error_of {::gf::model::stage_answer [list [list [list $inverter] 0]] 0.5 $ut}]] \
        [string match "*not between 0 and 1*" [error_of {::gf::model::stage_answer [list [list [list $inverter] 3]] 1.0 $ut}]]
} -result {1 1}

test stage-vs-chains {the stage answer lies within 10 % of the model chains' median at every CI kind and length} -body {
    set model [::gf::data::read [file join $build vddmin model.tcl]]
    set results {}
    foreach name $kind_names {
        foreach length $lengths {
            set chains [dict get $model summary $name $length median]
            set answer [dict get $model answers $name $length value]
            set error [expr {100.0 * ($answer / $chains - 1.0)}]
            puts [format "stage against chains: %-16s N=%-3s stage %.2f mV, model chains %.2f mV, %+.1f %%" \
                $name $length [expr {1e3 * $answer}] [expr {1e3 * $chains}] $error]
            lappend results [expr {abs($error) <= 10.0}]
        }
    }
    lsort -unique $results
} -result 1

test model-missing-input {the model stage without the predictions, and the check without the model file, fail} -body {
    set empty [file join $work empty]
    file mkdir [file join $empty vddmin] [file join $empty mc]
    foreach cell [::gf::config::get cells] {
        file mkdir [file join $empty extract]
        file copy -force [file join $build extract $cell.tcl] [file join $empty extract $cell.tcl]
    }
    set first [error_of {::gf::model::run $empty $kind_names $lengths}]
    foreach name {mc/chains.csv mc/chains.tcl vddmin/predict.tcl} {
        file copy -force [file join $build $name] [file join $empty $name]
    }
    set second [error_of {::gf::check::run $empty $kind_names}]
    list [string match "missing data file*predict.tcl" $first] [string match "missing data file*model.tcl" $second]
} -result {1 1}

test model-garbled-input {a model file of another reading fails the check} -body {
    set garbled [file join $work garbled]
    foreach name {mc/chains.csv mc/chains.tcl vddmin/predict.tcl vddmin/model.tcl} {
        file mkdir [file dirname [file join $garbled $name]]
        file copy -force [file join $build $name] [file join $garbled $name]
    }
    file mkdir [file join $garbled extract]
    foreach cell [::gf::config::get cells] {
        file copy -force [file join $build extract $cell.tcl] [file join $garbled extract $cell.tcl]
    }
    set model [::gf::data::read [file join $garbled vddmin model.tcl]]
    dict set model reading network
    ::gf::data::write [file join $garbled vddmin model.tcl] "gist-floor model" $model
    error_of {::gf::check::run $garbled $kind_names}
} -result {the model chains took the network reading, and the results carry the paper reading}

# ---- cost --------------------------------------------------------------------

test model-cost {the model medians of every CI kind at 100 samples take less CPU than one ngspice chain sample deck} -body {
    set prepared [::gf::chains::prepare $build $kind_names $lengths]
    set settings [dict get $prepared settings]
    set saved $::gf::spice::settings
    ::gf::spice::configure -runs [file join $work runs] -cache [file join $work cache] -use_cache 0
    try {
        set job [::gf::chains::deck 0 [::gf::config::get seed_base] [dict get $prepared netlist] \
            [dict get $prepared taps] [dict get $prepared copies] $settings]
        set outcome [lindex [::gf::spice::run [list $job]] 0]
    } finally {
        set ::gf::spice::settings $saved
    }
    set deck [dict get $outcome cpu_seconds]
    set before [dict get [::gf::usage::cpu_seconds] own]
    ::gf::model::study [::gf::chains::kinds $kind_names] $models $lengths 100 3001 \
        [dict get $settings start] [dict get $settings top] $ut
    set model [expr {[dict get [::gf::usage::cpu_seconds] own] - $before}]
    puts [format "cost: model chains %.1f s CPU, one ngspice sample deck %.1f s CPU, ratio %.2f" \
        $model $deck [expr {$model / $deck}]]
    expr {$model < $deck}
} -result 1

file delete -force $work
cleanupTests
