# =============================================================================
# anchor.tcl
# NLDM anchor tables at the nominal supply
# =============================================================================

namespace eval ::gf::anchor {
    variable tables {cell_rise rise_transition cell_fall fall_transition}
}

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

proc ::gf::anchor::job {description arc output_edge slew loads levels {step_divider 1}} {
    set cell  [dict get $description name]
    set pin   [dict get $arc pin]
    set vdd   [::gf::config::get vnom]
    set edge  [input_edge [dict get $arc sense] $output_edge]
    set ramp  [ramp_ns $slew $edge $levels]
    set start 0.05
    set steps [::gf::config::get anchor steps_per_ramp]
    set limit [expr {[::gf::config::get anchor max_step_ps] * 1e-3}]
    set step  [expr {min($limit, $ramp / $steps) / $step_divider}]

    set side_sources {}
    dict for {side_pin level} [dict get $arc side] {
        lappend side_sources "vside_$side_pin $side_pin 0 [expr {$level ? $vdd : 0}]"
    }
    set load_list {}
    foreach load $loads {
        lappend load_list [format %.6e [expr {$load * 1e-12}]]
    }

    set deck [::gf::spice::deck anchor [dict create \
        CELL             $cell \
        PIN              $pin \
        SIDE             [side_label [dict get $arc side]] \
        EDGE             $output_edge \
        SLEW_NS          [format %.6g $slew] \
        SECTION          [::gf::config::get model_section] \
        TEMP             [::gf::config::get temperature] \
        VDD              $vdd \
        V_START          [expr {$edge eq "rise" ? 0 : $vdd}] \
        V_END            [expr {$edge eq "rise" ? $vdd : 0}] \
        T_START          [format %.9e [expr {$start * 1e-9}]] \
        T_END            [format %.9e [expr {($start + $ramp) * 1e-9}]] \
        SIDE_SOURCES     [join $side_sources \n] \
        PORTS            [dict get $description ports] \
        OUTPUT           [dict get $description outputs] \
        LOADS            [join $load_list] \
        SETTLE_BASE      [format %.6e [expr {[::gf::config::get anchor settle_ns] * 0.25e-9}]] \
        SETTLE_PER_FARAD [format %.6e [expr {[::gf::config::get anchor settle_ns] * 0.75e-9 / 0.3e-12}]] \
        STEP             [format %.6e [expr {$step * 1e-9}]] \
        MAX_STEP         [format %.6e [expr {$step * 1e-9}]]]]
    set data {}
    for {set index 0} {$index < [llength $loads]} {incr index} {
        lappend data wave_$index.txt
    }
    set name [format "anchor-%s-%s-%s-%s-s%.6g" $cell $pin [side_label [dict get $arc side]] $output_edge $slew]
    if {$step_divider != 1} {
        append name -fine$step_divider
    }
    return [dict create name $name deck $deck data $data]
}

# ---- measurement -------------------------------------------------------------

# Delay, transition (ns) and input charge over swing (pF) of one waveform.
proc ::gf::anchor::measure {table arc output_pin output_edge levels label} {
    set vdd    [::gf::config::get vnom]
    set pin    [dict get $arc pin]
    set edge   [input_edge [dict get $arc sense] $output_edge]
    set time   [::gf::wave::column $table time]
    set input  [::gf::wave::column $table v([string tolower $pin])]
    set output [::gf::wave::column $table v([string tolower $output_pin])]
    set current [::gf::wave::column $table i(vin)]

    set t_in  [::gf::wave::crossing $time $input [expr {[dict get $levels input_$edge] * $vdd}] $edge "$label input"]
    set t_out [::gf::wave::crossing $time $output [expr {[dict get $levels output_$output_edge] * $vdd}] $output_edge "$label output"]
    set t_low [::gf::wave::crossing $time $output [expr {[dict get $levels lower_$output_edge] * $vdd}] $output_edge "$label output"]
    set t_high [::gf::wave::crossing $time $output [expr {[dict get $levels upper_$output_edge] * $vdd}] $output_edge "$label output"]
    set transition [expr {abs($t_high - $t_low) / [dict get $levels derate]}]

    # settled output
    set final  [lindex $output end]
    set target [expr {$output_edge eq "rise" ? $vdd : 0.0}]
    set tolerance [expr {[::gf::config::get anchor rail_tolerance] * $vdd}]
    if {abs($final - $target) > $tolerance} {
        ::gf::fail "$label: output ends at [format %.4f $final] V, not settled at $target V"
    }

    # charge drawn from the input source over the swing
    set swing [expr {$edge eq "rise" ? $vdd : -$vdd}]
    set charge [expr {-[::gf::wave::integral $time $current]}]
    set capacitance [expr {$charge / $swing}]
    if {$capacitance <= 0} {
        ::gf::fail "$label: input charge over swing is [format %.4g $capacitance] F, not positive"
    }
    return [dict create delay [expr {($t_out - $t_in) * 1e9}] \
        transition [expr {$transition * 1e9}] capacitance [expr {$capacitance * 1e12}]]
}

