* gist-floor review probe C1: inv_1 delay sign at 0.30 V
* =============================================================================
* review_c1.sp
* Falling inputs of 250 ns and 16 us slew into 1 fF
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* 250 ns and 16 us from 20 % to 80 % are 416.67 ns and 26.667 us full ramps
vdd VDD 0 0.3
vss VSS 0 0
vin A 0 pwl(0 0.3 10n 0.3 426.667n 0)
vslow S 0 pwl(0 0.3 10n 0.3 26.677u 0)
xdut Y A VDD VSS sg13g2_inv_1
xslow Z S VDD VSS sg13g2_inv_1
cload Y 0 1f
cslow Z 0 1f

.control
tran 0.1n 600n 0 0.5n
meas tran t_in when v(A)=0.15 fall=1
meas tran t_out when v(Y)=0.15 rise=1
meas tran input_at_output_crossing find v(A) when v(Y)=0.15 rise=1
let delay = t_out - t_in
print delay
tran 10n 30u 0 20n
meas tran slow_in when v(S)=0.15 fall=1
meas tran slow_out when v(Z)=0.15 rise=1
let slow_delay = slow_out - slow_in
print slow_delay
dc vin 0 0.3 0.0005
meas dc switching_threshold when v(Y)=v(A)
.endc
.end
