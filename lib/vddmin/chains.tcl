# =============================================================================
# chains.tcl
# Monte Carlo reference: gate chains and lone copies, one deck a sample
# =============================================================================

namespace eval ::gf::chains {}

# ---- chain kinds -------------------------------------------------------------

# A kind's cells in chain order for a chain of the given length: one cell
# kind throughout, two alternating from the first, or a block of
# floor(N/2) of the first followed by ceil(N/2) of the second.
proc ::gf::chains::sequence {kind length} {
    set cells [dict get $kind cells]
    switch -- [dict get $kind order] {
        single {
            return [lrepeat $length [lindex $cells 0]]
        }
        alternating {
            set result {}
            for {set position 0} {$position < $length} {incr position} {
                lappend result [lindex $cells [expr {$position % 2}]]
            }
            return $result
        }
        block {
            set first [expr {$length / 2}]
            return [concat [lrepeat $first [lindex $cells 0]] [lrepeat [expr {$length - $first}] [lindex $cells 1]]]
        }
    }
    ::gf::fail "chain kind [dict get $kind name] has the unknown order '[dict get $kind order]'"
}

# Cell and count pairs of the first count cells of a sequence, in the order
# in which the cells first appear.
proc ::gf::chains::pairs {sequence count} {
    if {$count < 1 || $count > [llength $sequence]} {
        ::gf::fail "a tap after $count cells of a chain of [llength $sequence]"
    }
    set result [dict create]
    foreach cell [lrange $sequence 0 [expr {$count - 1}]] {
        dict incr result $cell
    }
    return $result
}

# The kinds named in the configuration, each a dict with its name, cells,
# the arc state (pin/side) of each cell and its order.
proc ::gf::chains::kinds {names} {
    set defined [::gf::config::get chain_kinds]
    set result {}
    foreach name $names {
        if {![dict exists $defined $name]} {
            ::gf::fail "unknown chain kind '$name'"
        }
        set kind [dict merge [dict create name $name] [dict get $defined $name]]
        if {[llength [dict get $kind cells]] != [llength [dict get $kind arcs]]} {
            ::gf::fail "chain kind $name names [llength [dict get $kind cells]] cells and [llength [dict get $kind arcs]] arc states"
        }
        lappend result $kind
    }
    return $result
}

# ---- netlist -----------------------------------------------------------------

# One instance of a cell of the kit: the switching pin on the input net, the
# side pins on the supply or ground as the arc state holds them.
proc ::gf::chains::instance {description arc name input output supply} {
    set words [list $name]
    foreach port [dict get $description ports] {
        if {$port eq "VDD"} {
            lappend words $supply
        } elseif {$port eq "VSS"} {
            lappend words 0
        } elseif {$port eq [dict get $arc pin]} {
            lappend words $input
        } elseif {$port in [dict get $description outputs]} {
            lappend words $output
        } elseif {[dict exists $arc side $port]} {
            lappend words [expr {[dict get $arc side $port] ? $supply : 0}]
        } else {
            ::gf::fail "[dict get $description name]: pin $port has no level in arc state $arc"
        }
    }
    lappend words [dict get $description name]
    return [join $words]
}

