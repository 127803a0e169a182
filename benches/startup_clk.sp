*---------------------------------------------------------------------
* startup_clk.sp  Power-up in clock mode with the clock running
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
* Parameters
*----------------------------------------------------------------
.param tramp = 100u
.param duty  = 0.5
.param fclk  = 4096

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero with the clock running and MODE high
vdd   vdd  0    pwl(0 0 {tramp} {vdd})
iref  0    iref 100n
vin   vd   0    dc 0
xsrc  vd   inp  inn  vcm  drive
ven   en   0    1
xclk  clk  en   vdd  clock  fclk={fclk} duty={duty}
vlvl  lvl  0    1
xmode mode lvl  vdd  mode_level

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
* KLU is used for speed. The run ends 16 clock periods after the
* row's 20 ms, enough for the post script to refuse a record that
* still moves. Levels are averaged over whole clock periods, the final
* ones over the last eight. The post script judges settling on
* one-period running means: VDDL and the replica balance within 1 mV
* of their final values, the output common mode within 5 mV and the
* differential within 1 mV.
.option klu
.control
set num_threads=1
save ut outp outn vcm xdut.vddl xdut.xtune.pg xdut.xtune.xopen.tail xdut.xtune.xopen.rp xdut.xtune.xopen.rn xdut.xtune.xopen.gtop xdut.xtune.xopen.gbot
let per = 1/4096
let tend = 20m + 16*per
tran 20u $&tend 0 20u uic
let tfrom = tend - 8*per
let vddl = v(xdut.vddl)
let balance = v(xdut.xtune.xopen.rp) - v(xdut.xtune.xopen.rn)
let common = 0.5*(v(outp) + v(outn))
let output = v(outp) - v(outn)
write startup.raw vddl balance common output
meas tran vlend avg vddl from=$&tfrom to=$&tend
meas tran vbend avg balance from=$&tfrom to=$&tend
meas tran pg avg v(xdut.xtune.pg) from=$&tfrom to=$&tend
meas tran vtail avg v(xdut.xtune.xopen.tail) from=$&tfrom to=$&tend
meas tran vcmend avg v(vcm) from=$&tfrom to=$&tend
let vheld = v(xdut.xtune.xopen.gtop) - v(xdut.xtune.xopen.gbot)
meas tran vrend avg vheld from=$&tfrom to=$&tend
meas tran uth avg v(ut) from=$&tfrom to=$&tend
let ceiling = vtail - 4*uth
let room = ceiling - pg
let vr_mv = 1000*vrend
let points = length(time)
echo "vddl_v = $&vlend"
echo "vcm_v = $&vcmend"
echo "vr_held_mv = $&vr_mv"
echo "pass_gate_v = $&pg"
echo "ota_tail_v = $&vtail"
echo "ota_ceiling_v = $&ceiling"
echo "gate_room_v = $&room"
echo "points = $&points"
.endc
.end
