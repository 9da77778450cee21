# =============================================================================
# design.tcl
# Yosys mapping and OpenSTA timing of a small design
# =============================================================================

namespace eval ::gf::design {
    # ABC's scorr prints this line for a network without flip-flops, and every
    # design of this stage is combinational, so the line is no warning.
    variable allow {
        {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
    }
    variable defaults {input_slew_ns {} load_pf {} clock_period_ns 1000}
    variable runs 0

    # Yosys internal gates, their ports and their functions in Liberty syntax
    variable gate_functions {
        $_NOT_    {{A}       {!A}}
        $_BUF_    {{A}       {A}}
        $_AND_    {{A B}     {A&B}}
        $_NAND_   {{A B}     {!(A&B)}}
        $_OR_     {{A B}     {A|B}}
        $_NOR_    {{A B}     {!(A|B)}}
        $_XOR_    {{A B}     {A^B}}
        $_XNOR_   {{A B}     {!(A^B)}}
        $_ANDNOT_ {{A B}     {A&!B}}
        $_ORNOT_  {{A B}     {A|!B}}
        $_MUX_    {{A B S}   {(A&!S)|(B&S)}}
        $_NMUX_   {{A B S}   {!((A&!S)|(B&S))}}
        $_AOI3_   {{A B C}   {!((A&B)|C)}}
        $_OAI3_   {{A B C}   {!((A|B)&C)}}
        $_AOI4_   {{A B C D} {!((A&B)|(C&D))}}
        $_OAI4_   {{A B C D} {!((A|B)&(C|D))}}
    }
}

# ---- entry point -------------------------------------------------------------

proc ::gf::design::run {liberty_file verilog_file top out_dir {options {}}} {
    variable defaults

    # options
    if {[catch {dict merge $defaults $options} merged]} {
        ::gf::fail "design: options are not a dictionary: $options"
    }
    dict for {key value} $merged {
        if {![dict exists $defaults $key]} {
            ::gf::fail "design: unknown option $key (known: [join [dict keys $defaults] {, }])"
        }
        if {$value ne "" && (![::gf::is_number $value] || $value <= 0)} {
            ::gf::fail "design: option $key is not a positive number: $value"
        }
    }
    set options $merged

    # input files
    foreach {what path} [list Liberty $liberty_file Verilog $verilog_file] {
        if {![file isfile $path] || ![file readable $path]} {
            ::gf::fail "design: missing $what file $path"
        }
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $top]} {
        ::gf::fail "design: top module name is not a plain identifier: $top"
    }
    set liberty_file [file normalize $liberty_file]
    set verilog_file [file normalize $verilog_file]
    set out_dir      [file normalize $out_dir]
    foreach path [list $liberty_file $verilog_file $out_dir] {
        if {[regexp {[\s"#;\\@]} $path]} {
            ::gf::fail "design: path holds a character that the tool scripts cannot take: $path"
        }
    }

    # slew and load inside the library grid
    set library [liberty_summary $liberty_file]
    foreach {option axis unit} {input_slew_ns slew ns load_pf load pF} {
        set value [dict get $options $option]
        lassign [dict get $library grid $axis] low high
        if {$value eq ""} {
            dict set options $option [format %.4g [expr {sqrt($low * $high)}]]
        } elseif {$value < $low || $value > $high} {
            ::gf::fail "design: $option $value $unit lies outside the library's $axis grid ($low to $high $unit)"
        }
    }

    set yosys [::gf::program yosys]
    set sta   [::gf::program sta]
    set env   [::gf::program env]

    # output files
    file mkdir $out_dir
    set files [dict create \
        yosys_script [file join $out_dir map.ys] \
        yosys_log    [file join $out_dir yosys.log] \
        netlist      [file join $out_dir ${top}_mapped.v] \
        sta_script   [file join $out_dir sta.tcl] \
        sta_log      [file join $out_dir sta.log] \
        report       [file join $out_dir ${top}_timing.rpt] \
        sdf          [file join $out_dir ${top}.sdf] \
        report_sdf   [file join $out_dir ${top}_timing_sdf.rpt] \
        result       [file join $out_dir ${top}_design.tcl]]
    set cell_map [file join $out_dir cell_map.v]
    file delete -force {*}[dict values $files] $cell_map
    set masks [list $liberty_file $verilog_file $out_dir [file join $::gf::root sta]]

    # Yosys script
    # ABC's read_lib refuses a library of fewer than three cell classes. Such
    # a library is mapped by ABC onto the internal gates that its cells match,
    # then by techmap onto those cells, or onto its inverter and buffer alone
    # when it matches no gate of two or more inputs.
    set gates [gate_cells $library]
    set types [lmap gate [dict keys $gates] {
        if {$gate in {$_NOT_ $_BUF_}} continue
        string trim $gate {$_}
    }]
    if {[dict get $library classes] >= 3} {
        set mapping  abc
        set map_step "abc -liberty $liberty_file"
        set types    {}
    } elseif {[llength $types] && [dict exists $gates {$_NOT_}]} {
        set mapping  gates
        set map_step "abc -g [join $types ,]\ntechmap -map $cell_map"
        ::gf::write_text $cell_map [cell_map $library $liberty_file [dict keys $gates]]
    } else {
        set mapping  techmap
        set map_step "techmap -map $cell_map"
        set types    {}
        ::gf::write_text $cell_map [cell_map $library $liberty_file]
    }
    set template [::gf::read_text [file join $::gf::root sta map.ys.tpl]]
    ::gf::write_text [dict get $files yosys_script] [::gf::spice::fill $template [dict create \
        LIBERTY $liberty_file \
        VERILOG $verilog_file \
        TOP     $top \
        MAP     $map_step \
        NETLIST [dict get $files netlist]] "design: map.ys.tpl"]

    # Yosys run
    # abc can hang under a long TMPDIR, so Yosys gets a short folder of its own
    # under /tmp, which also keeps what a failed abc leaves away from other runs.
    set tmp [file join /tmp gf-yosys-[pid]-[incr [namespace current]::runs]]
    file delete -force $tmp
    file mkdir $tmp
    try {
        run_tool yosys [list $env TMPDIR=$tmp $yosys -s [dict get $files yosys_script]] \
            [dict get $files yosys_log] $masks
    } finally {
        file delete -force $tmp
    }
    check_log [dict get $files yosys_log] yosys $masks
    set cells [check_netlist [dict get $files netlist] [dict keys [dict get $library cells]] $mapping $types]

    # OpenSTA run
    set driver "# sta.tcl: generated by ::gf::design::run; do not edit\n"
    foreach {name value} [list \
        gf_liberty       $liberty_file \
        gf_netlist       [dict get $files netlist] \
        gf_top           $top \
        gf_input_slew_ns [dict get $options input_slew_ns] \
        gf_load_pf       [dict get $options load_pf] \
        gf_period_ns     [dict get $options clock_period_ns] \
        gf_report        [dict get $files report] \
        gf_sdf           [dict get $files sdf] \
        gf_report_sdf    [dict get $files report_sdf]] {
        append driver [list set $name $value] \n
    }
    append driver [list source [file join $::gf::root sta timing.tcl]] \n
    ::gf::write_text [dict get $files sta_script] $driver
    run_tool sta [list $sta -no_init -no_splash -exit [dict get $files sta_script]] \
        [dict get $files sta_log] $masks
    check_log [dict get $files sta_log] sta $masks

    # worst path, before and after the SDF read-back
    set path     [parse_report [::gf::read_text [dict get $files report]] [dict get $files report]]
    set path_sdf [parse_report [::gf::read_text [dict get $files report_sdf]] [dict get $files report_sdf]]
    check_path_grid $path [dict get $library grid] [dict get $files report]
    set arrival     [dict get $path arrival_ns]
    set arrival_sdf [dict get $path_sdf arrival_ns]
    # The SDF holds six digits and the reports four, so they agree to rounding.
    if {abs($arrival - $arrival_sdf) > 3e-4} {
        ::gf::fail "design: arrival $arrival_sdf ns with the SDF read back differs from $arrival ns"
    }

    set result [dict merge $path [dict create \
        cells          $cells \
        mapping        $mapping \
        gate_types     $types \
        library        [dict get $library name] \
        library_cells  [dict keys [dict get $library cells]] \
        classes        [dict get $library classes] \
        input_slew_ns  [dict get $options input_slew_ns] \
        load_pf        [dict get $options load_pf] \
        arrival_sdf_ns $arrival_sdf \
        files          $files]]
    ::gf::data::write [dict get $files result] ::gf::design::run $result
    return $result
}

# ---- stage -------------------------------------------------------------------

# Library, supply, slew and load of a corner. The near-threshold tables keep
# the anchor loads and scale every anchor slew axis by k_grid, so the nominal
# slew is scaled by k_grid and the load is kept.
proc ::gf::design::corner_inputs {build corner} {
    set settings [::gf::config::get design]
    set nominal_slew [dict get $settings input_slew_ns]
    switch -- $corner {
        nominal {
            set supply [::gf::config::get vnom]
            set scale  1
        }
        near_threshold {
            set path [file join $build nt results.tcl]
            set results [::gf::data::read $path]
            foreach {key what} {{rule supply} "rule supply" k_grid k_grid} {
                if {![dict exists $results {*}$key]} {
                    ::gf::fail "design: $path holds no $what"
                }
                set value [dict get $results {*}$key]
                if {![::gf::is_number $value] || $value <= 0} {
                    ::gf::fail "design: $what in $path is not a positive number: $value"
                }
            }
            set supply [dict get $results rule supply]
            set scale  [dict get $results k_grid]
            if {$nominal_slew eq ""} {
                ::gf::fail "design: the near-threshold input slew is the design input_slew_ns times k_grid, and the configuration sets no input_slew_ns"
            }
        }
        default {
            ::gf::fail "design: corner $corner is not built (nominal or near_threshold)"
        }
    }
    set name [::gf::liberty::library_name [::gf::config::get corner] $supply [::gf::config::get temperature]]
    set slew [expr {$nominal_slew eq "" ? "" : [format %.6g [expr {$nominal_slew * $scale}]]}]
    return [dict create \
        corner                $corner \
        supply                $supply \
        library_file          [file join $build lib $corner $name.lib] \
        verilog               [file join $::gf::root [dict get $settings verilog]] \
        top                   [dict get $settings top] \
        nominal_input_slew_ns $nominal_slew \
        slew_scale            $scale \
        input_slew_ns         $slew \
        load_pf               [dict get $settings load_pf]]
}

proc ::gf::design::corner_run {build corner out_dir} {
    set inputs [corner_inputs $build $corner]
    set result [run [dict get $inputs library_file] [dict get $inputs verilog] [dict get $inputs top] $out_dir \
        [dict filter $inputs key input_slew_ns load_pf]]
    return [dict merge $result [dict filter $inputs key corner supply library_file nominal_input_slew_ns slew_scale]]
}

# Runs the stage on a build folder, writes its result and prints it.
proc ::gf::design::command {build corner} {
    set folder [file join $build design $corner]
    set result [corner_run $build $corner $folder]
    ::gf::data::write [file join $folder result.tcl] "gist-floor design" $result
    set top [::gf::config::get design top]
    set mapping [dict get $result mapping]
    if {$mapping eq "gates"} {
        append mapping " ([join [dict get $result gate_types] {, }])"
    }
    puts "design: $top mapped onto [dict get $result library] at [dict get $result supply] V by $mapping,\
        the library offering [join [dict get $result library_cells] {, }]"
    puts "design: cells [join [lmap {cell count} [dict get $result cells] {string cat $cell " " $count}] {, }]"
    puts [format "design: input slew %s ns (%s ns times %s), load %s pF" [dict get $result input_slew_ns] \
        [dict get $result nominal_input_slew_ns] [dict get $result slew_scale] [dict get $result load_pf]]
    puts [format "design: worst path %s to %s, arrival %s ns, %s ns with the SDF read back" \
        [dict get $result startpoint] [dict get $result endpoint] [dict get $result arrival_ns] \
        [dict get $result arrival_sdf_ns]]
    return $result
}

# ---- tools -------------------------------------------------------------------

proc ::gf::design::run_tool {label command log {masks {}}} {
    if {![catch {exec {*}$command >& $log < /dev/null} message options]} {
        return
    }
    set first {}
    if {[file exists $log]} {
        set first [lindex [scan_log [::gf::read_text $log] $masks] 0]
    }
    set context [expr {$first eq "" ? "" : "; first: $first"}]
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        ::gf::fail "design: $label exited with code [lindex $code 2] (log $log)$context"
    }
    ::gf::fail "design: $label failed: $message (log $log)$context"
}

# ---- log scan ----------------------------------------------------------------

# Lines that hold "warning" or "error" in any case and are not on the allow
# list. Only the run's own paths that hold one of these words are taken out
# first, because taking out any other string could hide a word.
proc ::gf::design::scan_log {text {masks {}}} {
    variable allow
    set map {}
    foreach mask [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} $masks] {
        if {[regexp -nocase {warning|error} $mask]} {
            lappend map $mask <path>
        }
    }
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set clean [string trim [string map $map $line]]
        if {[regexp -nocase {warning|error} $clean] && $clean ni $allow} {
            lappend found "line $number: [string trim $line]"
        }
    }
    return $found
}

