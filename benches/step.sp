*---------------------------------------------------------------------
* step.sp  Step response after power-up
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
* 20 mV differential step at 25 ms, 10 us edge
vin   vd   0    pwl(0 0 25m 0 25.01m 20m)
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
* KLU is used for speed.
.option klu
.control
set num_threads=1
save outp outn
tran 10u 45m 0 20u uic
let vo = v(outp) - v(outn)
write step.raw vo
meas tran vbefore avg vo from=24m to=25m
meas tran vpeak max vo from=25m to=45m
meas tran vfinal avg vo from=43m to=45m
let over = 100*(vpeak - vfinal)/(vfinal - vbefore)
let swing = 1000*(vfinal - vbefore)
echo "step_mv = $&swing"
echo "overshoot_pct = $&over"
.endc
.end
