# =============================================================================
# design.test
# Tests of Yosys mapping and OpenSTA timing
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set inv_lib [file join $root tests cases design_inv.lib]
set inv_chain [file join $root designs inv_chain.v]
set adder [file join $root designs adder4.v]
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

# design_inv.lib with a two-input cell made from the inverter's text for each
# entry of CELLS: {name function timing_sense}
proc gate_lib {name cells} {
    set text [slurp $::inv_lib]
    set start [string first "  cell (sg13g2_inv_1)" $text]
    set end [string last "\}" $text]
    set inverter [string range $text $start [expr {$end - 1}]]
    set body [string range $text 0 [expr {$end - 1}]]
    foreach entry $cells {
        lassign $entry cell function sense
        append body [string map [list sg13g2_inv_1 $cell {"!A"} "\"$function\"" negative_unate $sense \
            {related_pin : "A";} {related_pin : "A B";} \
            "    pin (Y) \{" "    pin (B) \{\n      direction : input;\n      capacitance : 0.0031;\n    \}\n    pin (Y) \{"] \
            $inverter]
    }
    return [spit $name "$body\}\n"]
}

# warnings and errors of both tools' logs of a run
proc scan_logs {result} {
    set files [dict get $result files]
    list [::gf::design::scan_log [slurp [dict get $files yosys_log]]] \
        [::gf::design::scan_log [slurp [dict get $files sta_log]]]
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

test design-1.4 {a library of an inverter and a buffer, two cell classes, is mapped by techmap} -body {
    set r [::gf::design::run [class_lib 2] $inv_chain inv_chain [file join $work two]]
    list [dict get $r mapping] [dict get $r cells] [dict get $r gate_types] [dict get $r library_cells]
} -result {techmap {sg13g2_inv_1 40} {} {sg13g2_inv_1 sg13g2_buf_1}}

test design-1.5 {a library of an inverter and a nor2 is mapped by abc onto NOR gates, then by techmap} -body {
    set library [gate_lib design_nor.lib {{sg13g2_nor2_1 !(A|B) negative_unate}}]
    set design [spit and4.v "module and4 (input wire \[3:0\] a, input wire \[3:0\] b, output wire \[3:0\] y);\n  assign y = a & b;\nendmodule\n"]
    set r [::gf::design::run $library $design and4 [file join $work nor] {input_slew_ns 0.05 load_pf 0.01}]
    list [dict get $r mapping] [dict get $r gate_types] [dict get $r classes] [dict get $r library_cells] \
        [dict get $r cells] [scan_logs $r]
} -result {gates NOR 2 {sg13g2_inv_1 sg13g2_nor2_1} {sg13g2_inv_1 8 sg13g2_nor2_1 4} {{} {}}}

test design-1.6 {the adder on the build's nominal cells: abc -g with two classes, abc -liberty with three and four} -body {
    set folder [file join $build lib nominal]
    lmap cells {{inv_1 nor2_1} {inv_1 nor2_1 buf_8} {inv_1 nor2_1 buf_8 xnor2_1}} {
        set text [::gf::read_text [file join $folder header.lib]]
        foreach cell $cells {
            append text [::gf::read_text [file join $folder cells sg13g2_$cell.lib]]
        }
        set library [spit nominal_[llength $cells].lib "$text\}\n"]
        set r [::gf::design::run $library $adder adder4 [file join $work nominal_[llength $cells]] \
            {input_slew_ns 0.107 load_pf 0.0115}]
        list [dict get $r classes] [dict get $r mapping] [dict get $r gate_types] [dict keys [dict get $r cells]] \
            [scan_logs $r]
    }
} -result {{2 gates NOR {sg13g2_inv_1 sg13g2_nor2_1} {{} {}}} {3 abc {} {sg13g2_inv_1 sg13g2_nor2_1} {{} {}}} {4 abc {} {sg13g2_inv_1 sg13g2_nor2_1 sg13g2_xnor2_1} {{} {}}}}

test design-1.7 {two classes that cannot make the adder, an inverter and an xnor2, fail in abc} -body {
    set library [gate_lib design_xnor.lib {{sg13g2_xnor2_1 !(A^B) non_unate}}]
    ::gf::design::run $library $adder adder4 [file join $work xnor]
} -returnCodes error -match glob -result {design: yosys exited with code 1 *ABC failed*}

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

test design-4.5 {every slew and load on the clean run's path lies inside its library's grid; a slew or load just past either end of the grid fails} -body {
    set report [::gf::design::parse_report [slurp [dict get $::clean_run files report]]]
    set slews [lmap point [dict get $report points] {
        expr {[dict get $point cell] in {in out} ? [continue] : [dict get $point slew_ns]}
    }]
    set low [::tcl::mathfunc::min {*}$slews]
    set high [::tcl::mathfunc::max {*}$slews]
    set caps [lmap point [dict get $report points] {
        expr {[dict get $point cell] in {in out} || [dict get $point cap_pf] eq "" ? [continue] : [dict get $point cap_pf]}
    }]
    set cap_low [::tcl::mathfunc::min {*}$caps]
    set cap_high [::tcl::mathfunc::max {*}$caps]
    set inside [list slew [list $low $high] load [list $cap_low $cap_high]]
    list [::gf::design::check_path_grid $report $inside t.rpt] \
        [string match "*the slew of $low ns at * lies outside*" [error_of {::gf::design::check_path_grid $report \
            [dict replace $inside slew [list [expr {$low + 1e-4}] $high]] t.rpt}]] \
        [string match "*the slew of $high ns at * lies outside*" [error_of {::gf::design::check_path_grid $report \
            [dict replace $inside slew [list $low [expr {$high - 1e-4}]]] t.rpt}]] \
        [string match "*the load of $cap_low pF at * lies outside*" [error_of {::gf::design::check_path_grid $report \
            [dict replace $inside load [list [expr {$cap_low + 1e-4}] $cap_high]] t.rpt}]] \
        [string match "*the load of $cap_high pF at * lies outside*" [error_of {::gf::design::check_path_grid $report \
            [dict replace $inside load [list $cap_low [expr {$cap_high - 1e-4}]]] t.rpt}]]
} -result {{} 1 1 1 1}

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

proc cell_entry {area inputs function} {
    dict create area $area inputs $inputs output Y function $function \
        truth [::gf::design::truth $function $inputs]
}

test design-5.6 {gates are matched under any pin order, each onto its smallest cell whichever comes first} -body {
    set common [list inv [cell_entry 1 A !A] andnot [cell_entry 3 {A B} !A&B] aoi [cell_entry 4 {B1 A1 A2} {!((A1&A2)|B1)}]]
    set small [cell_entry 2 {A B} !(A|B)]
    set large [cell_entry 5 {A B} !(A|B)]
    lmap nors [list [list nor_s $small nor_l $large] [list nor_l $large nor_s $small]] {
        set library [dict create cells [dict create {*}$common {*}$nors] classes 4]
        set gates [::gf::design::gate_cells $library]
        list [lsort [dict keys $gates]] [dict get $gates {$_NOR_}] [dict get $gates {$_ANDNOT_}] [dict get $gates {$_AOI3_}] \
            [regexp -all -inline {\S+ _TECHMAP_REPLACE_ [^;]+} [::gf::design::cell_map $library x.lib {$_ANDNOT_ $_AOI3_}]]
    }
} -result [lrepeat 2 [list [list {$_ANDNOT_} {$_AOI3_} {$_NOR_} {$_NOT_}] {cell nor_s pins {A B}} {cell andnot pins {B A}} \
    {cell aoi pins {A1 A2 B1}} {{andnot _TECHMAP_REPLACE_ (.B(A), .A(B), .Y(Y))} {aoi _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y))}}]]

