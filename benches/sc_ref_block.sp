*---------------------------------------------------------------------
* sc_ref_block.sp  Held Vr of the switched-capacitor reference
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/benches/clock.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* VCM and VDDL as the filter's startup bench reads them at each corner
.param vcm   = {vdd < 1.7 ? 0.505 : (vdd > 1.9 ? 0.424 : 0.466)}
.param vddl  = {vdd < 1.7 ? 1.405 : (vdd > 1.9 ? 1.237 : 1.341)}
.param is    = 0.5n
.param fclk  = 4096
.param duty  = 0.5
.param tedge = 100n

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vdd    vdd   0    pwl(0 0 100u {vdd})
vvddl  vddl  0    pwl(0 0 100u {vddl})
vvcm   vcm   0    {vcm}
vmode  mode  0    pwl(0 0 100u {vdd})

* The clock stops at tstop_clock, in the low part of a period after
* the sample pulse, for the leakage run.
.param tstop_clock = 1
ven    en    0    pwl(0 1 {tstop_clock} 1 {tstop_clock + 10n} 0)
xclk   clk   en   vdd  clock  fclk={fclk} duty={duty} tedge={tedge}

* Is into the top node and out of the bottom node
iist   0     stop {is}
iisb   sbot  0    {is}

* Cs measured on a copy of its plates, 100 V/s
vcr    cr    0    pwl(0 0 10m 1)
xcm1   cr    0    sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcm2   cr    0    sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcm3   cr    0    sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcm4   cr    0    sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcm5   cr    0    sky130_fd_pr__cap_mim_m3_1  w=29 l=29

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
* the sample phase always allowed and the clamps off, as once the clock
* guard has counted in
xpg   clk mode vdd p1 p1e p2 p2e ps psb sample enable vdd 0  phase_gen
xdut  stop sbot vcm htop hbot p1 p1e p2 p2e ps psb 0 0   sc_ref

* Load: the mode switch and ten replica gates on each hold node, the
* inverters' outputs held at VCM as the replica's are at balance
xmt   htop mode gt 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb   hbot mode gb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
vot   ot   0    {vcm}
vob   ob   0    {vcm}
xlt1  gt ot vddl 0  fddta_inv
xlt2  gt ot vddl 0  fddta_inv
xlt3  gt ot vddl 0  fddta_inv
xlt4  gt ot vddl 0  fddta_inv
xlt5  gt ot vddl 0  fddta_inv
xlt6  gt ot vddl 0  fddta_inv
xlt7  gt ot vddl 0  fddta_inv
xlt8  gt ot vddl 0  fddta_inv
xlt9  gt ot vddl 0  fddta_inv
xlt10 gt ot vddl 0  fddta_inv
xlb1  gb ob vddl 0  fddta_inv
xlb2  gb ob vddl 0  fddta_inv
xlb3  gb ob vddl 0  fddta_inv
xlb4  gb ob vddl 0  fddta_inv
xlb5  gb ob vddl 0  fddta_inv
xlb6  gb ob vddl 0  fddta_inv
xlb7  gb ob vddl 0  fddta_inv
xlb8  gb ob vddl 0  fddta_inv
xlb9  gb ob vddl 0  fddta_inv
xlb10 gb ob vddl 0  fddta_inv

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Levels are means over the last eight whole clock periods of each run.
* The runs at 40 and 60 % duty give the duty's effect on Vr. The run
* with Is off gives what the switches add by themselves, mostly charge
* injection, which each half sees alike. The last run stops the clock
* with Is off and reads the leakage of each SC node from its drift,
* on the node's reservoir and wiring.
* Gmin is cut to 1 fS, since the default 1 pS across every junction
* would read as 0.5 pA of leakage at 0.45 V.
.option gmin=1e-15
.control
set num_threads=1
save gt gb stop sbot vcm vcr#branch
let per = 1/4096
let tend = 8m
let tfrom = tend - 8*per
set tfrom = $&tfrom
set tend = $&tend

* Vr at 50 % duty
tran 2u 8m 0 20u uic
meas tran vt avg v(gt) from=$tfrom to=$tend
meas tran vb avg v(gb) from=$tfrom to=$tend
meas tran vcmm avg v(vcm) from=$tfrom to=$tend
meas tran icr avg vcr#branch from=2m to=8m
let cs = -icr/100
let vr = vt - vb
let ideal = 2*0.5n/(4096*cs)
let err = 100*(vr/ideal - 1)
let vr_mv = 1000*vr
let cs_pf = 1e12*cs
echo "cs_pf = $&cs_pf"
echo "vr_mv = $&vr_mv"
echo "vr_error_pct = $&err"
set vr50 = $&vr
set cs = $&cs
set ideal = $&ideal
set vcmm = $&vcmm

* Vr at 40 and 60 % duty
alterparam duty = 0.4
reset
tran 2u 8m 0 20u uic
meas tran vt40 avg v(gt) from=$tfrom to=$tend
meas tran vb40 avg v(gb) from=$tfrom to=$tend
let vr40 = vt40 - vb40
set vr40 = $&vr40
alterparam duty = 0.6
reset
tran 2u 8m 0 20u uic
meas tran vt60 avg v(gt) from=$tfrom to=$tend
meas tran vb60 avg v(gb) from=$tfrom to=$tend
let vr60 = vt60 - vb60
let shift40 = 100*($vr40/$vr50 - 1)
let shift60 = 100*(vr60/$vr50 - 1)
let shift = max(abs(shift40), abs(shift60))
echo "duty40_shift_pct = $&shift40"
echo "duty60_shift_pct = $&shift60"
echo "duty_shift_pct = $&shift"

* Is off
alterparam duty = 0.5
reset
alter iist dc = 0
alter iisb dc = 0
tran 2u 8m 0 20u uic
meas tran vt0 avg v(gt) from=$tfrom to=$tend
meas tran vb0 avg v(gb) from=$tfrom to=$tend
let half = $ideal/2
let top0 = 100*(vt0 - $vcmm)/half
let bot0 = 100*($vcmm - vb0)/half
let diff0 = 100*(vt0 - vb0)/$ideal
echo "top_zero_pct = $&top0"
echo "bottom_zero_pct = $&bot0"
echo "vr_zero_pct = $&diff0"

* Leakage with the clock stopped at 32.95 periods, Is off. The node
* holds two of the five Cs plates' worth of reservoir and 15 fF of
* wiring.
let tclk = 32.95*per
alterparam tstop_clock = $&tclk
reset
alter iist dc = 0
alter iisb dc = 0
tran 2u 10.5m 0 20u uic
meas tran st1 avg v(stop) from=8.4m to=8.5m
meas tran st2 avg v(stop) from=10.4m to=10.5m
meas tran sb1 avg v(sbot) from=8.4m to=8.5m
meas tran sb2 avg v(sbot) from=10.4m to=10.5m
let cnode = 0.4*$cs + 15f
let leaktop = -cnode*(st2 - st1)/2m
let leakbot = -cnode*(sb2 - sb1)/2m
let leaktop_pa = 1e12*leaktop
let leakbot_pa = 1e12*leakbot
let leak = 100*max(abs(leaktop), abs(leakbot))/0.5n
echo "leak_top_pa = $&leaktop_pa"
echo "leak_bottom_pa = $&leakbot_pa"
echo "leak_pct = $&leak"
.endc
.end
