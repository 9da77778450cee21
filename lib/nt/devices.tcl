# =============================================================================
# devices.tcl
# Per-device current grids and forced-node capacitances of a stage
# =============================================================================

package require sha256

namespace eval ::gf::nt {
    # Levels of the capacitance deck's bias points, in supplies
    variable capacitance_levels {0 0.5 1}
}

# ---- stage network -----------------------------------------------------------

# Role of one drain or source net of a stage's device: a moving node name,
# dd or ss.
proc ::gf::nt::net_role {cell device net entry} {
    if {$net eq [dict get $entry output]} {
        return out
    }
    if {$net in [dict get $entry internal]} {
        return $net
    }
    switch -- $net {
        VDD { return dd }
        VSS { return ss }
    }
    ::gf::fail "$cell: $device joins net $net, which is neither a rail, the output nor an internal net of stage [dict get $entry stage]"
}

# The moving nodes of a stage (its output, then its internal nets) and per
# transistor its terminals' roles and the terminals that move.
proc ::gf::nt::stage_network {description entry} {
    set cell [dict get $description name]
    set nodes [list out {*}[dict get $entry internal]]
    if {[llength [lsort -unique $nodes]] != [llength $nodes]} {
        ::gf::fail "$cell: stage [dict get $entry stage] names an internal net twice or as out"
    }
    set kinds [dict create]
    foreach transistor [dict get $description transistors] {
        dict set kinds [dict get $transistor name] [dict get $transistor kind]
    }

    set devices {}
    foreach name [concat [dict get $entry pull_up] [dict get $entry pull_down]] {
        set words [regexp -all -inline {\S+} [::gf::extract::line_of $description $name]]
        lassign [lrange $words 1 5] drain gate source body model
        if {![dict exists $kinds $name]} {
            ::gf::fail "$cell: $name is not a core transistor"
        }
        set kind [dict get $kinds $name]

        # gate level
        if {$gate eq [dict get $entry input]} {
            set gate_role in
        } elseif {[dict exists $entry sides $gate] && [dict get $entry sides $gate] in {0 1}} {
            set gate_role [dict get {0 lo 1 hi} [dict get $entry sides $gate]]
        } else {
            set level [expr {[dict exists $entry sides $gate] ? "at [dict get $entry sides $gate]" : "with no level"}]
            ::gf::fail "$cell: gate $gate of $name is held $level, neither the input nor a side input at 0 or 1"
        }

        # body on its rail
        set rail [dict get {nmos VSS pmos VDD} $kind]
        if {$body ne $rail} {
            ::gf::fail "$cell: the body of $kind $name is on $body, not on $rail"
        }

        set drain_role [net_role $cell $name $drain $entry]
        set source_role [net_role $cell $name $source $entry]
        set moving {}
        foreach terminal {gate source drain} role [list $gate_role $source_role $drain_role] {
            if {$role in $nodes || ($terminal eq "gate" && $role eq "in")} {
                lappend moving $terminal
            }
        }
        if {![llength $moving]} {
            ::gf::fail "$cell: $name has no moving terminal in stage [dict get $entry stage]"
        }
        lappend devices [dict create name $name type [string index $kind 0] model $model \
            geometry [lrange $words 6 end] drain $drain_role gate $gate_role source $source_role \
            moving $moving]
    }
    return [dict create nodes $nodes devices $devices]
}

# ---- device grids ------------------------------------------------------------

