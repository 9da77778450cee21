* gist-floor grid deck: @CELL@ stage @STAGE@ driven by @INPUT@ (@SIDE@) at @VDD@ V
* =============================================================================
* grid.sp.tpl
* Network currents of one stage over its input and output
* =============================================================================
.options num_threads=1
* The sweep runs as the device decks' do, whose currents lay up to 1 % off a
* lone operating point at the default tolerances, so they are tightened.
* At the nominal supply abstol is larger, because buf_8's output stage fell
* back to source stepping at 1e-15 A.
.options reltol=1e-7 abstol=@ABSTOL@
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@

* ---- stage from the cell's transistor lines -----------------------------------
.subckt stage in out dd ss bp bn hi lo inb
@TRANSISTORS@
.ends

* ---- forced stage -------------------------------------------------------------
* The rails of the networks have sources of their own, so that each carries
* one network's channel current only.
vsupply supply 0 @VDD@
vfin fin 0 0
vfout fout 0 0
vfdd fdd 0 @VDD@
vfss fss 0 0
bfinb finb 0 v = @VDD@ - v(fin)
xforced fin fout fdd fss supply 0 supply 0 finb stage

.control
set numdgt=15
* The first source of a nested sweep is the inner one, so point k holds
* input index mod @IN_COUNT@ and output index div @IN_COUNT@.
dc vfin @IN_START@ @IN_STOP@ @IN_STEP@ vfout @OUT_START@ @OUT_STOP@ @OUT_STEP@
let cur_n = i(vfss)
let cur_p = -i(vfdd)
let count = length(cur_n)
print count
let k = 0
while k < count
  let value_n = cur_n[k]
  let value_p = cur_p[k]
  echo "gn_$&k = $&value_n"
  echo "gp_$&k = $&value_p"
  let k = k + 1
end
.endc
.end
