*---------------------------------------------------------------------
* dropout.sp  Power-up after a supply dropout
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
* The supply ramps up, runs for ton, falls to 0 V, stays off for toff
* and comes back, every edge 100 us long. The rail capacitor is still
* charged when the supply returns.
.param toff  = 3m
.param ton   = 12m
.param tedge = 100u
.param tfall = {tedge + ton}
.param tret  = {tfall + tedge + toff}
.csparam toff = {toff}
.csparam tret = {tret}

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vdd   vdd  0    pwl(0 0 {tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0 {tret} 0 {tret + tedge} {vdd})
iref  0    iref 100n
vin   vd   0    dc 0
xsrc  vd   inp  inn  vcm  drive

* resistor mode, no clock, both pins through 1 kOhm
vclk  clkd  0   0
rclk  clkd  clk 1k
vmode moded 0   0
rmode moded mode 1k

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Settled as in the startup bench: VDDL and the replica balance within
* 1 mV of their final values, the output common mode within 5 mV and
* the output differential within 1 mV. Time counts from the start of
* the supply's return. KLU is used for speed.
.option klu
.control
set num_threads=1
save outp outn vcm xdut.vddl xdut.xtune.xopen.rp xdut.xtune.xopen.rn xdut.xtune.xopen.snode
let tend = tret + 40m
tran 20u $&tend 0 50u uic
let vl = v(xdut.vddl)
let vb = v(xdut.xtune.xopen.rp) - v(xdut.xtune.xopen.rn)
let vo = v(outp) - v(outn)
let vc = 0.5*(v(outp) + v(outn))
let tlast = tend - 2m
meas tran vlend avg vl from=$&tlast to=$&tend
meas tran vbend avg vb from=$&tlast to=$&tend
meas tran voend avg vo from=$&tlast to=$&tend
meas tran vcend avg vc from=$&tlast to=$&tend
let bad = (abs(vl - vlend) gt 1m) + (abs(vb - vbend) gt 1m) + (abs(vc - vcend) gt 5m) + (abs(vo - voend) gt 1m)
let tbad = (bad gt 0)*(time gt tret)*(time - tret)
let ts = 1000*vecmax(tbad)

* rail left by the dropout, and the start-up branch after the return
meas tran vlret find vl at=$&tret
let tbranch = tret + 2m
meas tran snmax max v(xdut.xtune.xopen.snode) from=$&tret to=$&tbranch
let offms = 1000*toff
echo "off_ms = $&offms"
echo "vddl_return_v = $&vlret"
echo "branch_max_v = $&snmax"
echo "vddl_v = $&vlend"
echo "settle_ms = $&ts"
.endc
.end
