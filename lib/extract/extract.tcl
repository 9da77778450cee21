# =============================================================================
# extract.tcl
# Fits of eq. (1) and transfer curves per arc state and supply
# =============================================================================

namespace eval ::gf::extract {
    # Ports of the stage subcircuit, and the nets of the free stage, which is
    # written at the top level so that its gate sources can be altered.
    variable subcircuit_ports {
        out out in in dd dd ss ss bp bp bn bn hi hi lo lo inb inb internal internal_
    }
    variable free_nets {
        out cout in cin dd supply ss 0 bp supply bn 0 hi supply lo 0 inb cinb internal free_
    }
}

# ---- names -------------------------------------------------------------------

proc ::gf::extract::arc_key {cell arc} {
    return $cell/[dict get $arc pin]/[::gf::anchor::side_label [dict get $arc side]]
}

proc ::gf::extract::supply_label {vdd} {
    return [format v%03.0f [expr {$vdd * 1000.0}]]
}

# ---- transistor lines --------------------------------------------------------

proc ::gf::extract::line_of {description device} {
    foreach line [dict get $description lines] {
        if {[lindex $line 0] eq $device} {
            return $line
        }
    }
    ::gf::fail "[dict get $description name]: no netlist line for $device"
}

# Lines of one stage with its nets renamed by a map of the ports above. With
# gate sources, every gate is reached through a zero-volt source vg_DEVICE.
proc ::gf::extract::stage_lines {description entry {nets ""} {gate_sources 0}} {
    if {$nets eq ""} {
        set nets $::gf::extract::subcircuit_ports
    }
    set cell [dict get $description name]
    set lines {}
    foreach device [concat [dict get $entry pull_up] [dict get $entry pull_down]] {
        set words [regexp -all -inline {\S+} [line_of $description $device]]
        lassign [lrange $words 1 4] drain gate source body
        set renamed {}
        foreach net [list $drain $source] {
            if {$net eq [dict get $entry output]} {
                lappend renamed [dict get $nets out]
            } elseif {$net eq "VDD"} {
                lappend renamed [dict get $nets dd]
            } elseif {$net eq "VSS"} {
                lappend renamed [dict get $nets ss]
            } elseif {$net in [dict get $entry internal]} {
                lappend renamed [dict get $nets internal]$net
            } else {
                ::gf::fail "$cell: $device joins net $net, which is not in stage [dict get $entry stage]"
            }
        }
        if {$gate eq [dict get $entry input]} {
            set gate_port in
        } elseif {[dict exists $entry sides $gate]} {
            set gate_port [dict get {0 lo 1 hi in in !in inb} [dict get $entry sides $gate]]
        } else {
            ::gf::fail "$cell: gate $gate of $device has no level in stage [dict get $entry stage]"
        }
        set gate_net [dict get $nets $gate_port]
        if {$gate_sources} {
            lappend lines "vg_$device g_$device $gate_net 0"
            set gate_net g_$device
        }
        set body_net [dict get $nets [dict get {VDD bp VSS bn} $body]]
        lappend lines [join [list [lindex $words 0] [lindex $renamed 0] $gate_net \
            [lindex $renamed 1] $body_net {*}[lrange $words 5 end]]]
    }
    return [join $lines \n]
}

# Threshold steps of the devices of a stage, as values of their gate sources,
# at a fraction of each device's sigma_VT (by default the configuration's):
# +threshold is a gate lowered for an NMOS and raised for a PMOS. The deck
# steps every device by this value and by its opposite.
proc ::gf::extract::threshold_steps {description entry {fraction ""}} {
    if {$fraction eq ""} {
        set fraction [::gf::config::get network step_fraction]
    }
    if {![string is double -strict $fraction] || $fraction <= 0} {
        ::gf::fail "threshold step fraction '$fraction' is not a number above zero"
    }
    set steps [dict create]
    foreach device [dict get $description transistors] {
        set name [dict get $device name]
        if {$name ni [concat [dict get $entry pull_up] [dict get $entry pull_down]]} continue
        set sigma [expr {$fraction * [dict get $device sigma_vt]}]
        dict set steps $name [expr {[dict get $device kind] eq "nmos" ? -$sigma : $sigma}]
    }
    return $steps
}