# Axes {start step count} of a device grid, one per moving terminal in the
# order gate, source, drain.
proc ::gf::nt::device_axes {device supply settings} {
    set moving [dict get $device moving]
    set keys {grid_in_steps grid_out_steps grid_out_low grid_out_high}
    if {[llength $moving] == 3} {
        lappend keys grid_third_factor
    }
    foreach key $keys {
        if {![dict exists $settings $key]} {
            ::gf::fail "nt setting $key is missing"
        }
    }
    foreach key {grid_in_steps grid_out_steps} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 1} {
            ::gf::fail "nt $key '$value' is not a positive whole number"
        }
    }
    set in_steps [dict get $settings grid_in_steps]
    set out_steps [dict get $settings grid_out_steps]
    set low [expr {[dict get $settings grid_out_low] * $supply}]
    set high [expr {[dict get $settings grid_out_high] * $supply}]
    if {!($high > $low)} {
        ::gf::fail "nt grid_out_high does not lie above grid_out_low"
    }

    # The third axis is coarser, because a grid over three voltages at the
    # full step would hold 2.5 million points at the default counts.
    set third_count [expr {$out_steps + 1}]
    set third_step [expr {($high - $low) / $out_steps}]
    if {[llength $moving] == 3} {
        set factor [dict get $settings grid_third_factor]
        if {![string is integer -strict $factor] || $factor < 1} {
            ::gf::fail "nt grid_third_factor '$factor' is not a positive whole number"
        }
        if {$out_steps % $factor} {
            ::gf::fail "nt grid_out_steps $out_steps is not a multiple of grid_third_factor $factor"
        }
        set third_count [expr {$out_steps / $factor + 1}]
        set third_step [expr {$factor * ($high - $low) / $out_steps}]
    }

    set axes {}
    foreach terminal $moving {
        if {$terminal eq "gate"} {
            lappend axes [list 0.0 [expr {double($supply) / $in_steps}] [expr {$in_steps + 1}]]
        } elseif {[llength $axes] == 2} {
            lappend axes [list $low $third_step $third_count]
        } else {
            lappend axes [list $low [expr {($high - $low) / $out_steps}] [expr {$out_steps + 1}]]
        }
    }
    return $axes
}

# Role of a terminal in a device deck: the gate's in, lo or hi, a rail, or
# moving for a stage node, so that every node gives the same deck.
proc ::gf::nt::deck_role {device terminal} {
    set role [dict get $device $terminal]
    if {$terminal ne "gate" && $role ni {dd ss}} {
        return moving
    }
    return $role
}

# The run of a device grid, or with part {first count} of a grid over three
# voltages only those drain levels.
proc ::gf::nt::device_job {device supply settings {part ""}} {
    set axes [device_axes $device $supply $settings]
    set moving [dict get $device moving]
    set supply [format %.12g $supply]
    set levels [dict create in 0 lo 0 hi $supply dd $supply ss 0]
    set body [expr {[dict get $device type] eq "p" ? $supply : 0}]

    # terminal levels, a moving one at the start of its axis
    set values [dict create]
    foreach terminal {gate source drain} {
        set role [deck_role $device $terminal]
        set position [lsearch -exact $moving $terminal]
        if {$position >= 0} {
            dict set values $terminal [format %.12g [lindex $axes $position 0]]
        } else {
            dict set values $terminal [dict get $levels $role]
        }
    }

    # sweeps, the first axis inner
    set sweep {dc}
    foreach terminal [lrange $moving 0 1] axis [lrange $axes 0 1] {
        lassign $axis start step count
        lappend sweep v$terminal [format %.12g $start] \
            [format %.12g [expr {$start + ($count - 1) * $step}]] [format %.12g $step]
    }
    set print [list "let drain_current = -i(vdrain)" "print drain_current"]
    if {[llength $moving] < 3} {
        set lines [list [join $sweep] {*}$print]
        set blocks 1
    } else {
        lassign [lindex $axes 2] start step blocks
        set first 0
        if {$part ne ""} {
            lassign $part first blocks
            if {$first < 0 || $blocks < 1 || $first + $blocks > [lindex $axes 2 2]} {
                ::gf::fail "drain levels $first to [expr {$first + $blocks - 1}] lie outside the [lindex $axes 2 2] of the grid"
            }
        }
        set lines [list "let drain_index = $first" "while drain_index < [expr {$first + $blocks}]" \
            "  let drain_level = [format %.12g $start] + drain_index * [format %.12g $step]" \
            "  alter vdrain dc = drain_level" "  [join $sweep]" {*}[lmap line $print {string cat "  " $line}] \
            "  destroy" "  let drain_index = drain_index + 1" "end"]
    }

    set deck [::gf::spice::deck device [dict create \
        TYPE        [dict get $device type] \
        GATE_ROLE   [deck_role $device gate] \
        SOURCE_ROLE [deck_role $device source] \
        DRAIN_ROLE  [deck_role $device drain] \
        VDD         $supply \
        SECTION     [::gf::config::get model_section] \
        TEMP        [::gf::config::get temperature] \
        MODEL       [dict get $device model] \
        GEOMETRY    [join [dict get $device geometry]] \
        GATE        [dict get $values gate] \
        SOURCE      [dict get $values source] \
        DRAIN       [dict get $values drain] \
        BODY        $body \
        SWEEPS      [join $lines \n]]]
    set roles [join [lmap terminal {gate source drain} {deck_role $device $terminal}] -]
    set name [format "device-%s-%s-%s-%s" [dict get $device type] $roles \
        [::gf::extract::supply_label $supply] [string range [sha2::sha256 -hex $deck] 0 9]]
    return [dict create name $name deck $deck expect {} print [list [list drain_current $blocks]]]
}

