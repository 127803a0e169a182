*---------------------------------------------------------------------
* ota5t_block.sp  Error OTA figures at one corner
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param vcm  = {vdd < 1.7 ? 0.5  : (vdd > 1.9 ? 0.21 : 0.35)}
.param vddl = {vdd < 1.7 ? 1.45 : (vdd > 1.9 ? 0.85 : 1.3)}
.param vmid = 0.5
.param kservo = 100

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vdd   vdd  0  dc {vdd} pwl(0 0 100u {vdd})
vinp  inp  0  dc {vcm}

* Offset servo, used by op only. It moves inn until out sits at vset.
vinn    inn   nsrv  dc {vcm}
esrv    nsrv  0     out  nset  {kservo}
vset    nset  0     dc {vmid}

* Output hold, opened by raising rhold
rhold  out   nhold  1
vhold  nhold 0      dc {vmid}

* Tail source, a PMOS mirror standing in for the bias block
ibias  pbias  0     dc 2n pwl(0 0 100u 2n)
xpb1   pbias  pbias vdd  vdd  sky130_fd_pr__pfet_01v8  w=4 l=20  ad=1.16 as=1.16 pd=8.6 ps=8.6
xpb2   tsrc   pbias vdd  vdd  sky130_fd_pr__pfet_01v8  w=4 l=20  ad=1.16 as=1.16 pd=8.6 ps=8.6
vitail tsrc   tail  0

*----------------------------------------------------------------
* Pass device, bench only
*----------------------------------------------------------------
* The pass device has its own unramped supply, so its gate servo
* (0.1 mV per pA of error) stays at rest through the transient.
vddp   vddp   0  dc {vdd}
vddl   ddl    0  dc {vddl}
bpg    pgate  0  v = 0.5 + 1e8*(i(vddl) - 250n)
xpass  ddl  pgate  vddp  vddp  sky130_fd_pr__pfet_01v8  w=0.84 l=12  ad=0.24 as=0.24 pd=2.3 ps=2.3

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn out tail vdd 0  ota5t

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
.control
set num_threads=1

* pass gate at 250 nA
op
let pass_gate = v(pgate)
echo "pass_gate_v = $&pass_gate"
alter vset dc = $&pass_gate
alter vhold dc = $&pass_gate

* input offset, out free and servoed to the pass gate
alter rhold = 1e18
op
let vos = 1000*(v(inp) - v(inn))
let vinp_bal = v(inp)
let vinn_bal = v(inn)
let vhi = vinn_bal + 0.025
let vlo = vinn_bal - 0.025
set vinp_bal = $&vinp_bal
set vinn_bal = $&vinn_bal
set vhi = $&vhi
set vlo = $&vlo
echo "vos_mv = $&vos"

* open-loop gain at the same point
alter esrv gain = 0
alter vinn dc = $vinn_bal
op
tf v(out) vinp
let a0 = 20*log10(abs(transfer_function))
echo "a0_db = $&a0"

* transconductance, out held
alter rhold = 1
tf i(vhold) vinp
let gm = 1e9*abs(transfer_function)
echo "gm_ns = $&gm"

* output swing, 50 mV differential
alter rhold = 1e18
alter vinp dc = $vhi
alter vinn dc = $vlo
op
let out_max = v(out)
echo "out_max_v = $&out_max"
alter vinp dc = $vlo
alter vinn dc = $vhi
op
let out_min = v(out)
echo "out_min_v = $&out_min"

* tail current and voltage from a supply ramp, out held
alter rhold = 1
alter vinp dc = $vinp_bal
alter vinn dc = $vinn_bal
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
