* gist-floor transfer deck: @CELL@ @PIN@ (@SIDE@) at @VDD@ V
* =============================================================================
* transfer.sp.tpl
* Transfer curve of one arc state with every stage net probed
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@

* ---- cell from its transistor lines -------------------------------------------
* Every gate is reached through a zero-volt source of its own.
@TRANSISTORS@

* ---- supplies and inputs ------------------------------------------------------
vdd VDD 0 @VDD@
vss VSS 0 0
vin @PIN@ 0 0
@SIDE_SOURCES@

.control
set numdgt=15
dc vin @START@ @STOP@ @STEP@
@CURVE@
.endc
.end