test design-5.7 {a gate map of a library without an inverter fails} -body {
    set library [dict create cells [dict create nor [cell_entry 2 {A B} !(A|B)]] classes 1]
    ::gf::design::cell_map $library x.lib {$_NOR_}
} -returnCodes error -result {design: x.lib has 1 cell classes, too few for ABC (at least 3), and no inverter}

# ---- corners -----------------------------------------------------------------

# A build folder holding nt/results.tcl with RESULTS, and LIBRARY, when given,
# as the near-threshold library of the supply 0.40 V.
proc corner_build {name results {library {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    ::gf::write_text [file join $folder nt results.tcl] "# results.tcl: test input\n[list $results]\n"
    if {$library ne ""} {
        file mkdir [file join $folder lib near_threshold]
        file copy $library [file join $folder lib near_threshold gist_floor_tt_0p40V_25C.lib]
    }
    return $folder
}

# The configuration's input slew is 0.107 ns and its load 0.0115 pF.
test design-6.1 {the near-threshold slew is the nominal one times k_grid by hand, and the load is kept} -body {
    lmap k {239.0 120.5} {
        set inputs [::gf::design::corner_inputs [corner_build hand [list rule {supply 0.40} k_grid $k]] near_threshold]
        list [dict get $inputs input_slew_ns] [dict get $inputs load_pf] [dict get $inputs slew_scale] \
            [dict get $inputs supply] [lrange [file split [dict get $inputs library_file]] end-2 end]
    }
} -result {{25.573 0.0115 239.0 0.40 {lib near_threshold gist_floor_tt_0p40V_25C.lib}} {12.8935 0.0115 120.5 0.40 {lib near_threshold gist_floor_tt_0p40V_25C.lib}}}

test design-6.2 {the nominal corner keeps the configured slew and load on the nominal library} -body {
    set inputs [::gf::design::corner_inputs [file join $work no_build] nominal]
    list [dict get $inputs input_slew_ns] [dict get $inputs load_pf] [dict get $inputs slew_scale] \
        [dict get $inputs supply] [file tail [dict get $inputs library_file]]
} -result {0.107 0.0115 1 1.20 gist_floor_tt_1p20V_25C.lib}

test design-6.3 {a missing or garbled near-threshold results file, or an unknown corner, fails} -body {
    set missing [file join $work no_results]
    file delete -force $missing
    set garbled [file join $work garbled_results]
    ::gf::write_text [file join $garbled nt results.tcl] "rule {supply 0.40} k_grid\n"
    set messages [list [error_of {::gf::design::corner_inputs $missing near_threshold}] \
        [error_of {::gf::design::corner_inputs $garbled near_threshold}]]
    foreach results {{k_grid 239.0} {rule {supply 0.40}} {rule {supply x} k_grid 239.0} {rule {supply 0.40} k_grid 0}} {
        set message [error_of {::gf::design::corner_inputs [corner_build garbled_keys $results] near_threshold}]
        lappend messages [regsub {/\S+/} $message {/}]
    }
    lappend messages [error_of {::gf::design::corner_inputs $missing hot}]
    set messages
} -match glob -result [list "missing data file */no_results/nt/results.tcl" "garbled data file */garbled_results/nt/results.tcl: not one dictionary" \
    {design: /results.tcl holds no rule supply} \
    {design: /results.tcl holds no k_grid} \
    {design: rule supply in /results.tcl is not a positive number: x} \
    {design: k_grid in /results.tcl is not a positive number: 0} \
    {design: corner hot is not built (nominal or near_threshold)}]

test design-6.4 {a missing near-threshold library fails} -body {
    ::gf::design::corner_run [corner_build no_library {rule {supply 0.40} k_grid 239.0}] near_threshold [file join $work no_library out]
} -returnCodes error -match glob -result {design: missing Liberty file */no_library/lib/near_threshold/gist_floor_tt_0p40V_25C.lib}

# The library's slew grid runs from 0.01 to 2.5 ns, so k_grid may run from
# 0.01 / 0.107 = 0.09346 to 2.5 / 0.107 = 23.364.
test design-6.5 {a slew scaled just past either end of the grid fails, and just inside it maps and times the adder} -body {
    set library [gate_lib design_nt.lib {{sg13g2_nor2_1 !(A|B) negative_unate}}]
    lmap k {23.37 23.36 0.0934 0.0935} {
        set folder [corner_build edge_$k [list rule {supply 0.40} k_grid $k] $library]
        if {[catch {::gf::design::corner_run $folder near_threshold [file join $folder out]} r]} {
            set r
        } else {
            list [dict get $r input_slew_ns] [dict get $r mapping] [expr {[dict get $r arrival_ns] > 0}]
        }
    }
} -result [list \
    {design: input_slew_ns 2.50059 ns lies outside the library's slew grid (0.01 to 2.5 ns)} \
    {2.49952 gates 1} \
    {design: input_slew_ns 0.0099938 ns lies outside the library's slew grid (0.01 to 2.5 ns)} \
    {0.0100045 gates 1}]

test design-6.6 {the near-threshold stage writes its result in the build folder} -body {
    set library [gate_lib design_nt.lib {{sg13g2_nor2_1 !(A|B) negative_unate}}]
    set folder [corner_build stage {rule {supply 0.40} k_grid 2.0} $library]
    set printed [::gf::design::command $folder near_threshold]
    set r [::gf::data::read [file join $folder design near_threshold result.tcl]]
    list [expr {$r eq $printed}] [dict get $r corner] [dict get $r supply] [dict get $r input_slew_ns] \
        [dict get $r nominal_input_slew_ns] [dict get $r slew_scale] [dict get $r library_cells]
} -result {1 near_threshold 0.40 0.214 0.107 2.0 {sg13g2_inv_1 sg13g2_nor2_1}}

# The build's own near-threshold library and results; the run writes into a
# scratch folder only.
test design-6.7 {the adder mapped and timed at V_NT on the build's near-threshold library} -body {
    set results [::gf::data::read [file join $build nt results.tcl]]
    set r [::gf::design::corner_run $build near_threshold [file join $work nt_build]]
    set k [dict get $results k_grid]
    set mapped [dict keys [dict get $r cells]]
    list [dict get $r supply] [expr {[dict get $r library_cells] eq [dict get $results written]}] \
        [expr {[dict get $r mapping] eq ([dict get $r classes] >= 3 ? "abc" : "gates")}] \
        [expr {[llength $mapped] > 0 && [llength [lmap cell $mapped {expr {$cell in [dict get $r library_cells] ? [continue] : $cell}}]] == 0}] \
        [expr {[dict get $r input_slew_ns] == [format %.6g [expr {0.107 * $k}]]}] [dict get $r load_pf] \
        [dict get $r startpoint] [dict get $r endpoint] \
        [expr {[dict get $r arrival_ns] > 0}] [expr {[dict get $r arrival_sdf_ns] == [dict get $r arrival_ns]}] \
        [scan_logs $r]
} -result [list [dict get [::gf::data::read [file join $build nt results.tcl]] rule supply] 1 1 1 1 0.0115 {a[0]} cout 1 1 {{} {}}]

file delete -force $work
cleanupTests
