# =============================================================================
# map.ys.tpl
# Yosys script that maps a design onto a Liberty library
# =============================================================================

# library cells as black boxes
read_liberty -lib @LIBERTY@
read_verilog @VERILOG@

# synthesis, kept modules mapped on their own
synth -flatten -top @TOP@
@MAP@

# flattening and plain names
setattr -mod -unset keep_hierarchy
flatten -noscopeinfo
hierarchy -top @TOP@
rename -hide w:*.* c:*.*
opt_clean

write_verilog -noattr @NETLIST@
stat -liberty @LIBERTY@
