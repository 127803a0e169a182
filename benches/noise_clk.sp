*---------------------------------------------------------------------
* noise_clk.sp  Input-referred noise on the levels of a clocked run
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
vin   vd   0    dc 0 ac 1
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

* Hold path, open (1e15 Ohm) during the clocked run. For .noise it
* holds the rail, the replica's port-1 nodes and the SC nodes at the
* levels that run settled to. With the clock stopped the SC nodes have
* no DC path but Is, and the rail's operating point can fall into the
* unpowered state.
vht   ht   0    dc 0
vhb   hb   0    dc 0
vhl   hl   0    dc 0
vst   st   0    dc 0
vsb   sb   0    dc 0
rht   ht   xdut.xtune.xopen.htop  1e15
rhb   hb   xdut.xtune.xopen.hbot  1e15
rhl   hl   xdut.vddl              1e15
rst   st   xdut.xtune.xopen.isrc  1e15
rsb   sb   xdut.xtune.xopen.isnk  1e15

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* .noise cannot run with the clock switching, so this is an estimate:
* a clocked run settles the loop, and its rail and held Vr are put back
* by the hold path with the clock stopped low. The rail's own noise,
* the SC resistor's and any noise folded by the sampling are not
* counted. The default sparse solver is kept, since KLU breaks .noise.
.control
set num_threads=1
save xdut.vddl xdut.xtune.xopen.htop xdut.xtune.xopen.hbot xdut.xtune.xopen.isrc xdut.xtune.xopen.isnk
let per = 1/4096
let tend = 14m
let tfrom = tend - 8*per
tran 20u 14m 0 20u uic
meas tran vddlclk avg v(xdut.vddl) from=$&tfrom to=$&tend
meas tran vtop avg v(xdut.xtune.xopen.htop) from=$&tfrom to=$&tend
meas tran vbot avg v(xdut.xtune.xopen.hbot) from=$&tfrom to=$&tend
meas tran vsrc avg v(xdut.xtune.xopen.isrc) from=$&tfrom to=$&tend
meas tran vsnk avg v(xdut.xtune.xopen.isnk) from=$&tfrom to=$&tend
let vr_mv = 1000*(vtop - vbot)
echo "vddl_clocked_v = $&vddlclk"
echo "vr_held_mv = $&vr_mv"
* The tran leaves ngspice's state in a form from which the operating
* point of .noise did not converge (three runs at tt), so the levels are kept
* as variables and the circuit is reset before the hold path closes.
set lvtop = $&vtop
set lvbot = $&vbot
set lvddl = $&vddlclk
set lvsrc = $&vsrc
set lvsnk = $&vsnk
reset
alter vht dc = $lvtop
alter vhb dc = $lvbot
alter vhl dc = $lvddl
alter vst dc = $lvsrc
alter vsb dc = $lvsnk
alter rht resistance = 1
alter rhb resistance = 1
alter rhl resistance = 1
alter rst resistance = 1
alter rsb resistance = 1
op
let vddl_op = v(xdut.vddl)
echo "vddl_held_v = $&vddl_op"
noise v(outp,outn) vin lin 250 1 250
setplot noise2
let vn = inoise_total*1e6
echo "noise_uvrms = $&vn"
.endc
.end