# Name of the curve of one device stepped up or down.
proc ::gf::extract::step_curve {device direction} {
    return shift_${direction}_[string tolower $device]
}

# Control lines that sweep the free stage again with one gate source at a
# time, first at its step and then at the opposite value.
proc ::gf::extract::perturbation_lines {steps start stop step} {
    set lines {}
    dict for {device value} $steps {
        foreach direction {up down} sign {1 -1} {
            lappend lines "alter vg_$device = [format %.9g [expr {$sign * $value}]]" \
                "dc vcin $start $stop $step" \
                [::gf::curve::lines [step_curve $device $direction] v(cout) -1 {}] \
                "alter vg_$device = 0" "destroy all"
        }
    }
    return [join $lines \n]
}

# Lines of the whole cell with a zero-volt source in every gate.
proc ::gf::extract::cell_lines {description} {
    set lines {}
    foreach device [dict get $description transistors] {
        set name [dict get $device name]
        set words [regexp -all -inline {\S+} [line_of $description $name]]
        lappend lines "vg_$name g_$name [lindex $words 2] 0" \
            [join [lreplace $words 2 2 g_$name]]
    }
    return [join $lines \n]
}

# ---- jobs --------------------------------------------------------------------

# A fraction given runs the deck with threshold steps of that many sigma_VT
# instead of the configuration's, as a second simulation.
proc ::gf::extract::stage_job {description arc entry vfit {step_fraction ""}} {
    set cell [dict get $description name]
    set settings [::gf::config::get extract]
    set steps [dict get $settings fit_steps]
    if {$steps % 2} {
        ::gf::fail "extract fit_steps $steps is not even"
    }
    set fraction [dict get $settings vds_fraction]
    set ut [::gf::fit::thermal_voltage [::gf::config::get temperature]]
    set side [::gf::anchor::side_label [dict get $arc side]]

    # sums, then currents at three grid points for checks by hand
    set half [expr {$steps / 2}]
    set row [expr {$steps + 1}]
    set moments [list [::gf::fit::moment_lines n $vfit $fraction] \
        [::gf::fit::moment_lines p $vfit $fraction] "* currents at three grid points"]
    foreach {name n_index p_index} [list \
            full       [expr {$steps + $steps * $row}] 0 \
            half_gate  [expr {$half + $steps * $row}]  $half \
            half_drain [expr {$steps + $half * $row}]  [expr {$half * $row}]] {
        lappend moments "let spot_n_$name = cur_n\[$n_index\]" "let spot_p_$name = cur_p\[$p_index\]"
    }
    lappend moments "print [join [lmap name {full half_gate half_drain} {string cat spot_n_$name { } spot_p_$name}] { }]"

    lassign [curve_range $vfit] start stop step
    set thresholds [threshold_steps $description $entry $step_fraction]
    set deck [::gf::spice::deck stage [dict create \
        CELL        $cell \
        STAGE       [dict get $entry stage] \
        INPUT       [dict get $entry input] \
        SIDE        $side \
        VFIT        $vfit \
        SECTION     [::gf::config::get model_section] \
        TEMP        [::gf::config::get temperature] \
        TRANSISTORS [stage_lines $description $entry] \
        FREE_STAGE  [stage_lines $description $entry $::gf::extract::free_nets 1] \
        FIT_STEPS   $steps \
        FIT_STEP    [expr {$vfit / $steps}] \
        UT          $ut \
        MOMENTS     [join $moments \n] \
        CURVE_START $start \
        CURVE_STOP  $stop \
        CURVE_STEP  $step \
        CURVE       [::gf::curve::lines stage v(cout) -1 {}] \
        PERTURBATIONS [perturbation_lines $thresholds $start $stop $step]]]
    lassign [::gf::curve::names stage {}] always optional
    set expect $always
    dict for {device value} $thresholds {
        foreach direction {up down} {
            lassign [::gf::curve::names [step_curve $device $direction] {}] more maybe
            lappend expect {*}$more
            lappend optional {*}$maybe
        }
    }
    foreach network {n p} {
        foreach name $::gf::fit::sums {
            lappend expect fit_${network}_$name
        }
        foreach name {full half_gate half_drain} {
            lappend expect spot_${network}_$name
        }
    }
    set suffix [expr {$step_fraction eq "" ? "" : [format -step%.2f $step_fraction]}]
    return [dict create deck $deck expect $expect optional $optional steps $thresholds \
        name [format "extract-stage-%s-%s-%s-%s-%s%s" $cell [dict get $arc pin] $side \
            [dict get $entry stage] [supply_label $vfit] $suffix]]
}

