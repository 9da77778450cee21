# =============================================================================
# timing.tcl
# OpenSTA timing of a mapped netlist with SDF read-back
# =============================================================================

foreach gf_name {
    gf_liberty gf_netlist gf_top gf_input_slew_ns gf_load_pf gf_period_ns
    gf_report gf_sdf gf_report_sdf
} {
    if {![info exists $gf_name] || [set $gf_name] eq ""} {
        error "timing.tcl: $gf_name is not set"
    }
}

read_liberty  $gf_liberty
read_verilog  $gf_netlist
link_design   $gf_top
set_cmd_units -time ns -capacitance pF

# virtual clock on the port-to-port paths
create_clock -name gf_vclk -period $gf_period_ns
set_input_delay      0 -clock gf_vclk [all_inputs]
set_output_delay     0 -clock gf_vclk [all_outputs]
set_input_transition $gf_input_slew_ns [all_inputs]
set_load             $gf_load_pf [all_outputs]

# worst path, then again with the SDF read back
report_checks -path_delay max -fields {slew cap input_pins} -digits 4 > $gf_report
write_sdf -digits 6 -no_timestamp $gf_sdf
read_sdf $gf_sdf
report_checks -path_delay max -fields {slew cap input_pins} -digits 4 > $gf_report_sdf
