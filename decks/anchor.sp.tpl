* gist-floor anchor deck: @CELL@ @PIN@ (@SIDE@) output @EDGE@, slew @SLEW_NS@ ns
* =============================================================================
* anchor.sp.tpl
* Delay, transition and input charge over a load sweep
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib @SECTION@
.include sg13g2_stdcell.spice
.temp @TEMP@

* ---- supplies and inputs ------------------------------------------------------
vdd VDD 0 @VDD@
vss VSS 0 0
vin @PIN@ 0 pwl(0 @V_START@ @T_START@ @V_START@ @T_END@ @V_END@)
@SIDE_SOURCES@

* ---- cell and load ------------------------------------------------------------
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 1f

* ---- load sweep ---------------------------------------------------------------
* The stop time grows with the load so that the output settles at the largest
* one; the settling is checked on the waveform afterwards.
.control
set wr_singlescale
set wr_vecnames
let index = 0
foreach load @LOADS@
  alter cload $load
  let tstop = @T_END@ + @SETTLE_BASE@ + $load * @SETTLE_PER_FARAD@
  tran @STEP@ $&tstop 0 @MAX_STEP@
  wrdata wave_{$&index}.txt v(@PIN@) v(@OUTPUT@) i(vin)
  destroy all
  let index = index + 1
end
.endc
.end
