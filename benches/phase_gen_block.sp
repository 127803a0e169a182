*---------------------------------------------------------------------
* phase_gen_block.sp  Switch phases, order, mode and power
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param fclk  = 4.096k
.param duty  = 0.5
.param tedge = 100n
.param rsrc  = 1k
.param vcm   = 0.45
.param tramp = 100u
.param tclk0 = 150u
.param tmode = 100n

* MODE falls a quarter period into clock 6, while p2 is high, and rises
* three quarters into clock 7, while p1 is high
.param tmfall = {tclk0 + 6.25/fclk}
.param tmrise = {tclk0 + 7.75/fclk}

.csparam period = {1/fclk}
.csparam tclk0  = {tclk0}
.csparam tmfall = {tmfall}
.csparam tmrise = {tmrise}
.csparam tstop  = {tclk0 + 9/fclk}

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vdd   vdd   0  pwl(0 0 {tramp} {vdd})
vcm   vcm   0  {vcm}

* CLK crosses VDD/2 upward at tclk0 + k/fclk
vclk  clks  0  pulse(0 {vdd} {tclk0 - tedge/2} {tedge} {tedge} {duty/fclk - tedge} {1/fclk})
rclk  clks  clk  {rsrc}

vmode mode  0  pwl(0 0 {tramp} {vdd} {tmfall} {vdd} {tmfall + tmode} 0
+                  {tmrise} 0 {tmrise + tmode} {vdd})

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
* sen high: the clock guard's qualifier has its own bench
xdut  clk mode vdd p1 p1e p2 p2e ps psb sample enable vdd 0  phase_gen

* switch gates, four 0.42/0.15 on each phase
xl1a  vcm p1   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1b  vcm p1   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1c  vcm p1   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1d  vcm p1   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2a  vcm p1e  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2b  vcm p1e  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2c  vcm p1e  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2d  vcm p1e  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl3a  vcm p2   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl3b  vcm p2   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl3c  vcm p2   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl3d  vcm p2   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl4a  vcm p2e  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl4b  vcm p2e  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl4c  vcm p2e  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl4d  vcm p2e  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl5a  vcm ps   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl5b  vcm ps   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl5c  vcm ps   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl5d  vcm ps   vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl7a  vcm psb  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl7b  vcm psb  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl7c  vcm psb  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl7d  vcm psb  vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* the clock guard's gates on sample
xl8a  vcm sample vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=1     ad=0.122 as=0.122 pd=1.42 ps=1.42
xl8b  vcm sample vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42 ps=1.42
xl8c  vcm sample vcm 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl8d  vdd sample vdd vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42 ps=1.42

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Clocks 2 to 5 give the timing and the power, and clock 8, after MODE
* returns, is checked with them. A figure whose run or edge is missing
* keeps a failing preset.
.control
set num_threads=1
save clk mode p1 p1e p2 p2e ps psb i(vdd) vdd
let mode_check = 0
set points_per_cycle = 1e6
set points_1ms = 1e6

* step count at the filter's step control, 1 ms from power-up
tran 1u 1m 0 20u uic
let t2 = tclk0 + period
let t3 = tclk0 + 3*period
let window = (time ge t2) & (time lt t3)
let points = mean(window)*length(window)/2
set points_per_cycle = $&points
let rows = length(time)
set points_1ms = $&rows

* At the defaults ngspice can take a whole cluster of edges in one
* step, so the measured run tightens the step control.
option method=gear trtol=1 chgtol=1e-16
tran 1u $&tstop 0 20u uic

let vsup = v(vdd)[length(v(vdd)) - 1]
let vmid = vsup/2
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* Every time below is a difference taken by trig and targ, because meas
* keeps seven digits of an absolute time. An edge that is not found
* leaves the 1 s preset.
let gap_min = 1
let ps_p2e_min = 1
let p2e_p2_min = 1
let p2_p1_min = 1
let p1e_p1_min = 1
let ps_delay_min = 1
let ps_width_min = 1
let ps_width_max = -1
let psb_skew_max = -1
let rise_cluster_max = -1
let fall_cluster_max = -1
let p2_edge_min = 1
let timing_ok = 1
let resumed = 0

