* gist-floor draws deck: @CELL@ @PIN@ (@SIDE@) at @VDD@ V with @COUNT@ draws of every gate source
* =============================================================================
* draws.sp.tpl
* V_IL and V_IH of a lone cell under fixed-seed gate offsets
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@

* ---- cell from its transistor lines -------------------------------------------
@TRANSISTORS@

* ---- supplies and inputs ------------------------------------------------------
vdd VDD 0 @VDD@
vss VSS 0 0
vin @PIN@ 0 0
@SIDE_SOURCES@

.control
set numdgt=15
* Each draw vector holds one offset per sample, already scaled by the
* device's sigma_VT; values are in parentheses, because compose reads a
* minus sign between two values as a subtraction.
@DRAWS@
* A sample whose curve has no two unity-gain points prints no V_IL or V_IH,
* and the test counts those that are missing.
let sample = 0
while sample < @COUNT@
@ALTERS@
  dc vin @START@ @STOP@ @STEP@
  let excess = @SENSE@ * deriv(v(@OUTPUT@)) - 1
  let size = length(excess)
  let above = excess gt 0
  let turns = abs(above[1,size-1] - above[0,size-2])
  let crossings = mean(turns) * length(turns)
  if crossings = 2
    meas dc draw_vil_{$&sample} when excess=0 cross=1
    meas dc draw_vih_{$&sample} when excess=0 cross=2
  end
  destroy all
  let sample = sample + 1
end
.endc
.end
