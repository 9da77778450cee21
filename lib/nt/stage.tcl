# =============================================================================
# stage.tcl
# Near-threshold stage: grids, methods, direct runs, choice and tables
# =============================================================================

namespace eval ::gf::nt {}

# ---- axes --------------------------------------------------------------------

proc ::gf::nt::significant {value digits} {
    if {$value <= 0} {
        ::gf::fail "a grid value of $value is not positive"
    }
    set exponent [expr {int(floor(log10($value))) - $digits + 1}]
    return [expr {round($value / 10.0 ** $exponent) * 10.0 ** $exponent}]
}

# A value rounded up to digits significant digits.
proc ::gf::nt::significant_up {value digits} {
    if {$value <= 0} {
        ::gf::fail "a grid value of $value is not positive"
    }
    set unit [expr {10.0 ** (int(floor(log10($value))) - $digits + 1)}]
    set rounded [expr {ceil($value / $unit - 1e-9) * $unit}]
    return [significant $rounded $digits]
}

# A value at a position of an axis: 0 and 1 are its ends, in log space.
proc ::gf::nt::axis_value {axis position} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    return [expr {exp(log($low) + $position * (log($high) - log($low)))}]
}

# Midpoints in log space of every interval of an axis.
proc ::gf::nt::midpoints {axis} {
    set result {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend result [expr {sqrt($low * $high)}]
    }
    return $result
}

# ---- per arc state -----------------------------------------------------------

# The parts of one arc state that every method needs: its stages, the fit
# at V_NT of the stage that drives the output, its network grids at V_NT
# and V_nom (grid and nominal for one stage, stage_grids and
# nominal_stages for more), and k per output edge.
proc ::gf::nt::arc_inputs {cell arc extraction grids supply vnom ut} {
    set key $cell/[dict get $arc pin]/[::gf::anchor::side_label [dict get $arc side]]
    set chain [dict get $extraction arcs $key chain]
    set last [expr {[llength $chain] - 1}]
    set label [format %.2f $supply]
    if {![dict exists $extraction arcs $key stages $last $label]} {
        ::gf::fail "$key has no fit of its stage $last at $label V"
    }
    set fit [dict get $extraction arcs $key stages $last $label]
    set stage_grids [dict create]
    foreach which {nt nominal} {
        dict set stage_grids $which [lmap index [lsort -integer [dict keys [dict get $grids $key $which]]] {
            dict get $grids $key $which $index
        }]
        if {[llength [dict get $stage_grids $which]] != [llength $chain]} {
            ::gf::fail "$key has [llength [dict get $stage_grids $which]] $which grids for [llength $chain] stages"
        }
    }
    set result [dict create key $key arc $arc chain $chain fit $fit]
    if {[llength $chain] == 1} {
        dict set result grid [lindex [dict get $stage_grids nt] 0]
        dict set result nominal [lindex [dict get $stage_grids nominal] 0]
    } else {
        dict set result stage_grids [dict get $stage_grids nt]
        dict set result nominal_stages [dict get $stage_grids nominal]
    }
    foreach edge {rise fall} {
        dict set result k $edge [scale_factor $fit [lindex [dict get $stage_grids nominal] end] $edge $supply $vnom $ut]
    }
    return $result
}

# A method's prediction {delay transition} (ns) at one point.
proc ::gf::nt::predict {inputs method edge slew load supply levels} {
    set sense [dict get $inputs arc sense]
    switch -- $method {
        A {
            # a point beyond the anchor grid times k has no prediction
            set k [dict get $inputs k $edge]
            set anchor [dict get $inputs anchor]
            set base [expr {$slew / $k}]
            if {$base < [lindex [dict get $anchor index_1] 0] || $base > [lindex [dict get $anchor index_1] end]} {
                return {}
            }
            set delay [::gf::table::lookup [dict get $anchor index_1] [dict get $anchor index_2] \
                [dict get $anchor tables cell_$edge] [expr {$slew / $k}] $load]
            set transition [::gf::table::lookup [dict get $anchor index_1] [dict get $anchor index_2] \
                [dict get $anchor tables ${edge}_transition] [expr {$slew / $k}] $load]
            return [list [expr {$delay * $k}] [expr {$transition * $k}]]
        }
        M0 - M2 {
            if {![llength [dict get $inputs capacitances $method $edge]]} {
                return {}
            }
            set model [node_model_of $inputs]
            set point [node_point $model $sense $edge $slew $load [dict get $inputs capacitances $method $edge] \
                $supply $levels]
            return [list [dict get $point delay] [dict get $point transition]]
        }
        B - E0 - E2 {
            if {![llength [dict get $inputs capacitances $method $edge]]} {
                return {}
            }
            if {[llength [dict get $inputs chain]] > 1} {
                set model [stage_model_of $inputs]
                set point [node_point $model $sense $edge $slew $load [dict get $inputs capacitances $method $edge] \
                    $supply $levels]
                return [list [dict get $point delay] [dict get $point transition]]
            }
            set grid [expr {$method eq "B" ? [dict get $inputs fitted] : [dict get $inputs grid]}]
            lassign [dict get $inputs capacitances $method $edge] c_out c_m
            set point [point $grid $sense $edge $slew $load $c_out $c_m $supply $levels]
            return [list [dict get $point delay] [dict get $point transition]]
        }
    }
    ::gf::fail "unknown method $method"
}

