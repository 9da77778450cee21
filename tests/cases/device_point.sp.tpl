* gist-floor test deck: one transistor at one operating point
* =============================================================================
* device_point.sp.tpl
* Drain current of a lone transistor with every terminal forced
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@

* ---- transistor ---------------------------------------------------------------
xpoint d g s b @MODEL@ @GEOMETRY@

* ---- terminal sources ---------------------------------------------------------
vd d 0 @DRAIN@
vg g 0 @GATE@
vs s 0 @SOURCE@
vb b 0 @BODY@

.control
set numdgt=15
op
let point_current = -i(vd)
print point_current
.endc
.end
