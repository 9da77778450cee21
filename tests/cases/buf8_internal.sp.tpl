* gist-floor test deck: sg13g2_buf_8 A rising, slew @SLEW_NS@ ns, load @LOAD_PF@ pF
* =============================================================================
* buf8_internal.sp.tpl
* Crossings of the input, the inner net and the output of buf_8
* =============================================================================
.options num_threads=1
.lib cornerMOSlv.lib @SECTION@
.include sg13g2_stdcell.spice
.temp @TEMP@

* ---- supplies, input ramp and load --------------------------------------------
vdd VDD 0 @VDD@
vss VSS 0 0
vin A 0 pwl(0 0 @T_START@ 0 @T_END@ @VDD@)
xdut X A VDD VSS sg13g2_buf_8
cload X 0 @LOAD_F@

.control
set numdgt=15
tran @STEP@ @STOP@
meas tran t_in when v(a)=@HALF@ rise=1
meas tran t_inner when v(xdut.net1)=@HALF@ fall=1
meas tran t_out when v(x)=@HALF@ rise=1
.endc
.end
