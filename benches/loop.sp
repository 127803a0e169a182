*---------------------------------------------------------------------
* loop.sp  Tuning loop gain, broken at the pass gate
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/held.spice

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vdd   vdd  0    {vdd}
iref  0    iref 100n
vin   vd   0    dc 0
xsrc  vd   inp  inn  vcm  drive

* resistor mode, or the clock mode on a held pair
.param mode = 0 vr = 0 dcm = 0 tvalid = 0
vvr   vr   0    {vr}
vdcm  dcm  0    {dcm}
xref  clk  mode vcm xtune.htop xtune.hbot vr dcm vdd xtune.snode xtune.xgrd.valid  held  mode={mode} tvalid={tvalid}

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
* The filter as at the top level, with the OTA output and the pass
* gate brought out apart. The loop stays closed at DC through lbrk.
xtune    vddl vcm ota pg iref clk mode vdd 0  tune_open
xladder  inp inn outp outn vddl 0        ladder
cwl      vddl 0     50f
cop      outp 0     1p
con      outn 0     1p

lbrk  ota  pg   1e12
cinj  pg   inj  1
vinj  inj  0    dc 0 ac 1

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Loop gain T = -v(ota)/v(pg), positive at DC for negative feedback.
.control
set num_threads=1
op
let vddl_op = v(vddl)
echo "vddl_v = $&vddl_op"
ac dec 50 0.1 1meg
let t = -v(ota)/v(pg)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0db find tdb at=0.1
meas ac fx when tdb=0 fall=1
meas ac phx find tph at=$&fx
let pm = 180 + phx
echo "loop_gain_db = $&t0db"
echo "crossover_hz = $&fx"
echo "phase_margin_deg = $&pm"
.endc
.end
