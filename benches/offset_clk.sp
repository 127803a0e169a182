*---------------------------------------------------------------------
* offset_clk.sp  Output offset and latch state in clock mode
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/spar_ladder.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/clock.spice

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero with the clock running and MODE high
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n
vin   vd   0    dc 0
xsrc  vd   inp  inn  vcm  drive
ven   en   0    1
xclk  clk  en   clock
vlvl  lvl  0    1
xmode mode lvl  mode_level

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Every level is a mean over eight whole clock periods, since the
* replica outputs ripple at the clock rate and one instant would land
* on the same phase in every sample. Unlatched: over the eight
* periods that end 20 ms after the ramp, VDDL is within 2 % of its
* mean over the next eight, the replica outputs agree within 1 mV and
* the output differential is inside +/-50 mV. The offset is the mean
* output differential over the last eight periods. KLU is used for
* speed.
.option klu
.control
set num_threads=1
save outp outn xdut.vddl xdut.xtune.xopen.rp xdut.xtune.xopen.rn
let per = 1/4096
let t1 = 20.1m - 8*per
let t2 = 20.1m
let t3 = 20.1m + 8*per
tran 20u $&t3 0 20u uic
let vo = v(outp) - v(outn)
let vr = v(xdut.xtune.xopen.rp) - v(xdut.xtune.xopen.rn)
meas tran vddl20 avg v(xdut.vddl) from=$&t1 to=$&t2
meas tran vddlend avg v(xdut.vddl) from=$&t2 to=$&t3
meas tran vr20 avg vr from=$&t1 to=$&t2
meas tran vo20 avg vo from=$&t1 to=$&t2
meas tran voend avg vo from=$&t2 to=$&t3
let ok1 = abs(vddl20 - vddlend) lt 0.02*vddlend
let ok2 = abs(vr20) lt 1m
let ok3 = abs(vo20) lt 50m
let unl = ok1*ok2*ok3
let vos = 1000*voend
let balance = 1000*vr20
echo "replica_mv = $&balance"
echo "offset_mv = $&vos"
echo "unlatched = $&unl"
.endc
.end