# ---- direct runs -------------------------------------------------------------

# Direct runs at V_NT of an arc state's edge at {slew load} points, grouped
# into one deck per slew; returns jobs and, per job, its slew and loads.
proc ::gf::nt::direct_jobs {description arc edge points supply k levels} {
    set by_slew [dict create]
    foreach point $points {
        lassign $point slew load
        dict lappend by_slew $slew $load
    }
    set jobs {}
    set keys {}
    dict for {slew loads} $by_slew {
        set loads [lsort -real -unique $loads]
        lappend jobs [::gf::anchor::job $description $arc $edge $slew $loads $levels {} 1 $supply $k]
        lappend keys [list $slew $loads]
    }
    return [list $jobs $keys]
}

# ---- stage -------------------------------------------------------------------

# Positions of the scoring runs of an edge table, as {slew load} fractions of
# the axes in log space: one in the first slew interval at the smallest
# load, three in the last interval of an axis, the others inside.
proc ::gf::nt::scoring_positions {} {
    return {
        {0.03 0.0}  {0.97 0.97} {0.97 0.5}  {0.5 0.97}
        {0.2 0.2}   {0.35 0.6}  {0.6 0.35}  {0.8 0.8}
        {0.1 0.9}   {0.9 0.1}   {0.5 0.5}   {0.25 0.75}
    }
}