# The chains of every kind and the lone copies of a sample. Returns the
# netlist lines, the taps as name -> {kind length pairs} and the lone copies
# as name -> {key supply sense}.
proc ::gf::chains::circuit {kinds lengths lone functions descriptions start top} {
    set lines {}
    set taps [dict create]
    set longest [lindex [lsort -integer $lengths] end]
    set index 0
    foreach kind $kinds {
        # chains: one with taps, or one per length for a block kind
        set chains [expr {[dict get $kind order] eq "block" ? $lengths : [list $longest]}]
        foreach length $chains {
            incr index
            set sequence [sequence $kind $length]
            lappend lines "* ---- [dict get $kind name], $length cells" \
                "bin_$index c${index}_0 0 v = v(sel) * v(vdd)"
            set position 0
            foreach cell $sequence {
                set arc [arc_of $functions $cell [lindex [dict get $kind arcs] [lsearch -exact [dict get $kind cells] $cell]]]
                incr position
                lappend lines [instance [dict get $descriptions $cell] $arc x${index}_$position \
                    c${index}_[expr {$position - 1}] c${index}_$position vdd]
            }
            # one more cell loads the last tap as every other tap is loaded;
            # the unloaded end of an inverter chain made ngspice report a
            # singular matrix in 8 of 100 samples of the first study
            set cell [lindex $sequence end]
            set arc [arc_of $functions $cell [lindex [dict get $kind arcs] [lsearch -exact [dict get $kind cells] $cell]]]
            lappend lines [instance [dict get $descriptions $cell] $arc x${index}_load \
                c${index}_$length c${index}_load vdd]
            set tapped [expr {[dict get $kind order] eq "block" ? [list $length] : $lengths}]
            foreach tap $tapped {
                dict set taps c${index}_$tap [dict create kind [dict get $kind name] length $tap \
                    pairs [pairs $sequence $tap]]
            }
        }
    }

    # lone copies, each on its own supply, input mapped from the chain supply
    set copies [dict create]
    set number 0
    foreach copy $lone {
        lassign $copy key supply
        incr number
        lassign [split $key /] cell pin side
        set arc [arc_of $functions $cell $pin/$side]
        set name lone$number
        lappend lines "* ---- lone copy of $key at $supply V" \
            "v${name}_vdd ${name}_vdd 0 $supply" \
            "b${name}_in ${name}_in 0 v = $supply * (-0.5 + 2.0 * (v(vdd) - $start) / ($top - $start))" \
            [instance [dict get $descriptions $cell] $arc x$name ${name}_in ${name}_out ${name}_vdd]
        dict set copies $name [dict create key $key supply $supply \
            sense [expr {[dict get $arc sense] eq "negative_unate" ? -1 : 1}]]
    }
    return [list [join $lines \n] $taps $copies]
}

# The arc state of a cell given as pin/side label.
proc ::gf::chains::arc_of {functions cell label} {
    foreach arc [dict get $functions $cell arcs] {
        if {"[dict get $arc pin]/[::gf::anchor::side_label [dict get $arc side]]" eq $label} {
            return $arc
        }
    }
    ::gf::fail "$cell has no arc state $label"
}

# ---- measures ----------------------------------------------------------------

# Lines that give each tap's V_DDmin from two sweeps of the current analysis
# kind, the first with sel = 0 and the second with sel = 1: the supply of the
# last upward crossing of |V(sel=1) - V(sel=0)| = V_DD/2.
proc ::gf::chains::tap_lines {taps first second analysis} {
    set lines {}
    dict for {tap info} $taps {
        lappend lines "let difference = abs(${second}.v($tap) - ${first}.v($tap)) - v(vdd) / 2" \
            "meas $analysis tap_$tap find v(vdd) when difference=0 rise=last"
    }
    return [join $lines \n]
}

# Lines that measure the lone copies on the first sweep. The gain is the
# slope over the copy's own input, which moves by 2 supply over the span of
# the sweep's scale.
proc ::gf::chains::lone_lines {copies span analysis} {
    set lines {}
    dict for {name copy} $copies {
        set scale [expr {$span / (2.0 * [dict get $copy supply])}]
        lappend lines [::gf::curve::lines $name v(${name}_out) [dict get $copy sense] {} \
            [list v(${name}_in) $analysis $scale]]
    }
    return [join $lines \n]
}

proc ::gf::chains::names {taps copies} {
    set expect [lmap tap [dict keys $taps] {string tolower tap_$tap}]
    set optional {}
    dict for {name copy} $copies {
        lassign [::gf::curve::names $name {}] always maybe
        lappend expect {*}$always
        lappend optional {*}$maybe
    }
    return [list $expect $optional]
}

# ---- decks -------------------------------------------------------------------

# Fields that the sweep and the ramp decks share.
proc ::gf::chains::fields {sample seed circuit settings {section ""}} {
    if {$section eq ""} {
        set section [::gf::config::get mismatch_section]
    }
    dict create \
        SAMPLE    $sample \
        SEED      $seed \
        SECTION   $section \
        TEMP      [::gf::config::get temperature] \
        CIRCUIT   $circuit \
        START     [dict get $settings start] \
        STOP      [dict get $settings top]
}

