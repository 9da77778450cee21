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
    # ABC's read_lib refuses a library of fewer than three cell classes, so
    # such a library is mapped by techmap onto its inverter and buffer.
    if {[dict get $library classes] >= 3} {
        set mapping  abc
        set map_step "abc -liberty $liberty_file"
    } else {
        set mapping  techmap
        set map_step "techmap -map $cell_map"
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
    set cells [check_netlist [dict get $files netlist] [dict keys [dict get $library cells]] $mapping]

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
    set arrival     [dict get $path arrival_ns]
    set arrival_sdf [dict get $path_sdf arrival_ns]
    # The SDF holds six digits and the reports four, so they agree to rounding.
    if {abs($arrival - $arrival_sdf) > 3e-4} {
        ::gf::fail "design: arrival $arrival_sdf ns with the SDF read back differs from $arrival ns"
    }

    set result [dict merge $path [dict create \
        cells          $cells \
        mapping        $mapping \
        input_slew_ns  [dict get $options input_slew_ns] \
        load_pf        [dict get $options load_pf] \
        arrival_sdf_ns $arrival_sdf \
        files          $files]]
    ::gf::data::write [dict get $files result] ::gf::design::run $result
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

# Techmap of $_NOT_ and $_BUF_ onto the smallest inverter and buffer
proc ::gf::design::cell_map {library liberty_file} {
    set text "// cell_map.v: generated by ::gf::design::run for $liberty_file; do not edit\n"
    set found 0
    foreach {gate truth} {$_NOT_ {1 0} $_BUF_ {0 1}} {
        set best {}
        dict for {cell data} [dict get $library cells] {
            if {[dict get $data truth] eq $truth && ($best eq ""
                    || [dict get $data area] < [dict get $library cells $best area])} {
                set best $cell
            }
        }
        if {$best eq ""} continue
        incr found [expr {$gate eq {$_NOT_}}]
        set input  [lindex [dict get $library cells $best inputs] 0]
        set output [dict get $library cells $best output]
        append text "module \\$gate (A, Y);\n  input A;\n  output Y;\n" \
            "  $best _TECHMAP_REPLACE_ (.${input}(A), .${output}(Y));\nendmodule\n"
    }
    if {!$found} {
        ::gf::fail "design: $liberty_file has [dict get $library classes] cell classes, too few for ABC (at least 3), and no inverter"
    }
    return $text
}

# ---- mapped netlist ----------------------------------------------------------

# Cell counts of a netlist from write_verilog, which must hold nothing but
# declarations, plain assignments and instances of library cells
proc ::gf::design::check_netlist {netlist library_cells {mapping abc}} {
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
        set note [expr {$mapping eq "techmap"
            ? "\n  (the library has fewer than three cell classes, so only inverters and buffers were mapped)" : ""}]
        ::gf::fail "design: mapped netlist $netlist:\n  [join [lrange $problems 0 9] "\n  "]$note"
    }
    return $cells
}

# ---- timing report -----------------------------------------------------------

# First path of a report_checks report with -fields {slew cap input_pins}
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