# The parts {first count} of a device's grid, one run each: drain levels
# in runs of at most grid_part_levels for a grid over three voltages, and one
# whole run, "", for any other.
proc ::gf::nt::device_parts {device supply settings} {
    set axes [device_axes $device $supply $settings]
    if {[llength $axes] < 3} {
        return [list {}]
    }
    set size [dict get $settings grid_part_levels]
    if {![string is integer -strict $size] || $size < 1} {
        ::gf::fail "nt grid_part_levels '$size' is not a positive whole number"
    }
    set total [lindex $axes 2 2]
    set parts {}
    for {set first 0} {$first < $total} {incr first $size} {
        lappend parts [list $first [expr {min($size, $total - $first)}]]
    }
    return $parts
}

# The printed blocks of one run of a device grid as numbers, so that the
# strings of the log are not kept while the other parts run.
proc ::gf::nt::device_blocks {measures label} {
    if {![dict exists $measures drain_current]} {
        ::gf::fail "$label: no drain current is printed"
    }
    lmap block [dict get $measures drain_current] {
        lmap value $block {
            if {![string is double -strict $value]} {
                ::gf::fail "$label: the drain current '$value' is not a number"
            }
            expr {double($value)}
        }
    }
}

# A device grid from its run's printed blocks, the first axis fastest.
proc ::gf::nt::device_read {measures axes label} {
    set counts [lmap axis $axes {lindex $axis 2}]
    set rows [expr {[lindex $counts 0] * ([llength $counts] > 1 ? [lindex $counts 1] : 1)}]
    set blocks [expr {[llength $counts] > 2 ? [lindex $counts 2] : 1}]
    if {![dict exists $measures drain_current]} {
        ::gf::fail "$label: no drain current is printed"
    }
    set printed [dict get $measures drain_current]
    if {[llength $printed] != $blocks} {
        ::gf::fail "$label: [llength $printed] blocks of drain current, not $blocks"
    }
    set values {}
    set index 0
    foreach block $printed {
        if {[llength $block] != $rows} {
            ::gf::fail "$label: block $index holds [llength $block] drain currents, not $rows"
        }
        foreach value $block {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e30}} finite] || !$finite} {
                ::gf::fail "$label: block $index holds the drain current '$value', which is not a number"
            }
        }
        lappend values {*}$block
        incr index
    }
    return [dict create axes $axes values $values]
}

# Writes a device grid as a data file that ::gf::data::read takes, its
# values formatted a chunk at a time, so that no string of the whole grid
# and no string of each value is kept in memory.
proc ::gf::nt::grid_write {path generator grid} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    try {
        puts $channel "# [file tail $path]: generated by $generator; do not edit"
        puts -nonewline $channel "{axes [list [dict get $grid axes]] values {"
        set values [dict get $grid values]
        set count [llength $values]
        for {set first 0} {$first < $count} {incr first 10000} {
            set chunk [lrange $values $first [expr {$first + 9999}]]
            if {$first} {
                puts -nonewline $channel " "
            }
            puts -nonewline $channel [join [lmap value $chunk {format %.17g $value}] " "]
        }
        puts $channel "}}"
    } finally {
        close $channel
    }
    file rename -force $temporary $path
    return $path
}

# ---- capacitances ------------------------------------------------------------