# ---- grid --------------------------------------------------------------------

proc ::gf::anchor::union {first second} {
    lsort -real -unique [concat $first $second]
}

# Runs every deck of a cell for the given slews and loads and returns
# arc index -> output edge -> slew -> load -> measurement.
proc ::gf::anchor::simulate {description function slews loads {step_divider 1}} {
    set levels [thresholds]
    set jobs {}
    set keys {}
    set arc_index 0
    foreach arc [dict get $function arcs] {
        foreach output_edge {rise fall} {
            foreach slew $slews {
                lappend jobs [job $description $arc $output_edge $slew $loads $levels $step_divider]
                lappend keys [list $arc_index $output_edge $slew]
            }
        }
        incr arc_index
    }
    set outcomes [::gf::spice::run $jobs]
    set points [dict create]
    foreach key $keys job $jobs outcome $outcomes {
        lassign $key arc_index output_edge slew
        set arc [lindex [dict get $function arcs] $arc_index]
        set index 0
        foreach load $loads {
            set file wave_$index.txt
            set label "[dict get $job name] load [format %.4g $load] pF"
            dict set points $arc_index $output_edge $slew $load \
                [measure [dict get $outcome data $file] $arc [dict get $description outputs] \
                     $output_edge $levels $label]
            incr index
        }
    }
    return [dict create points $points decks [llength $jobs] \
        runs [dict get $::gf::spice::last_counts runs]]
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

# Between-points check: every point off the grid in either axis is compared
# with the bilinear lookup of the grid tables.
proc ::gf::anchor::between_check {points arc_count slews loads check_slews check_loads percent floor_ns} {
    set worst [dict create ratio 0.0]
    set bad_slews {}
    set bad_loads {}
    set count 0
    for {set arc_index 0} {$arc_index < $arc_count} {incr arc_index} {
        set tables [grid_tables $points $arc_index $slews $loads]
        foreach output_edge {rise fall} {
            foreach kind {delay transition} {
                set name [table_name $kind $output_edge]
                foreach slew $check_slews {
                    foreach load $check_loads {
                        if {$slew in $slews && $load in $loads} continue
                        set simulated [dict get $points $arc_index $output_edge $slew $load $kind]
                        set value [::gf::table::lookup $slews $loads [dict get $tables $name] $slew $load]
                        set ratio [::gf::table::error_ratio $value $simulated $percent $floor_ns]
                        incr count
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
                }
            }
        }
    }
    return [dict create worst $worst count $count \
        slew_intervals [lsort -integer -unique $bad_slews] \
        load_intervals [lsort -integer -unique $bad_loads]]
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
# check asks for it, up to a fixed number of rounds.
proc ::gf::anchor::characterise {cell function} {
    set description [::gf::kit::describe $cell]
    set slews   [::gf::config::get anchor slews]
    set loads   [::gf::config::get anchor loads]
    set percent [::gf::config::get anchor refine_pct]
    set floor   [expr {[::gf::config::get anchor refine_floor_ps] * 1e-3}]
    set rounds  [::gf::config::get anchor refine_rounds]
    set arcs    [dict get $function arcs]
    set decks   0
    set runs    0

    for {set round 1} {1} {incr round} {
        set check_slews [union $slews [::gf::table::midpoints $slews]]
        set check_loads [union $loads [::gf::table::midpoints $loads]]
        set simulation [simulate $description $function $check_slews $check_loads]
        incr decks [dict get $simulation decks]
        incr runs  [dict get $simulation runs]
        set points [dict get $simulation points]
        set check [between_check $points [llength $arcs] $slews $loads \
            $check_slews $check_loads $percent $floor]
        set done [expr {[dict get $check worst ratio] <= 1.0}]
        if {$done || $round >= $rounds} break
        set slews [::gf::table::refine $slews [dict get $check slew_intervals]]
        set loads [::gf::table::refine $loads [dict get $check load_intervals]]
    }

    # spec-bound figure of the final grid
    set spec [between_check $points [llength $arcs] $slews $loads $check_slews $check_loads \
        [::gf::config::get anchor arc_error_pct] [expr {[::gf::config::get anchor arc_error_ps] * 1e-3}]]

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

    return [dict create cell $cell function [dict get $function function] \
        inputs [dict get $description inputs] output [dict get $description outputs] \
        unate [dict get $function unate] area [dict get $description area] \
        index_1 $slews index_2 $loads arcs $arc_results pins $pins \
        capacitance_point [list $cap_slew $cap_load] \
        refine [dict create rounds $round worst [dict get $check worst] points [dict get $check count] \
            percent $percent floor_ps [::gf::config::get anchor refine_floor_ps]] \
        between [dict create worst [dict get $spec worst] points [dict get $spec count] \
            pass [expr {[dict get $spec worst ratio] <= 1.0}]] \
        decks $decks runs $runs]
}
