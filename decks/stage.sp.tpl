* gist-floor stage deck: @CELL@ stage @STAGE@ driven by @INPUT@ (@SIDE@) at @VFIT@ V
* =============================================================================
* stage.sp.tpl
* Fit of eq. (1), the stage's own transfer curve and its threshold steps
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@

* ---- stage from the cell's transistor lines -----------------------------------
* Ports: stage input and output, pull-up and pull-down rails, n-well and
* substrate, held-high and held-low gates, and the complement of the input.
.subckt stage in out dd ss bp bn hi lo inb
@TRANSISTORS@
.ends

* ---- supply -------------------------------------------------------------------
vsupply supply 0 @VFIT@

* ---- forced stage -------------------------------------------------------------
* Input and output are both forced. The rails of the networks have sources of
* their own, so that each carries one network's channel current only; the
* wells and held gates sit on the supply.
vfin fin 0 0
vfout fout 0 0
vfdd fdd 0 @VFIT@
vfss fss 0 0
bfinb finb 0 v = @VFIT@ - v(fin)
xforced fin fout fdd fss supply 0 supply 0 finb stage

* ---- free stage ---------------------------------------------------------------
* The free stage is written out at the top level, with every gate behind a
* zero-volt source of its own, so that a threshold step is an alter.
vcin cin 0 0
bcinb cinb 0 v = @VFIT@ - v(cin)
@FREE_STAGE@

.control
set numdgt=15

* ---- network currents ---------------------------------------------------------
* The first source of a nested sweep is the inner one, so the point of input
* index i and output index j is i + j * (@FIT_STEPS@ + 1).
dc vfin 0 @VFIT@ @FIT_STEP@ vfout 0 @VFIT@ @FIT_STEP@
let ut = @UT@
let vgs_n = v(fin)
let vds_n = v(fout)
let cur_n = i(vfss)
let vgs_p = @VFIT@ - v(fin)
let vds_p = @VFIT@ - v(fout)
let cur_p = -i(vfdd)
@MOMENTS@
destroy all

* ---- transfer curve -----------------------------------------------------------
dc vcin @CURVE_START@ @CURVE_STOP@ @CURVE_STEP@
@CURVE@
destroy all

* ---- threshold steps, one device at a time --------------------------------------
@PERTURBATIONS@
.endc
.end
