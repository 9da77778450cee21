* gist-floor chains ramp deck: sample @SAMPLE@, seed @SEED@
* =============================================================================
* chains_ramp.sp.tpl
* Quasi-static ramp of the chain supply, for a sample whose sweep failed
* =============================================================================
.options num_threads=1 klu
* Gear integration, because the trapezoidal rule stopped a ramp of the first
* study (seed 1041) with a time step too small as a long chain switched.
.options method=gear
.lib cornerMOSlv.lib @SECTION@
.include sg13g2_stdcell.spice
.temp @TEMP@
.option seed=@SEED@

* ---- chain supply and input level ---------------------------------------------
* The supply rises slowly enough that every tap follows it within the lag
* that the test against the sweep measures.
vchain vdd 0 pwl(0 @START@ @RAMP@ @STOP@)
vsel sel 0 0

@CIRCUIT@

.control
set numdgt=15
tran @MAX_STEP@ @RAMP@ 0 @MAX_STEP@
alter vsel 1
tran @MAX_STEP@ @RAMP@ 0 @MAX_STEP@

* ---- one time grid for both runs ----------------------------------------------
setplot tran1
linearize
setplot tran2
linearize

* ---- lone copies, on the first ramp -------------------------------------------
setplot tran3
@LONE@

* ---- taps ---------------------------------------------------------------------
setplot tran4
@TAPS@
.endc
.end
