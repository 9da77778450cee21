# =============================================================================
# kit.tcl
# IHP SG13G2 paths, cell netlists, mismatch, Liberty header, LEF
# =============================================================================

namespace eval ::gf::kit {
    variable known_kits {ihp-sg13g2}

    # Kit files relative to the kit's root.
    variable files {
        netlist    libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
        corners    libs.tech/ngspice/models/cornerMOSlv.lib
        mismatch   libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
        spiceinit  libs.tech/ngspice/.spiceinit
        liberty    libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
        lef        libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    }

    # Header attributes taken from the kit's typical 1.20 V Liberty.
    variable header_attributes {
        time_unit current_unit voltage_unit leakage_power_unit
        pulling_resistance_unit capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }

    # Transistor models of the core cells and their kind.
    variable models {
        sg13_lv_nmos nmos
        sg13_lv_pmos pmos
    }
}

# ---- paths -------------------------------------------------------------------

proc ::gf::kit::root {} {
    variable known_kits
    set name [::gf::config::get kit]
    if {$name ni $known_kits} {
        ::gf::fail "unknown kit '$name'; known kits: [join $known_kits {, }]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::gf::fail "missing kit: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $path]} {
        ::gf::fail "missing kit: $path does not exist"
    }
    return $path
}

proc ::gf::kit::path {item} {
    variable files
    if {![dict exists $files $item]} {
        ::gf::fail "no kit file is known as $item"
    }
    set path [file join [root] [dict get $files $item]]
    if {![file isfile $path]} {
        ::gf::fail "missing kit file: $path"
    }
    return $path
}

# ---- SPICE numbers -----------------------------------------------------------

proc ::gf::kit::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $lower -> mantissa suffix]} {
        ::gf::fail "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# ---- cell netlists -----------------------------------------------------------

proc ::gf::kit::netlists {} {
    variable models
    variable cache_netlists
    set path [path netlist]
    if {[info exists cache_netlists($path)]} {
        return $cache_netlists($path)
    }

    # continuation lines joined first
    set lines {}
    foreach line [split [::gf::read_text $path] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    set current ""
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match "\\**" $trimmed]} continue
        set words [regexp -all -inline {\S+} $trimmed]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current [dict create ports [lrange $words 2 end] \
                transistors {} lines {} path $path]
            continue
        }
        if {$keyword eq ".ends"} {
            set current ""
            continue
        }
        if {$current eq ""} continue
        dict with cells $current {
            lappend lines $trimmed
        }
        if {![string match -nocase x* [lindex $words 0]]} {
            ::gf::fail "$path: cell $current holds '$trimmed', which is no subcircuit call"
        }
        set model [lindex $words 5]
        if {![dict exists $models $model]} {
            continue
        }
        set device [dict create name [lindex $words 0] kind [dict get $models $model] \
            model $model d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] \
            b [lindex $words 4] ng 1 m 1]
        foreach assignment [lrange $words 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $assignment -> key value]} {
                ::gf::fail "$path: cell $current: garbled parameter '$assignment'"
            }
            set key [string tolower $key]
            switch -- $key {
                w  { dict set device w_um [expr {[spice_number $value] * 1e6}] }
                l  { dict set device l_um [expr {[spice_number $value] * 1e6}] }
                ng { dict set device ng [expr {int([spice_number $value])}] }
                m  { dict set device m  [expr {int([spice_number $value])}] }
            }
        }
        foreach key {w_um l_um} {
            if {![dict exists $device $key]} {
                ::gf::fail "$path: cell $current: [dict get $device name] has no [string index $key 0]"
            }
        }
        dict with cells $current {
            lappend transistors $device
        }
    }
    set cache_netlists($path) $cells
    return $cells
}

proc ::gf::kit::cell {name} {
    set cells [netlists]
    if {![dict exists $cells $name]} {
        ::gf::fail "unknown cell '$name'; the kit holds: [join [lsort [dict keys $cells]] {, }]"
    }
    set cell [dict get $cells $name]
    if {[llength [dict get $cell transistors]] == 0} {
        ::gf::fail "cell $name holds no core transistor"
    }
    return $cell
}