# Every cell of the near-threshold library at the supply of the rule. The
# E model's fits and points run in the worker pool, in folder runs/nt-work.
proc ::gf::nt::run {build {full 0}} {
    variable methods
    set settings [::gf::config::get nt]
    set vnom [::gf::config::get vnom]
    set ut [::gf::fit::thermal_voltage [::gf::config::get temperature]]
    set levels [::gf::anchor::thresholds]
    set percent [dict get $settings bound_pct]
    set floor [expr {[dict get $settings bound_ps] * 1e-3}]
    set cells [dict get $settings [expr {$full ? "cells_full" : "cells_ci"}]]
    ::gf::spice::configure -label nt
    set work [file join [::gf::spice::setting runs] nt-work]
    set rule [supply [::gf::data::read [file join $build vddmin predict.tcl]] \
        [::gf::data::read [file join $build vddmin model.tcl]] [::gf::config::get vddmin] \
        [lindex [lsort -real [::gf::config::get vfit]] end]]
    set supply [dict get $rule supply]
    set count [dict create decks 0 runs 0 transients 0 integrations 0 cpu_seconds 0.0 \
        network_grids 0 device_grids 0 three_voltage_grids 0 capacitance_decks 0]
    set integrations_before $::gf::nt::integrations
    set ::gf::nt::predicted [dict create]
    set work_before $::gf::nt::work_seconds

    # current grids at V_NT and V_nom of every arc state, with inv_1's for k
    set sources [dict create]
    foreach cell [lsort -unique [concat sg13g2_inv_1 $cells]] {
        dict set sources $cell [dict create description [::gf::kit::describe $cell] \
            function [::gf::data::read [file join $build function $cell.tcl]] \
            extraction [::gf::data::read [file join $build extract $cell.tcl]]]
    }
    set jobs {}
    set keys {}
    dict for {cell source} $sources {
        dict with source {}
        foreach arc [dict get $function arcs] {
            set key $cell/[dict get $arc pin]/[::gf::anchor::side_label [dict get $arc side]]
            set stage 0
            foreach entry [dict get $extraction arcs $key chain] {
                foreach which {nt nominal} level [list $supply $vnom] {
                    lappend jobs [grid_job $description $arc $entry $level $settings [expr {$stage > 0}]]
                    lappend keys [list $key $which $level $stage]
                    dict incr count network_grids
                }
                incr stage
            }
        }
    }

    # per-device grids and node capacitances of every arc state at V_NT,
    # each distinct device deck run once
    set networks [dict create]
    set device_names [dict create]
    dict for {cell source} $sources {
        dict with source {}
        foreach arc [dict get $function arcs] {
            set key $cell/[dict get $arc pin]/[::gf::anchor::side_label [dict get $arc side]]
            set chain [dict get $extraction arcs $key chain]
            set network [arc_network $description $chain]
            dict set networks $key $network
            foreach device [dict get $network devices] {
                set name [dict get [device_job $device $supply $settings] name]
                dict set device_names $key [dict get $device name] $name
                if {[info exists queued($name)]} continue
                set queued($name) [device_axes $device $supply $settings]
                dict incr count device_grids
                if {[llength [dict get $device moving]] == 3} {
                    dict incr count three_voltage_grids
                }
                set parts [device_parts $device $supply $settings]
                set part_count($name) [llength $parts]
                foreach part $parts {
                    lappend jobs [device_job $device $supply $settings $part]
                    lappend keys [list device $name $supply]
                }
            }
            lappend jobs [capacitance_job $description $chain $network $supply $settings]
            lappend keys [list $key capacitance $supply]
            dict incr count capacitance_decks
        }
    }
    set grids [dict create]
    set device_files [dict create]
    set node_capacitances [dict create]
    set grid_folder [file join $build nt grids]
    file delete -force $grid_folder

    # The decks run in batches of one per worker, so that the stage holds
    # few outcomes at once, and a device grid's parts are kept as packed
    # doubles until its last part is in.
    set runs 0
    set parts_in [dict create]
    foreach batch [grid_batches [llength $jobs] [::gf::spice::setting jobs]] {
        set outcomes [::gf::spice::run [lmap index $batch {lindex $jobs $index}]]
        incr runs [dict get $::gf::spice::last_counts runs]
        foreach index $batch {
            set outcome [lindex $outcomes 0]
            set outcomes [lrange $outcomes 1 end]
            lassign [lindex $keys $index] arc_key which level stage
            set label "ngspice run in [dict get $outcome folder]"
            if {$which eq "capacitance"} {
                dict set node_capacitances $arc_key [capacitance_read [dict get $outcome measures] \
                    [dict get $networks $arc_key] $label]
            } elseif {$arc_key eq "device"} {
                dict lappend parts_in $which [lmap block [device_blocks [dict get $outcome measures] $label] {
                    binary format d* $block
                }]
                if {[llength [dict get $parts_in $which]] == $part_count($which)} {
                    set path [file join $grid_folder $which.tcl]
                    set blocks [concat {*}[dict get $parts_in $which]]
                    dict unset parts_in $which
                    grid_write $path "gist-floor nt" [device_pack $blocks $queued($which) $label]
                    unset blocks
                    dict set device_files $which $path
                }
            } else {
                dict set grids $arc_key $which $stage [grid_read [dict get $outcome measures] \
                    [grid_axes $level $settings [expr {$stage > 0}]] $label]
            }
            dict set count cpu_seconds [expr {[dict get $count cpu_seconds] + [dict get $outcome cpu_seconds]}]
            unset outcome
        }
    }
    if {[dict size $parts_in]} {
        ::gf::fail "device grids [dict keys $parts_in] miss a part"
    }
    dict incr count decks [llength $jobs]
    dict incr count runs $runs

    # the inverter's k sets the time-scaled slew axis of every cell
    set inverter [arc_inputs sg13g2_inv_1 [lindex [dict get $sources sg13g2_inv_1 function arcs] 0] \
        [dict get $sources sg13g2_inv_1 extraction] $grids $supply $vnom $ut]
    set k_grid [significant [expr {max([dict get $inverter k rise], [dict get $inverter k fall])}] 3]

    # inputs of every arc state and edge, E0's fits and the direct runs
    set cases [dict create]
    set jobs {}
    set keys {}
    set fits {}
    set fit_keys {}
    foreach cell $cells {
        dict with sources $cell {}
        set anchor [::gf::data::read [file join $build anchor $cell.tcl]]
        set index_1 [lmap slew [dict get $anchor index_1] {significant [expr {$slew * $k_grid}] 3}]
        set index_2 [dict get $anchor index_2]
        set arc_index 0
        foreach arc [dict get $function arcs] {
            set inputs [arc_inputs $cell $arc $extraction $grids $supply $vnom $ut]
            set key [dict get $inputs key]
            set anchor_arc [lindex [dict get $anchor arcs] $arc_index]
            dict set inputs anchor [dict create index_1 [dict get $anchor index_1] index_2 [dict get $anchor index_2] \
                tables [dict get $anchor_arc tables]]
            set stages [llength [dict get $inputs chain]]
            if {$stages == 1} {
                dict set inputs fitted [fitted_grid [dict get $inputs fit] [grid_axes $supply $settings] $supply $ut]
            }
            dict set inputs network [dict get $networks $key]
            dict set inputs device_files [dict map {device name} [dict get $device_names $key] {
                dict get $device_files $name
            }]
            set network_capacitances [lmap node [dict get $networks $key nodes] {
                set figures [dict get $node_capacitances $key $node]
                list [dict get $figures ground] {*}[dict get $figures couplings]
            }]
            set stage_start [stage_start $network_capacitances $stages]
            dict set inputs stage_start $stage_start

            # the fitting corners: the fastest and slowest slew at the
            # smallest load, and at the largest too for two stages
            set corners {{0 0} {end 0}}
            if {$stages > 1} {
                lappend corners {0 end} {end end}
            }
            foreach edge {rise fall} {
                # M0: node capacitances of the AC analysis at V_NT
                dict set inputs capacitances M0 $edge $network_capacitances

                # B: C_out from the zero-load intercept, no coupling; an arc of
                # two stages has no value by B
                set capacitances {}
                if {$stages == 1} {
                    set capacitances [list [intercept_capacitance \
                        [dict get $anchor_arc tables ${edge}_transition] [dict get $anchor index_2]] 0.0]
                }
                dict set inputs capacitances B $edge $capacitances

                # E0: the capacitances fitted to the anchor points at V_nom
                set anchor_runs {}
                foreach corner $corners {
                    lassign $corner row column
                    lappend anchor_runs [list [lindex [dict get $anchor index_1] $row] [lindex $index_2 $column] \
                        [lindex [dict get $anchor_arc tables cell_$edge] $row $column]]
                }
                if {$stages == 1} {
                    lappend fits [dict create type fit grid [dict get $inputs nominal] sense [dict get $arc sense] \
                        edge $edge runs $anchor_runs supply $vnom levels $levels label "$key $edge, E0"]
                } else {
                    lappend fits [dict create type node_fit model nominal grids [dict get $inputs nominal_stages] \
                        inputs [work_inputs $inputs] start $stage_start edge $edge runs $anchor_runs \
                        supply $vnom levels $levels label "$key $edge, E0"]
                }
                lappend fit_keys [list $key E0 $edge]

                # direct runs: E2's fitting runs, the scoring runs and the
                # capacitance point
                set fitting [lmap corner $corners {
                    lassign $corner row column
                    list [lindex $index_1 $row] [lindex $index_2 $column]
                }]
                set scoring [lmap position [scoring_positions] {
                    lassign $position x y
                    list [significant [axis_value $index_1 $x] 4] [significant [axis_value $index_2 $y] 4]
                }]
                lassign [::gf::config::get anchor capacitance_point] slew_index load_index
                set capacitance_point [list [lindex $index_1 $slew_index] [lindex $index_2 $load_index]]
                if {[dict exists $settings extra_scoring $key $edge]} {
                    set scoring [concat $scoring [dict get $settings extra_scoring $key $edge]]
                }
                set points [concat $fitting $scoring [list $capacitance_point]]
                # The anchor deck's first step and settling time scale with
                # twice k: with k itself, nor2_1 B rise at 0.1696 pF ended at
                # 0.3835 V of 0.40 V, short of its rail.
                lassign [direct_jobs $description $arc $edge $points $supply [expr {2.0 * [dict get $inputs k $edge]}] $levels] \
                    edge_jobs edge_keys
                foreach job $edge_jobs group $edge_keys {
                    lappend jobs $job
                    lappend keys [list $key $edge $group]
                }
                dict set inputs points $edge [dict create fitting $fitting scoring $scoring capacitance $capacitance_point]
            }
            dict set cases $key [dict create cell $cell inputs $inputs]
            incr arc_index
        }
        dict set cases $cell/axes [dict create index_1 $index_1 index_2 $index_2]
    }
    foreach fit_key $fit_keys value [pool_results $fits $work] {
        lassign $fit_key key method edge
        record_fit cases $key $method $edge $value
    }

    # direct runs
    set direct [dict create]
    foreach key $keys outcome [::gf::spice::run $jobs] {
        lassign $key arc_key edge group
        lassign $group slew loads
        set arc [dict get $cases $arc_key inputs arc]
        set index 0
        foreach load $loads {
            set value [::gf::anchor::point [dict get $outcome measures] $index $arc $edge $levels \
                "ngspice run in [dict get $outcome folder], load $load pF" $supply]
            dict set direct $arc_key $edge [list $slew $load] $value
            dict incr count transients
            incr index
        }
        dict set count cpu_seconds [expr {[dict get $count cpu_seconds] + [dict get $outcome cpu_seconds]}]
    }
    dict incr count decks [llength $jobs]
    dict incr count runs [dict get $::gf::spice::last_counts runs]

    # E2's fits to two direct runs of each edge
    set arc_keys [lmap key [dict keys $cases] {expr {[string match */axes $key] ? [continue] : $key}}]
    set fits {}
    set fit_keys {}
    foreach arc_key $arc_keys {
        set inputs [dict get $cases $arc_key inputs]
        foreach edge {rise fall} {
            set runs [lmap point [dict get $inputs points $edge fitting] {
                list {*}$point [dict get $direct $arc_key $edge $point delay]
            }]
            if {[llength [dict get $inputs chain]] == 1} {
                lappend fits [dict create type fit grid [dict get $inputs grid] sense [dict get $inputs arc sense] \
                    edge $edge runs $runs supply $supply levels $levels label "$arc_key $edge, E2"]
            } else {
                lappend fits [dict create type node_fit model nt grids {} \
                    inputs [work_inputs $inputs] start [dict get $inputs stage_start] edge $edge runs $runs \
                    supply $supply levels $levels label "$arc_key $edge, E2"]
            }
            lappend fit_keys [list $arc_key E2 $edge]
            set runs [lmap point [dict get $inputs points $edge fitting] {
                list {*}$point [dict get $direct $arc_key $edge $point delay] [dict get $direct $arc_key $edge $point transition]
            }]
            lappend fits [dict create type node_fit model nodes grids {} inputs [work_inputs $inputs] \
                start [dict get $inputs capacitances M0 $edge] edge $edge runs $runs \
                supply $supply levels $levels label "$arc_key $edge, M2"]
            lappend fit_keys [list $arc_key M2 $edge]
        }
    }
    foreach fit_key $fit_keys value [pool_results $fits $work] {
        lassign $fit_key key method edge
        record_fit cases $key $method $edge $value
    }

    # every method at every run that its own fit did not use
    set requests {}
    foreach arc_key $arc_keys {
        set inputs [dict get $cases $arc_key inputs]
        foreach edge {rise fall} {
            set points [dict get $inputs points $edge]
            foreach method $methods {
                set scored [dict get $points scoring]
                if {$method ni {E2 M2}} {
                    set scored [concat [dict get $points fitting] $scored]
                }
                foreach point $scored {
                    lappend requests [list $arc_key $method $edge {*}$point]
                }
            }
        }
    }
    set predictions [dict create]
    foreach request $requests prediction [predict_many $cases $requests $supply $levels $work 1] {
        dict set predictions $request $prediction
    }

    # scores and the choice per edge table
    set results [dict create]
    foreach cell $cells {
        dict set results $cell [dict create scores {} misses {}]
    }
    foreach arc_key $arc_keys {
        set cell [dict get $cases $arc_key cell]
        set inputs [dict get $cases $arc_key inputs]
        foreach edge {rise fall} {
            set points [dict get $inputs points $edge]
            set errors [dict create]
            set rows {}
            foreach method $methods {
                dict set errors $method {}
                set scored [dict get $points scoring]
                if {$method ni {E2 M2}} {
                    set scored [concat [dict get $points fitting] $scored]
                }
                foreach point $scored {
                    set prediction [dict get $predictions [list $arc_key $method $edge {*}$point]]
                    set measured [dict get $direct $arc_key $edge $point]
                    if {![llength $prediction]} {
                        set delay {}
                        set transition {}
                        set delay_error {Inf Inf}
                        set transition_error {Inf Inf}
                    } else {
                        lassign $prediction delay transition
                        set delay_error [error_of $delay [dict get $measured delay]]
                        set transition_error [error_of $transition [dict get $measured transition]]
                    }
                    dict lappend errors $method $delay_error $transition_error
                    lappend rows [list $method {*}$point $delay [dict get $measured delay] {*}$delay_error \
                        $transition [dict get $measured transition] {*}$transition_error]
                }
            }
            set chosen [choose $methods $errors $percent $floor]
            dict set cases $arc_key inputs chosen $edge $chosen
            set spent [llength [lsort -unique [concat [dict get $points fitting] [dict get $points scoring] \
                [list [dict get $points capacitance]]]]]
            dict set results $cell scores $arc_key $edge [dict create chosen $chosen rows $rows transients $spent \
                capacitances [dict get $inputs capacitances] k [dict get $inputs k $edge] \
                worst [dict map {method list} $errors {worst $list $percent $floor}]]
            if {$chosen eq ""} {
                dict set results $cell misses [concat [dict get $results $cell misses] [list [list $arc_key $edge]]]
            }
        }
    }

    # tables of the cells every edge of which has a method, on the
    # time-scaled grid refined where the method's own interpolation misses
    set refine_pct [dict get $settings refine_pct]
    set top 0.0
    foreach cell $cells {
        if {[llength [dict get $results $cell misses]]} continue
        set axes [dict get $cases $cell/axes]
        set keys [cell_keys $cases $cell]
        lassign [refined_axes $cases $keys [dict get $axes index_1] [dict get $axes index_2] $supply $levels \
            $refine_pct [dict get $settings refine_rounds] $work] index_1 index_2 refinement
        dict set results $cell index_1 $index_1
        dict set results $cell index_2 $index_2
        dict set results $cell refinement $refinement
        set requests {}
        foreach key $keys {
            foreach edge {rise fall} {
                lappend requests [list $key [dict get $cases $key inputs chosen $edge] $edge \
                    [lindex $index_1 end] [lindex $index_2 end]]
            }
        }
        foreach prediction [predict_many $cases $requests $supply $levels $work 1] {
            set top [expr {max($top, [lindex $prediction 1])}]
        }
    }

    # Every slew axis reaches the largest transition at max_capacitance. The
    # transition at the new top slew can itself lie above the top, so the
    # top is raised until it covers its own row, at most five times.
    set top [significant_up [expr {$top * 1.001}] 3]
    for {set round 0} {1} {incr round} {
        set requests {}
        foreach cell $cells {
            if {![dict exists $results $cell index_1] || $top <= [lindex [dict get $results $cell index_1] end]} continue
            foreach key [cell_keys $cases $cell] {
                foreach edge {rise fall} {
                    lappend requests [list $key [dict get $cases $key inputs chosen $edge] $edge $top \
                        [lindex [dict get $results $cell index_2] end]]
                }
            }
        }
        set largest 0.0
        foreach prediction [predict_many $cases $requests $supply $levels $work 1] {
            set largest [expr {max($largest, [lindex $prediction 1])}]
        }
        if {$largest <= $top} break
        if {$round == 5} {
            ::gf::fail [format "the top of the slew axis, %.6g ns, does not cover the transition of %.6g ns that its own row predicts" \
                $top $largest]
        }
        set top [significant_up [expr {$largest * 1.001}] 3]
    }
    foreach cell $cells {
        if {![dict exists $results $cell index_1]} continue
        set index_1 [dict get $results $cell index_1]
        if {$top > [lindex $index_1 end]} {
            lappend index_1 $top
            dict set results $cell index_1 $index_1
        }
        set index_2 [dict get $results $cell index_2]
        set keys [cell_keys $cases $cell]
        set arcs {}
        foreach key $keys {
            set inputs [dict get $cases $key inputs]
            set tables [dict create]
            foreach edge {rise fall} {
                lassign [table_values $cases $key [dict get $inputs chosen $edge] $edge $index_1 $index_2 \
                    $supply $levels $work] delays transitions
                dict set tables cell_$edge $delays
                dict set tables ${edge}_transition $transitions
            }
            lappend arcs [dict merge [dict get $inputs arc] [dict create tables $tables \
                methods [dict get $inputs chosen]]]
        }
        dict set results $cell arcs $arcs
        dict set results $cell pins [nt_pins $cell $cases $direct $keys]
    }

    # the library check: every transition at max_capacitance inside every axis
    set transitions {}
    foreach cell $cells {
        if {![dict exists $results $cell arcs]} continue
        foreach arc [dict get $results $cell arcs] {
            foreach edge {rise fall} {
                foreach row [dict get $arc tables ${edge}_transition] {
                    lappend transitions [lindex $row end]
                }
            }
        }
    }
    foreach cell $cells {
        if {[dict exists $results $cell index_1]} {
            check_cover [dict get $results $cell index_1] $transitions
        }
    }
    dict set count integrations [expr {$::gf::nt::integrations - $integrations_before}]
    dict set count emodel_cpu_seconds [expr {$::gf::nt::work_seconds - $work_before}]
    dict set results cells $cells
    dict set results top_transition $top
    dict set results rule $rule
    dict set results k_grid $k_grid
    dict set results count $count
    dict set results cases $cases
    dict set results direct $direct
    return $results
}

