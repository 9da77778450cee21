* gist-floor function deck: @CELL@ at @VDD@ V
* =============================================================================
* function.sp.tpl
* DC truth table of one cell from its transistors
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib @SECTION@
.include sg13g2_stdcell.spice
.temp @TEMP@

* ---- supplies and inputs ------------------------------------------------------
vdd VDD 0 @VDD@
vss VSS 0 0
@INPUT_SOURCES@

* ---- cell ---------------------------------------------------------------------
xdut @PORTS@ @CELL@

* ---- input vectors ------------------------------------------------------------
.control
@VECTORS@
.endc
.end
