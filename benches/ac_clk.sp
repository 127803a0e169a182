*---------------------------------------------------------------------
* ac_clk.sp  Filter response from tones in clock mode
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
* five tones of 5 mV peak, each a whole number of periods in the
* 20 ms window
.param atone = 5m
.param duty  = 0.5
.param fclk  = 4096

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero with the clock running and MODE high; the
* tones are on from the start
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n
vt1   t1   0    sin(0 {atone} 50)
vt2   t2   t1   sin(0 {atone} 200)
vt3   t3   t2   sin(0 {atone} 250)
vt4   t4   t3   sin(0 {atone} 300)
vt5   vd   t4   sin(0 {atone} 2000)
xsrc  vd   inp  inn  vcm  drive
ven   en   0    1
xclk  clk  en   clock  fclk={fclk} duty={duty}
vlvl  lvl  0    1
xmode mode lvl  mode_level

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* The post script takes each tone's gain over 14 to 34 ms, after the
* loop has settled. The gain at 50 Hz stands for the DC gain, since
* the ladder's response there is within 0.001 dB of DC. KLU is used
* for speed.
.option klu
.control
set num_threads=1
save vd outp outn xdut.vddl
tran 10u 34m 0 20u uic
let vo = v(outp) - v(outn)
let vddl = v(xdut.vddl)
write ac.raw vd vo vddl
let points = length(time)
echo "points = $&points"
.endc
.end
