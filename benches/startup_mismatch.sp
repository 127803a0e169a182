*---------------------------------------------------------------------
* startup_mismatch.sp  Power-up settling and replica balance per sample
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/spar_ladder.spice
.include $ROOT/benches/drive.spice

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero, with the reference already present
vdd   vdd  0    pwl(0 0 100u {vdd})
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

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Settled as in the startup bench: VDDL within 1 % of its final
* value, the output common mode within 5 mV and the output
* differential within 1 mV of theirs. Unlatched as in the offset
* bench, at 20.1 ms. The replica balance is rp - rn, settled.
* KLU is used for speed.
.option klu
.control
set num_threads=1
save outp outn vcm xdut.vddl xdut.xtune.xopen.rp xdut.xtune.xopen.rn
tran 20u 40m 0 50u uic
let vl = v(xdut.vddl)
let vo = v(outp) - v(outn)
let vc = 0.5*(v(outp) + v(outn))
let vr = v(xdut.xtune.xopen.rp) - v(xdut.xtune.xopen.rn)

* settling
meas tran vlend avg vl from=38m to=40m
meas tran voend avg vo from=38m to=40m
meas tran vcend avg vc from=38m to=40m
let bad = (abs(vl - vlend) gt 0.01*vlend) + (abs(vc - vcend) gt 5m) + (abs(vo - voend) gt 1m)
let tbad = (bad gt 0)*time
let ts = 1000*vecmax(tbad)

* latch state at 20.1 ms
meas tran vl20 find vl at=20.1m
meas tran vr20 find vr at=20.1m
meas tran vo20 find vo at=20.1m
let ok1 = abs(vl20 - vlend) lt 0.02*vlend
let ok2 = abs(vr20) lt 1m
let ok3 = abs(vo20) lt 50m
let unl = ok1*ok2*ok3

* settled levels
meas tran vrend avg vr from=38m to=40m
meas tran vcmend avg v(vcm) from=38m to=40m
let balance = 1000*vrend
let offset = 1000*voend

echo "settle_ms = $&ts"
echo "replica_mv = $&balance"
echo "unlatched = $&unl"
echo "offset_mv = $&offset"
echo "vddl_v = $&vlend"
echo "vcm_v = $&vcmend"
.endc
.end
