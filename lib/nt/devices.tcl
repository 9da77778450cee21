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
# dd or ss. The last stage's output is the node out.
proc ::gf::nt::net_role {cell device net entry last} {
    if {$net eq [dict get $entry output]} {
        return [expr {$last ? "out" : $net}]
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

# The moving nodes of one stage (its output, then its internal nets) and per
# transistor its terminals' roles and the terminals that move.
proc ::gf::nt::stage_network {description entry} {
    arc_network $description [list $entry]
}

# The moving nodes of an arc state's stages (the output, the outputs of the
# earlier stages, then every internal net), per transistor its terminals'
# roles and the terminals that move, and per node the moving gates that
# couple into it. A gate is the arc's input (in), an earlier stage's output
# (its node) or held at a side level (lo or hi).
proc ::gf::nt::arc_network {description chain} {
    set cell [dict get $description name]
    set pin [dict get [lindex $chain 0] input]
    set outputs [lmap entry [lrange $chain 0 end-1] {dict get $entry output}]
    set nodes [list out {*}$outputs]
    foreach entry $chain {
        lappend nodes {*}[dict get $entry internal]
    }
    if {[llength [lsort -unique $nodes]] != [llength $nodes]} {
        ::gf::fail "$cell: stage [dict get [lindex $chain end] stage] names an internal net twice or as out"
    }
    set kinds [dict create]
    foreach transistor [dict get $description transistors] {
        dict set kinds [dict get $transistor name] [dict get $transistor kind]
    }

    set devices {}
    set last [expr {[llength $chain] - 1}]
    set index 0
    foreach entry $chain {
        set earlier [lrange $outputs 0 [expr {$index - 1}]]
        foreach name [concat [dict get $entry pull_up] [dict get $entry pull_down]] {
            set words [regexp -all -inline {\S+} [::gf::extract::line_of $description $name]]
            lassign [lrange $words 1 5] drain gate source body model
            if {![dict exists $kinds $name]} {
                ::gf::fail "$cell: $name is not a core transistor"
            }
            set kind [dict get $kinds $name]

            # gate level
            if {$gate eq $pin} {
                set gate_role in
            } elseif {$gate in $earlier} {
                set gate_role $gate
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

            set drain_role [net_role $cell $name $drain $entry [expr {$index == $last}]]
            set source_role [net_role $cell $name $source $entry [expr {$index == $last}]]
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
        incr index
    }

    # couplings: the moving gates of the devices on each node, the input first
    set couplings {}
    foreach node $nodes {
        set gates {}
        foreach device $devices {
            set gate [dict get $device gate]
            if {$node ni [list [dict get $device drain] [dict get $device source]] || $gate eq $node} continue
            if {$gate eq "in" || $gate in $nodes} {
                lappend gates $gate
            }
        }
        set ordered [expr {"in" in $gates ? {in} : {}}]
        foreach other $nodes {
            if {$other in $gates} {
                lappend ordered $other
            }
        }
        lappend couplings [expr {[llength $ordered] ? $ordered : {in}}]
    }
    return [dict create nodes $nodes devices $devices couplings $couplings]
}

# The coupling terminals of every node of a network, {in} for each where
# the network names none.
proc ::gf::nt::network_couplings {network} {
    if {[dict exists $network couplings]} {
        return [dict get $network couplings]
    }
    lrepeat [llength [dict get $network nodes]] {in}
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
        if {$terminal eq "gate" && [dict get $device gate] eq "in"} {
            lappend axes [list 0.0 [expr {double($supply) / $in_steps}] [expr {$in_steps + 1}]]
        } elseif {$terminal eq "gate"} {
            lappend axes [gate_node_axis $supply $settings]
        } elseif {[llength $axes] == 2} {
            lappend axes [list $low $third_step $third_count]
        } else {
            lappend axes [list $low [expr {($high - $low) / $out_steps}] [expr {$out_steps + 1}]]
        }
    }
    return $axes
}

# The axis {start step count} of a gate driven by an earlier stage's node:
# the input's step, from grid_gate_low to grid_gate_high times the supply,
# because such a node swings past the rails by its coupling.
proc ::gf::nt::gate_node_axis {supply settings} {
    foreach key {grid_in_steps grid_gate_low grid_gate_high} {
        if {![dict exists $settings $key]} {
            ::gf::fail "nt setting $key is missing"
        }
    }
    set in_steps [dict get $settings grid_in_steps]
    set low [dict get $settings grid_gate_low]
    set high [dict get $settings grid_gate_high]
    if {!($low <= 0.0 && $high >= 1.0)} {
        ::gf::fail "nt grid_gate_low $low and grid_gate_high $high do not span the rails"
    }
    set below [expr {int(round(-$low * $in_steps))}]
    set above [expr {int(round(($high - 1.0) * $in_steps))}]
    set step [expr {double($supply) / $in_steps}]
    return [list [expr {-$below * $step}] $step [expr {$below + $in_steps + $above + 1}]]
}

# Role of a terminal in a device deck: the gate's in, lo or hi, a rail, or
# moving for a stage node, so that every node gives the same deck.
proc ::gf::nt::deck_role {device terminal} {
    set role [dict get $device $terminal]
    if {($terminal ne "gate" && $role ni {dd ss}) || ($terminal eq "gate" && $role ni {in lo hi})} {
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
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e30}} finite] || !$finite} {
                ::gf::fail "$label: the drain current '$value' is not a number"
            }
            expr {double($value)}
        }
    }
}