# KLU reports a singular matrix at a point where a chain node's conductance
# all but vanishes, and the point then converges as usual; a sample of the
# first study with such reports at c1_81 and c9_80, rerun at a hundred times
# tighter tolerance, gave every tap equal to a run without them. A failed
# gmin step or an aborted sweep still fails the run.
proc ::gf::chains::deck {sample seed circuit taps copies settings {section ""}} {
    set start [dict get $settings start]
    set top [dict get $settings top]
    set deck [::gf::spice::deck chains [dict merge [fields $sample $seed $circuit $settings $section] [dict create \
        STEP      [dict get $settings step] \
        TAPS      [tap_lines $taps dc1 dc2 dc] \
        LONE      [lone_lines $copies [expr {$top - $start}] dc]]]]
    lassign [names $taps $copies] expect optional
    set name [expr {[string is integer -strict $sample] ? [format "chains-s%03d-%d" $sample $seed] : "chains-$sample"}]
    return [dict create name $name deck $deck expect $expect \
        optional $optional allow [list {^Warning: singular matrix: +check node }]]
}

# The quasi-static fallback: the chain supply ramped over ramp seconds, once
# per input level, both sampled on one time grid.
proc ::gf::chains::ramp_deck {sample seed circuit taps copies settings {finer 1}} {
    set start [dict get $settings start]
    set top [dict get $settings top]
    set ramp [dict get $settings ramp_s]
    set points [expr {[dict get $settings ramp_points] * $finer}]
    set deck [::gf::spice::deck chains_ramp [dict merge [fields $sample $seed $circuit $settings] [dict create \
        RAMP      $ramp \
        MAX_STEP  [expr {$ramp / $points}] \
        TAPS      [tap_lines $taps tran3 tran4 tran] \
        LONE      [lone_lines $copies $ramp tran]]]]
    lassign [names $taps $copies] expect optional
    set suffix [expr {$finer == 1 ? "" : "-x$finer"}]
    return [dict create name [format "chains-ramp-s%03d-%d%s" $sample $seed $suffix] deck $deck expect $expect optional $optional]
}

# ---- results -----------------------------------------------------------------

# One sample's V_DDmin per tap and V_IL and V_IH per lone copy.
proc ::gf::chains::read_sample {measures taps copies label} {
    set result [dict create taps {} lone {}]
    dict for {tap info} $taps {
        set name [string tolower tap_$tap]
        if {![dict exists $measures $name]} {
            ::gf::fail "$label: tap $tap has no crossing"
        }
        dict set result taps $tap [dict get $measures $name]
    }
    dict for {name copy} $copies {
        dict set result lone $name [::gf::curve::read $measures $name [dict get $copy sense] \
            [dict get $copy supply] {} "$label, lone copy of [dict get $copy key]"]
    }
    return $result
}

# ---- statistics --------------------------------------------------------------

# The 2.5 % and 97.5 % points of a statistic (the median unless a command
# prefix is given) of resamples drawn with replacement by the tool's own
# generator from a fixed seed.
proc ::gf::chains::band {values resamples seed {statistic ::gf::stats::median}} {
    set count [llength $values]
    if {$count < 2} {
        ::gf::fail "a bootstrap band of $count values"
    }
    set state $seed
    set medians {}
    for {set round 0} {$round < $resamples} {incr round} {
        set drawn {}
        for {set k 0} {$k < $count} {incr k} {
            lassign [::gf::draw::next $state] state number
            lappend drawn [lindex $values [expr {$number % $count}]]
        }
        lappend medians [{*}$statistic $drawn]
    }
    set sorted [lsort -real $medians]
    set low [lindex $sorted [expr {int(floor(0.025 * ($resamples - 1)))}]]
    set high [lindex $sorted [expr {int(ceil(0.975 * ($resamples - 1)))}]]
    return [list $low $high]
}

# ---- study -------------------------------------------------------------------

# A kind's curve-reading prediction at a length in the spread reading that
# the results carry: the larger of its closed form and exact value, or eq.
# (42) solved exactly for a mixed kind. A prediction out of range fails.
proc ::gf::chains::prediction_of {kind prediction length} {
    set carried [dict get $prediction carried]
    set values [::gf::check::kind_prediction $prediction curve $carried $kind $length chains]
    if {[dict get $values value] eq ""} {
        ::gf::fail "no curve-reading prediction of chain kind [dict get $kind name] at $length cells"
    }
    return [dict get $values value]
}