foreach k 2 3 4 5 8
  let tk = tclk0 + $k*period - 1u
  set tk = $&tk

  * gaps between the phases, falling edge to 10 % and rising edge from it
  let g1 = 1
  let g2 = 1
  let g3 = 1
  let g4 = 1
  let g5 = 1
  let g6 = 1
  let g7 = 1
  let g8 = 1
  meas tran g1 trig v(p1)  val=vlow fall=1 td=$tk targ v(p2)  val=vlow rise=1 td=$tk
  meas tran g2 trig v(p1)  val=vlow fall=1 td=$tk targ v(p2e) val=vlow rise=1 td=$tk
  meas tran g3 trig v(p1e) val=vlow fall=1 td=$tk targ v(p2)  val=vlow rise=1 td=$tk
  meas tran g4 trig v(p1e) val=vlow fall=1 td=$tk targ v(p2e) val=vlow rise=1 td=$tk
  meas tran g5 trig v(p2)  val=vlow fall=1 td=$tk targ v(p1)  val=vlow rise=1 td=$tk
  meas tran g6 trig v(p2)  val=vlow fall=1 td=$tk targ v(p1e) val=vlow rise=1 td=$tk
  meas tran g7 trig v(p2e) val=vlow fall=1 td=$tk targ v(p1)  val=vlow rise=1 td=$tk
  meas tran g8 trig v(p2e) val=vlow fall=1 td=$tk targ v(p1e) val=vlow rise=1 td=$tk

  * order at the end of connect and at the start, 50 % crossings
  let d1 = 1
  let d2 = 1
  let d3 = 1
  let d4 = 1
  let d5 = 1
  let d6 = 1
  let d7 = 1
  let d8 = 1
  let d9 = 1
  let d10 = 1
  let d11 = 1
  let d12 = 1
  let d13 = 1
  let d14 = 1
  meas tran d1  trig v(ps)  val=vmid fall=1 td=$tk targ v(p2e) val=vmid fall=1 td=$tk
  meas tran d2  trig v(p2e) val=vmid fall=1 td=$tk targ v(p2)  val=vmid fall=1 td=$tk
  meas tran d3  trig v(p2)  val=vmid fall=1 td=$tk targ v(p1)  val=vmid rise=1 td=$tk
  meas tran d4  trig v(p2)  val=vmid fall=1 td=$tk targ v(p1e) val=vmid rise=1 td=$tk
  meas tran d5  trig v(p1e) val=vmid fall=1 td=$tk targ v(p1)  val=vmid fall=1 td=$tk
  meas tran d6  trig v(clk) val=vmid fall=1 td=$tk targ v(ps)  val=vmid rise=1 td=$tk
  meas tran d7  trig v(ps)  val=vmid rise=1 td=$tk targ v(ps)  val=vmid fall=1 td=$tk
  meas tran d9  trig v(ps)  val=vmid fall=1 td=$tk targ v(psb) val=vmid rise=1 td=$tk
  meas tran d10 trig v(clk) val=vmid rise=1 td=$tk targ v(p2)  val=vmid rise=1 td=$tk
  meas tran d11 trig v(clk) val=vmid rise=1 td=$tk targ v(p2e) val=vmid rise=1 td=$tk
  meas tran d12 trig v(clk) val=vmid fall=1 td=$tk targ v(p1)  val=vmid rise=1 td=$tk
  meas tran d13 trig v(clk) val=vmid fall=1 td=$tk targ v(p1e) val=vmid rise=1 td=$tk
  meas tran d14 trig v(p2)  val=vhigh fall=1 td=$tk targ v(p2) val=vlow fall=1 td=$tk

  let gap_rise = min(min(g1, g2), min(g3, g4))
  let gap_fall = min(min(g5, g6), min(g7, g8))
  let worst = max(max(max(g1, g2), max(g3, g4)), max(max(g5, g6), max(g7, g8)))
  let worst = max(worst, max(max(max(d1, d2), max(d3, d4)), max(max(d5, d6), d7)))
  let worst = max(worst, max(max(d9, max(d10, d11)), max(max(d12, d13), d14)))
  * every edge of this clock must be found, and within the clock
  if worst lt 0.5*period
    let gap_min = min(gap_min, min(gap_rise, gap_fall))
    let ps_p2e_min = min(ps_p2e_min, d1)
    let p2e_p2_min = min(p2e_p2_min, d2)
    let p2_p1_min = min(p2_p1_min, min(d3, d4))
    let p1e_p1_min = min(p1e_p1_min, d5)
    let ps_delay_min = min(ps_delay_min, d6)
    let ps_width_min = min(ps_width_min, d7)
    let ps_width_max = max(ps_width_max, d7)
    let psb_skew_max = max(psb_skew_max, abs(d9))
    let rise_cluster_max = max(rise_cluster_max, max(d10, d11))
    let fall_cluster_max = max(fall_cluster_max, max(d12, d13))
    let p2_edge_min = min(p2_edge_min, d14)
    let resumed = $k eq 8
  else
    echo "clock $k: an edge is missing"
    let timing_ok = 0
  end