proc ::gf::extract::curve_range {vdd} {
    set settings [::gf::config::get extract]
    set steps [dict get $settings curve_steps]
    if {$steps % 2} {
        ::gf::fail "extract curve_steps $steps is not even"
    }
    set start [expr {[dict get $settings curve_low] * $vdd}]
    set stop [expr {[dict get $settings curve_high] * $vdd}]
    return [list $start $stop [expr {($stop - $start) / $steps}]]
}

# Stage outputs other than the cell's output, probed on the path curve.
proc ::gf::extract::probes {description stages} {
    set output [lindex [dict get $description outputs] 0]
    set probes {}
    foreach stage $stages {
        if {[dict get $stage output] ne $output} {
            lappend probes [dict get $stage output] v([dict get $stage output])
        }
    }
    return $probes
}

proc ::gf::extract::path_job {description stages arc vdd {steps ""}} {
    set cell [dict get $description name]
    set pin [dict get $arc pin]
    set side [::gf::anchor::side_label [dict get $arc side]]
    set sources {}
    dict for {other level} [dict get $arc side] {
        lappend sources "vside_$other $other 0 [expr {$level ? $vdd : 0}]"
    }
    lassign [curve_range $vdd] start stop step
    if {$steps ne ""} {
        set step [expr {($stop - $start) / $steps}]
    }
    set sense [expr {[dict get $arc sense] eq "negative_unate" ? -1 : 1}]
    set probes [probes $description $stages]
    set output [lindex [dict get $description outputs] 0]
    set deck [::gf::spice::deck transfer [dict create \
        CELL         $cell \
        PIN          $pin \
        SIDE         $side \
        VDD          $vdd \
        SECTION      [::gf::config::get model_section] \
        TEMP         [::gf::config::get temperature] \
        TRANSISTORS  [cell_lines $description] \
        SIDE_SOURCES [join $sources \n] \
        START        $start \
        STOP         $stop \
        STEP         $step \
        CURVE        [::gf::curve::lines path v($output) $sense $probes]]]
    lassign [::gf::curve::names path $probes] always optional
    set suffix [expr {$steps eq "" ? "" : "-steps$steps"}]
    return [dict create deck $deck expect $always optional $optional \
        name [format "extract-path-%s-%s-%s-%s%s" $cell $pin $side [supply_label $vdd] $suffix]]
}

# ---- results -----------------------------------------------------------------