# A fit's capacitances, or, for a fit that failed, no capacitances and its
# message, so that the method has no prediction on that edge.
proc ::gf::nt::record_fit {cases_name key method edge value} {
    upvar 1 $cases_name cases
    if {[dict exists $value failed]} {
        dict set cases $key inputs capacitances $method $edge {}
        dict set cases $key inputs fit_failures $method $edge [dict get $value failed]
    } else {
        dict set cases $key inputs capacitances $method $edge [dict get $value capacitances]
    }
}

# Batches of job indices, one per worker, in order.
proc ::gf::nt::grid_batches {count workers} {
    if {$workers < 1} {
        ::gf::fail "worker count $workers is below one"
    }
    set batches {}
    for {set first 0} {$first < $count} {incr first $workers} {
        set batch {}
        for {set index $first} {$index < min($count, $first + $workers)} {incr index} {
            lappend batch $index
        }
        lappend batches $batch
    }
    return $batches
}

# ---- tables ------------------------------------------------------------------

# Delay and transition tables of one edge by a method on a grid.
proc ::gf::nt::table_values {cases key method edge index_1 index_2 supply levels work} {
    set requests {}
    foreach slew $index_1 {
        foreach load $index_2 {
            lappend requests [list $key $method $edge $slew $load]
        }
    }
    set predictions [predict_many $cases $requests $supply $levels $work 1]
    set delays {}
    set transitions {}
    set index 0
    foreach slew $index_1 {
        set delay_row {}
        set transition_row {}
        foreach load $index_2 {
            set prediction [lindex $predictions $index]
            if {![llength $prediction]} {
                ::gf::fail "$key $edge: method $method has no value at $slew ns, $load pF"
            }
            lassign $prediction delay transition
            lappend delay_row $delay
            lappend transition_row $transition
            incr index
        }
        lappend delays $delay_row
        lappend transitions $transition_row
    }
    return [list $delays $transitions]
}

