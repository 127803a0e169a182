*---------------------------------------------------------------------
* hold_droop.sp  Held pair of the clock path over a 5 ms clock stop
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/benches/clock.spice
.include $ROOT/benches/clock_path.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* VCM and VDDL as in clock_path.sp. The clock runs for 8 ms, as there,
* then stops low for tstop with Is still on. The stop is moved into the
* low part of its period, where it makes no runt pulse.
.param vcm   = {vdd < 1.7 ? 0.521 : (vdd > 1.9 ? 0.410 : 0.469)}
.param vddl  = {vdd < 1.7 ? 1.441 : (vdd > 1.9 ? 1.205 : 1.347)}
.param fclk  = 4096
.param per   = {1/fclk}
.param tstop = 5m
.param t_off = {(floor(8m/per) + 0.95)*per}
.param tend  = {t_off + tstop}
.csparam t_off = {t_off}
.csparam tend  = {tend}
.csparam per   = {per}
.csparam tstop = {tstop}

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* every level ramps with the supply in 100 us, MODE high
vdd   vdd   0    pwl(0 0 100u {vdd})
vvddl vddl  0    pwl(0 0 100u {vddl})
vvcm  vcm   0    pwl(0 0 100u {vcm})
iref  0     iref 100n
ven   en    0    pwl(0 1 {t_off} 1 {t_off + 10n} 0)
xclk  clk   en   vdd  clock  fclk={fclk}
vlvl  lvl   0    1
xmode mode  lvl  vdd  mode_level

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* The held Vr before the stop is its mean over the last eight whole
* periods, at the end the mean over the stop's last period. The droop
* is their difference over the stop, negative when Vr shrinks. The
* common mode's move is given too, since Gm follows port 1's common
* mode at 0.25 %/mV.
* ngspice's default gmin of 1e-12 S across every junction alone drains
* each hold node by about 0.5 pA, 0.44 mV/ms at any temperature, far
* above the devices' own leakage, so gmin is cut to 1e-15 S here.
.option klu gmin=1e-15
.control
set num_threads=1
save htop hbot vcm stop sbot
tran 2u $&tend 0 20u uic
let vr = v(htop) - v(hbot)
let dcm = 0.5*(v(htop) + v(hbot)) - v(vcm)
write hold_droop.raw vr dcm stop sbot
let tfrom = t_off - 8*per
let tlast = tend - per
meas tran vrbefore avg vr from=$&tfrom to=$&t_off
meas tran vrafter avg vr from=$&tlast to=$&tend
meas tran dcmbefore avg dcm from=$&tfrom to=$&t_off
meas tran dcmafter avg dcm from=$&tlast to=$&tend
let vr_before_mv = 1000*vrbefore
let vr_end_mv = 1000*vrafter
let droop_uv_per_ms = 1e6*(vrafter - vrbefore)/(1000*tstop)
let droop_pct = 100*(vrafter/vrbefore - 1)
let dcm_move_mv = 1000*(dcmafter - dcmbefore)
echo "vr_before_mv = $&vr_before_mv"
echo "vr_end_mv = $&vr_end_mv"
echo "droop_uv_per_ms = $&droop_uv_per_ms"
echo "droop_pct = $&droop_pct"
echo "dcm_move_mv = $&dcm_move_mv"
.endc
.end
