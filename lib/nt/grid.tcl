# =============================================================================
# grid.tcl
# DC current grids of a stage and their bilinear look-up
# =============================================================================

namespace eval ::gf::nt {}

# Steps of a grid: the input over the rails, or for a stage driven by an
# earlier stage's node over that node's gate axis, and the output from
# out_low to out_high times the supply.
proc ::gf::nt::grid_axes {supply settings {driven 0}} {
    set in_steps [dict get $settings grid_in_steps]
    set out_steps [dict get $settings grid_out_steps]
    set low [expr {[dict get $settings grid_out_low] * $supply}]
    set high [expr {[dict get $settings grid_out_high] * $supply}]
    set input [list 0.0 [expr {double($supply) / $in_steps}] [expr {$in_steps + 1}]]
    if {$driven} {
        set input [gate_node_axis $supply $settings]
    }
    lassign $input in_start in_step in_count
    return [dict create in_start $in_start in_step $in_step in_count $in_count \
        out_start $low out_step [expr {($high - $low) / $out_steps}] out_count [expr {$out_steps + 1}]]
}

# The grid deck of one stage of an arc state at a supply.
proc ::gf::nt::grid_job {description arc entry supply settings {driven 0}} {
    set axes [grid_axes $supply $settings $driven]
    set count [expr {[dict get $axes in_count] * [dict get $axes out_count]}]
    set abstol [dict get $settings [expr {abs($supply - [::gf::config::get vnom]) < 1e-9 ? "grid_abstol_nominal" : "grid_abstol"}]]
    set deck [::gf::spice::deck grid [dict create \
        ABSTOL      $abstol \
        CELL        [dict get $description name] \
        STAGE       [dict get $entry stage] \
        INPUT       [dict get $entry input] \
        SIDE        [::gf::anchor::side_label [dict get $arc side]] \
        VDD         $supply \
        SECTION     [::gf::config::get model_section] \
        TEMP        [::gf::config::get temperature] \
        TRANSISTORS [::gf::extract::stage_lines $description $entry] \
        IN_COUNT    [dict get $axes in_count] \
        IN_START    [format %.9g [dict get $axes in_start]] \
        IN_STOP     [format %.9g [expr {[dict get $axes in_start] + ([dict get $axes in_count] - 1) * [dict get $axes in_step]}]] \
        IN_STEP     [format %.9g [dict get $axes in_step]] \
        OUT_START   [format %.9g [dict get $axes out_start]] \
        OUT_STOP    [format %.9g [expr {[dict get $axes out_start] + ([dict get $axes out_count] - 1) * [dict get $axes out_step]}]] \
        OUT_STEP    [format %.9g [dict get $axes out_step]]]]
    set expect {count}
    for {set k 0} {$k < $count} {incr k} {
        lappend expect gn_$k gp_$k
    }
    set name [format "grid-%s-%s-%s-%s-%s" [dict get $description name] [dict get $arc pin] \
        [::gf::anchor::side_label [dict get $arc side]] [dict get $entry stage] [::gf::extract::supply_label $supply]]
    return [dict create name $name deck $deck expect $expect]
}

# The grid of a deck's measures: the axes and the two networks' currents as
# rows over the output, each over the input.
proc ::gf::nt::grid_read {measures axes label} {
    set in_count [dict get $axes in_count]
    set out_count [dict get $axes out_count]
    if {![dict exists $measures count] || int([dict get $measures count]) != $in_count * $out_count} {
        ::gf::fail "$label: the grid holds no count of $in_count x $out_count points"
    }
    set result [dict merge $axes [dict create n {} p {}]]
    foreach network {n p} {
        set rows {}
        for {set row 0} {$row < $out_count} {incr row} {
            set values {}
            for {set column 0} {$column < $in_count} {incr column} {
                set name g${network}_[expr {$column + $row * $in_count}]
                if {![dict exists $measures $name]} {
                    ::gf::fail "$label: no current $name"
                }
                lappend values [dict get $measures $name]
            }
            lappend rows $values
        }
        dict set result $network $rows
    }
    return $result
}

# Bilinear look-up of one network's current at an input and an output; a
# point outside the grid fails.
proc ::gf::nt::current {grid network input output} {
    set x [expr {($input - [dict get $grid in_start]) / [dict get $grid in_step]}]
    set y [expr {($output - [dict get $grid out_start]) / [dict get $grid out_step]}]
    set last_x [expr {[dict get $grid in_count] - 1}]
    set last_y [expr {[dict get $grid out_count] - 1}]
    if {!($x >= -1e-9 && $x <= $last_x + 1e-9 && $y >= -1e-9 && $y <= $last_y + 1e-9)} {
        ::gf::fail [format "current look-up at %.6g V in, %.6g V out lies outside the grid" $input $output]
    }
    set column [expr {min($last_x - 1, max(0, int(floor($x))))}]
    set row [expr {min($last_y - 1, max(0, int(floor($y))))}]
    set u [expr {$x - $column}]
    set v [expr {$y - $row}]
    set rows [dict get $grid $network]
    set low [lindex $rows $row]
    set high [lindex $rows [expr {$row + 1}]]
    set a [lindex $low $column]
    set b [lindex $low [expr {$column + 1}]]
    set c [lindex $high $column]
    set d [lindex $high [expr {$column + 1}]]
    return [expr {(1.0 - $v) * ((1.0 - $u) * $a + $u * $b) + $v * ((1.0 - $u) * $c + $u * $d)}]
}