# The grid refined, up to rounds times, where the bilinear look-up of a
# method's own values misses its value at a midpoint by more than percent.
# Returns the axes and, per round, the grid size and the worst error.
proc ::gf::nt::refined_axes {cases keys index_1 index_2 supply levels percent rounds work} {
    set record {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set bad_1 {}
        set bad_2 {}
        set worst 0.0
        set middle_1 [midpoints $index_1]
        set middle_2 [midpoints $index_2]
        set on {}
        set off {}
        foreach slew [concat $index_1 $middle_1] {
            foreach load [concat $index_2 $middle_2] {
                if {$slew in $index_1 && $load in $index_2} {
                    lappend on [list $slew $load]
                } else {
                    lappend off [list $slew $load]
                }
            }
        }

        # the grid points and the points between them, in one batch
        set requests {}
        foreach key $keys {
            foreach edge {rise fall} {
                set method [dict get $cases $key inputs chosen $edge]
                foreach point [concat $on $off] {
                    lappend requests [list $key $method $edge {*}$point]
                }
            }
        }
        set predictions [predict_many $cases $requests $supply $levels $work 1]
        set index 0
        foreach key $keys {
            foreach edge {rise fall} {
                set values [dict create]
                foreach point $on {
                    dict set values $point [lindex $predictions $index]
                    incr index
                }
                set tables [dict create delay {} transition {}]
                foreach slew $index_1 {
                    set delay_row {}
                    set transition_row {}
                    foreach load $index_2 {
                        lassign [dict get $values [list $slew $load]] delay transition
                        lappend delay_row $delay
                        lappend transition_row $transition
                    }
                    dict lappend tables delay $delay_row
                    dict lappend tables transition $transition_row
                }
                foreach point $off {
                    lassign $point slew load
                    lassign [lindex $predictions $index] delay transition
                    incr index
                    foreach kind {delay transition} value [list $delay $transition] {
                        set looked [::gf::table::lookup $index_1 $index_2 [dict get $tables $kind] $slew $load]
                        set error [expr {100.0 * abs($looked / $value - 1.0)}]
                        set worst [expr {max($worst, $error)}]
                        if {$error > $percent} {
                            if {$slew ni $index_1} {
                                lappend bad_1 $slew
                            }
                            if {$load ni $index_2} {
                                lappend bad_2 $load
                            }
                        }
                    }
                }
            }
        }
        lappend record [list $round [llength $index_1] [llength $index_2] $worst]
        if {![llength $bad_1] && ![llength $bad_2]} break
        if {$round == $rounds} break
        set index_1 [lsort -real -unique [concat $index_1 [lmap value [lsort -unique $bad_1] {significant $value 3}]]]
        set index_2 [lsort -real -unique [concat $index_2 [lmap value [lsort -unique $bad_2] {significant $value 3}]]]
    }
    return [list $index_1 $index_2 $record]
}

