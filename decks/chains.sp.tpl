* gist-floor chains deck: sample @SAMPLE@, seed @SEED@
* =============================================================================
* chains.sp.tpl
* Every chain kind and every lone copy of one Monte Carlo sample
* =============================================================================
.options num_threads=1 klu
.lib cornerMOSlv.lib @SECTION@
.include sg13g2_stdcell.spice
.temp @TEMP@
.option seed=@SEED@

* ---- convergence limits -------------------------------------------------------
* A long chain near its V_DDmin can stop converging, and ngspice's own
* fallbacks then run for minutes a point. One gmin step, no source stepping
* and no transient operating point (optran below) end such a sweep, and the
* sample is run again as a ramp. In the first study those fallbacks ran one
* sample for over eight minutes and left taps of another up to 1 mV off a
* run at a hundred times tighter tolerance; twenty iterations a point failed
* 8 of 100 samples, where fifty failed 3 of the 5 that failed before.
.options gminsteps=1 srcsteps=0 itl2=50

* ---- chain supply and input level ---------------------------------------------
vchain vdd 0 @START@
vsel sel 0 0

@CIRCUIT@

.control
set numdgt=15
optran 1 1 0 0 10u 0
* The mismatch is drawn when the deck is parsed, so both sweeps see the
* same sample.
dc vchain @START@ @STOP@ @STEP@
alter vsel 1
dc vchain @START@ @STOP@ @STEP@

* ---- lone copies, on the first sweep ------------------------------------------
setplot dc1
@LONE@

* ---- taps ---------------------------------------------------------------------
setplot dc2
@TAPS@
.endc
.end
