*---------------------------------------------------------------------
* power.sp  Idle power from the supply pin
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
* KLU is used for speed.
.option klu
.control
set num_threads=1
save vdd vdd#branch xdut.vddl
tran 20u 30m 0 50u uic
meas tran idd avg vdd#branch from=25m to=30m
meas tran vsup avg v(vdd) from=25m to=30m
meas tran vddl avg v(xdut.vddl) from=25m to=30m
let pw = -1e6*idd*vsup
echo "vddl_v = $&vddl"
echo "power_uw = $&pw"
.endc
.end