proc ::gf::design::check_log {log label {masks {}}} {
    set found [scan_log [::gf::read_text $log] $masks]
    if {[llength $found]} {
        set more [expr {[llength $found] > 5 ? "\n  ([llength $found] lines in all)" : ""}]
        ::gf::fail "design: $label log $log holds warnings or errors:\n  [join [lrange $found 0 4] "\n  "]$more"
    }
}

# ---- Liberty -----------------------------------------------------------------

# Cells, functions and the slew and load range common to every delay and
# transition table. The patterns fit the layout of gist-floor's own writer,
# and a syntax error is left to Yosys and OpenSTA, which read the file too.
proc ::gf::design::liberty_summary {path} {
    set text [regsub -all {/\*.*?\*/} [::gf::read_text $path] { }]
    if {![regexp {\mlibrary\s*\(\s*([^\s)]+)\s*\)\s*\{} $text - name]} {
        ::gf::fail "design: $path holds no library group"
    }
    if {![regexp {\mtime_unit\s*:\s*"1ns"\s*;} $text]
            || ![regexp -nocase {\mcapacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $text]} {
        ::gf::fail "design: $path does not give times in ns and loads in pF"
    }

    # cells
    set starts [lmap pair [regexp -all -indices -inline {\mcell\s*\(} $text] {lindex $pair 0}]
    set cells {}
    set signatures {}
    foreach start $starts end [lrange $starts 1 end] {
        set group [string range $text $start [expr {$end eq "" ? "end" : $end - 1}]]
        if {![regexp {^cell\s*\(\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)\s*\{} $group - cell]} {
            ::gf::fail "design: $path: cell group not understood: [string range $group 0 39]"
        }
        if {![regexp {\marea\s*:\s*([^;\s]+)\s*;} $group - area] || ![::gf::is_number $area]} {
            ::gf::fail "design: $path: cell $cell has no numeric area"
        }
        set inputs {}
        set outputs {}
        foreach {- pin body} [regexp -all -inline {\mpin\s*\(\s*([^\s)]+)\s*\)\s*\{([^{}]*)} $group] {
            if {![regexp {\mdirection\s*:\s*(\w+)\s*;} $body - direction]} {
                ::gf::fail "design: $path: pin $pin of cell $cell has no direction"
            }
            switch -- $direction {
                input   { lappend inputs $pin }
                output  { lappend outputs $pin }
                default { ::gf::fail "design: $path: pin $pin of cell $cell has direction $direction" }
            }
            if {$direction eq "output" && ![regexp {\mfunction\s*:\s*"([^"]*)"\s*;} $body - function]} {
                ::gf::fail "design: $path: output $pin of cell $cell has no function"
            }
        }
        if {[llength $outputs] != 1} {
            ::gf::fail "design: $path: cell $cell has [llength $outputs] output pins, not one"
        }
        if {[catch {truth $function $inputs} truth]} {
            ::gf::fail "design: $path: cell $cell: $truth"
        }
        lappend signatures [list [llength $inputs] $truth]
        dict set cells $cell [dict create area $area inputs $inputs output [lindex $outputs 0] \
            function $function truth $truth]
    }
    if {![dict size $cells]} {
        ::gf::fail "design: $path holds no cell"
    }

    # table ranges
    set templates {}
    foreach {- template body} [regexp -all -inline \
            {\mlu_table_template\s*\(\s*([^\s)]+)\s*\)\s*\{([^{}]*)\}} $text] {
        dict set templates $template $body
    }
    set ranges {}
    foreach {- kind template body} [regexp -all -inline \
            {\m(cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\s*([^\s)]+)\s*\)\s*\{([^{}]*)\}} $text] {
        if {![dict exists $templates $template]} {
            ::gf::fail "design: $path: $kind table of unknown template $template"
        }
        set shape [dict get $templates $template]
        foreach number {1 2} axis {slew load} variable {input_net_transition total_output_net_capacitance} {
            if {![regexp "\\mvariable_$number\\s*:\\s*$variable\\s*;" $shape]} {
                ::gf::fail "design: $path: template $template does not have $variable as variable_$number"
            }
            set values [index $path $kind $body $shape $number]
            dict lappend ranges $axis [list [lindex $values 0] [lindex $values end]]
        }
    }
    set grid {}
    dict for {axis pairs} $ranges {
        set low  [::tcl::mathfunc::max {*}[lmap pair $pairs {lindex $pair 0}]]
        set high [::tcl::mathfunc::min {*}[lmap pair $pairs {lindex $pair 1}]]
        if {$low > $high} {
            ::gf::fail "design: the $axis indices of the tables of $path have no common range"
        }
        dict set grid $axis [list $low $high]
    }
    if {![dict size $grid]} {
        ::gf::fail "design: $path holds no delay or transition table"
    }
    return [dict create name $name cells $cells classes [llength [lsort -unique $signatures]] grid $grid]
}

# Sorted values of index_NUMBER of a table, or else of its template
proc ::gf::design::index {path kind body shape number} {
    foreach text [list $body $shape] {
        if {![regexp "\\mindex_$number\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $text - list]} continue
        set values [regexp -all -inline {[^\s,]+} $list]
        if {![llength $values] || 0 in [lmap value $values {::gf::is_number $value}]} {
            ::gf::fail "design: $path: index_$number of a $kind table is not a list of numbers: \"$list\""
        }
        return [lsort -real $values]
    }
    ::gf::fail "design: $path: a $kind table has no index_$number"
}

# Output of FUNCTION for every row, where input k is bit k of the row number.
proc ::gf::design::truth {function inputs} {
    set rows {}
    for {set row 0} {$row < (1 << [llength $inputs])} {incr row} {
        set values {}
        set bit 0
        foreach input $inputs {
            dict set values $input [expr {($row >> $bit) & 1}]
            incr bit
        }
        lappend rows [::gf::logic::evaluate $function $values]
    }
    return $rows
}

# ---- gate map ----------------------------------------------------------------

# Smallest cell of the library for each internal gate that one of its cells
# matches, with the cell pin taken by each gate port
proc ::gf::design::gate_cells {library} {
    variable gate_functions
    set found {}
    dict for {gate entry} $gate_functions {
        lassign $entry ports function
        dict for {cell data} [dict get $library cells] {
            set inputs [dict get $data inputs]
            if {[llength $inputs] != [llength $ports]} continue
            if {[dict exists $found $gate]
                    && [dict get $data area] >= [dict get $library cells [dict get $found $gate cell] area]} continue
            foreach order [permutations $inputs] {
                if {[gate_truth $function $ports $order $inputs] eq [dict get $data truth]} {
                    dict set found $gate [dict create cell $cell pins $order]
                    break
                }
            }
        }
    }
    return $found
}

# Truth table of a gate over the cell's input order, where gate port k is
# driven by cell pin k of ORDER
proc ::gf::design::gate_truth {function ports order inputs} {
    set rows {}
    for {set row 0} {$row < (1 << [llength $inputs])} {incr row} {
        set values {}
        foreach port $ports pin $order {
            dict set values $port [expr {($row >> [lsearch -exact $inputs $pin]) & 1}]
        }
        lappend rows [::gf::logic::evaluate $function $values]
    }
    return $rows
}

proc ::gf::design::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set orders {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach order [permutations $rest] {
            lappend orders [linsert $order 0 $item]
        }
    }
    return $orders
}

# Techmap of internal gates (by default $_NOT_ and $_BUF_) onto the smallest
# cell that matches each
proc ::gf::design::cell_map {library liberty_file {gates {$_NOT_ $_BUF_}}} {
    variable gate_functions
    set text "// cell_map.v: generated by ::gf::design::run for $liberty_file; do not edit\n"
    set found [gate_cells $library]
    if {![dict exists $found {$_NOT_}]} {
        ::gf::fail "design: $liberty_file has [dict get $library classes] cell classes, too few for ABC (at least 3), and no inverter"
    }
    foreach gate $gates {
        if {![dict exists $found $gate]} continue
        set ports  [lindex [dict get $gate_functions $gate] 0]
        set cell   [dict get $found $gate cell]
        set output [dict get $library cells $cell output]
        set connections [lmap port $ports pin [dict get $found $gate pins] {string cat . $pin ( $port )}]
        lappend connections [string cat . $output (Y)]
        append text "module \\$gate ([join $ports {, }], Y);\n  input [join $ports {, }];\n  output Y;\n" \
            "  $cell _TECHMAP_REPLACE_ ([join $connections {, }]);\nendmodule\n"
    }
    return $text
}

# ---- mapped netlist ----------------------------------------------------------

# Cell counts of a netlist from write_verilog, which must hold nothing but
# declarations, plain assignments and instances of library cells
proc ::gf::design::check_netlist {netlist library_cells {mapping abc} {types {}}} {
    set text [::gf::read_text $netlist]
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    regsub -all {\mendmodule\M} $text {endmodule;} text
    set counts {}
    set problems {}
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement { }]]
        if {$statement eq ""} continue
        regexp {^\S+} $statement first
        switch -- $first {
            module - endmodule - input - output - inout - wire {}
            assign {
                regsub -all {\\\S+} $statement {N} plain
                set equals [string first = $plain]
                if {$equals < 0 || [regexp {[~&|^!?+\-*/%<>=]} [string range $plain $equals+1 end]]} {
                    lappend problems "logic not mapped to a cell: $statement"
                }
            }
            reg - always - initial - function - task - generate - specify - integer -
            real - parameter - localparam - defparam - supply0 - supply1 - tri {
                lappend problems "not a cell: $statement"
            }
            default {
                if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*) (\\\S+ |[A-Za-z_][A-Za-z0-9_$]*) ?\(} $statement - type]} {
                    dict incr counts [string trimleft $type \\]
                } else {
                    lappend problems "statement not understood: [string range $statement 0 79]"
                }
            }
        }
    }
    set cells {}
    foreach type [lsort [dict keys $counts]] {
        set count [dict get $counts $type]
        if {$type in $library_cells} {
            dict set cells $type $count
        } else {
            lappend problems "cell $type ($count instances) is not in the library"
        }
    }
    if {![dict size $cells]} {
        lappend problems "no cell of the library"
    }
    if {[llength $problems]} {
        switch -- $mapping {
            techmap { set note "\n  (the library has fewer than three cell classes, so only inverters and buffers were mapped)" }
            gates   { set note "\n  (the library has fewer than three cell classes, so only the gates [join $types {, }] and inverters were mapped)" }
            default { set note "" }
        }
        ::gf::fail "design: mapped netlist $netlist:\n  [join [lrange $problems 0 9] "\n  "]$note"
    }
    return $cells
}