# Rise and fall capacitance of every input at V_NT, by charge over swing at
# the capacitance point, the largest over the input's arc states.
proc ::gf::nt::nt_pins {cell cases direct keys} {
    set largest [dict create]
    foreach key $keys {
        set inputs [dict get $cases $key inputs]
        set arc [dict get $inputs arc]
        foreach edge {rise fall} {
            set point [dict get $inputs points $edge capacitance]
            set value [dict get $direct $key $edge $point capacitance]
            set name [list [dict get $arc pin] [::gf::anchor::input_edge [dict get $arc sense] $edge]]
            if {![dict exists $largest $name] || $value > [dict get $largest $name]} {
                dict set largest $name $value
            }
        }
    }
    set pins [dict create]
    foreach pin [dict get [::gf::kit::describe $cell] inputs] {
        foreach edge {rise fall} {
            if {![dict exists $largest [list $pin $edge]]} {
                ::gf::fail "$cell: input $pin has no $edge capacitance at V_NT"
            }
            dict set pins $pin ${edge}_capacitance [dict get $largest [list $pin $edge]]
        }
    }
    return $pins
}

# The result of a cell in the form the Liberty writer takes.
proc ::gf::nt::cell_result {cell results build} {
    set description [::gf::kit::describe $cell]
    set function [::gf::data::read [file join $build function $cell.tcl]]
    return [dict create cell $cell function [dict get $function function] \
        inputs [dict get $description inputs] output [dict get $description outputs] \
        unate [dict get $function unate] area [dict get $description area] \
        index_1 [dict get $results $cell index_1] index_2 [dict get $results $cell index_2] \
        arcs [dict get $results $cell arcs] pins [dict get $results $cell pins]]
}

