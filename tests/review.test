# =============================================================================
# review.test
# Probes of the second reading's cases C1 and C2
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch review]

proc probe {name expect} {
    set channel [open [file join $::root tests cases $name.sp]]
    set deck [read $channel]
    close $channel
    with_runner $::work {
        dict get [lindex [::gf::spice::run [list [dict create name $name deck $deck expect $expect]]] 0] measures
    }
}

# ---- C1: sign of the delay ---------------------------------------------------

set c1 [probe review_c1 {t_in t_out input_at_output_crossing delay slow_in slow_out slow_delay switching_threshold}]

test review-c1-threshold {inv_1 switches above half the supply at 0.30 V} -body {
    expr {[dict get $c1 switching_threshold] > 0.15}
} -result 1

test review-c1-delay-positive {at 250 ns slew and 1 fF the delay is positive} -body {
    list [expr {[dict get $c1 delay] > 0}] [expr {[dict get $c1 input_at_output_crossing] < 0.15}]
} -result {1 1}

test review-c1-slow-ramp {at 16 us slew the delay is negative} -body {
    expr {[dict get $c1 slow_delay] < 0}
} -result 1

# ---- C2: xnor2_1 states ------------------------------------------------------

set gains {}
foreach index {0 1 2 3} {
    lappend gains gain_inv_$index gain_b0_$index gain_b1_$index
}
set c2 [probe review_c2 $gains]

# The two-stage state's gain is a product of two stages, so its stage gain is
# taken as the square root.
test review-c2-stage-gain {the B=1 state has the lower stage gain at every supply} -body {
    lmap index {0 1 2 3} {
        expr {sqrt([dict get $c2 gain_b1_$index]) < [dict get $c2 gain_b0_$index]}
    }
} -result {1 1 1 1}

test review-c2-inverter {both xnor2_1 states are weaker than inv_1} -body {
    lmap index {0 1 2 3} {
        expr {[dict get $c2 gain_b0_$index] < [dict get $c2 gain_inv_$index]}
    }
} -result {1 1 1 1}

puts "review C1: [dict get $c1 delay] s at 250 ns, [dict get $c1 slow_delay] s at 16 us,\
    input [dict get $c1 input_at_output_crossing] V at the output crossing,\
    threshold [dict get $c1 switching_threshold] V"
puts "review C2: $c2"

file delete -force $work
cleanupTests
