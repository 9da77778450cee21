* gist-floor test deck: sums of eq. (1) over synthetic network currents
* =============================================================================
* fit_sums.sp.tpl
* Currents of eq. (1) with known parameters on the fit deck's grid
* =============================================================================
.options num_threads=1

* ---- swept nodes --------------------------------------------------------------
vfin fin 0 0
vfout fout 0 0
rfin fin 0 1k
rfout fout 0 1k

.control
set numdgt=15
dc vfin 0 @VFIT@ @STEP@ vfout 0 @VFIT@ @STEP@
let ut = @UT@

* ---- pull-down: eq. (1) with the first parameter set --------------------------
let vgs_n = v(fin)
let vds_n = v(fout)
let cur_n = @BETA_N@ * exp(vgs_n / (@N_N@ * ut)) * exp(@ETA_N@ * vds_n / (@N_N@ * ut)) * (1 - exp(-vds_n / ut))

* ---- pull-up: eq. (1) less an offset current ----------------------------------
let vgs_p = @VFIT@ - v(fin)
let vds_p = @VFIT@ - v(fout)
let cur_p = @BETA_P@ * exp(vgs_p / (@N_P@ * ut)) * exp(@ETA_P@ * vds_p / (@N_P@ * ut)) * (1 - exp(-vds_p / ut)) - @OFFSET_P@
@MOMENTS@
.endc
.end
