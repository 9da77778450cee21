# =============================================================================
# kit.test
# Kit paths, netlists, mismatch, Liberty header and LEF
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch kit]

proc with_pdk_root {path script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $path
    array unset ::gf::kit::cache_netlists
    try {
        uplevel 1 $script
    } finally {
        set ::env(PDK_ROOT) $saved
        array unset ::gf::kit::cache_netlists
    }
}

proc with_kit_name {name script} {
    set saved [::gf::config::get kit]
    ::gf::config::set_value kit $name
    try {
        uplevel 1 $script
    } finally {
        ::gf::config::set_value kit $saved
    }
}

# ---- paths -------------------------------------------------------------------

test kit-missing {PDK_ROOT on an empty folder names the missing kit} -body {
    file mkdir [file join $work empty]
    with_pdk_root [file join $work empty] {
        error_of {::gf::kit::cell sg13g2_inv_1}
    }
} -match glob -result "missing kit: [file join $work empty ihp-sg13g2] does not exist"

test kit-unknown-name {the kit name nokit is refused by name} -body {
    with_kit_name nokit {
        error_of {::gf::kit::root}
    }
} -result {unknown kit 'nokit'; known kits: ihp-sg13g2}

test kit-missing-file {a kit without its LEF names the file} -body {
    set copy [file join $work nolef ihp-sg13g2]
    file mkdir $copy
    with_pdk_root [file join $work nolef] {
        error_of {::gf::kit::path lef}
    }
} -match glob -result {missing kit file: */libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef}

test kit-unknown-cell {an unknown cell lists the known ones} -body {
    error_of {::gf::kit::cell sg13g2_nosuch_1}
} -match glob -result {unknown cell 'sg13g2_nosuch_1'; the kit holds: *sg13g2_inv_1, *sg13g2_xnor2_1*}

# ---- netlists ----------------------------------------------------------------

test kit-numbers {SPICE numbers with suffixes} -body {
    lmap text {740.00n 1.12u 130.00n 2 1e-3 3meg} {format %.6g [::gf::kit::spice_number $text]}
} -result {7.4e-07 1.12e-06 1.3e-07 2 0.001 3e+06}

test kit-number-garbled {a garbled number fails} -body {
    error_of {::gf::kit::spice_number 1.2.3u}
} -match glob -result {*is not a SPICE number}

test kit-inverter {inv_1 transistors with kind, W, L, fingers and m} -body {
    lmap device [dict get [::gf::kit::cell sg13g2_inv_1] transistors] {
        list [dict get $device name] [dict get $device kind] [format %.3f [dict get $device w_um]] \
            [format %.3f [dict get $device l_um]] [dict get $device ng] [dict get $device m]
    }
} -result {{XN0 nmos 0.740 0.130 1 1} {XP0 pmos 1.120 0.130 1 1}}

test kit-buffer-fingers {buf_8 output stage has eight fingers} -body {
    set device [lindex [dict get [::gf::kit::cell sg13g2_buf_8] transistors] 1]
    list [dict get $device name] [dict get $device ng] [format %.2f [dict get $device w_um]]
} -result {XN1 8 5.92}

test kit-xnor {xnor2_1 holds ten transistors} -body {
    llength [dict get [::gf::kit::cell sg13g2_xnor2_1] transistors]
} -result 10

# ---- mismatch ----------------------------------------------------------------

# Hand calculation: 3.9 mV um / sqrt(0.74 um x 0.13 um) = 12.574 mV, and
# 2.2 mV um / sqrt(1.12 um x 0.13 um) = 5.7656 mV.
test kit-sigma-nmos {sigma_VT of the inv_1 NMOS by hand} -body {
    set device [lindex [dict get [::gf::kit::cell sg13g2_inv_1] transistors] 0]
    expr {abs(1e3 * [::gf::kit::sigma_vt $device] - 3.9 / sqrt(0.74 * 0.13)) < 0.01}
} -result 1

test kit-sigma-nmos-value {sigma_VT of the inv_1 NMOS is 12.57 mV} -body {
    set device [lindex [dict get [::gf::kit::cell sg13g2_inv_1] transistors] 0]
    format %.2f [expr {1e3 * [::gf::kit::sigma_vt $device]}]
} -result 12.57

test kit-sigma-pmos {sigma_VT of the inv_1 PMOS is 5.77 mV} -body {
    set device [lindex [dict get [::gf::kit::cell sg13g2_inv_1] transistors] 1]
    format %.2f [expr {1e3 * [::gf::kit::sigma_vt $device]}]
} -result 5.77

test kit-mismatch-source {the statistics name their file and parameter} -body {
    set statistics [::gf::kit::mismatch]
    list [file tail [dict get $statistics path]] [dict get $statistics nmos_parameter]
} -result {sg13g2_moslv_mismatch.lib sg13g2_lv_nmos_delvto_mm}

test kit-mismatch-missing {a mismatch file without delvto_mm fails} -body {
    set copy [file join $work nomm ihp-sg13g2 libs.tech ngspice models]
    file mkdir $copy
    set channel [open [file join $copy sg13g2_moslv_mismatch.lib] w]
    puts $channel ".param sg13g2_lv_pmos_delvto_mm = 0.0022"
    close $channel
    with_pdk_root [file join $work nomm] {
        error_of {::gf::kit::mismatch}
    }
} -match glob -result {*holds no sg13g2_lv_nmos_delvto_mm}

# ---- Liberty header and LEF --------------------------------------------------

test kit-header {header attributes of the typical 1.20 V Liberty} -body {
    set header [::gf::kit::liberty_header]
    lmap name {time_unit capacitive_load_unit input_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_derate_from_library} {dict get $header $name}
} -result {{"1ns"} (1,pf) 50 20 80 1}

test kit-header-missing {a Liberty header without a threshold fails} -body {
    set copy [file join $work nohead ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    file mkdir $copy
    set channel [open [file join $copy sg13g2_stdcell_typ_1p20V_25C.lib] w]
    puts $channel "library (x) \{\n  time_unit : \"1ns\";\n  operating_conditions (x) \{\n  \}\n\}"
    close $channel
    with_pdk_root [file join $work nohead] {
        error_of {::gf::kit::liberty_header}
    }
} -match glob -result {*header attribute current_unit is missing}

# Hand calculation: 1.44 um x 3.78 um = 5.4432 um2.
test kit-area {inv_1 area from the LEF} -body {
    format %.4f [dict get [::gf::kit::lef_macro sg13g2_inv_1] area]
} -result 5.4432

test kit-describe {pin directions from the LEF} -body {
    set description [::gf::kit::describe sg13g2_a21oi_1]
    list [dict get $description inputs] [dict get $description outputs]
} -result {{A1 A2 B1} Y}

file delete -force $work
cleanupTests