# A device grid {axes packed} from the packed blocks of its runs, in order,
# the first axis fastest; a block count or length off the axes fails.
proc ::gf::nt::device_pack {blocks axes label} {
    set counts [lmap axis $axes {lindex $axis 2}]
    set rows [expr {[lindex $counts 0] * ([llength $counts] > 1 ? [lindex $counts 1] : 1)}]
    set expected [expr {[llength $counts] > 2 ? [lindex $counts 2] : 1}]
    if {[llength $blocks] != $expected} {
        ::gf::fail "$label: [llength $blocks] blocks of drain current, not $expected"
    }
    set packed {}
    set index 0
    foreach block $blocks {
        if {[string length $block] != 8 * $rows} {
            ::gf::fail "$label: block $index holds [expr {[string length $block] / 8}] drain currents, not $rows"
        }
        append packed $block
        incr index
    }
    return [dict create axes $axes packed $packed]
}

# Writes a device grid as a data file that ::gf::data::read takes, holding
# its axes and count, and its values as packed doubles in a file beside it
# (the same name ending in .bin), so that no text of the values is held.
proc ::gf::nt::grid_write {path generator grid} {
    file mkdir [file dirname $path]
    set packed [packed_values $grid]
    set count [expr {[string length $packed] / 8}]
    set binary [file rootname $path].bin
    set temporary $binary.[pid].tmp
    set channel [open $temporary wb]
    try {
        puts -nonewline $channel $packed
    } finally {
        close $channel
    }
    file rename -force $temporary $binary
    ::gf::data::write $path $generator [dict create axes [dict get $grid axes] count $count \
        packed_file [file tail $binary]]
    return $path
}

# A device grid {axes packed} from the files of grid_write; a values file
# of another length than its count fails.
proc ::gf::nt::grid_file_read {path} {
    set header [::gf::data::read $path]
    foreach key {axes count packed_file} {
        if {![dict exists $header $key]} {
            ::gf::fail "device grid $path holds no $key"
        }
    }
    set binary [file join [file dirname $path] [dict get $header packed_file]]
    if {![file exists $binary]} {
        ::gf::fail "device grid $path has no values file $binary"
    }
    set channel [open $binary rb]
    try {
        set packed [read $channel]
    } finally {
        close $channel
    }
    set expected 1
    foreach axis [dict get $header axes] {
        set expected [expr {$expected * [lindex $axis 2]}]
    }
    if {[string length $packed] != 8 * [dict get $header count] || [dict get $header count] != $expected} {
        ::gf::fail "device grid $path holds [expr {[string length $packed] / 8}] values for a count of\
            [dict get $header count] and axes of $expected points"
    }
    return [dict create axes [dict get $header axes] packed $packed]
}

