# =============================================================================
# chains_runs.test
# Second simulations of the chain study: finer sweep steps and the ramp
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch chains-runs]
set build [file join $root build]
set settings [::gf::config::get chains]

# The runs share the build's cache, so that decks that the chains stage ran
# already are not run again.
proc run_decks {jobs args} {
    set saved $::gf::spice::settings
    ::gf::spice::configure -runs [file join $::build runs] -cache [file join $::build cache]
    try {
        ::gf::spice::run $jobs {*}$args
    } finally {
        set ::gf::spice::settings $saved
    }
}

# ---- finer sweep step (R12) ------------------------------------------------------

set prepared [::gf::chains::prepare $build [dict get $settings kinds_ci] [::gf::config::get chain_lengths_ci]]
dict with prepared {}
set top [dict get $settings top]
set chosen [dict get $settings finer_samples]

test finer-step {every tap's median over a fixed subset of samples moves by at most 0.5 mV at a 0.25 mV step} -body {
    set jobs {}
    foreach sample $chosen {
        set seed [expr {[::gf::config::get seed_base] + $sample}]
        foreach step {0.001 0.00025} {
            set deck [::gf::chains::deck $sample $seed $netlist $taps $copies \
                [dict create start [dict get $settings start] top $top step $step]]
            dict set deck name [dict get $deck name]-step[expr {int($step * 1e6)}]
            lappend jobs $deck
        }
    }
    set outcomes [run_decks $jobs]
    set coarse [dict create]
    set fine [dict create]
    foreach {one two} $outcomes {
        foreach {target outcome} [list coarse $one fine $two] {
            set sample [::gf::chains::read_sample [dict get $outcome measures] $taps $copies [dict get $outcome folder]]
            dict for {tap value} [dict get $sample taps] {
                dict lappend $target $tap $value
            }
        }
    }
    set worst 0.0
    set per_sample {}
    dict for {tap values} $coarse {
        set finer [dict get $fine $tap]
        foreach a $values b $finer {
            lappend per_sample [expr {1e3 * abs($a - $b)}]
        }
        set shift [expr {1e3 * abs([::gf::stats::median $values] - [::gf::stats::median $finer])}]
        set worst [expr {max($worst, $shift)}]
    }
    puts [format "finer step over samples %s: per-sample differences up to %.3f mV (median %.3f mV),\
        medians move by at most %.3f mV" $chosen [::tcl::mathfunc::max {*}$per_sample] \
        [::gf::stats::median $per_sample] $worst]
    expr {$worst <= 0.5}
} -result 1

# ---- ramp in place of a failed sweep (R15) -----------------------------------------

proc sample_runs {sample {prepared ""}} {
    if {$prepared eq ""} {
        set prepared [list netlist $::netlist taps $::taps copies $::copies settings $::settings]
    }
    set seed [expr {[::gf::config::get seed_base] + $sample}]
    list [::gf::chains::deck $sample $seed [dict get $prepared netlist] [dict get $prepared taps] \
            [dict get $prepared copies] [dict get $prepared settings]] \
         [::gf::chains::ramp_deck $sample $seed [dict get $prepared netlist] [dict get $prepared taps] \
            [dict get $prepared copies] [dict get $prepared settings]]
}

# Sample 35 (seed 1036) of the CI study of the build at b17f490, which held
# the kinds inv_1, nor2_1, nand3_1, buf_8 and the block tapped to 81 cells
# and swept from 40 to 247 mV, stops converging in its sweep, where
# ngspice's dynamic gmin stepping fails; it is kept here as the failing case,
# run as that study ran it. Its ramp over 0.32 s stopped on a time step too
# small and needed the retry; over the present 1 s the first ramp completes.
set kept [::gf::chains::prepare $build {inv_1 nor2_1 nand3_1 buf_8 inv_nand3_block} {3 9 27 81} {0.040 0.247}]

test ramp-failed-sweep {a sample whose sweep fails completes through the ramp, retried at a finer step} -body {
    lassign [run_decks [sample_runs 35 $kept] -tolerant 1] sweep ramp
    set retried 0
    if {[dict exists $ramp failed]} {
        set retried 1
        set ramp [lindex [run_decks [list [::gf::chains::ramp_deck 35 1036 [dict get $kept netlist] \
            [dict get $kept taps] [dict get $kept copies] [dict get $kept settings] 4]]] 0]
    }
    set result [::gf::chains::read_sample [dict get $ramp measures] [dict get $kept taps] [dict get $kept copies] \
        [dict get $ramp folder]]
    puts "ramp of the kept failing case, sample 35: [expr {$retried ? {retried at a quarter of the step} : {first ramp}}]"
    list [dict exists $sweep failed] [string match "*gmin stepping failed*" [dict get $sweep failed]] \
         [dict size [dict get $result taps]]
} -result {1 1 20}

test ramp-agrees {on a converging sample the ramp agrees with the sweep within 0.5 mV at every tap} -body {
    lassign [run_decks [sample_runs 3]] sweep ramp
    set one [::gf::chains::read_sample [dict get $sweep measures] $taps $copies [dict get $sweep folder]]
    set two [::gf::chains::read_sample [dict get $ramp measures] $taps $copies [dict get $ramp folder]]
    set worst 0.0
    set where {}
    dict for {tap value} [dict get $one taps] {
        set difference [expr {1e3 * ([dict get $two taps $tap] - $value)}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set where "$tap ([dict get $taps $tap kind], [dict get $taps $tap length] cells)"
        }
    }
    puts [format "ramp against sweep, sample 3: largest difference %+.3f mV at %s" $worst $where]
    expr {abs($worst) <= 0.5}
} -result 1

# A sample deck of xnor2_1 with B = 1 alone, two stages a cell, whose DC
# sweeps were the slowest of the study.
test ramp-agrees-xnor2-b1 {xnor2_1 with B = 1: the ramp agrees with the sweep within 0.5 mV at every tap of sample 0} -body {
    set alone [::gf::chains::prepare $build xnor2_1_b1 [::gf::config::get chain_lengths_ci]]
    lassign [run_decks [sample_runs 0 $alone]] sweep ramp
    set one [::gf::chains::read_sample [dict get $sweep measures] [dict get $alone taps] [dict get $alone copies] \
        [dict get $sweep folder]]
    set two [::gf::chains::read_sample [dict get $ramp measures] [dict get $alone taps] [dict get $alone copies] \
        [dict get $ramp folder]]
    set differences {}
    dict for {tap value} [dict get $one taps] {
        lappend differences [dict get $alone taps $tap length] [expr {1e3 * ([dict get $two taps $tap] - $value)}]
    }
    puts "ramp against sweep, xnor2_1 with B = 1, sample 0: [join [lmap {length difference} $differences {
        format "N=%s %+.3f mV" $length $difference}] {, }]"
    expr {[::tcl::mathfunc::max {*}[lmap {length difference} $differences {expr {abs($difference)}}]] <= 0.5}
} -result 1

file delete -force $work
cleanupTests
