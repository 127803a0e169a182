*---------------------------------------------------------------------
* clock_guard_block.sp  Clock loss, sample release and hold valid
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/benches/clock.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* CLK falls at (k + 0.75) periods, with a sample pulse after each
* fall. Events sit at (k + 0.95) periods, in the low part. The clock
* stops after the sample of period 12 and returns 20 periods later,
* MODE is low over periods 53 to 57, and snode falls at 1 ms as the
* start-up branch lets go.
.param fclk   = 4096
.param duty   = 0.5
.param per    = {1/fclk}
.param toff   = {12.95*per}
.param tback  = {32.95*per}
.param tmoff  = {52.95*per}
.param tmon   = {56.95*per}
.param tend   = {80*per}
.param tsnode = 1m

.csparam per    = {per}
.csparam toff   = {toff}
.csparam tback  = {tback}
.csparam tmoff  = {tmoff}
.csparam tmon   = {tmon}
.csparam tend   = {tend}
.csparam tsnode = {tsnode}

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* The guard has a supply of its own, for its power.
vdd   vdd   0    pwl(0 0 100u {vdd})
vddg  vddg  0    pwl(0 0 100u {vdd})
ven   en    0    pwl(0 1 {toff} 1 {toff + 10n} 0 {tback} 0 {tback + 10n} 1)
xclk  clk   en   vdd  clock  fclk={fclk} duty={duty}
vlvl  lvl   0    pwl(0 1 {tmoff} 1 {tmoff + 10u} 0 {tmon} 0 {tmon + 10u} 1)
xmode mode  lvl  vdd  mode_level
bsn   snode 0    v = v(vdd)*(time < tsnode ? 1 : 0)

* the timer's 0.5 nA from a unit of the divider, whose drain stops at VDD
itd   pg    0     0.5n
xtd   pg    pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=5  l=20   ad=1.45 as=1.45 pd=10.58 ps=10.58
xtma  tmx   pg    vddg  vddg  sky130_fd_pr__pfet_01v8  w=5  l=20   ad=1.45 as=1.45 pd=10.58 ps=10.58
xtmb  itimer pg   tmx   vddg  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xpg   clk mode sen p1 p1e p2 p2e ps psb sample enable vdd 0  phase_gen
xdut  sample ps enable snode itimer lost sen modeh model vddg 0  clock_guard

* loads: the two clamps, and the mode switches with the R copies' two
xcl1  0 lost  0 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl2  0 lost  0 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh1  0 modeh 0 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh2  0 modeh 0 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xml1  0 model 0 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xml2  0 model 0 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xml3  0 model 0 0  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4  0 model 0 0  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Times are counted in clock periods from the sample pulse that they
* follow. A missing edge leaves a failing preset.
.option klu
.control
set num_threads=1
save clk ps lost sen modeh model xdut.valid xdut.count xdut.count2 itimer sample vddg#branch vdd
tran 1u $&tend 0 5u uic

let vsup = v(vdd)[length(v(vdd)) - 1]
let vmid = vsup/2
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* power-up with the clock running: first sample pulse at 0.75 periods
let tvalid = 1
meas tran tvalid when v(xdut.valid)=$&vmid rise=1
let first_valid_periods = (tvalid - 0.75*per)/per

* loss: the last pulse before the stop is at 12.75 periods
let tlost = 1
let tmark = toff
meas tran tlost when v(lost)=$&vmid rise=1 td=$&tmark
let timeout_periods = (tlost - 12.75*per)/per

* return: the first pulse after it is at 33.75 periods
let tps = 1
let tmark = tback
meas tran tps when v(ps)=$&vmid rise=1 td=$&tmark
let release_periods = (tps - 33.75*per)/per

* the hold stays valid through the gap, clears while MODE is low and
* comes back after it
let t0 = toff
let t1 = tmoff
let gapvalid = -1
meas tran gapvalid min v(xdut.valid) from=$&t0 to=$&t1
let t0 = tmoff + 20u
let t1 = tmon
let offvalid = 10
let offmodel = -1
meas tran offvalid max v(xdut.valid) from=$&t0 to=$&t1
meas tran offmodel min v(model) from=$&t0 to=$&t1
let trevalid = 1
let tmark = tmon
meas tran trevalid when v(xdut.valid)=$&vmid rise=1 td=$&tmark
let revalid_periods = (trevalid - 57.75*per)/per
let tps2 = 1
let tmark = tmon + 20u
meas tran tps2 when v(ps)=$&vmid rise=1 td=$&tmark
let valid_lag_periods = (trevalid - tps2)/per
let t0 = tend - 8*per
let endmodeh = -1
meas tran endmodeh min v(modeh) from=$&t0 to=$&tend
let hold_check = gapvalid gt vhigh & offvalid lt vlow & offmodel gt vhigh & endmodeh gt vhigh

* power over the last eight periods
let ig = -1
meas tran ig avg vddg#branch from=$&t0 to=$&tend
let power_nw = -1e9*vsup*ig

echo "first_valid_periods = $&first_valid_periods"
echo "timeout_periods = $&timeout_periods"
echo "release_periods = $&release_periods"
echo "revalid_periods = $&revalid_periods"
echo "valid_lag_periods = $&valid_lag_periods"
echo "hold_check = $&hold_check"
echo "power_nw = $&power_nw"
.endc
.end
