*---------------------------------------------------------------------
* step_clk.sp  Step response after power-up in clock mode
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
* 20 mV differential step at 16 ms, 10 us edge
vin   vd   0    pwl(0 0 16m 0 16.01m 20m)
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
* The levels before and after the step are means over eight whole
* clock periods. KLU is used for speed.
.option klu
.control
set num_threads=1
save outp outn
let per = 1/4096
let tb1 = 16m - 8*per
let tend = 28m
let te1 = tend - 8*per
tran 10u 28m 0 20u uic
let vo = v(outp) - v(outn)
write step.raw vo
meas tran vbefore avg vo from=$&tb1 to=16m
meas tran vpeak max vo from=16m to=$&tend
meas tran vfinal avg vo from=$&te1 to=$&tend
let over = 100*(vpeak - vfinal)/(vfinal - vbefore)
let swing = 1000*(vfinal - vbefore)
echo "step_mv = $&swing"
echo "overshoot_pct = $&over"
.endc
.end
