*---------------------------------------------------------------------
* ac_vcm.sp  Cutoff and VCM against the ladder's common mode
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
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
* The ladder's trip point is taken as the mean common mode of its
* three node pairs, each held mostly by self-connected and
* cross-coupled inverters. By the ladder's DC equations that mean
* moves back about 0.1 mV for each mV that VCM stands off the trip.
.control
set num_threads=1
op
let vddl_op = v(xdut.vddl)
let vcm_op = v(vcm)
let n1cm = 0.5*(v(xdut.xladder.n1p) + v(xdut.xladder.n1n))
let n2cm = 0.5*(v(xdut.xladder.n2p) + v(xdut.xladder.n2n))
let ocm = 0.5*(v(outp) + v(outn))
let trip = (n1cm + n2cm + ocm)/3
let error = 1000*(vcm_op - trip)
echo "vddl_v = $&vddl_op"
echo "vcm_v = $&vcm_op"
echo "n1_cm_v = $&n1cm"
echo "n2_cm_v = $&n2cm"
echo "out_cm_v = $&ocm"
echo "ladder_cm_v = $&trip"
echo "vcm_error_mv = $&error"

ac dec 50 0.1 10k
let gain = db(v(outp) - v(outn))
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
