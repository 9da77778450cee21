# =============================================================================
# design.test
# Tests of Yosys mapping and OpenSTA timing
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib load.tcl]

set inv_lib [file join $root tests cases design_inv.lib]
set inv_chain [file join $root designs inv_chain.v]
# A short folder, because abc can hang under a long TMPDIR.
set work /tmp/gf-design-test-[pid]
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# design_inv.lib with a buffer and, for three classes, a nand2, both made from
# the inverter's text
proc class_lib {classes} {
    set text [slurp $::inv_lib]
    set start [string first "  cell (sg13g2_inv_1)" $text]
    set end [string last "\}" $text]
    set inverter [string range $text $start [expr {$end - 1}]]
    set buffer [string map {sg13g2_inv_1 sg13g2_buf_1 {"!A"} {"A"} negative_unate positive_unate} $inverter]
    set nand [string map [list sg13g2_inv_1 sg13g2_nand2_1 {"!A"} {"!(A&B)"} \
        {related_pin : "A";} {related_pin : "A B";} \
        "    pin (Y) \{" "    pin (B) \{\n      direction : input;\n      capacitance : 0.0031;\n    \}\n    pin (Y) \{"] \
        $inverter]
    if {$classes == 2} {
        return [spit design_two.lib "[string range $text 0 [expr {$end - 1}]]$buffer\}\n"]
    }
    return [spit design_three.lib "[string range $text 0 [expr {$end - 1}]]$buffer$nand\}\n"]
}

# one cell and one table per entry of TABLES: {template index_1 index_2}
proc small_lib {name tables} {
    set text "library (small) \{\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n"
    append text "  lu_table_template (t) \{\n    variable_1 : input_net_transition;\n"
    append text "    variable_2 : total_output_net_capacitance;\n    index_1 (\"1, 2\");\n    index_2 (\"1, 2\");\n  \}\n"
    append text "  cell (inv) \{\n    area : 1;\n    pin (A) \{\n      direction : input;\n    \}\n"
    append text "    pin (Y) \{\n      direction : output;\n      function : \"!A\";\n      timing () \{\n"
    foreach table $tables kind {cell_rise cell_fall rise_transition fall_transition} {
        if {$table eq ""} continue
        lassign $table template index_1 index_2
        append text "        $kind ($template) \{\n          index_1 (\"$index_1\");\n          index_2 (\"$index_2\");\n        \}\n"
    }
    append text "      \}\n    \}\n  \}\n\}\n"
    return [spit $name $text]
}

set clean_run {}

test design-1.1 {inverter chain on the hand-written one-inverter library: clean} -body {
    set ::clean_run [::gf::design::run $inv_lib $inv_chain inv_chain [file join $work clean]]
    set r $::clean_run
    list [dict get $r cells] [dict get $r mapping] [llength [dict get $r path]] \
        [lindex [dict get $r path] 0] [lindex [dict get $r path] end] \
        [expr {[dict get $r arrival_ns] > 0}] \
        [expr {[dict get $r arrival_ns] == [dict get [lindex [dict get $r points] end] time_ns]}] \
        [expr {[dict get $r arrival_sdf_ns] == [dict get $r arrival_ns]}]
} -result {{sg13g2_inv_1 40} techmap 12 {a[0]} {y[0]} 1 1 1}

test design-1.2 {clean run: logs scan clean, report and SDF written, inputs inside the grid} -body {
    set r $::clean_run
    set files [dict get $r files]
    list [::gf::design::scan_log [slurp [dict get $files yosys_log]]] \
        [::gf::design::scan_log [slurp [dict get $files sta_log]]] \
        [file exists [dict get $files sdf]] [file exists [dict get $files report]] \
        [dict get $r input_slew_ns] [dict get $r load_pf] \
        [dict get [::gf::data::read [dict get $files result]] cells]
} -result {{} {} 1 1 0.1581 0.01732 {sg13g2_inv_1 40}}

test design-1.3 {a library with three cell classes is mapped by abc} -body {
    set design [spit and4.v "module and4 (input wire \[3:0\] a, input wire \[3:0\] b, output wire \[3:0\] y);\n  assign y = a & b;\nendmodule\n"]
    set r [::gf::design::run [class_lib 3] $design and4 [file join $work abc] {input_slew_ns 0.05 load_pf 0.01}]
    list [dict get $r mapping] [dict exists $r cells sg13g2_nand2_1] \
        [expr {[llength [dict get $r path]] >= 4}] [dict get $r input_slew_ns]
} -result {abc 1 1 0.05}

test design-1.4 {a library with two cell classes is mapped by techmap} -body {
    set r [::gf::design::run [class_lib 2] $inv_chain inv_chain [file join $work two]]
    list [dict get $r mapping] [dict get $r cells]
} -result {techmap {sg13g2_inv_1 40}}