# ---- capacitances ------------------------------------------------------------

# The arc state's transistor lines with every moving node and the input
# forced, and an AC run at every bias point of the factorial of the levels,
# once per driven terminal. Terminal 0 is the input and terminal k the network's node k - 1;
# the last node's level runs fastest in the bias index. Settings are taken as
# for the grid decks, and this deck reads none of them.
proc ::gf::nt::capacitance_job {description chain network supply settings} {
    variable capacitance_levels
    set cell [dict get $description name]
    set nodes [dict get $network nodes]
    set entry [lindex $chain 0]
    set stages [join [lmap stage $chain {dict get $stage stage}] _]
    if {[dict get [arc_network $description $chain] nodes] ne $nodes} {
        ::gf::fail "$cell: the network's nodes $nodes are not those of stage $stages"
    }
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
        STAGE        $stages \
        INPUT        [dict get $entry input] \
        SIDE         [::gf::anchor::side_label [dict get $entry sides]] \
        VDD          $supply \
        SECTION      [::gf::config::get model_section] \
        TEMP         [::gf::config::get temperature] \
        TRANSISTORS  [network_lines $network] \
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
        [::gf::anchor::side_label [dict get $entry sides]] $stages \
        [::gf::extract::supply_label $supply]]
    return [dict create name $name deck $deck expect $expect]
}

# The transistor lines of a network with its nodes on nets node_<name>,
# the input on input, and rails, held gates and bodies on supply and 0.
proc ::gf::nt::network_lines {network} {
    set nets [dict create in input dd supply ss 0 hi supply lo 0]
    foreach node [dict get $network nodes] {
        dict set nets $node node_$node
    }
    set lines {}
    foreach device [dict get $network devices] {
        set terminals [lmap terminal {drain gate source} {dict get $nets [dict get $device $terminal]}]
        set body [expr {[dict get $device type] eq "p" ? "supply" : 0}]
        lappend lines [join [list [dict get $device name] {*}$terminals $body [dict get $device model] \
            {*}[dict get $device geometry]]]
    }
    return [join $lines \n]
}

# Per moving node, in pF: the mean magnitude with the node driven (self),
# with each of its coupling terminals driven (couplings, in the network's
# order), and the rest (ground): self less its own couplings and less the
# couplings to it that later nodes name.
proc ::gf::nt::capacitance_read {measures network label} {
    variable capacitance_levels
    set nodes [dict get $network nodes]
    set couplings [network_couplings $network]
    set points [expr {int(pow([llength $capacitance_levels], [llength $nodes] + 1))}]
    set figures [dict create]
    set index 0
    foreach node $nodes terminals $couplings {
        incr index
        set values {}
        foreach driven [list $index {*}[lmap terminal $terminals {
                expr {$terminal eq "in" ? 0 : [lsearch -exact $nodes $terminal] + 1}
            }]] {
            set sum 0.0
            for {set bias 0} {$bias < $points} {incr bias} {
                set name c_${bias}_${driven}_$index
                if {![dict exists $measures $name]} {
                    ::gf::fail "$label: no capacitance $name of node $node"
                }
                set sum [expr {$sum + abs([dict get $measures $name])}]
            }
            lappend values [expr {1e12 * $sum / $points}]
        }
        dict set figures $node [dict create self [lindex $values 0] couplings [lrange $values 1 end]]
    }
    set result [dict create]
    foreach node $nodes terminals $couplings {
        set ground [dict get $figures $node self]
        foreach value [dict get $figures $node couplings] {
            set ground [expr {$ground - $value}]
        }
        foreach other $nodes others $couplings {
            foreach terminal $others value [dict get $figures $other couplings] {
                if {$terminal eq $node} {
                    set ground [expr {$ground - $value}]
                }
            }
        }
        if {$ground < 0} {
            ::gf::fail [format "%s: node %s has a ground capacitance of %.6g pF, below zero" $label $node $ground]
        }
        dict set result $node [dict merge [dict get $figures $node] [dict create ground $ground]]
    }
    return $result
}
