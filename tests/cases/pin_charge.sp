* gist-floor test deck: inv_1 input charge by ngspice's own integral
* =============================================================================
* pin_charge.sp
* Second simulation of the anchor pin capacitance at one point
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* 0.107 ns from 20 % to 80 % is a 0.17833 ns full ramp
vdd VDD 0 1.2
vss VSS 0 0
vin A 0 pwl(0 0 0.05n 0 0.228333n 1.2)
xdut Y A VDD VSS sg13g2_inv_1
cload Y 0 11.5f

.control
tran 0.5p 6n 0 0.5p
meas tran charge integ i(vin) from=0 to=6n
.endc
.end