end

if timing_ok
  let nonoverlap_ns = 1e9*gap_min
  let ps_p2e_ns = 1e9*ps_p2e_min
  let p2e_p2_ns = 1e9*p2e_p2_min
  let p2_p1_ns = 1e9*p2_p1_min
  let p1e_p1_ns = 1e9*p1e_p1_min
  let ps_width_ns = 1e9*ps_width_min
  let ps_width_max_ns = 1e9*ps_width_max
  let ps_delay_ns = 1e9*ps_delay_min
  let psb_skew_ns = 1e9*psb_skew_max
  let rise_cluster_ns = 1e9*rise_cluster_max
  let fall_cluster_ns = 1e9*fall_cluster_max
  let p2_fall_edge_ns = 1e9*p2_edge_min
else
  let nonoverlap_ns = -1
  let ps_p2e_ns = -1
  let p2e_p2_ns = -1
  let p2_p1_ns = -1
  let p1e_p1_ns = -1
  let ps_width_ns = -1
  let ps_width_max_ns = -1
  let ps_delay_ns = -1
  let psb_skew_ns = 1e6
  let rise_cluster_ns = 1e6
  let fall_cluster_ns = 1e6
  let p2_fall_edge_ns = -1
end

* CLK duty as the block sees it, clock 3
let tduty = tclk0 + 3*period - 1u
set tduty = $&tduty
let thigh = 1
meas tran thigh trig v(clk) val=vmid rise=1 td=$tduty targ v(clk) val=vmid fall=1 td=$tduty
let clk_duty = thigh/period

* power over clocks 2 to 5
let tp0 = tclk0 + 2*period - 1u
let tp1 = tp0 + 4*period
set tp0 = $&tp0
set tp1 = $&tp1
let idd = 1
meas tran idd avg i(vdd) from=$tp0 to=$tp1
if idd lt 0
  let power_nw = -1e9*idd*vsup
else
  let power_nw = 1e6
end
let points_per_cycle_fine = 1e6
let window = (time ge tp0) & (time lt tp1)
let points_per_cycle_fine = mean(window)*length(window)/4

* held phases while MODE is low
let hold0 = tmfall + 2u
let hold1 = tmrise - 1u
set hold0 = $&hold0
set hold1 = $&hold1
let h1 = -1
let h1e = -1
let h2 = -1
let h2e = -1
let hs = -1
let hsb = 10
meas tran h1  min v(p1)    from=$hold0 to=$hold1
meas tran h1e min v(p1e)   from=$hold0 to=$hold1
meas tran h2  min v(p2)    from=$hold0 to=$hold1
meas tran h2e min v(p2e)   from=$hold0 to=$hold1
meas tran hs  min v(ps)    from=$hold0 to=$hold1
meas tran hsb max v(psb)   from=$hold0 to=$hold1
let held = min(h1, min(h1e, min(h2, min(h2e, hs)))) gt vhigh
let held = held & hsb lt vlow

let mode_check = held & resumed

echo "clk_duty = $&clk_duty"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "ps_width_ns = $&ps_width_ns"
echo "ps_width_max_ns = $&ps_width_max_ns"
echo "ps_delay_ns = $&ps_delay_ns"
echo "ps_p2e_ns = $&ps_p2e_ns"
echo "p2e_p2_ns = $&p2e_p2_ns"
echo "p2_p1_ns = $&p2_p1_ns"
echo "p1e_p1_ns = $&p1e_p1_ns"
echo "psb_skew_ns = $&psb_skew_ns"
echo "p2_fall_edge_ns = $&p2_fall_edge_ns"
echo "rise_cluster_ns = $&rise_cluster_ns"
echo "fall_cluster_ns = $&fall_cluster_ns"
echo "power_nw = $&power_nw"
echo "points_per_cycle = $points_per_cycle"
echo "points_1ms = $points_1ms"
echo "points_per_cycle_fine = $&points_per_cycle_fine"
echo "mode_check = $&mode_check"
.endc
.end
