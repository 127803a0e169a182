*---------------------------------------------------------------------
* offset.sp  Output offset and latch state after power-up
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/spar_ladder.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/held.spice

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero, with the reference already present
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n
vin   vd   0    dc 0
xsrc  vd   inp  inn  vcm  drive

* resistor mode, or the clock mode on a held pair
.param mode = 0 vr = 0 dcm = 0 tvalid = 0
vvr   vr   0    {vr}
vdcm  dcm  0    {dcm}
xref  clk  mode vcm xdut.xtune.xopen.htop xdut.xtune.xopen.hbot vr dcm vdd xdut.xtune.xopen.snode xdut.xtune.xopen.xgrd.valid  held  mode={mode} tvalid={tvalid}

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Unlatched: 20 ms after the ramp, VDDL is within 2 % of its settled
* value, the replica outputs agree within 1 mV and the output
* differential is inside +/-50 mV.
* KLU is used for speed.
.option klu
.control
set num_threads=1
save outp outn xdut.vddl xdut.xtune.xopen.rp xdut.xtune.xopen.rn
tran 20u 40m 0 50u uic
let vo = v(outp) - v(outn)
let vr = v(xdut.xtune.xopen.rp) - v(xdut.xtune.xopen.rn)
meas tran vddl20 find v(xdut.vddl) at=20.1m
meas tran vddlend avg v(xdut.vddl) from=38m to=40m
meas tran vr20 find vr at=20.1m
meas tran vo20 find vo at=20.1m
meas tran voend avg vo from=38m to=40m
let ok1 = abs(vddl20 - vddlend) lt 0.02*vddlend
let ok2 = abs(vr20) lt 1m
let ok3 = abs(vo20) lt 50m
let unl = ok1*ok2*ok3
let vos = 1000*voend
echo "offset_mv = $&vos"
echo "unlatched = $&unl"
.endc
.end
