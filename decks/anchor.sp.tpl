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
vin @PIN@ 0 pwl(0 @V_START@ @RAMP@)
@SIDE_SOURCES@

* ---- cell and load ------------------------------------------------------------
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 1f

* ---- input charge -------------------------------------------------------------
* A 1 fF capacitor integrates the current of the input source, so its voltage
* is the charge in fC. The simulator's own integration keeps that charge
* exact, where a sum over the long time steps of a settled tail would not.
fcharge 0 charge vin 1
ccharge charge 0 1f
.ic v(charge)=0

* ---- load sweep ---------------------------------------------------------------
* The ramp is drawn in equal pieces, and every corner of a pwl source is a
* breakpoint, so the time steps follow the ramp however long the largest
* step is. A load whose neighbour below has been measured takes its largest
* step from that neighbour's transition, which is shorter than its own, and
* its stop time from the same transition scaled by the ratio of the loads.
* The smallest load has no such neighbour and takes the step and stop time
* given here. The output is read one step before the stop time, because a
* measure at the stop time itself can fall outside the last time point.
.control
* The list starts with the neighbour's load (zero for none) and ends with a
* zero that is not simulated, because a vector of one value is a scalar in
* ngspice and cannot be indexed.
compose loads values @PREVIOUS_LOAD@ @LOADS@ 0
let count = length(loads) - 1
set transition = "@PREVIOUS_TRANSITION@"
set mid = "@PREVIOUS_MID@"
let index = 1
while index < count
  let point = index - 1
  if loads[index - 1] > 0
    let step = $transition / @STEPS_PER_EDGE@
    let stop = @SETTLE_EDGES@ * $transition * loads[index] / loads[index - 1]
    if $mid > @T_END@
      let stop = stop + $mid
    else
      let stop = stop + @T_END@
    end
  else
    let step = @FIRST_STEP@
    let stop = @FIRST_STOP@
  end
  let load = loads[index]
  alter cload $&load
  tran $&step $&stop 0 $&step
  let final = stop - step
  meas tran t_in_{$&point} when v(@PIN@)=@V_IN@ @IN_EDGE@=1
  meas tran t_mid_{$&point} when v(@OUTPUT@)=@V_MID@ @EDGE@=1
  meas tran t_mid_last_{$&point} when v(@OUTPUT@)=@V_MID@ @EDGE@=last
  meas tran t_low_{$&point} when v(@OUTPUT@)=@V_LOW@ @EDGE@=1
  meas tran t_low_last_{$&point} when v(@OUTPUT@)=@V_LOW@ @EDGE@=last
  meas tran t_high_{$&point} when v(@OUTPUT@)=@V_HIGH@ @EDGE@=1
  meas tran t_high_last_{$&point} when v(@OUTPUT@)=@V_HIGH@ @EDGE@=last
  meas tran v_final_{$&point} find v(@OUTPUT@) at=$&final
  meas tran charge_{$&point} find v(charge) at=$&final
  let points = length(time)
  echo "points_$&point = $&points"
  let edge_time = abs(t_high_{$&point} - t_low_{$&point})
  let mid_time = t_mid_{$&point}
  set transition = "$&edge_time"
  set mid = "$&mid_time"
  destroy all
  let index = index + 1
end
.endc
.end