test design-2.1 {a Liberty with a syntax error fails} -body {
    set bad [spit design_syntax.lib [string map {{direction : input;} {direction input;}} [slurp $inv_lib]]]
    ::gf::design::run $bad $inv_chain inv_chain [file join $work syntax]
} -returnCodes error -match glob -result {*design_syntax.lib: pin A of cell sg13g2_inv_1 has no direction}

test design-2.2 {a missing Liberty fails} -body {
    ::gf::design::run [file join $work no_such.lib] $inv_chain inv_chain [file join $work missing]
} -returnCodes error -match glob -result {design: missing Liberty file *no_such.lib}

test design-2.3 {a design that uses a cell not in the library fails (yosys exits non-zero)} -body {
    set design [spit foreign.v "module foreign (input wire a, input wire b, output wire y);\n  sg13g2_nand2_1 u1 (.A(a), .B(b), .Y(y));\nendmodule\n"]
    ::gf::design::run $inv_lib $design foreign [file join $work foreign]
} -returnCodes error -match glob -result {design: yosys exited with code 1 *sg13g2_nand2_1*is not part of the design*}

test design-2.4 {a netlist with a cell not in the library, or unmapped logic, fails the netlist check} -body {
    set netlist [spit check_mapped.v "module t(a, y);\n  input a;\n  output y;\n  wire n;\n  sg13g2_inv_1 _0_ (\n    .A(a),\n    .Y(n)\n  );\n  sg13g2_nand2_1 _1_ (\n    .A(n),\n    .B(a),\n    .Y(y)\n  );\n  assign m = n & a;\nendmodule\n"]
    ::gf::design::check_netlist $netlist {sg13g2_inv_1}
} -returnCodes error -match glob -result {*logic not mapped to a cell: assign m = n & a*cell sg13g2_nand2_1 (1 instances) is not in the library*}

test design-2.5 {a netlist with no cell of the library fails; a clean one gives the counts} -body {
    set empty [spit empty_mapped.v "module t(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n"]
    set good [spit good_mapped.v "module t(a, y);\n  input a;\n  output y;\n  wire n;\n  sg13g2_inv_1 _0_ (.A(a), .Y(n));\n  sg13g2_inv_1 \\g1\[0\].u  (.A(n), .Y(y));\nendmodule\n"]
    list [catch {::gf::design::check_netlist $empty {sg13g2_inv_1}} message] $message \
        [::gf::design::check_netlist $good {sg13g2_inv_1}]
} -match glob -result {1 {*no cell of the library*} {sg13g2_inv_1 2}}

test design-2.6 {the library's design only maps inverters: an AND gate is left unmapped and fails} -body {
    set design [spit and2.v "module and2 (input wire \[1:0\] a, output wire y);\n  assign y = a\[0\] & a\[1\];\nendmodule\n"]
    ::gf::design::run $inv_lib $design and2 [file join $work and2]
} -returnCodes error -match glob -result {*logic not mapped to a cell*fewer than three cell classes*}