# The stage's lines with every moving node and the input forced, and an AC
# run at every bias point of the factorial of the levels, once per driven
# terminal. Terminal 0 is the input and terminal k the network's node k - 1;
# the last node's level runs fastest in the bias index. Settings are taken as
# for the grid decks, and this deck reads none of them.
proc ::gf::nt::capacitance_job {description entry network supply settings} {
    variable capacitance_levels
    set cell [dict get $description name]
    set nodes [dict get $network nodes]
    if {[dict get [stage_network $description $entry] nodes] ne $nodes} {
        ::gf::fail "$cell: the network's nodes $nodes are not those of stage [dict get $entry stage]"
    }
    set nets [dict create in input out node_out dd supply ss 0 bp supply bn 0 \
        hi supply lo 0 inb input_inverted internal node_]
    set sources [list vinput {*}[lmap node $nodes {string cat vnode_ $node}]]

    set node_lines {}
    foreach node $nodes {
        lappend node_lines "vnode_$node node_$node 0 dc 0 ac 0"
    }

    # nested bias loops, the input outermost
    set lines {"let bias = 0"}
    set depth 0
    set levels [lmap level $capacitance_levels {format %.12g [expr {$level * $supply}]}]
    foreach source $sources {
        set indent [string repeat "  " $depth]
        lappend lines "${indent}foreach level_$depth $levels" "${indent}  alter $source dc = \$level_$depth"
        incr depth
    }
    set indent [string repeat "  " $depth]
    for {set driven 0} {$driven < [llength $sources]} {incr driven} {
        for {set terminal 0} {$terminal < [llength $sources]} {incr terminal} {
            lappend lines "${indent}alter [lindex $sources $terminal] acmag = [expr {$terminal == $driven}]"
        }
        lappend lines "${indent}ac lin 1 1meg 1meg"
        for {set terminal 1} {$terminal < [llength $sources]} {incr terminal} {
            lappend lines "${indent}let capacitance = imag(i([lindex $sources $terminal])) / (2 * pi * 1e6)" \
                "${indent}echo \"c_{\$&bias}_${driven}_$terminal = \$&capacitance\""
        }
        lappend lines "${indent}destroy"
    }
    lappend lines "${indent}let bias = bias + 1"
    for {incr depth -1} {$depth >= 0} {incr depth -1} {
        lappend lines "[string repeat {  } $depth]end"
    }

    set deck [::gf::spice::deck capacitance [dict create \
        CELL         $cell \
        STAGE        [dict get $entry stage] \
        INPUT        [dict get $entry input] \
        SIDE         [::gf::anchor::side_label [dict get $entry sides]] \
        VDD          $supply \
        SECTION      [::gf::config::get model_section] \
        TEMP         [::gf::config::get temperature] \
        TRANSISTORS  [::gf::extract::stage_lines $description $entry $nets] \
        NODE_SOURCES [join $node_lines \n] \
        SWEEPS       [join $lines \n]]]

    set expect {}
    set points [expr {int(pow([llength $capacitance_levels], [llength $sources]))}]
    for {set bias 0} {$bias < $points} {incr bias} {
        for {set driven 0} {$driven < [llength $sources]} {incr driven} {
            for {set node 1} {$node < [llength $sources]} {incr node} {
                lappend expect c_${bias}_${driven}_$node
            }
        }
    }
    set name [format "capacitance-%s-%s-%s-%s-%s" $cell [dict get $entry input] \
        [::gf::anchor::side_label [dict get $entry sides]] [dict get $entry stage] \
        [::gf::extract::supply_label $supply]]
    return [dict create name $name deck $deck expect $expect]
}

# Per moving node, in pF: the mean magnitude with the node driven (self),
# with the input driven (coupling), and their difference (ground).
proc ::gf::nt::capacitance_read {measures network label} {
    variable capacitance_levels
    set nodes [dict get $network nodes]
    set points [expr {int(pow([llength $capacitance_levels], [llength $nodes] + 1))}]
    set result [dict create]
    set index 0
    foreach node $nodes {
        incr index
        foreach part {self coupling} driven [list $index 0] {
            set sum 0.0
            for {set bias 0} {$bias < $points} {incr bias} {
                set name c_${bias}_${driven}_$index
                if {![dict exists $measures $name]} {
                    ::gf::fail "$label: no capacitance $name of node $node"
                }
                set sum [expr {$sum + abs([dict get $measures $name])}]
            }
            set $part [expr {1e12 * $sum / $points}]
        }
        set ground [expr {$self - $coupling}]
        if {$ground < 0} {
            ::gf::fail [format "%s: node %s has a ground capacitance of %.6g pF, below zero" $label $node $ground]
        }
        dict set result $node [dict create self $self coupling $coupling ground $ground]
    }
    return $result
}
