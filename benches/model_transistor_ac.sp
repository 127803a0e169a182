*---------------------------------------------------------------------
* model_transistor_ac.sp  Filter response for the model comparison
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
vdd   vdd  0    {vdd}
iref  0    iref 100n
vin   vd   0    dc 0 ac 1
xsrc  vd   inp  inn  vcm  drive

* Resistor mode, or with mode = 1 the clock mode stopped with CLK low
* and the replica's port-1 nodes held through rhold at the levels of a
* clocked run of the tuning loop.
.param mode  = 0
.param vhtop = 0
.param vhbot = 0
.param rhold = 1e15
vclk  clk  0    0
vmode mode 0    {mode*vdd}
vht   ht   0    {vhtop}
vhb   hb   0    {vhbot}
rht   ht   xdut.xtune.xopen.htop  {rhold}
rhb   hb   xdut.xtune.xopen.hbot  {rhold}

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
.control
set num_threads=1
ac dec 50 0.1 10k
let h = v(outp) - v(outn)
write model_transistor_ac.raw h
.endc
.end
