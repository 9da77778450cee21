* gist-floor review probe C2: xnor2_1 arc states against inv_1
* =============================================================================
* review_c2.sp
* Largest DC gain of each path at low supplies
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* B tied low for the one-stage state and high for the two-stage state
vdd VDD 0 0.08
vss VSS 0 0
vin A 0 0
xinv YI A VDD VSS sg13g2_inv_1
xb0 Y0 A VSS VDD VSS sg13g2_xnor2_1
xb1 Y1 A VDD VDD VSS sg13g2_xnor2_1

.control
let index = 0
foreach supply 0.06 0.08 0.10 0.12
  alter vdd $supply
  dc vin -0.05 0.2 0.0001
  let gain_inverter = abs(deriv(v(YI)))
  let gain_state0 = abs(deriv(v(Y0)))
  let gain_state1 = abs(deriv(v(Y1)))
  meas dc gain_inv_{$&index} max gain_inverter
  meas dc gain_b0_{$&index} max gain_state0
  meas dc gain_b1_{$&index} max gain_state1
  destroy all
  let index = index + 1
end
.endc
.end