# The sweep window on the step grid: start_factor times the smallest
# prediction of any kind at the shortest length, rounded down, to top_factor
# times the largest at the longest length, rounded up.
proc ::gf::chains::window {kinds prediction lengths settings} {
    set sorted [lsort -integer $lengths]
    set smallest Inf
    set largest 0.0
    foreach kind $kinds {
        set smallest [expr {min($smallest, [prediction_of $kind $prediction [lindex $sorted 0]])}]
        set largest [expr {max($largest, [prediction_of $kind $prediction [lindex $sorted end]])}]
    }
    set step [dict get $settings step]
    set start [expr {floor([dict get $settings start_factor] * $smallest / $step + 1e-9) * $step}]
    set top [expr {ceil([dict get $settings top_factor] * $largest / $step - 1e-9) * $step}]
    return [list [format %.6g $start] [format %.6g $top]]
}

# The settings of the study, with the window of its sweep (from the
# predictions, unless one is given), and the netlist, taps and lone copies
# that every sample shares.
proc ::gf::chains::prepare {build kind_names lengths {window {}}} {
    set settings [::gf::config::get chains]
    set kinds [kinds $kind_names]
    set functions [dict create]
    set descriptions [dict create]
    set lone {}
    foreach cell [::gf::config::get cells] {
        dict set functions $cell [::gf::data::read [file join $build function $cell.tcl]]
        dict set descriptions $cell [::gf::kit::describe $cell]
        set extraction [::gf::data::read [file join $build extract $cell.tcl]]
        dict for {key arc} [dict get $extraction arcs] {
            set supply [::gf::extract::lowest_peak $arc [dict get $settings lone_gain]]
            if {$supply eq ""} {
                ::gf::fail "$key reaches a peak gain of [dict get $settings lone_gain] at no ladder supply"
            }
            lappend lone [list $key $supply]
        }
    }
    if {[llength $window]} {
        lassign $window start top
    } else {
        set prediction [::gf::data::read [file join $build vddmin predict.tcl]]
        lassign [window $kinds $prediction $lengths $settings] start top
    }
    dict set settings start $start
    dict set settings top $top
    lassign [circuit $kinds $lengths $lone $functions $descriptions \
        [dict get $settings start] [dict get $settings top]] netlist taps copies
    return [dict create settings $settings netlist $netlist taps $taps copies $copies]
}

