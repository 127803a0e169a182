*---------------------------------------------------------------------
* power_clk.sp  Idle power from the supply pin in clock mode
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
* The supply current is averaged over the last 16 whole clock periods,
* so the phase generator's edge currents count in full. The clock
* source's own current (into CLK) is left out with the bench
* reference. KLU is used for speed.
.option klu
.control
set num_threads=1
save vdd vdd#branch xdut.vddl
let per = 1/4096
let tend = 20m
let tfrom = tend - 16*per
tran 20u 20m 0 20u uic
meas tran idd avg vdd#branch from=$&tfrom to=$&tend
meas tran vsup avg v(vdd) from=$&tfrom to=$&tend
meas tran vddl avg v(xdut.vddl) from=$&tfrom to=$&tend
let pw = -1e6*idd*vsup
echo "vddl_v = $&vddl"
echo "power_uw = $&pw"
.endc
.end