proc ::gf::extract::stage_result {measures vfit label description entry steps} {
    set ut [::gf::fit::thermal_voltage [::gf::config::get temperature]]
    set fits [dict create]
    foreach network {n p} side {pull_down pull_up} {
        set total [dict create]
        foreach name $::gf::fit::sums {
            if {[dict exists $measures fit_${network}_$name]} {
                dict set total $name [dict get $measures fit_${network}_$name]
            }
        }
        dict set fits $side [::gf::fit::solve $total "$label, $side network"]
    }
    set spot [dict create]
    foreach network {n p} side {pull_down pull_up} {
        foreach name {full half_gate half_drain} {
            if {![dict exists $measures spot_${network}_$name]} {
                ::gf::fail "$label: no current spot_${network}_$name"
            }
            dict set spot $side $name [dict get $measures spot_${network}_$name]
        }
    }
    set equivalent [::gf::fit::equivalent [dict get $fits pull_down] [dict get $fits pull_up] $ut]
    set curve [::gf::curve::read $measures stage -1 $vfit {} $label]
    set model [::gf::fit::thresholds [dict get $fits pull_down] [dict get $fits pull_up] $vfit $ut]
    set result [dict create pull_down [dict get $fits pull_down] pull_up [dict get $fits pull_up] \
        equivalent $equivalent spot $spot curve $curve model $model]
    if {[dict get $curve gain] eq "yes"} {
        set errors [dict create]
        foreach field {vil vih voh vol} {
            dict set errors $field [expr {[dict get $model $field] - [dict get $curve $field]}]
        }
        dict set result error $errors
        # A device's shifts are V_IL and V_IH stepped up, then stepped down.
        # A stepped curve that loses its gain, or a weight below the floor,
        # leaves the network reading undefined at this supply, which is kept
        # as such with the reason; a stepped curve with one or three
        # unity-gain points, or with a point missing, is an error.
        set shifts [dict create]
        set lost {}
        dict for {device value} $steps {
            set levels {}
            foreach direction {up down} {
                set shifted [::gf::curve::read $measures [step_curve $device $direction] -1 $vfit {} \
                    "$label, $device stepped $direction"]
                if {[dict get $shifted gain] ne "yes"} {
                    lappend lost "$device stepped $direction"
                    continue
                }
                lappend levels [dict get $shifted vil] [dict get $shifted vih]
            }
            if {[llength $levels] == 4} {
                dict set shifts $device $levels
            }
        }
        dict set result steps $steps
        dict set result shifts $shifts
        if {[llength $lost]} {
            dict set result network_lost "the curve has no gain with [join $lost {, }]"
        } else {
            set reading [::gf::sigma::weigh $description $entry $steps $shifts $label]
            set low [::gf::sigma::floor_misses $reading]
            if {[llength $low]} {
                dict set result network_lost "weights below the floor of $::gf::sigma::weight_floor, [join $low {, }]"
            } else {
                dict set result network $reading
            }
        }
        dict set result margin [dict create \
            f_model [expr {[dict get $equivalent a_f] * $vfit + [dict get $equivalent b] - [dict get $equivalent c]}] \
            g_model [expr {-[dict get $equivalent a_g] * $vfit + [dict get $equivalent b] + [dict get $equivalent c]}] \
            f_curve [expr {2.0 * ([dict get $curve voh] - [dict get $curve vil])}] \
            g_curve [expr {-2.0 * ([dict get $curve vih] - [dict get $curve vol])}]]
    }
    return $result
}

