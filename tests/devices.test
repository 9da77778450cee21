# =============================================================================
# devices.test
# Stage networks, per-device current grids and stage capacitances
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch devices]
set supply 0.40
set settings [::gf::config::get nt]

# First stage entry of an arc state's chain in the build's extraction.
proc chain_entry {cell key} {
    set extraction [::gf::data::read [file join $::build extract $cell.tcl]]
    lindex [dict get $extraction arcs $cell/$key chain] 0
}

proc moving_of {network} {
    set result {}
    foreach device [dict get $network devices] {
        lappend result [dict get $device name] [dict get $device moving]
    }
    return $result
}

proc device_of {network name} {
    foreach device [dict get $network devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

set nor2 [::gf::kit::describe sg13g2_nor2_1]
set nand3 [::gf::kit::describe sg13g2_nand3_1]
set a21oi [::gf::kit::describe sg13g2_a21oi_1]
set nor2A [chain_entry sg13g2_nor2_1 A/B0]
set nor2B [chain_entry sg13g2_nor2_1 B/A0]
set nand3A [chain_entry sg13g2_nand3_1 A/B1C1]
set a21oiB1 [chain_entry sg13g2_a21oi_1 B1/A11A20]
set a21oiA1 [chain_entry sg13g2_a21oi_1 A1/A21B10]

# ---- stage network -----------------------------------------------------------

test network-nor2-a {nor2_1 A (B = 0): XP1 moves on source and drain below the switching XP0} -body {
    set network [::gf::nt::stage_network $nor2 $nor2A]
    list [dict get $network nodes] [moving_of $network]
} -result {{out net1} {XP0 {gate drain} XP1 {source drain} XN0 {gate drain} XN1 drain}}

test network-nor2-b {nor2_1 B (A = 0): XP1 moves on gate, source and drain} -body {
    set network [::gf::nt::stage_network $nor2 $nor2B]
    list [dict get $network nodes] [moving_of $network] [device_of $network XP1]
} -result {{out net1} {XP0 drain XP1 {gate source drain} XN0 drain XN1 {gate drain}} {name XP1 type p model sg13_lv_pmos geometry {w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1} drain out gate in source net1 moving {gate source drain}}}

test network-nand3-a {nand3_1 A: the switching XN0 between out and net2 moves on all three terminals} -body {
    set network [::gf::nt::stage_network $nand3 $nand3A]
    list [dict get $network nodes] [moving_of $network] \
        [lmap name {XN0 XN1 XN2} {lmap role {gate source drain} {dict get [device_of $network $name] $role}}]
} -result {{out net2 net3} {XP0 {gate drain} XP1 drain XP2 drain XN0 {gate source drain} XN1 {source drain} XN2 drain} {{in net2 out} {hi net3 net2} {hi ss net3}}}

test network-a21oi-b1 {a21oi_1 B1 (A1 = 1, A2 = 0): held gates at both levels, stacks in both networks} -body {
    set network [::gf::nt::stage_network $a21oi $a21oiB1]
    list [dict get $network nodes] [moving_of $network] \
        [lmap name {XP0 XP1 XN1 XN2} {dict get [device_of $network $name] gate}]
} -result {{out net1 net2} {XP0 drain XP1 drain XP2 {gate source drain} XN0 {gate drain} XN1 {source drain} XN2 drain} {hi lo hi lo}}

test network-inverted-gate {a gate at the inverted input fails, naming cell and device} -body {
    error_of {::gf::nt::stage_network $nor2 [dict replace $nor2B sides {A !in}]}
} -result {sg13g2_nor2_1: gate A of XP0 is held at !in, neither the input nor a side input at 0 or 1}

test network-unheld-gate {a gate with no level fails} -body {
    error_of {::gf::nt::stage_network $nor2 [dict replace $nor2B sides {}]}
} -result {sg13g2_nor2_1: gate A of XP0 is held with no level, neither the input nor a side input at 0 or 1}

# A device grid from one run's measures, as the nt stage packs its parts,
# with its values unpacked beside them.
proc read_grid {measures axes label} {
    set grid [::gf::nt::device_pack [lmap block [::gf::nt::device_blocks $measures $label] {binary format d* $block}] \
        $axes $label]
    binary scan [dict get $grid packed] d* values
    dict set grid values $values
}

# Every stage entry of an arc state's chain in the build's extraction.
proc chain_of {cell key} {
    set extraction [::gf::data::read [file join $::build extract $cell.tcl]]
    dict get $extraction arcs $cell/$key chain
}

set buf8 [::gf::kit::describe sg13g2_buf_8]
set xnor2 [::gf::kit::describe sg13g2_xnor2_1]

test network-buf8 {buf_8 A: net1 is a node, the output stage's gates move with it, out couples to net1 and net1 to the input} -body {
    set network [::gf::nt::arc_network $buf8 [chain_of sg13g2_buf_8 A/none]]
    list [dict get $network nodes] [moving_of $network] \
        [lmap name {XP0 XP1} {dict get [device_of $network $name] gate}] [dict get $network couplings]
} -result {{out net1} {XP0 {gate drain} XN0 {gate drain} XP1 {gate drain} XN1 {gate drain}} {in net1} {net1 in}}

test network-xnor2-b1 {xnor2_1 A (B = 1): both stages, A at the gates of the output stage as the input, net3 coupled to the input and to net1} -body {
    set network [::gf::nt::arc_network $xnor2 [chain_of sg13g2_xnor2_1 A/B1]]
    list [dict get $network nodes] [moving_of $network] \
        [lmap name {XP2 XN3 XP3} {lmap role {gate source drain} {dict get [device_of $network $name] $role}}] \
        [dict get $network couplings]
} -result {{out net1 net2 net3 net4} {XP0 {gate drain} XP1 drain XN0 {source drain} XN1 {gate drain} XP2 {gate drain} XP3 {source drain} XP4 {gate drain} XN2 {gate drain} XN3 {gate source drain} XN4 drain} {{in dd net4} {net1 net3 out} {hi net4 out}} {net1 in in {in net1} in}}

test network-xnor2-b1-lines {the capacitance deck's lines of xnor2_1 A (B = 1) put net1 on its node at the output stage's gates and A on the input} -body {
    set network [::gf::nt::arc_network $xnor2 [chain_of sg13g2_xnor2_1 A/B1]]
    lmap line [split [::gf::nt::network_lines $network] \n] {lrange $line 0 4}
} -result {{XP0 node_net1 input supply supply} {XP1 node_net1 supply supply supply} {XN0 node_net1 supply node_net2 0} {XN1 node_net2 input 0 0} {XP2 node_net4 input supply supply} {XP3 node_out supply node_net4 supply} {XP4 node_out node_net1 supply supply} {XN2 node_net3 input 0 0} {XN3 node_out node_net1 node_net3 0} {XN4 node_net3 supply 0 0}}

test network-one-stage-lines {the lines of a one-stage network are those of the stage's own netlist lines} -body {
    set network [::gf::nt::stage_network $nor2 $nor2A]
    set nets [dict create in input out node_out dd supply ss 0 bp supply bn 0 hi supply lo 0 inb input_inverted internal node_]
    expr {[::gf::nt::network_lines $network] eq [::gf::extract::stage_lines $nor2 $nor2A $nets]}
} -result 1

test network-unknown-driver {a later stage driven by a net that no earlier stage drives fails at its gates} -body {
    set chain [chain_of sg13g2_buf_8 A/none]
    lset chain 1 [dict replace [lindex $chain 1] input net9]
    set chain [lreplace $chain 0 0 [dict replace [lindex $chain 0] output net9]]
    error_of {::gf::nt::arc_network $buf8 $chain}
} -result {sg13g2_buf_8: XP0 joins net net1, which is neither a rail, the output nor an internal net of stage net1}

# The description with one netlist line rewritten.
proc rewritten {description device from to} {
    set lines [lmap line [dict get $description lines] {
        expr {[lindex $line 0] eq $device ? [string map [list $from $to] $line] : $line}
    }]
    dict replace $description lines $lines
}

test network-body-rail {a body on the wrong rail fails for either type} -body {
    list [error_of {::gf::nt::stage_network [rewritten $nor2 XN0 "VSS VSS" "VSS VDD"] $nor2A}] \
        [error_of {::gf::nt::stage_network [rewritten $nor2 XP0 "VDD VDD" "VDD VSS"] $nor2A}]
} -result {{sg13g2_nor2_1: the body of nmos XN0 is on VDD, not on VSS} {sg13g2_nor2_1: the body of pmos XP0 is on VSS, not on VDD}}

test network-foreign-net {a net that is no rail, the output or an internal net fails} -body {
    error_of {::gf::nt::stage_network $nor2 [dict replace $nor2A internal {}]}
} -result {sg13g2_nor2_1: XP0 joins net net1, which is neither a rail, the output nor an internal net of stage Y}

test network-still-device {a device between the rails with a held gate has no moving terminal and fails} -body {
    error_of {::gf::nt::stage_network [rewritten $nor2 XN1 "XN1 Y B" "XN1 VDD B"] $nor2A}
} -result {sg13g2_nor2_1: XN1 has no moving terminal in stage Y}

# ---- grid axes ---------------------------------------------------------------

proc axes_text {axes} {
    lmap axis $axes {lmap value $axis {format %.6g $value}}
}

test axes-counts {at 0.40 V the gate runs in 5 mV and the nodes in 5 mV, the third axis at a factor of 4 in 20 mV} -body {
    set network [::gf::nt::stage_network $nor2 $nor2B]
    set four [dict replace $settings grid_third_factor 4]
    lmap name {XN0 XN1 XP1} {axes_text [::gf::nt::device_axes [device_of $network $name] $supply $four]}
} -result {{{-0.24 0.005 177}} {{0 0.005 81} {-0.24 0.005 177}} {{0 0.005 81} {-0.24 0.005 177} {-0.24 0.02 45}}}

test axes-third-factor {a step count just past a multiple of the factor fails for three axes only} -body {
    set network [::gf::nt::stage_network $nor2 $nor2B]
    set results {}
    foreach steps {176 177 178 180} {
        set changed [dict replace $settings grid_out_steps $steps grid_third_factor 4]
        lappend results [llength [::gf::nt::device_axes [device_of $network XN1] $supply $changed]]
        catch {lindex [::gf::nt::device_axes [device_of $network XP1] $supply $changed] end 2} outcome
        lappend results $outcome
    }
    set results
} -result {2 45 2 {nt grid_out_steps 177 is not a multiple of grid_third_factor 4} 2 {nt grid_out_steps 178 is not a multiple of grid_third_factor 4} 2 46}

test axes-garbled {a missing or garbled factor, or a step count of zero, fails} -body {
    set network [::gf::nt::stage_network $nor2 $nor2B]
    set device [device_of $network XP1]
    list [error_of {::gf::nt::device_axes $device $supply [dict remove $settings grid_third_factor]}] \
        [error_of {::gf::nt::device_axes $device $supply [dict replace $settings grid_third_factor 2.5]}] \
        [error_of {::gf::nt::device_axes $device $supply [dict replace $settings grid_in_steps 0]}]
} -result {{nt setting grid_third_factor is missing} {nt grid_third_factor '2.5' is not a positive whole number} {nt grid_in_steps '0' is not a positive whole number}}

test gate-node-axis {a gate driven by an earlier node runs from -0.25 to 1.25 times the supply in the input's step; limits just inside the rails fail, and a missing one fails} -body {
    list [axes_text [list [::gf::nt::gate_node_axis $supply $settings]]] \
        [axes_text [list [::gf::nt::gate_node_axis $supply [dict replace $settings grid_gate_low 0.0 grid_gate_high 1.0]]]] \
        [error_of {::gf::nt::gate_node_axis $supply [dict replace $settings grid_gate_low 0.001]}] \
        [error_of {::gf::nt::gate_node_axis $supply [dict replace $settings grid_gate_high 0.999]}] \
        [error_of {::gf::nt::gate_node_axis $supply [dict remove $settings grid_gate_high]}]
} -result {{{-0.1 0.005 121}} {{0 0.005 81}} {nt grid_gate_low 0.001 and grid_gate_high 1.25 do not span the rails} {nt grid_gate_low -0.25 and grid_gate_high 0.999 do not span the rails} {nt setting grid_gate_high is missing}}

test axes-gate-node {buf_8's output stage takes its gate over the node axis and its drain over the output's; the input stage's gate over the rails} -body {
    set network [::gf::nt::arc_network $buf8 [chain_of sg13g2_buf_8 A/none]]
    lmap name {XP0 XP1} {axes_text [::gf::nt::device_axes [device_of $network $name] $supply $settings]}
} -result {{{0 0.005 81} {-0.24 0.005 177}} {{-0.1 0.005 121} {-0.24 0.005 177}}}

test device-parts {a grid over three voltages runs in parts of at most grid_part_levels drain levels, each level once; a two-voltage grid in one run; a part past the last level fails} -body {
    set network [::gf::nt::stage_network $nor2 $nor2B]
    set five [dict replace $settings grid_third_factor 4 grid_part_levels 20]
    set parts [::gf::nt::device_parts [device_of $network XP1] $supply $five]
    set covered 0
    foreach part $parts {
        incr covered [lindex $part 1]
    }
    list $parts $covered [::gf::nt::device_parts [device_of $network XN1] $supply $five] \
        [error_of {::gf::nt::device_job [device_of $network XP1] $supply $five {40 6}}] \
        [llength [lsort -unique [lmap part $parts {dict get [::gf::nt::device_job [device_of $network XP1] $supply $five $part] name}]]] \
        [error_of {::gf::nt::device_parts [device_of $network XP1] $supply [dict replace $five grid_part_levels 0]}]
} -result {{{0 20} {20 20} {40 5}} 45 {{}} {drain levels 40 to 45 lie outside the 45 of the grid} 3 {nt grid_part_levels '0' is not a positive whole number}}

test device-blocks {a run's blocks become numbers; a missing vector or a value that is no number fails} -body {
    list [::gf::nt::device_blocks {drain_current {{1 2.5e-9} {-3 4}}} run] \
        [error_of {::gf::nt::device_blocks {} run}] [error_of {::gf::nt::device_blocks {drain_current {{1 x}}} run}]
} -result {{{1.0 2.5e-9} {-3.0 4.0}} {run: no drain current is printed} {run: the drain current 'x' is not a number}}

test grid-write-read {a device grid written a chunk at a time reads back exactly, over more than one chunk} -body {
    set values {}
    for {set index 0} {$index < 25003} {incr index} {
        lappend values [expr {($index % 7 - 3) * 1.2345678901234567e-9 / ($index + 1)}]
    }
    set grid [dict create axes {{0.0 0.1 25003}} values $values]
    set path [file join $work written.tcl]
    ::gf::nt::grid_write $path "devices.test" $grid
    set back [::gf::nt::grid_file_read $path]
    binary scan [dict get $back packed] d* read
    list [dict get $back axes] [llength $read] [expr {$read eq $values}]
} -result {{{0.0 0.1 25003}} 25003 1}

test grid-file-garbled {a values file short of its count, a missing values file or a header with no count fails} -body {
    set path [file join $work short.tcl]
    ::gf::nt::grid_write $path "devices.test" [dict create axes {{0.0 0.1 4}} values {1.0 2.0 3.0 4.0}]
    set channel [open [file rootname $path].bin ab]
    puts -nonewline $channel [binary format d 5.0]
    close $channel
    set results [list [string match "*holds 5 values for a count of 4*" [error_of {::gf::nt::grid_file_read $path}]]]
    file delete [file rootname $path].bin
    lappend results [string match "*has no values file*" [error_of {::gf::nt::grid_file_read $path}]]
    ::gf::data::write $path "devices.test" {axes {{0.0 0.1 4}} packed_file short.bin}
    lappend results [error_of {::gf::nt::grid_file_read $path}]
} -result [list 1 1 "device grid [file join $work short.tcl] holds no count"]

test device-pack {packed blocks of a grid over three voltages join in order; a block short of its rows or a missing block fails} -body {
    set axes {{0.0 0.1 2} {0.0 0.1 2} {0.0 0.1 2}}
    set blocks [list [binary format d* {1 2 3 4}] [binary format d* {5 6 7 8}]]
    binary scan [dict get [::gf::nt::device_pack $blocks $axes grid] packed] d* values
    list $values [error_of {::gf::nt::device_pack [list [lindex $blocks 0]] $axes grid}] \
        [error_of {::gf::nt::device_pack [list [lindex $blocks 0] [binary format d* {5 6 7}]] $axes grid}]
} -result {{1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0} {grid: 1 blocks of drain current, not 2} {grid: block 1 holds 3 drain currents, not 4}}

# ---- printed vectors ---------------------------------------------------------

# A print block as ngspice writes it, with a rule of width 80.
proc print_block {vector values {first 0}} {
    set rule [string repeat - 80]
    set text "                                  * gist-floor test\n"
    append text "                                  DC transfer characteristic  Mon Dec 21 02:51:42  2026\n"
    append text "$rule\nIndex   v-sweep         $vector              \n$rule\n"
    set index $first
    foreach value $values {
        append text "$index\t[format %.15e [expr {0.1 * $index}]]\t$value\t\n"
        incr index
    }
    return $text
}

set twoBlocks "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nNo. of Data Rows : 3\n"
append twoBlocks [print_block drain_current {4.122739202021754e-12 8.894055356127318e-10 -1.75072812140493e-13}]
append twoBlocks "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
append twoBlocks [print_block drain_current {5.755030161309217e-12 1.289358948894071e-09 1.322958567123040e-14}]
append twoBlocks "Note: Simulation executed from .control section \n"

test prints-two-blocks {a two-block log is read block by block, with a count or without} -body {
    list [::gf::spice::parse_prints $twoBlocks {{drain_current 2}} log] [::gf::spice::parse_prints $twoBlocks drain_current log]
} -result [lrepeat 2 {drain_current {{4.122739202021754e-12 8.894055356127318e-10 -1.75072812140493e-13} {5.755030161309217e-12 1.289358948894071e-09 1.322958567123040e-14}}}]

test prints-missing-block {a log with one block less or more than asked fails} -body {
    list [error_of {::gf::spice::parse_prints $twoBlocks {{drain_current 3}} log}] \
        [error_of {::gf::spice::parse_prints $twoBlocks {{drain_current 1}} log}]
} -result {{log: vector drain_current is printed in 2 blocks, not 3} {log: vector drain_current is printed in 2 blocks, not 1}}

test prints-short-block {a block shorter than the first, in either order, fails} -body {
    set short [print_block drain_current {1e-12 2e-12}]
    set long [print_block drain_current {1e-12 2e-12 3e-12}]
    list [error_of {::gf::spice::parse_prints $long$short {{drain_current 2}} log}] \
        [error_of {::gf::spice::parse_prints $short$long {{drain_current 2}} log}]
} -result {{log: a block of drain_current holds 2 rows, not 3 as the first} {log: a block of drain_current holds 3 rows, not 2 as the first}}

test prints-index-gap {a gap in the row index, or a block that does not start at 0, fails} -body {
    set gap [string map [list "\n2\t" "\n3\t"] [print_block drain_current {1e-12 2e-12 3e-12}]]
    list [error_of {::gf::spice::parse_prints $gap drain_current log}] \
        [error_of {::gf::spice::parse_prints [print_block drain_current {1e-12 2e-12} 1] drain_current log}]
} -result {{log: a block of drain_current holds row 3 where row 2 belongs} {log: a block of drain_current holds row 1 where row 0 belongs}}

test prints-garbled {a garbled value or header, a missing header, an unnamed vector or no block at all fails} -body {
    set block [print_block drain_current {1e-12 2e-12}]
    set headless [regsub {Index[^\n]*\n-+\n} $block ""]
    list [error_of {::gf::spice::parse_prints [string map {2e-12 2e-1x} $block] drain_current log}] \
        [error_of {::gf::spice::parse_prints [string map {2e-12 nan} $block] drain_current log}] \
        [error_of {::gf::spice::parse_prints [string map {"v-sweep " "v-sweep extra "} $block] drain_current log}] \
        [error_of {::gf::spice::parse_prints $headless drain_current log}] \
        [error_of {::gf::spice::parse_prints $block other log}] \
        [error_of {::gf::spice::parse_prints "Doing analysis\n" drain_current log}]
} -result {{log: garbled row '1	1.000000000000000e-01	2e-1x' in a block of drain_current} {log: garbled row '1	1.000000000000000e-01	nan' in a block of drain_current} {log: garbled print header 'Index   v-sweep extra         drain_current'} {log: print row '0	0.000000000000000e+00	1e-12' stands under no header} {log: vector drain_current is printed, which is not expected from this deck} {log: vector drain_current is not printed}}

test prints-measures {print rows beside name = value lines leave parse_measures' scalars as they are} -body {
    set scalars "count = 3\nwidth_ns = 1.5e-1\n"
    list [::gf::spice::parse_measures $scalars {count width_ns} log] \
        [::gf::spice::parse_measures "$twoBlocks$scalars" {count width_ns} log]
} -result {{count 3.0 width_ns 0.15} {count 3.0 width_ns 0.15}}

test prints-collect {the runner's collect keeps a job's printed blocks under the vector and names the folder on a miss} -body {
    set job [dict create name probe deck {} expect {} print {{drain_current 2}}]
    set kept [::gf::spice::collect $job /runs/probe-1 $twoBlocks]
    list [llength [dict get $kept drain_current]] \
        [error_of {::gf::spice::collect [dict replace $job print {{drain_current 3}}] /runs/probe-1 $twoBlocks}] \
        [dict keys [::gf::spice::collect [dict remove $job print] /runs/probe-1 $twoBlocks]]
} -result {2 {ngspice run in /runs/probe-1: vector drain_current is printed in 2 blocks, not 3} {}}

# ---- device grid reader --------------------------------------------------------

test device-blocks-pack {a run's printed blocks, packed, give the grid with the first axis fastest; a missing vector, a block of the wrong length, or a value that is no number or not finite fails} -body {
    set axes {{0.0 0.1 2} {0.0 0.1 2}}
    list [dict get [read_grid {drain_current {{1 2 3 4}}} $axes grid] values] [error_of {read_grid {} $axes grid}] \
        [error_of {read_grid {drain_current {}} $axes grid}] \
        [error_of {read_grid {drain_current {{1 2 3}}} $axes grid}] \
        [error_of {read_grid {drain_current {{1 2 3 4 5}}} $axes grid}] \
        [error_of {read_grid {drain_current {{1 2 x 4}}} $axes grid}] \
        [error_of {read_grid {drain_current {{1 2 3 NaN}}} $axes grid}] \
        [error_of {read_grid {drain_current {{1 2 3 1e300}}} $axes grid}]
} -result {{1.0 2.0 3.0 4.0} {grid: no drain current is printed} {grid: 0 blocks of drain current, not 1} {grid: block 0 holds 3 drain currents, not 4} {grid: block 0 holds 5 drain currents, not 4} {grid: the drain current 'x' is not a number} {grid: the drain current 'NaN' is not a number} {grid: the drain current '1e300' is not a number}}

# ---- device grids in ngspice -------------------------------------------------

# Terminal voltages of a grid point, each held terminal at its own level.
proc point_voltages {device axes indices supply} {
    set held [dict create in {} lo 0.0 hi $supply dd $supply ss 0.0]
    set voltages [dict create body [expr {[dict get $device type] eq "p" ? $supply : 0.0}]]
    foreach terminal {gate source drain} {
        set position [lsearch -exact [dict get $device moving] $terminal]
        if {$position >= 0} {
            lassign [lindex $axes $position] start step
            dict set voltages $terminal [expr {$start + [lindex $indices $position] * $step}]
        } else {
            dict set voltages $terminal [dict get $held [dict get $device $terminal]]
        }
    }
    return $voltages
}

# The drain current of a lone .op deck at those voltages.
proc point_job {name device voltages} {
    set template [::gf::read_text [file join $::root tests cases device_point.sp.tpl]]
    set deck [::gf::spice::fill $template [dict create \
        SECTION  [::gf::config::get model_section] \
        TEMP     [::gf::config::get temperature] \
        MODEL    [dict get $device model] \
        GEOMETRY [join [dict get $device geometry]] \
        DRAIN    [format %.15g [dict get $voltages drain]] \
        GATE     [format %.15g [dict get $voltages gate]] \
        SOURCE   [format %.15g [dict get $voltages source]] \
        BODY     [format %.15g [dict get $voltages body]]] device_point.sp.tpl]
    dict create name $name deck $deck expect {point_current}
}

set small $settings
dict set small grid_in_steps 16
dict set small grid_out_steps 32
dict set small grid_third_factor 4
set gridCases [list \
    one   [device_of [::gf::nt::stage_network $nor2 $nor2B] XP0] $settings {40} \
    two   [device_of [::gf::nt::stage_network $nor2 $nor2A] XN0] $settings {61 117} \
    three [device_of [::gf::nt::stage_network $nor2 $nor2B] XP1] $small {5 27 3}]

with_runner [file join $work grids] {
    set jobs {}
    foreach {label device options indices} $gridCases {
        lappend jobs [::gf::nt::device_job $device $supply $options]
        lappend jobs [point_job point-$label $device \
            [point_voltages $device [::gf::nt::device_axes $device $supply $options] $indices $supply]]
    }
    set outcomes [::gf::spice::run $jobs -jobs 3]
}

set grids [dict create]
set points [dict create]
foreach {label device options indices} $gridCases {grid point} $outcomes {
    set axes [::gf::nt::device_axes $device $supply $options]
    dict set grids $label [read_grid [dict get $grid measures] $axes $label]
    dict set points $label [dict get $point measures point_current]
}

# Flat index of a point, the first axis fastest.
proc flat_index {axes indices} {
    set index 0
    set stride 1
    foreach axis $axes position $indices {
        incr index [expr {$position * $stride}]
        set stride [expr {$stride * [lindex $axis 2]}]
    }
    return $index
}

foreach {label device options indices} $gridCases {
    test grid-$label-point "the $label-axis grid of [dict get $device name] holds its count and agrees with a lone .op deck at one point within 1e-6" -body {
        set grid [dict get $grids $label]
        set count 1
        foreach axis [dict get $grid axes] {
            set count [expr {$count * [lindex $axis 2]}]
        }
        set value [lindex [dict get $grid values] [flat_index [dict get $grid axes] $indices]]
        set reference [dict get $points $label]
        puts [format "device grid %s (%s): %d points, %.9e A against %.9e A of the .op deck, %.2e relative" \
            $label [dict get $device name] [llength [dict get $grid values]] $value $reference [relative $value $reference]]
        list [expr {[llength [dict get $grid values]] == $count}] [expr {[relative $value $reference] <= 1e-6}]
    } -result {1 1}
}

test grid-counts {the three grids hold 177, 81 x 177 and 17 x 33 x 9 points} -body {
    lmap label {one two three} {llength [dict get $grids $label values]}
} -result {177 14337 5049}

test grid-sign {an NMOS with gate and drain at the supply and source at 0 draws a positive drain current} -body {
    set grid [dict get $grids two]
    set value [lindex [dict get $grid values] [flat_index [dict get $grid axes] {80 128}]]
    puts [format "device grid two: I_d at gate and drain of 0.40 V is %.4e A" $value]
    expr {$value > 0}
} -result 1

test grid-same-deck {XN0 of nand3_1 A and XN1 of a21oi_1 A1 (A2 = 1, B1 = 0) give one deck and name; XN1 of nand3_1 another} -body {
    set four [dict replace $settings grid_third_factor 4]
    set first [::gf::nt::device_job [device_of [::gf::nt::stage_network $nand3 $nand3A] XN0] $supply $four]
    set second [::gf::nt::device_job [device_of [::gf::nt::stage_network $a21oi $a21oiA1] XN1] $supply $four]
    set other [::gf::nt::device_job [device_of [::gf::nt::stage_network $nand3 $nand3A] XN1] $supply $four]
    list [expr {[dict get $first deck] eq [dict get $second deck]}] [expr {[dict get $first name] eq [dict get $second name]}] \
        [expr {[dict get $first name] ne [dict get $other name]}] [regexp {^device-n-in-moving-moving-v400-[0-9a-f]{10}$} [dict get $first name]] \
        [regexp -nocase {xn0|xn1|nand3|a21oi|net[0-9]} [dict get $first deck]] [dict get $first print]
} -result {1 1 1 1 0 {{drain_current 45}}}

# ---- capacitances ------------------------------------------------------------

set nor2Network [::gf::nt::stage_network $nor2 $nor2A]
set capacitanceJob [::gf::nt::capacitance_job $nor2 [list $nor2A] $nor2Network $supply $settings]
set loadedJob [dict replace $capacitanceJob name [dict get $capacitanceJob name]-loaded \
    deck [string map [list "\nvsupply " "\ncextra node_net1 0 1f\nvsupply "] [dict get $capacitanceJob deck]]]
with_runner [file join $work capacitance] {
    lassign [::gf::spice::run [list $capacitanceJob $loadedJob] -jobs 2] plain loaded
}
set capacitances [::gf::nt::capacitance_read [dict get $plain measures] $nor2Network nor2]
set loadedCapacitances [::gf::nt::capacitance_read [dict get $loaded measures] $nor2Network nor2-loaded]

test capacitance-range {nor2_1 A at 0.40 V: every node's self, coupling and ground capacitance lies above 0 and below 10 fF} -body {
    set results {}
    dict for {node parts} $capacitances {
        puts [format "capacitance %s: self %.4f fF, coupling %.4f fF, ground %.4f fF" $node \
            [expr {1e3 * [dict get $parts self]}] [expr {1e3 * [lindex [dict get $parts couplings] 0]}] [expr {1e3 * [dict get $parts ground]}]]
        dict for {part value} $parts {
            lappend results [expr {$value > 0 && $value < 0.010}]
        }
    }
    list [dict keys $capacitances] [lsort -unique $results] [dict size [dict get $plain measures]]
} -result {{out net1} 1 162}

test capacitance-second-simulation {1 fF more from net1 to ground raises net1's self capacitance by 1 fF within 0.5 % and moves out's by under 0.01 fF} -body {
    set rise [expr {1e3 * ([dict get $loadedCapacitances net1 self] - [dict get $capacitances net1 self])}]
    set out [expr {1e3 * ([dict get $loadedCapacitances out self] - [dict get $capacitances out self])}]
    puts [format "capacitance with 1 fF more on net1: net1 self +%.5f fF, out self %+.2e fF" $rise $out]
    list [expr {abs($rise - 1.0) <= 0.005}] [expr {abs($out) < 0.01}]
} -result {1 1}

# Measures of a one-node network, every self value s and coupling m.
proc synthetic_capacitances {self coupling} {
    set measures [dict create]
    for {set bias 0} {$bias < 9} {incr bias} {
        dict set measures c_${bias}_0_1 $coupling
        dict set measures c_${bias}_1_1 [expr {-$self}]
    }
    return $measures
}

test capacitance-read-limits {a ground capacitance of zero passes and one just below zero fails, in either order of self and coupling} -body {
    set network {nodes out devices {}}
    list [dict get [::gf::nt::capacitance_read [synthetic_capacitances 2e-15 2e-15] $network inside] out ground] \
        [error_of {::gf::nt::capacitance_read [synthetic_capacitances 2e-15 2.001e-15] $network past}] \
        [format %.4f [dict get [::gf::nt::capacitance_read [synthetic_capacitances 3e-15 1e-15] $network ok] out ground]]
} -result {0.0 {past: node out has a ground capacitance of -1e-06 pF, below zero} 0.0020}

# Measures of a network of out and n1, out coupled to n1 and n1 to the
# input: terminal 0 is the input, 1 out and 2 n1.
proc coupled_capacitances {self_out out_n1 self_n1 n1_in} {
    set measures [dict create]
    for {set bias 0} {$bias < 27} {incr bias} {
        dict set measures c_${bias}_1_1 [expr {-$self_out}]
        dict set measures c_${bias}_2_1 $out_n1
        dict set measures c_${bias}_2_2 [expr {-$self_n1}]
        dict set measures c_${bias}_0_2 $n1_in
        foreach name {0_1 1_2} {
            dict set measures c_${bias}_$name 0.0
        }
    }
    return $measures
}

test capacitance-read-coupled {a coupling between two nodes leaves the ground of both, each node's own coupling its own; a ground just below zero on the node that the other names fails, in both orders of the couplings' sizes} -body {
    set network {nodes {out n1} devices {} couplings {{n1} {in}}}
    set read [::gf::nt::capacitance_read [coupled_capacitances 5e-15 1e-15 4e-15 0.5e-15] $network coupled]
    set swapped [::gf::nt::capacitance_read [coupled_capacitances 5e-15 0.5e-15 4e-15 1e-15] $network swapped]
    list [lmap node {out n1} {format %.4f [expr {1e3 * [dict get $read $node ground]}]}] \
        [lmap node {out n1} {format %.4f [expr {1e3 * [dict get $read $node couplings]}]}] \
        [lmap node {out n1} {format %.4f [expr {1e3 * [dict get $swapped $node ground]}]}] \
        [format %.4f [expr {1e3 * [dict get [::gf::nt::capacitance_read [coupled_capacitances 5e-15 1e-15 1.5e-15 0.5e-15] $network edge] n1 ground]}]] \
        [error_of {::gf::nt::capacitance_read [coupled_capacitances 5e-15 1e-15 1.499e-15 0.5e-15] $network past}]
} -result {{4.0000 2.5000} {1.0000 0.5000} {4.5000 2.5000} 0.0000 {past: node n1 has a ground capacitance of -1e-06 pF, below zero}}

test capacitance-read-missing {a missing value fails, naming the node} -body {
    list [error_of {::gf::nt::capacitance_read [dict remove [dict get $plain measures] c_26_2_2] $nor2Network nor2}] \
        [error_of {::gf::nt::capacitance_read [dict remove [dict get $plain measures] c_0_0_1] $nor2Network nor2}]
} -result {{nor2: no capacitance c_26_2_2 of node net1} {nor2: no capacitance c_0_0_1 of node out}}

test capacitance-network-mismatch {a network whose nodes are not the entry's fails} -body {
    error_of {::gf::nt::capacitance_job $nor2 [list $nor2A] {nodes {out} devices {}} $supply $settings}
} -result {sg13g2_nor2_1: the network's nodes out are not those of stage Y}

file delete -force $work
cleanupTests
