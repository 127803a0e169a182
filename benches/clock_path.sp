*---------------------------------------------------------------------
* clock_path.sp  Held pair of the clock path alone, clocked
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/benches/clock.spice
.include $ROOT/benches/clock_path.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* VCM and VDDL as the clock mode's startup bench reads them at tt, slow
* and fast. The held pair is taken relative to VCM, so a crossing run
* at its corner's supply needs no levels of its own.
.param vcm   = {vdd < 1.7 ? 0.521 : (vdd > 1.9 ? 0.410 : 0.469)}
.param vddl  = {vdd < 1.7 ? 1.441 : (vdd > 1.9 ? 1.205 : 1.347)}
.param fclk  = 4096
.csparam fclk = {fclk}
.param duty  = 0.5
.param tedge = 100n
.param tramp = 100u

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* every level ramps with the supply, with the clock running and MODE
* high
vdd   vdd   0    pwl(0 0 {tramp} {vdd})
vvddl vddl  0    pwl(0 0 {tramp} {vddl})
vvcm  vcm   0    pwl(0 0 {tramp} {vcm})
iref  0     iref 100n
ven   en    0    1
xclk  clk   en   vdd  clock  fclk={fclk} duty={duty} tedge={tedge}
vlvl  lvl   0    1
xmode mode  lvl  vdd  mode_level

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* The record gives the held pair as vr = htop - hbot and its common
* mode dcm against VCM, for the filter benches on a held pair. Levels
* are means over the last eight whole clock periods. The ideal Vr is
* 2 Is/(fclk Cs) with Is read at both SC nodes and Cs from the copy of
* its plates.
.option klu
.control
set num_threads=1
save htop hbot vcm xgrd.valid vist#branch visb#branch vcr#branch
let per = 1/fclk
* 10 ms: at 8 ms the slowest of 30 slow samples still moved its common
* mode 24 uV over the last eight periods, against the held pair's 10 uV
let tend = 10m
let tfrom = tend - 8*per
tran 2u $&tend 0 20u uic
let vr = v(htop) - v(hbot)
let dcm = 0.5*(v(htop) + v(hbot)) - v(vcm)
let valid = v(xgrd.valid)
write clock_path.raw vr dcm valid
meas tran vrend avg vr from=$&tfrom to=$&tend
meas tran dcmend avg dcm from=$&tfrom to=$&tend
meas tran istop avg vist#branch from=$&tfrom to=$&tend
meas tran isbot avg visb#branch from=$&tfrom to=$&tend
meas tran icr avg vcr#branch from=2m to=8m
let cs = -icr/100
let is = 0.5*(istop + isbot)
let ideal = 2*is/(fclk*cs)
let err = 100*(vrend/ideal - 1)
let vr_mv = 1000*vrend
let dcm_mv = 1000*dcmend
let is_na = 1e9*is
let cs_pf = 1e12*cs
echo "vr_mv = $&vr_mv"
echo "dcm_mv = $&dcm_mv"
echo "is_na = $&is_na"
echo "cs_pf = $&cs_pf"
echo "vr_error_pct = $&err"
.endc
.end
