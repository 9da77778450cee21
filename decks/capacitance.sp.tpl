* gist-floor capacitance deck: @CELL@ stage @STAGE@ driven by @INPUT@ (@SIDE@) at @VDD@ V
* =============================================================================
* capacitance.sp.tpl
* Small-signal capacitances of a stage with every node forced
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@

* ---- stage from the cell's transistor lines -----------------------------------
@TRANSISTORS@

* ---- forced nodes -------------------------------------------------------------
vsupply supply 0 @VDD@
vinput  input  0 dc 0 ac 0
@NODE_SOURCES@

.control
* The capacitance at a node is the imaginary part of its source's current
* over 2 pi 1 MHz, with 1 V of AC on the driven terminal only.
@SWEEPS@
.endc
.end
