*---------------------------------------------------------------------
* model_transistor_tran.sp  Filter with a 50 Hz tone for the model
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/spar_ladder.spice
.include $ROOT/benches/drive.spice

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* apeak is the differential peak amplitude of the tone.
vdd   vdd  0    {vdd}
iref  0    iref 100n
vin   vd   0    dc 0 sin(0 {apeak} 50)
xsrc  vd   inp  inn  vcm  drive

* resistor mode, no clock
vclk  clk  0    0
vmode mode 0    0

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Three periods, the last two of them measured, as on the model. At tt
* the window from 20 to 60 ms reads the same THD to four digits as the
* thd bench's window from 100 to 140 ms, at 100 and 200 mVpp.
* KLU is used for speed.
.option klu
.control
set num_threads=1
save outp outn
tran 20u 60m 0 20u
let vo = v(outp) - v(outn)
write model_transistor_tran.raw vo
.endc
.end