test design-2.7 {an input slew outside the library's grid fails} -body {
    ::gf::design::run $inv_lib $inv_chain inv_chain [file join $work grid] {input_slew_ns 3.0}
} -returnCodes error -result {design: input_slew_ns 3.0 ns lies outside the library's slew grid (0.01 to 2.5 ns)}

test design-2.8 {a missing executable fails} -body {
    set saved $::env(PATH)
    file mkdir [file join $work empty_bin]
    set ::env(PATH) [file join $work empty_bin]
    try {
        ::gf::design::run $inv_lib $inv_chain inv_chain [file join $work no_tools]
    } finally {
        set ::env(PATH) $saved
    }
} -returnCodes error -result {yosys is not on PATH}

test design-2.9 {a warning in the OpenSTA log fails the run} -body {
    set bad [spit design_sense.lib [string map {{timing_sense : negative_unate;} {timing_sense : bogus_unate;}} [slurp $inv_lib]]]
    ::gf::design::run $bad $inv_chain inv_chain [file join $work sense]
} -returnCodes error -match glob -result {design: sta log * holds warnings or errors:*unknown timing_sense bogus_unate*}

test design-2.10 {a warning in the Yosys log fails the run} -body {
    set design [spit undriven.v "module undriven (input wire a, output wire \[1:0\] y);\n  wire n;\n  assign y\[0\] = ~a;\n  assign y\[1\] = ~n;\nendmodule\n"]
    ::gf::design::run $inv_lib $design undriven [file join $work undriven]
} -returnCodes error -match glob -result {design: yosys log * holds warnings or errors:*has no driver*Warnings: 1 unique messages, 2 total*}

test design-2.11 {a tool that exits non-zero fails} -body {
    set log [file join $work tool.log]
    ::gf::design::run_tool demo {sh -c {echo Error: broken; exit 3}} $log {}
} -returnCodes error -match glob -result {design: demo exited with code 3 (log *tool.log); first: line 1: Error: broken}

test design-2.12 {a slew or load just past either end of the grid fails} -body {
    lmap {option value} {input_slew_ns 2.5001 input_slew_ns 0.0099 load_pf 0.3001 load_pf 0.00099} {
        catch {::gf::design::run $inv_lib $inv_chain inv_chain [file join $work edge] [list $option $value]} message
        set message
    }
} -result [list \
    {design: input_slew_ns 2.5001 ns lies outside the library's slew grid (0.01 to 2.5 ns)} \
    {design: input_slew_ns 0.0099 ns lies outside the library's slew grid (0.01 to 2.5 ns)} \
    {design: load_pf 0.3001 pF lies outside the library's load grid (0.001 to 0.3 pF)} \
    {design: load_pf 0.00099 pF lies outside the library's load grid (0.001 to 0.3 pF)}]

test design-2.13 {a Liberty syntax error outside the cells fails in Yosys or in OpenSTA} -body {
    set text [slurp $inv_lib]
    set yosys [spit design_yosys.lib [string map {{delay_model : table_lookup;} {delay_model table_lookup;}} $text]]
    set sta [spit design_sta.lib [string map {{nom_process : 1;} {nom_process : 1 2;}} $text]]
    list [catch {::gf::design::run $yosys $inv_chain inv_chain [file join $work syntax_yosys]} message] $message \
        [catch {::gf::design::run $sta $inv_chain inv_chain [file join $work syntax_sta]} message] $message
} -match glob -result {1 {design: yosys exited with code 1 *Syntax error in liberty file*} 1 {design: sta exited with code 1 *design_sta.lib line * syntax error*}}

test design-2.14 {garbled options, an unknown option or a value that is not positive fail} -body {
    lmap options {{input_slew_ns} {slew 0.1} {load_pf 0} {clock_period_ns x}} {
        catch {::gf::design::run $inv_lib $inv_chain inv_chain [file join $work options] $options} message
        set message
    }
} -result {{design: options are not a dictionary: input_slew_ns} {design: unknown option slew (known: input_slew_ns, load_pf, clock_period_ns)} {design: option load_pf is not a positive number: 0} {design: option clock_period_ns is not a positive number: x}}

test design-3.1 {a log line with a real warning fails the log scan} -body {
    set text "Executing ABC pass.\nWarning: Replacing memory \\m with list of registers.\nEnd of script.\n"
    set log [spit warning.log $text]
    list [::gf::design::scan_log $text] \
        [catch {::gf::design::check_log $log yosys} message] [string match {*holds warnings or errors*line 2: Warning: Replacing*} $message] \
        [::gf::design::scan_log "Error: cannot read file x.lib.\nerror in line 3\n"]
} -result {{{line 2: Warning: Replacing memory \m with list of registers.}} 1 1 {{line 1: Error: cannot read file x.lib.} {line 2: error in line 3}}}

test design-3.2 {the allow list lets through only its exact lines and hides no real warning} -body {
    set allowed {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
    set text [join [list \
        "  $allowed  " \
        "$allowed Warning: something else" \
        {ABC: Warning: The network is combinational.} \
        {ABC: Warning: Cannot map the network.} \
        "Warnings: 1 unique messages, 1 total" \
        {WARNING: yosys upper case}] \n]
    ::gf::design::scan_log $text
} -result [list \
    {line 2: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). Warning: something else} \
    {line 3: ABC: Warning: The network is combinational.} \
    {line 4: ABC: Warning: Cannot map the network.} \
    {line 5: Warnings: 1 unique messages, 1 total} \
    {line 6: WARNING: yosys upper case}]

test design-3.3 {the run's own paths are masked in the scan, but a warning on the same line is not} -body {
    set masks {/tmp/errors/lib.lib /tmp/plain/x.v}
    ::gf::design::scan_log "Reading /tmp/errors/lib.lib\nWarning: in /tmp/errors/lib.lib\nReading /tmp/plain/x.v\n" $masks
} -result {{line 2: Warning: in /tmp/errors/lib.lib}}

test design-4.1 {a report with no path fails} -body {
    ::gf::design::parse_report "No paths found.\n" t.rpt
} -returnCodes error -result {design: t.rpt: no paths found}

test design-4.2 {a report without a data arrival time line fails} -body {
    ::gf::design::parse_report [string map {{data arrival time} {data time}} [slurp [dict get $::clean_run files report]]] t.rpt
} -returnCodes error -result {design: t.rpt holds no "data arrival time" line}

test design-4.3 {the report parser reads the path points of the clean run} -body {
    set report [::gf::design::parse_report [slurp [dict get $::clean_run files report]]]
    set first [lindex [dict get $report points] 1]
    set stage [lindex [dict get $report points] 2]
    list [dict get $first pin] [dict get $first cell] [dict get $first cap_pf] \
        [dict get $stage pin] [expr {[dict get $stage delay_ns] > 0}] [dict get $stage cap_pf] \
        [dict get $report startpoint] [dict get $report endpoint]
} -result {_00_/A sg13g2_inv_1 {} _00_/Y 1 0.0030 {a[0]} {y[0]}}

test design-4.4 {a path point with a missing column fails} -body {
    set text [slurp [dict get $::clean_run files report]]
    regsub {(\n\s+)\S+\s+(\S+\s+\S+ v _00_/A)} $text {\1\2} text
    ::gf::design::parse_report $text t.rpt
} -returnCodes error -result {design: t.rpt: path point not understood: 0.0000    0.0000 v _00_/A (sg13g2_inv_1)}

test design-5.1 {library summary of the hand-written library: one class, grid, truth table} -body {
    set summary [::gf::design::liberty_summary $inv_lib]
    list [dict get $summary name] [dict get $summary classes] [dict get $summary grid] \
        [dict get $summary cells sg13g2_inv_1 truth] \
        [::gf::design::truth {!((A1*A2)+B1)} {A1 A2 B1}] [::gf::design::truth {(A B)' ^ C} {A B C}]
} -result {design_inv_test 1 {slew {0.01 2.5} load {0.001 0.3}} {1 0} {1 1 1 0 0 0 0 0} {1 1 1 0 0 0 0 1}}

test design-5.2 {the grid is the range common to every table, whichever table comes first} -body {
    set narrow {t {0.02, 0.5, 2.5} {0.001, 0.2}}
    set wide {t {0.01, 0.5, 2.0} {0.002, 0.3}}
    list [dict get [::gf::design::liberty_summary [small_lib narrow_first.lib [list $narrow $wide]]] grid] \
        [dict get [::gf::design::liberty_summary [small_lib wide_first.lib [list $wide $narrow]]] grid]
} -result {{slew {0.02 2.0} load {0.002 0.2}} {slew {0.02 2.0} load {0.002 0.2}}}

test design-5.3 {tables without a common range, a garbled index or an unknown template fail} -body {
    lmap {name tables} {
        apart.lib    {{t {0.01, 0.02} {0.001, 0.3}} {t {0.03, 0.04} {0.001, 0.3}}}
        garbled.lib  {{t {0.01, 0.x2} {0.001, 0.3}}}
        template.lib {{u {0.01, 0.02} {0.001, 0.3}}}
    } {
        catch {::gf::design::liberty_summary [small_lib $name $tables]} message
        regsub {^design: \S+: } $message {} message
        set message
    }
} -match glob -result {{design: the slew indices of the tables of *apart.lib have no common range} {index_1 of a cell_rise table is not a list of numbers: "0.01, 0.x2"} {cell_rise table of unknown template u}}

test design-5.4 {a library in other units, without cells, tables or with a garbled function fails} -body {
    set other [string map {{time_unit : "1ns";} {time_unit : "1ps";}} [slurp $inv_lib]]
    set empty [string range [slurp $inv_lib] 0 [string first "  cell (" [slurp $inv_lib]]-1]\}\n
    set garbled [string map {{"!A"} {"!(A"}} [slurp $inv_lib]]
    set untimed [slurp [small_lib untimed.lib {}]]
    lmap {name text} [list other.lib $other empty.lib $empty untimed.lib $untimed garbled.lib $garbled] {
        catch {::gf::design::liberty_summary [spit $name $text]} message
        regsub {^design: \S+?(: | )} $message {} message
        set message
    }
} -result {{does not give times in ns and loads in pF} {holds no cell} {holds no delay or transition table} {cell sg13g2_inv_1: unbalanced parentheses in function "!(A"}}

test design-5.5 {the techmap takes the smallest inverter, whichever comes first} -body {
    set small {area 1 inputs A output Y function !A truth {1 0}}
    set large {area 2 inputs A output Y function !A truth {1 0}}
    lmap cells [list [list inv_s $small inv_l $large] [list inv_l $large inv_s $small]] {
        regexp -inline {\S+ _TECHMAP_REPLACE_} [::gf::design::cell_map [dict create cells $cells classes 1] x.lib]
    }
} -result {{{inv_s _TECHMAP_REPLACE_}} {{inv_s _TECHMAP_REPLACE_}}}

file delete -force $work
cleanupTests