# Runs every stage and path deck of a cell and returns its extraction. A fit
# or curve that fails is kept as a failure of its arc state with the reason;
# a run that fails is an error of the stage.
proc ::gf::extract::characterise {cell function} {
    set description [::gf::kit::describe $cell]
    set stages [::gf::stages::split $description]
    set supplies [::gf::config::get vfit]

    set jobs {}
    set places {}
    set arcs [dict create]
    foreach arc [dict get $function arcs] {
        set key [arc_key $cell $arc]
        set chain [::gf::stages::chain $description $stages $arc]
        dict set arcs $key [dict create pin [dict get $arc pin] side [dict get $arc side] \
            sense [dict get $arc sense] chain $chain stages {} path {} failures {}]
        foreach vdd $supplies {
            set index 0
            foreach entry $chain {
                lappend jobs [stage_job $description $arc $entry $vdd]
                lappend places [list $key stage $index $vdd]
                incr index
            }
            lappend jobs [path_job $description $stages $arc $vdd]
            lappend places [list $key path {} $vdd]
        }
    }

    set outcomes [::gf::spice::run $jobs]
    set probes [probes $description $stages]
    foreach place $places outcome $outcomes job $jobs {
        lassign $place key kind index vdd
        set label "ngspice run in [dict get $outcome folder]"
        set measures [dict get $outcome measures]
        set supply [format %.2f $vdd]
        if {$kind eq "stage"} {
            set entry [lindex [dict get $arcs $key chain] $index]
            set failed [catch {stage_result $measures $vdd $label $description $entry [dict get $job steps]} result]
            set target [list stages $index $supply]
        } else {
            set sense [expr {[dict get $arcs $key sense] eq "negative_unate" ? -1 : 1}]
            set failed [catch {::gf::curve::read $measures path $sense $vdd $probes $label} result]
            set target [list path $supply]
        }
        if {$failed} {
            dict with arcs $key {
                lappend failures [list $supply $kind $index $result]
            }
            continue
        }
        dict set arcs $key {*}$target $result
    }

    # CPU seconds as run now, and as recorded with every result, cached or not
    set counts $::gf::spice::last_counts
    set recorded 0.0
    foreach outcome $outcomes {
        set recorded [expr {$recorded + [dict get $outcome cpu_seconds]}]
    }
    return [dict create cell $cell supplies $supplies stages $stages arcs $arcs \
        ut [::gf::fit::thermal_voltage [::gf::config::get temperature]] \
        cost [dict create decks [llength $jobs] runs [dict get $counts runs] \
            cpu_seconds [dict get $counts cpu_seconds] recorded_cpu_seconds $recorded]]
}

# Fitted parameters of one stage of an arc state at any supply between the
# ladder points.
proc ::gf::extract::parameters {extraction key index supply} {
    set ladder [dict create]
    dict for {vdd result} [dict get $extraction arcs $key stages $index] {
        set values [dict create]
        foreach side {pull_down pull_up} suffix {n p} {
            foreach name {n eta ln_beta} {
                dict set values ${name}_$suffix [dict get $result $side $name]
            }
        }
        dict set ladder $vdd $values
    }
    return [::gf::fit::lookup $ladder $supply "$key stage $index"]
}

# ---- summaries ---------------------------------------------------------------

# Arc states with a failed fit or curve that the pending list does not name
# as gist-floor:extract:KEY.
proc ::gf::extract::unlisted {result keys} {
    set missing {}
    dict for {key arc} [dict get $result arcs] {
        if {[llength [dict get $arc failures]] && "gist-floor:extract:$key" ni $keys} {
            lappend missing $key
        }
    }
    return $missing
}

# Supplies, in ascending order, at which the arc state's path curve has gain.
proc ::gf::extract::supplies_with_gain {arc} {
    set result {}
    dict for {supply curve} [dict get $arc path] {
        if {[dict get $curve gain] eq "yes"} {
            lappend result $supply
        }
    }
    return [lsort -real $result]
}

# Lowest ladder supply at which the arc state's whole-cell curve has a peak
# gain of at least the limit, or empty.
proc ::gf::extract::lowest_peak {arc limit} {
    foreach supply [lsort -real [dict keys [dict get $arc path]]] {
        if {[dict get $arc path $supply peak] >= $limit} {
            return $supply
        }
    }
    return {}
}

# Largest RMS residual of ln I over the stages, networks and supplies.
proc ::gf::extract::worst_rms {arc} {
    set worst 0.0
    dict for {index ladder} [dict get $arc stages] {
        dict for {supply result} $ladder {
            foreach side {pull_down pull_up} {
                set worst [expr {max($worst, [dict get $result $side rms])}]
            }
        }
    }
    return $worst
}