# ---- mismatch ----------------------------------------------------------------

proc ::gf::kit::mismatch {} {
    set path [path mismatch]
    set result [dict create path $path]
    foreach line [split [::gf::read_text $path] \n] {
        if {[regexp {^\s*\.param\s+sg13g2_lv_(nmos|pmos)_delvto_mm\s*=\s*(\S+)} $line -> kind value]} {
            dict set result $kind [spice_number $value]
            dict set result ${kind}_parameter sg13g2_lv_${kind}_delvto_mm
        }
    }
    foreach kind {nmos pmos} {
        if {![dict exists $result $kind]} {
            ::gf::fail "$path holds no sg13g2_lv_${kind}_delvto_mm"
        }
    }
    return $result
}

# The kit's transistor subcircuit draws delvto with a sigma of
# delvto_mm / sqrt(m W L), with W and L in um.
proc ::gf::kit::sigma_vt {device} {
    set statistics [mismatch]
    set area [expr {[dict get $device m] * [dict get $device w_um] * [dict get $device l_um]}]
    if {$area <= 0} {
        ::gf::fail "transistor [dict get $device name] has no area"
    }
    return [expr {[dict get $statistics [dict get $device kind]] / sqrt($area)}]
}

# ---- Liberty header ----------------------------------------------------------

proc ::gf::kit::liberty_header {} {
    variable header_attributes
    set path [path liberty]
    set text [::gf::read_text $path]
    set stop [string first "operating_conditions" $text]
    if {$stop < 0} {
        ::gf::fail "$path: no operating_conditions group"
    }
    set head [string range $text 0 $stop]
    set result [dict create path $path]
    foreach name $header_attributes {
        if {[regexp "\\m$name\\s*:\\s*(\[^;\]+);" $head -> value]} {
            dict set result $name [string trim $value]
        } elseif {[regexp "\\m$name\\s*\\((\[^)\]+)\\)\\s*;" $head -> value]} {
            dict set result $name "([string trim $value])"
        } else {
            ::gf::fail "$path: header attribute $name is missing"
        }
    }
    return $result
}

# ---- LEF ---------------------------------------------------------------------

proc ::gf::kit::lef_macro {name} {
    set path [path lef]
    set text [::gf::read_text $path]
    if {![regexp "\nMACRO $name\n(.*?)\nEND $name\n" $text -> body]} {
        ::gf::fail "$path holds no MACRO $name"
    }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        ::gf::fail "$path: MACRO $name has no SIZE"
    }
    set pins [dict create]
    foreach {match pin direction} [regexp -all -inline {PIN\s+(\S+)\s+DIRECTION\s+(\S+)\s*;} $body] {
        dict set pins $pin [string tolower $direction]
    }
    return [dict create width $width height $height area [expr {$width * $height}] pins $pins]
}

# ---- stage output ------------------------------------------------------------

# Everything later stages need of one cell.
proc ::gf::kit::describe {name} {
    set cell [cell $name]
    set macro [lef_macro $name]
    set inputs {}
    set outputs {}
    foreach port [dict get $cell ports] {
        if {$port in {VDD VSS}} continue
        if {![dict exists $macro pins $port]} {
            ::gf::fail "cell $name: port $port has no pin in the LEF"
        }
        switch -- [dict get $macro pins $port] {
            input   { lappend inputs $port }
            output  { lappend outputs $port }
            default { ::gf::fail "cell $name: pin $port has direction [dict get $macro pins $port]" }
        }
    }
    set devices {}
    foreach device [dict get $cell transistors] {
        dict set device sigma_vt [sigma_vt $device]
        lappend devices $device
    }
    return [dict create name $name ports [dict get $cell ports] inputs $inputs \
        outputs $outputs transistors $devices lines [dict get $cell lines] \
        area [dict get $macro area] width [dict get $macro width] height [dict get $macro height]]
}
