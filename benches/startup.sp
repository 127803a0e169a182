*---------------------------------------------------------------------
* startup.sp  Power-up of the tuning loop and the filter
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/spar_ladder.spice
.include $ROOT/benches/drive.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param tramp = 100u

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero, with the reference already present
vdd   vdd  0    pwl(0 0 {tramp} {vdd})
iref  0    iref 100n
vin   vd   0    dc 0
xsrc  vd   inp  inn  vcm  drive

* resistor mode, no clock
vclk  clk  0    0
vmode mode 0    0

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

* thermal voltage of the run's temperature
but   ut   0    v = 8.617e-5*(temper + 273.15)

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Settled means the cutoff is right: VDDL and the replica balance
* within 1 mV of their final values, since Gm moves about 1.2 % per mV
* of rail. The output common mode must also be within 5 mV and the
* output differential within 1 mV of theirs. Time counts from the
* start of the ramp. The OTA ceiling is its tail node less 4 UT.
* KLU is used for speed.
.option klu
.control
set num_threads=1
save ut outp outn vcm xdut.vddl xdut.xtune.pg xdut.xtune.xopen.tail xdut.xtune.xopen.rp xdut.xtune.xopen.rn
tran 20u 40m 0 50u uic
let vl = v(xdut.vddl)
let vb = v(xdut.xtune.xopen.rp) - v(xdut.xtune.xopen.rn)
let vo = v(outp) - v(outn)
let vc = 0.5*(v(outp) + v(outn))
meas tran vlend avg vl from=38m to=40m
meas tran vbend avg vb from=38m to=40m
meas tran voend avg vo from=38m to=40m
meas tran vcend avg vc from=38m to=40m
let bad = (abs(vl - vlend) gt 1m) + (abs(vb - vbend) gt 1m) + (abs(vc - vcend) gt 5m) + (abs(vo - voend) gt 1m)
let tbad = (bad gt 0)*time
let ts = 1000*vecmax(tbad)
meas tran pg avg v(xdut.xtune.pg) from=38m to=40m
meas tran vtail avg v(xdut.xtune.xopen.tail) from=38m to=40m
meas tran vcmend avg v(vcm) from=38m to=40m
meas tran uth avg v(ut) from=38m to=40m
let ceiling = vtail - 4*uth
let room = ceiling - pg
echo "vddl_v = $&vlend"
echo "vcm_v = $&vcmend"
echo "pass_gate_v = $&pg"
echo "ota_tail_v = $&vtail"
echo "ota_ceiling_v = $&ceiling"
echo "gate_room_v = $&room"
echo "settle_ms = $&ts"
.endc
.end