# ---- sign-off configuration --------------------------------------------------

# The text of signoff/near_threshold.toml for the supply and the cells
# written.
proc ::gf::nt::signoff_config {supply cells} {
    set name [::gf::liberty::library_name [::gf::config::get corner] $supply [::gf::config::get temperature]]
    set quoted [join [lmap cell $cells {string cat \" $cell \"}] {, }]
    return [join [list \
        "# near_threshold.toml: generated by gist-floor nt (make nt) from the near-threshold rule; do not edit" \
        "# Sign-off of the near-threshold library at [::gf::config::get corner], $supply V, [::gf::config::get temperature] C" \
        "" \
        "kind = \"models\"" \
        "kit  = \"[::gf::config::get kit]\"" \
        "" \
        "\[\[corner\]\]" \
        "name = \"[::gf::config::get corner]\"" \
        "vdd  = [format %.2f $supply]" \
        "temp = [::gf::config::get temperature]" \
        "lib  = \[\"build/lib/near_threshold/$name.lib\"\]" \
        "unlike_kit = \"the kit ships no Liberty at [format %.2f $supply] V\"" \
        "" \
        "\[library\]" \
        "cells = \[$quoted\]" \
        "" \
        "\[\[rebuilt\]\]" \
        "committed = \"doc/liberty/$name.lib\"" \
        "built     = \"build/lib/near_threshold/$name.lib\""] \n]\n
}

# Every predicted transition at max_capacitance must lie inside the slew
# axis of the tables it feeds.
proc ::gf::nt::check_cover {index_1 transitions} {
    set top [lindex $index_1 end]
    foreach value $transitions {
        if {$value > $top} {
            ::gf::fail [format "a predicted transition of %.6g ns at max_capacitance lies past the slew axis's top of %.6g ns" $value $top]
        }
    }
}

# The arc-state keys of a cell among the cases.
proc ::gf::nt::cell_keys {cases cell} {
    set result {}
    foreach key [dict keys $cases] {
        if {[string match $cell/* $key] && ![string match */axes $key]} {
            lappend result $key
        }
    }
    return $result
}
