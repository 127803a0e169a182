*---------------------------------------------------------------------
* ac.sp  Filter response with the tuning loop closed
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/spar_ladder.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/held.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* source common mode above the VCM pin
.param vcmoff = 0

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vdd   vdd  0    {vdd}
iref  0    iref 100n
vin   vd   0    dc 0 ac 1
xsrc  vd   inp  inn  vcm  drive  vcmoff={vcmoff}

* resistor mode, or the clock mode on a held pair
.param mode = 0 vr = 0 dcm = 0 tvalid = 0
vvr   vr   0    {vr}
vdcm  dcm  0    {dcm}
xref  clk  mode vcm xdut.xtune.xopen.htop xdut.xtune.xopen.hbot vr dcm vdd xdut.xtune.xopen.snode xdut.xtune.xopen.xgrd.valid  held  mode={mode} tvalid={tvalid}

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
op
let vddl_op = v(xdut.vddl)
let vcm_op = v(vcm)
echo "vddl_v = $&vddl_op"
echo "vcm_v = $&vcm_op"

ac dec 50 0.1 10k
let gain = db(v(outp) - v(outn))
write ac.raw gain
meas ac gdc find gain at=0.1
let g3 = gdc - 3
meas ac f3 when gain=$&g3 fall=1
meas ac g2k find gain at=2k
let stop = gdc - g2k
echo "dc_gain_db = $&gdc"
echo "fc_hz = $&f3"
echo "stopband_db = $&stop"
.endc
.end
