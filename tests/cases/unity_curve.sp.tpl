* gist-floor test deck: unity-gain points of a synthetic transfer curve
* =============================================================================
* unity_curve.sp.tpl
* A curve of known slope over the sweep of a transfer curve
* =============================================================================
.options num_threads=1

* ---- swept node ---------------------------------------------------------------
vin a 0 0
rin a 0 1k

.control
set numdgt=15
dc vin @START@ @STOP@ @STEP@
* The curve is formed from the sweep in the control block, because a
* behavioural source would carry the error of the simulator's iteration.
let y = @CURVE@
@LINES@
.endc
.end