# ---- timing report -----------------------------------------------------------

# First path of a report_checks report with -fields {slew cap input_pins}
# Every slew at a cell's input and every load at a cell's output on the
# path must lie inside the library's grid {slew {low high} load {low high}},
# to the report's four decimals, so that no table is extrapolated.
proc ::gf::design::check_path_grid {path grid where} {
    foreach point [dict get $path points] {
        if {[dict get $point cell] in {in out}} continue
        foreach {key axis unit} {slew_ns slew ns cap_pf load pF} {
            set value [dict get $point $key]
            if {$value eq ""} continue
            lassign [dict get $grid $axis] low high
            if {$value < $low - 5e-5 || $value > $high + 5e-5} {
                ::gf::fail "design: $where: the $axis of $value $unit at [dict get $point pin] lies outside the library's $axis grid ($low to $high $unit)"
            }
        }
    }
}

proc ::gf::design::parse_report {text {where report}} {
    if {[regexp -nocase {no paths found} $text]} {
        ::gf::fail "design: $where: no paths found"
    }
    if {![regexp -line {^Startpoint: (\S+)} $text - startpoint]
            || ![regexp -line {^Endpoint: (\S+)} $text - endpoint]} {
        ::gf::fail "design: $where holds no path (no Startpoint or Endpoint line)"
    }
    set arrival {}
    set points  {}
    set path    {}
    set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        if {[regexp "^\\s*($number)\\s+data arrival time\\s*$" $line - arrival]} {
            break
        }
        if {![regexp "^\\s*((?:$number\\s+)+)(\\^|v)\\s+(\\S+) \\((\[^)\]*)\\)\\s*$" $line - numbers edge pin cell]} {
            continue
        }
        set numbers [regexp -all -inline {\S+} $numbers]
        switch [llength $numbers] {
            4       { lassign $numbers cap slew delay time }
            3       { set cap {} ; lassign $numbers slew delay time }
            default { ::gf::fail "design: $where: path point not understood: [string trim $line]" }
        }
        lappend path $pin
        lappend points [dict create pin $pin cell $cell edge [expr {$edge eq "^" ? "rise" : "fall"}] \
            slew_ns $slew cap_pf $cap delay_ns $delay time_ns $time]
    }
    if {$arrival eq ""} {
        ::gf::fail "design: $where holds no \"data arrival time\" line"
    }
    if {![llength $path]} {
        ::gf::fail "design: $where holds no path points"
    }
    return [dict create startpoint $startpoint endpoint $endpoint arrival_ns $arrival \
        path $path points $points]
}
