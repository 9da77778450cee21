# =============================================================================
# anchor.tcl
# NLDM anchor tables at the nominal supply
# =============================================================================

namespace eval ::gf::anchor {}

# ---- arc states and edges ----------------------------------------------------

proc ::gf::anchor::side_label {side} {
    if {[dict size $side] == 0} {
        return none
    }
    set label ""
    dict for {pin level} $side {
        append label $pin$level
    }
    return $label
}

# Input edge that makes the output take the given edge.
proc ::gf::anchor::input_edge {sense output_edge} {
    if {$sense eq "positive_unate"} {
        return $output_edge
    }
    return [expr {$output_edge eq "rise" ? "fall" : "rise"}]
}

proc ::gf::anchor::thresholds {} {
    set header [::gf::kit::liberty_header]
    set result [dict create derate [dict get $header slew_derate_from_library]]
    foreach edge {rise fall} {
        dict set result input_$edge  [expr {[dict get $header input_threshold_pct_$edge] / 100.0}]
        dict set result output_$edge [expr {[dict get $header output_threshold_pct_$edge] / 100.0}]
        dict set result lower_$edge  [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        dict set result upper_$edge  [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    }
    return $result
}

# Full 0 % to 100 % ramp time of an index slew, in ns.
proc ::gf::anchor::ramp_ns {slew edge levels} {
    set span [expr {[dict get $levels upper_$edge] - [dict get $levels lower_$edge]}]
    return [expr {$slew * [dict get $levels derate] / $span}]
}

# ---- deck --------------------------------------------------------------------

# Names of the scalars that the deck prints for each load.
proc ::gf::anchor::quantities {} {
    return {t_in t_mid t_mid_last t_low t_low_last t_high t_high_last v_final charge points}
}

# Deck of one arc state, output edge and slew over a list of rising loads
# (pF). Previous is the point measured at the nearest load below the first
# one, as a dict of load (pF), edge_time (s) and mid (s), or empty when
# there is none; without it the first load takes a step bounded by the ramp
# and a fixed limit, and a stop time that grows with the load.
proc ::gf::anchor::job {description arc output_edge slew loads levels {previous {}} {step_divider 1} {supply ""} {scale 1.0}} {
    set cell   [dict get $description name]
    set pin    [dict get $arc pin]
    set vdd    [expr {$supply eq "" ? [::gf::config::get vnom] : $supply}]
    set edge   [input_edge [dict get $arc sense] $output_edge]
    set ramp   [ramp_ns $slew $edge $levels]
    set start  0.05
    set steps  [expr {[::gf::config::get anchor steps_per_edge] * $step_divider}]
    set pieces [::gf::config::get anchor ramp_pieces]
    set limit  [expr {[::gf::config::get anchor max_step_ps] * 1e-3 * $scale / $step_divider}]
    if {[llength $loads] == 0} {
        ::gf::fail "anchor deck of $cell $pin without loads"
    }
    set chain $loads
    if {[dict size $previous]} {
        set chain [linsert $loads 0 [dict get $previous load]]
    }
    foreach low [lrange $chain 0 end-1] high [lrange $chain 1 end] {
        if {$high <= $low} {
            ::gf::fail "anchor deck of $cell $pin: loads do not rise at $high pF"
        }
    }
    set first  [lindex $loads 0]
    set step   [expr {min($limit, $ramp / $steps)}]
    set settle [expr {$scale * ([::gf::config::get anchor settle_base_ns] + [::gf::config::get anchor settle_ns_per_pf] * $first)}]
    set stop   [expr {$start + $ramp + $settle}]

    # input ramp in equal pieces
    set v_start [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set v_end   [expr {$edge eq "rise" ? $vdd : 0.0}]
    set ramp_points {}
    for {set piece 0} {$piece <= $pieces} {incr piece} {
        set fraction [expr {double($piece) / $pieces}]
        lappend ramp_points [format "%.9e %.6g" [expr {($start + $ramp * $fraction) * 1e-9}] \
            [expr {$v_start + ($v_end - $v_start) * $fraction}]]
    }

    set side_sources {}
    dict for {side_pin level} [dict get $arc side] {
        lappend side_sources "vside_$side_pin $side_pin 0 [expr {$level ? $vdd : 0}]"
    }
    set farads [lmap load $loads {format %.6e [expr {$load * 1e-12}]}]
    set output [dict get $description outputs]
    if {[dict size $previous]} {
        set previous_values [list [format %.6e [expr {[dict get $previous load] * 1e-12}]] \
            [format %.6e [dict get $previous edge_time]] [format %.6e [dict get $previous mid]]]
    } else {
        set previous_values {0 0 0}
    }

    set deck [::gf::spice::deck anchor [dict create \
        CELL                $cell \
        PIN                 $pin \
        SIDE                [side_label [dict get $arc side]] \
        EDGE                $output_edge \
        IN_EDGE             $edge \
        SLEW_NS             [format %.6g $slew] \
        SECTION             [::gf::config::get model_section] \
        TEMP                [::gf::config::get temperature] \
        VDD                 $vdd \
        V_START             [format %.6g $v_start] \
        RAMP                [join $ramp_points] \
        T_END               [format %.9e [expr {($start + $ramp) * 1e-9}]] \
        SIDE_SOURCES        [join $side_sources \n] \
        PORTS               [dict get $description ports] \
        OUTPUT              $output \
        LOADS               [join $farads] \
        PREVIOUS_LOAD       [lindex $previous_values 0] \
        PREVIOUS_TRANSITION [lindex $previous_values 1] \
        PREVIOUS_MID        [lindex $previous_values 2] \
        FIRST_STEP          [format %.6e [expr {$step * 1e-9}]] \
        FIRST_STOP          [format %.6e [expr {$stop * 1e-9}]] \
        STEPS_PER_EDGE      $steps \
        SETTLE_EDGES        [::gf::config::get anchor settle_edges] \
        V_IN                [format %.6g [expr {[dict get $levels input_$edge] * $vdd}]] \
        V_MID               [format %.6g [expr {[dict get $levels output_$output_edge] * $vdd}]] \
        V_LOW               [format %.6g [expr {[dict get $levels lower_$output_edge] * $vdd}]] \
        V_HIGH              [format %.6g [expr {[dict get $levels upper_$output_edge] * $vdd}]]]]

    set expect {}
    for {set index 0} {$index < [llength $loads]} {incr index} {
        foreach quantity [quantities] {
            lappend expect ${quantity}_$index
        }
    }
    set name [format "anchor-%s-%s-%s-%s-s%.6g" $cell $pin [side_label [dict get $arc side]] $output_edge $slew]
    if {$step_divider != 1} {
        append name -fine$step_divider
    }
    if {$supply ne ""} {
        append name -[::gf::extract::supply_label $supply]
    }
    return [dict create name $name deck $deck expect $expect]
}

# ---- measurement -------------------------------------------------------------

# Delay, transition (ns), input charge over swing (pF) and time points of one
# load of a deck, from the scalars it printed, with the output's 20 % to 80 %
# time and 50 % crossing (s) that the next deck at this slew starts from. An output that crosses one of
# its levels more than once, ends off its rail or draws charge of the wrong
# sign fails.
proc ::gf::anchor::point {measures index arc output_edge levels label {supply ""}} {
    set vdd  [expr {$supply eq "" ? [::gf::config::get vnom] : $supply}]
    set edge [input_edge [dict get $arc sense] $output_edge]
    set value [dict create]
    foreach quantity [quantities] {
        if {![dict exists $measures ${quantity}_$index]} {
            ::gf::fail "$label: no measure ${quantity}_$index"
        }
        dict set value $quantity [dict get $measures ${quantity}_$index]
    }

    # one crossing of each output level
    foreach level {mid low high} {
        if {[dict get $value t_$level] != [dict get $value t_${level}_last]} {
            ::gf::fail [format "%s: output crosses its %s level more than once (%.6g ns and %.6g ns)" \
                $label $level [expr {[dict get $value t_$level] * 1e9}] [expr {[dict get $value t_${level}_last] * 1e9}]]
        }
    }

    # settled output
    set final     [dict get $value v_final]
    set target    [expr {$output_edge eq "rise" ? $vdd : 0.0}]
    set tolerance [expr {[::gf::config::get anchor rail_tolerance] * $vdd}]
    if {abs($final - $target) > $tolerance} {
        ::gf::fail "$label: output ends at [format %.4f $final] V, not settled at $target V"
    }

    # charge drawn from the input source over the swing, in fC per V
    set swing [expr {$edge eq "rise" ? $vdd : -$vdd}]
    set capacitance [expr {-[dict get $value charge] / $swing * 1e-3}]
    if {$capacitance <= 0} {
        ::gf::fail "$label: input charge over swing is [format %.4g $capacitance] pF, not positive"
    }
    set edge_time [expr {abs([dict get $value t_high] - [dict get $value t_low])}]
    return [dict create \
        delay       [expr {([dict get $value t_mid] - [dict get $value t_in]) * 1e9}] \
        transition  [expr {$edge_time / [dict get $levels derate] * 1e9}] \
        capacitance $capacitance \
        points      [expr {int([dict get $value points])}] \
        edge_time   $edge_time \
        mid         [dict get $value t_mid]]
}

# ---- grid --------------------------------------------------------------------

proc ::gf::anchor::union {first second} {
    lsort -real -unique [concat $first $second]
}

# The measured point at the nearest load below a load, as the previous
# point of a deck, or empty when there is none.
proc ::gf::anchor::below {points arc_index output_edge slew load} {
    if {![dict exists $points $arc_index $output_edge $slew]} {
        return {}
    }
    set best {}
    dict for {known value} [dict get $points $arc_index $output_edge $slew] {
        if {$known < $load && ($best eq "" || $known > $best)} {
            set best $known
        }
    }
    if {$best eq ""} {
        return {}
    }
    set value [dict get $points $arc_index $output_edge $slew $best]
    return [dict create load $best edge_time [dict get $value edge_time] mid [dict get $value mid]]
}

# Runs the points of a grid that are not in points yet, one deck per arc
# state, output edge and slew with the missing loads, and returns the points
# with the new ones added, and the cost of the batch.
proc ::gf::anchor::simulate {description function points slews loads {step_divider 1}} {
    set levels [thresholds]
    set arcs [dict get $function arcs]
    set jobs {}
    set keys {}
    for {set arc_index 0} {$arc_index < [llength $arcs]} {incr arc_index} {
        set arc [lindex $arcs $arc_index]
        foreach output_edge {rise fall} {
            foreach slew $slews {
                set missing {}
                foreach load [lsort -real $loads] {
                    if {![dict exists $points $arc_index $output_edge $slew $load]} {
                        lappend missing $load
                    }
                }
                if {[llength $missing] == 0} continue
                set previous [below $points $arc_index $output_edge $slew [lindex $missing 0]]
                lappend jobs [job $description $arc $output_edge $slew $missing $levels $previous $step_divider]
                lappend keys [list $arc_index $output_edge $slew $missing]
            }
        }
    }
    set cost [dict create decks [llength $jobs] runs 0 transients 0 time_points 0 \
        cpu_seconds 0.0 recorded_cpu_seconds 0.0 cache_keys {}]
    if {[llength $jobs] == 0} {
        return [dict create points $points cost $cost]
    }

    set outcomes [::gf::spice::run $jobs]
    foreach key $keys outcome $outcomes {
        lassign $key arc_index output_edge slew missing
        set arc [lindex $arcs $arc_index]
        set index 0
        foreach load $missing {
            set label "ngspice run in [dict get $outcome folder], load [format %.4g $load] pF"
            set value [point [dict get $outcome measures] $index $arc $output_edge $levels $label]
            dict set points $arc_index $output_edge $slew $load $value
            dict incr cost transients
            dict incr cost time_points [dict get $value points]
            incr index
        }
        dict set cost recorded_cpu_seconds [expr {[dict get $cost recorded_cpu_seconds] + [dict get $outcome cpu_seconds]}]
        dict lappend cost cache_keys [dict get $outcome key]
    }
    dict set cost runs [dict get $::gf::spice::last_counts runs]
    dict set cost cpu_seconds [dict get $::gf::spice::last_counts cpu_seconds]
    return [dict create points $points cost $cost]
}

proc ::gf::anchor::table_name {kind output_edge} {
    if {$kind eq "delay"} {
        return cell_$output_edge
    }
    return ${output_edge}_transition
}

# Grid tables of one arc state from simulated points.
proc ::gf::anchor::grid_tables {points arc_index slews loads} {
    set result [dict create]
    foreach output_edge {rise fall} {
        foreach kind {delay transition} {
            set rows {}
            foreach slew $slews {
                set row {}
                foreach load $loads {
                    lappend row [dict get $points $arc_index $output_edge $slew $load $kind]
                }
                lappend rows $row
            }
            dict set result [table_name $kind $output_edge] $rows
        }
    }
    return $result
}

# Points of the check grid off the grid in either axis, each as
# {arc_index table slew load simulated}.
proc ::gf::anchor::check_points {points arc_count slews loads check_slews check_loads} {
    set result {}
    for {set arc_index 0} {$arc_index < $arc_count} {incr arc_index} {
        foreach output_edge {rise fall} {
            foreach kind {delay transition} {
                set name [table_name $kind $output_edge]
                foreach slew $check_slews {
                    foreach load $check_loads {
                        if {$slew in $slews && $load in $loads} continue
                        lappend result [list $arc_index $name $slew $load \
                            [dict get $points $arc_index $output_edge $slew $load $kind]]
                    }
                }
            }
        }
    }
    return $result
}

# Between-points errors: every check point against the bilinear lookup of
# its arc state's table (tables is one dict of tables per arc state), with
# the worst, the count and the grid intervals that hold a point past the
# bound.
proc ::gf::anchor::table_errors {tables slews loads checks percent floor_ns} {
    set worst [dict create ratio 0.0]
    set bad_slews {}
    set bad_loads {}
    foreach check $checks {
        if {[llength $check] != 5} {
            ::gf::fail "check point '$check' is not {arc table slew load simulated}"
        }
        lassign $check arc_index name slew load simulated
        if {$arc_index >= [llength $tables] || ![dict exists [lindex $tables $arc_index] $name]} {
            ::gf::fail "check point of arc state $arc_index names no table $name"
        }
        set value [::gf::table::lookup $slews $loads [dict get [lindex $tables $arc_index] $name] $slew $load]
        set ratio [::gf::table::error_ratio $value $simulated $percent $floor_ns]
        if {$ratio > 1.0} {
            if {$slew ni $slews} {
                lappend bad_slews [lindex [::gf::table::locate $slews $slew] 0]
            }
            if {$load ni $loads} {
                lappend bad_loads [lindex [::gf::table::locate $loads $load] 0]
            }
        }
        if {$ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio arc $arc_index table $name \
                slew $slew load $load table_value $value simulated $simulated \
                error_pct [expr {100.0 * ($value - $simulated) / $simulated}]]
        }
    }
    return [dict create worst $worst count [llength $checks] \
        slew_intervals [lsort -integer -unique $bad_slews] \
        load_intervals [lsort -integer -unique $bad_loads]]
}

# Between-points check of simulated points on a grid.
proc ::gf::anchor::between_check {points arc_count slews loads check_slews check_loads percent floor_ns} {
    set tables {}
    for {set arc_index 0} {$arc_index < $arc_count} {incr arc_index} {
        lappend tables [grid_tables $points $arc_index $slews $loads]
    }
    table_errors $tables $slews $loads [check_points $points $arc_count $slews $loads $check_slews $check_loads] \
        $percent $floor_ns
}

# The between-points figure of a characterised cell at the bound of the
# arcs check, from its own tables and check points.
proc ::gf::anchor::between {result} {
    set tables [lmap arc [dict get $result arcs] {dict get $arc tables}]
    set errors [table_errors $tables [dict get $result index_1] [dict get $result index_2] \
        [dict get $result checks] [::gf::config::get anchor arc_error_pct] \
        [expr {[::gf::config::get anchor arc_error_ps] * 1e-3}]]
    return [dict create worst [dict get $errors worst] points [dict get $errors count] \
        pass [expr {[dict get $errors worst ratio] <= 1.0}]]
}

# Rise and fall capacitance of every input, the largest over its arc states.
proc ::gf::anchor::pin_capacitances {arcs points slew load inputs} {
    set largest [dict create]
    set arc_index 0
    foreach arc $arcs {
        foreach output_edge {rise fall} {
            set edge [input_edge [dict get $arc sense] $output_edge]
            set value [dict get $points $arc_index $output_edge $slew $load capacitance]
            set key [list [dict get $arc pin] $edge]
            if {![dict exists $largest $key] || $value > [dict get $largest $key]} {
                dict set largest $key $value
            }
        }
        incr arc_index
    }
    set pins [dict create]
    foreach pin $inputs {
        foreach edge {rise fall} {
            if {![dict exists $largest [list $pin $edge]]} {
                ::gf::fail "input $pin has no $edge capacitance"
            }
            dict set pins $pin ${edge}_capacitance [dict get $largest [list $pin $edge]]
        }
    }
    return $pins
}

# ---- characterisation --------------------------------------------------------

# Anchor tables of one cell, with its index refined where the between-points
# check asks for it, up to a fixed number of rounds. Every round simulates
# only the points that no earlier round ran.
proc ::gf::anchor::characterise {cell function} {
    ::gf::spice::configure -label anchor-$cell
    set description [::gf::kit::describe $cell]
    set slews   [::gf::config::get anchor slews]
    set loads   [::gf::config::get anchor loads]
    set percent [::gf::config::get anchor refine_pct]
    set floor   [expr {[::gf::config::get anchor refine_floor_ps] * 1e-3}]
    set rounds  [::gf::config::get anchor refine_rounds]
    set arcs    [dict get $function arcs]
    set points  [dict create]
    set cost    [dict create decks 0 runs 0 transients 0 time_points 0 cpu_seconds 0.0 \
        recorded_cpu_seconds 0.0 cache_keys {}]

    for {set round 1} {1} {incr round} {
        set check_slews [union $slews [::gf::table::midpoints $slews]]
        set check_loads [union $loads [::gf::table::midpoints $loads]]
        set simulation [simulate $description $function $points $check_slews $check_loads]
        set points [dict get $simulation points]
        dict for {name value} [dict get $simulation cost] {
            if {$name eq "cache_keys"} {
                dict lappend cost cache_keys {*}$value
            } else {
                dict set cost $name [expr {[dict get $cost $name] + $value}]
            }
        }
        set check [between_check $points [llength $arcs] $slews $loads \
            $check_slews $check_loads $percent $floor]
        set done [expr {[dict get $check worst ratio] <= 1.0}]
        if {$done || $round >= $rounds} break
        set slews [::gf::table::refine $slews [dict get $check slew_intervals]]
        set loads [::gf::table::refine $loads [dict get $check load_intervals]]
    }

    set checks [check_points $points [llength $arcs] $slews $loads $check_slews $check_loads]

    # pin capacitance at one table point
    lassign [::gf::config::get anchor capacitance_point] slew_index load_index
    set cap_slew [lindex [::gf::config::get anchor slews] $slew_index]
    set cap_load [lindex [::gf::config::get anchor loads] $load_index]
    set pins [pin_capacitances $arcs $points $cap_slew $cap_load [dict get $description inputs]]

    set arc_results {}
    set arc_index 0
    foreach arc $arcs {
        set tables [grid_tables $points $arc_index $slews $loads]
        lappend arc_results [dict merge $arc [dict create tables $tables]]
        incr arc_index
    }

    # cache written, as the size of the entries of this cell's decks
    set cache_bytes 0
    foreach key [lsort -unique [dict get $cost cache_keys]] {
        set path [::gf::spice::cache_path [::gf::spice::setting cache] $key]
        if {[file exists $path]} {
            incr cache_bytes [file size $path]
        }
    }
    dict unset cost cache_keys
    dict set cost cache_bytes $cache_bytes
    dict set cost arc_states [llength $arcs]
    dict set cost workers [::gf::spice::setting jobs]

    set result [dict create cell $cell function [dict get $function function] \
        inputs [dict get $description inputs] output [dict get $description outputs] \
        unate [dict get $function unate] area [dict get $description area] \
        index_1 $slews index_2 $loads arcs $arc_results pins $pins \
        capacitance_point [list $cap_slew $cap_load] \
        refine [dict create rounds $round worst [dict get $check worst] points [dict get $check count] \
            percent $percent floor_ps [::gf::config::get anchor refine_floor_ps]] \
        checks $checks cost $cost]

    # figure of the final grid at the bound of the arcs check
    dict set result between [between $result]
    return $result
}