# Runs every sample, and the ramp of each sample whose sweep failed. A sample
# that fails both ways fails the study.
proc ::gf::chains::study {build kind_names lengths count} {
    ::gf::spice::configure -label chains
    set prepared [prepare $build $kind_names $lengths]
    dict with prepared {}

    set seeds {}
    set jobs {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set seed [expr {[::gf::config::get seed_base] + $sample}]
        lappend seeds $seed
        lappend jobs [deck $sample $seed $netlist $taps $copies $settings]
    }
    set outcomes [::gf::spice::run $jobs -tolerant 1]
    set decks [llength $jobs]
    set runs [dict get $::gf::spice::last_counts runs]
    set seconds 0.0
    set sample_seconds {}
    foreach outcome $outcomes {
        set seconds [expr {$seconds + [dict get $outcome cpu_seconds]}]
        lappend sample_seconds [dict get $outcome cpu_seconds]
    }

    # ramps of the failed sweeps
    set failed {}
    set ramps {}
    set sample 0
    foreach outcome $outcomes seed $seeds {
        if {[dict exists $outcome failed]} {
            lappend failed $sample [dict get $outcome failed]
            lappend ramps [ramp_deck $sample $seed $netlist $taps $copies $settings]
        }
        incr sample
    }
    # A ramp that stops on a time step too small is run once more with a
    # quarter of its largest step; a sample that fails that too fails the
    # study.
    set ramped [dict create]
    foreach finer {1 4} {
        if {![llength $ramps]} break
        set indices [dict keys [dict filter $failed script {index message} {expr {![dict exists $ramped $index]}}]]
        set retry {}
        foreach index $indices outcome [::gf::spice::run $ramps -tolerant 1] {
            set seconds [expr {$seconds + [dict get $outcome cpu_seconds]}]
            if {[dict exists $outcome failed]} {
                if {$finer == 4} {
                    ::gf::fail "sample $index failed its sweep ([dict get $failed $index]) and its ramps ([dict get $outcome failed])"
                }
                lappend retry [ramp_deck $index [lindex $seeds $index] $netlist $taps $copies $settings 4]
                continue
            }
            dict set ramped $index $outcome
        }
        incr decks [llength $ramps]
        incr runs [dict get $::gf::spice::last_counts runs]
        set ramps $retry
    }

    # the same chains without mismatch, from the kit's nominal section
    set job [deck nominal [::gf::config::get seed_base] $netlist $taps $copies $settings \
        [::gf::config::get model_section]]
    set outcome [lindex [::gf::spice::run [list $job]] 0]
    incr decks
    incr runs [dict get $::gf::spice::last_counts runs]
    set seconds [expr {$seconds + [dict get $outcome cpu_seconds]}]
    set nominal [read_sample [dict get $outcome measures] $taps $copies "ngspice run in [dict get $outcome folder]"]

    set samples {}
    set sample 0
    foreach outcome $outcomes seed $seeds {
        set method sweep
        if {[dict exists $ramped $sample]} {
            set outcome [dict get $ramped $sample]
            set method ramp
        }
        set result [read_sample [dict get $outcome measures] $taps $copies "ngspice run in [dict get $outcome folder]"]
        dict set result seed $seed
        dict set result method $method
        lappend samples $result
        incr sample
    }
    return [dict create settings $settings taps $taps copies $copies samples $samples \
        nominal [dict get $nominal taps] failed $failed cost [dict create decks $decks runs $runs cpu_seconds $seconds \
            sample_seconds [deck_cost $sample_seconds] ramps [dict size $ramped]]]
}

# The median and the largest ngspice CPU seconds of the sample decks.
proc ::gf::chains::deck_cost {seconds} {
    if {![llength $seconds]} {
        ::gf::fail "no sample deck to take the cost of"
    }
    foreach value $seconds {
        if {![string is double -strict $value] || $value < 0} {
            ::gf::fail "a sample deck's CPU of '$value' s is not a time"
        }
    }
    return [dict create median [::gf::stats::median $seconds] largest [::tcl::mathfunc::max {*}$seconds] \
        count [llength $seconds]]
}

# The ngspice CPU seconds of one sample deck per kind holding that kind
# alone, at the first sample's seed, for the cost of each kind.
proc ::gf::chains::alone {build kind_names lengths} {
    set jobs {}
    foreach name $kind_names {
        set prepared [prepare $build [list $name] $lengths]
        dict with prepared {}
        lappend jobs [deck alone-$name [::gf::config::get seed_base] $netlist $taps $copies $settings]
    }
    set result [dict create]
    foreach name $kind_names outcome [::gf::spice::run $jobs -tolerant 1] {
        dict set result $name [dict create cpu_seconds [dict get $outcome cpu_seconds] \
            failed [expr {[dict exists $outcome failed] ? [dict get $outcome failed] : ""}]]
    }
    return $result
}

# Medians and bands per kind and length, and the spreads of the lone copies.
proc ::gf::chains::summary {study} {
    set settings [dict get $study settings]
    set values [dict create]
    dict for {tap info} [dict get $study taps] {
        foreach sample [dict get $study samples] {
            dict lappend values [list [dict get $info kind] [dict get $info length]] [dict get $sample taps $tap]
        }
    }
    set kinds [dict create]
    dict for {pair list} $values {
        lassign $pair kind length
        lassign [band $list [dict get $settings resamples] [dict get $settings band_seed]] low high
        dict set kinds $kind $length [dict create median [::gf::stats::median $list] low $low high $high count [llength $list]]
    }
    set lone [dict create]
    dict for {name copy} [dict get $study copies] {
        set vil {}
        set vih {}
        set none 0
        foreach sample [dict get $study samples] {
            set curve [dict get $sample lone $name]
            if {[dict get $curve gain] eq "yes"} {
                lappend vil [dict get $curve vil]
                lappend vih [dict get $curve vih]
            } else {
                incr none
            }
        }
        set entry [dict merge $copy [dict create without_gain $none count [llength $vil]]]
        if {[llength $vil] >= 2} {
            dict set entry spread_il [::gf::stats::deviation $vil]
            dict set entry spread_ih [::gf::stats::deviation $vih]
        }
        dict set lone [dict get $copy key] $entry
    }
    return [dict create kinds $kinds lone $lone]
}

