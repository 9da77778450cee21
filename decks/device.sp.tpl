* gist-floor device deck: @TYPE@MOS, gate @GATE_ROLE@, source @SOURCE_ROLE@, drain @DRAIN_ROLE@ at @VDD@ V
* =============================================================================
* device.sp.tpl
* Drain current of one transistor over its moving terminals
* =============================================================================
.options num_threads=1
* Each sweep point starts from the last, and at the default tolerances its
* current lay up to 1 % off a lone operating point, so they are tightened.
.options reltol=1e-7 abstol=1e-15
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@

* ---- transistor ---------------------------------------------------------------
xdevice drain gate source body @MODEL@ @GEOMETRY@

* ---- terminal sources ---------------------------------------------------------
vdrain  drain  0 @DRAIN@
vgate   gate   0 @GATE@
vsource source 0 @SOURCE@
vbody   body   0 @BODY@

.control
set numdgt=15
* Each sweep must print as one block, so the page is taller than any grid.
set width=80
set height=100000000
@SWEEPS@
.endc
.end
