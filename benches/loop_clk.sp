*---------------------------------------------------------------------
* loop_clk.sp  Tuning loop gain from injected tones in clock mode
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/clock.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* six tones of 1 mV peak, each a whole number of periods in the
* 40 ms window; 25 Hz, since at slow the loop crosses over near 50 Hz
.param ainj = 1m

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero with the clock running and MODE high
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n
vin   vd   0    dc 0
xsrc  vd   inp  inn  vcm  drive
ven   en   0    1
xclk  clk  en   clock
vlvl  lvl  0    1
xmode mode lvl  mode_level

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
* The filter as at the top level, with the OTA output and the pass
* gate brought out apart and the injection in series between them.
* The OTA output carries the 40 pF pass-gate capacitor behind its 6.6 MOhm
* zero resistor, far below the pass gate's own impedance at the tones, so
* the injection sees the loop unloaded.
xtune    vddl vcm ota pg iref clk mode vdd 0  tune_open
xladder  inp inn outp outn vddl 0          ladder
cwl      vddl 0     50f
cop      outp 0     1p
con      outn 0     1p

vi0   pg   i0   sin(0 {ainj} 25)
vi1   i0   i1   sin(0 {ainj} 50)
vi2   i1   i2   sin(0 {ainj} 100)
vi3   i2   i3   sin(0 {ainj} 150)
vi4   i3   i4   sin(0 {ainj} 200)
vi5   i4   ota  sin(0 {ainj} 300)

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* The post script takes T = -v(ota)/v(pg) at each tone over 14 to
* 54 ms, after the loop has settled. KLU is used for speed.
.option klu
.control
set num_threads=1
save ota pg vddl
tran 10u 54m 0 20u uic
write loop.raw ota pg vddl
meas tran vddl_v avg v(vddl) from=14m to=54m
.endc
.end