# The samples as comma-separated rows: sample, seed, kind, length, V_DDmin,
# method.
proc ::gf::chains::rows {study} {
    set lines [list "sample,seed,kind,length,vddmin_v,method"]
    set index 0
    foreach sample [dict get $study samples] {
        dict for {tap info} [dict get $study taps] {
            lappend lines [join [list $index [dict get $sample seed] [dict get $info kind] \
                [dict get $info length] [dict get $sample taps $tap] [dict get $sample method]] ,]
        }
        incr index
    }
    return [join $lines \n]\n
}

# ---- command -----------------------------------------------------------------

# The chains stage: the study, with each kind alone in the full run, its
# files and its printed summary.
proc ::gf::chains::command {build full} {
    set start [clock milliseconds]
    set kinds [::gf::config::get chains [expr {$full ? "kinds_full" : "kinds_ci"}]]
    set lengths [::gf::config::get [expr {$full ? "chain_lengths_full" : "chain_lengths_ci"}]]
    set study [study $build $kinds $lengths [::gf::config::get seeds_ci]]
    set alone {}
    set extra [dict create decks 0 runs 0 cpu_seconds 0.0]
    if {$full} {
        set alone [alone $build $kinds $lengths]
        set extra [dict create decks [dict size $alone] runs [dict get $::gf::spice::last_counts runs] \
            cpu_seconds [::tcl::mathop::+ 0.0 {*}[lmap entry [dict values $alone] {dict get $entry cpu_seconds}]]]
    }
    set summary [summary $study]
    set folder [file join $build mc]
    ::gf::write_text [file join $folder chains.csv] [rows $study]
    ::gf::data::write [file join $folder chains.tcl] "gist-floor chains" [dict create \
        settings [dict get $study settings] taps [dict get $study taps] failed [dict get $study failed] \
        nominal [dict get $study nominal] kinds $kinds lengths $lengths alone $alone \
        commit [::gf::source_commit] \
        summary $summary cost [dict merge [dict get $study cost] \
            [dict create peak_memory_mb [::gf::usage::peak_memory_mb] workers [::gf::spice::setting jobs]]] \
        samples [llength [dict get $study samples]]]
    dict for {kind entries} [dict get $summary kinds] {
        puts [format "chains: %-24s %s" $kind [join [lmap {length entry} $entries {
            format "N=%s %.1f mV (%.1f to %.1f)" $length [expr {1e3 * [dict get $entry median]}] \
                [expr {1e3 * [dict get $entry low]}] [expr {1e3 * [dict get $entry high]}]}] {, }]]
    }

    # cost
    set cost [dict get $study cost]
    puts [format "chains: sweep %.0f to %.0f mV; sample decks %.1f s of ngspice CPU at the median, %.1f s at the largest; %d of %d samples needed the ramp" \
        [expr {1e3 * [dict get $study settings start]}] [expr {1e3 * [dict get $study settings top]}] \
        [dict get $cost sample_seconds median] [dict get $cost sample_seconds largest] \
        [dict get $cost ramps] [llength [dict get $study samples]]]
    dict for {kind entry} $alone {
        puts [format "chains: %-24s alone, one sample deck %.1f s of ngspice CPU%s" $kind [dict get $entry cpu_seconds] \
            [expr {[dict get $entry failed] eq "" ? "" : ", failed"}]]
    }
    ::gf::usage::report_stage chains $start [expr {[dict get $cost runs] + [dict get $extra runs]}] \
        [expr {[dict get $cost decks] + [dict get $extra decks]}] 0 \
        [expr {[dict get $cost cpu_seconds] + [dict get $extra cpu_seconds]}]
}
