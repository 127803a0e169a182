*---------------------------------------------------------------------
* ota5t_block.sp  Error OTA figures at one corner
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* The input common mode is the replica output level and vpg the pass
* gate, both as the filter's startup bench reads them at each corner.
.param vcm = {vdd < 1.7 ? 0.47 : (vdd > 1.9 ? 0.38 : 0.43)}
.param vpg = {vdd < 1.7 ? 0.402 : (vdd > 1.9 ? 0.837 : 0.614)}

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vdd   vdd  0  dc {vdd} pwl(0 0 100u {vdd})
vinp  inp  0     dc {vcm}
vinn  inn  noff  dc {vcm}
voff  noff 0     dc 0

* Output hold, opened by raising rhold
rhold  out   nhold  1
vhold  nhold 0      dc 0.5

* Tail source, a PMOS mirror standing in for the bias block
ibias  pbias  0     dc 2n pwl(0 0 100u 2n)
xpb1   pbias  pbias vdd  vdd  sky130_fd_pr__pfet_01v8  w=4 l=20  ad=1.16 as=1.16 pd=8.6 ps=8.6
xpb2   tsrc   pbias vdd  vdd  sky130_fd_pr__pfet_01v8  w=4 l=20  ad=1.16 as=1.16 pd=8.6 ps=8.6
vitail tsrc   tail  0

* pass-gate level for the output hold
vpgref pgref  0     dc {vpg}

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
* zoff on vdd: the zero resistor in, as after power-up
xdut  inp inn out tail vdd vdd 0  ota5t

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
.control
set num_threads=1

* pass gate
op
let pass_gate = v(pgref)
echo "pass_gate_v = $&pass_gate"
alter vhold dc = $&pass_gate

* input offset, out held at the pass gate
* Newton steps on voff null the held current, which puts out exactly at
* the pass gate. A servo op with out free finds false points once the
* gain passes 60 dB, so it is not used.
set voff_bal = 0
repeat 6
  op
  set ihold = $&i(vhold)
  tf i(vhold) voff
  let voff_next = $voff_bal - $ihold/transfer_function
  set voff_bal = $&voff_next
  alter voff dc = $voff_bal
end
op
let vos = 1000*(v(inp) - v(inn))
let vcm_in = v(inp)
let vhi = vcm_in + 0.025
let vlo = vcm_in - 0.025
let off_lo = $voff_bal - 0.025
let off_hi = $voff_bal + 0.025
set vcm_in = $&vcm_in
set vhi = $&vhi
set vlo = $&vlo
set off_lo = $&off_lo
set off_hi = $&off_hi
echo "vos_mv = $&vos"

* transconductance and output conductance, out held
tf i(vhold) vinp
let gm = abs(transfer_function)
set gm = $&gm
tf i(vhold) vhold
let gm_ns = 1e9*$gm
let a0 = 20*log10($gm/abs(transfer_function))
echo "gm_ns = $&gm_ns"
echo "a0_db = $&a0"

* output swing, 50 mV differential, out free
alter rhold = 1e18
alter vinp dc = $vhi
alter voff dc = $off_lo
op
let out_max = v(out)
echo "out_max_v = $&out_max"
alter vinp dc = $vlo
alter voff dc = $off_hi
op
let out_min = v(out)
echo "out_min_v = $&out_min"

* tail current and voltage from a supply ramp, out held
alter rhold = 1
alter vinp dc = $vcm_in
alter voff dc = $voff_bal
tran 20u 20m
* Take the mean over the last tenth, because the step control leaves
* a few tens of pA of ripple on the sampled current.
let last = length(time) - 1
let first = floor(0.9*last)
let itail_na = 1e9*mean(i(vitail)[first,last])
let vtail_v = v(tail)[last]
echo "itail_na = $&itail_na"
echo "vtail_v = $&vtail_v"
.endc
.end
