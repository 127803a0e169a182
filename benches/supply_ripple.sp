*---------------------------------------------------------------------
* supply_ripple.sp  Rejection of 100 Hz ripple on VDD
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
* small-signal ripple on the supply pin, input held at DC
vdd   vdd  0    dc {vdd} ac 1
iref  0    iref 100n
vin   vd   0    dc 0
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
* Rejection is the supply ripple over the ripple at each node, in dB,
* so a larger figure is better.
.control
set num_threads=1
op
let vddl_op = v(xdut.vddl)
let vcm_op = v(vcm)
echo "vddl_v = $&vddl_op"
echo "vcm_v = $&vcm_op"

ac lin 1 100 100
let ripple = mag(v(vdd))
let vddl_rej = db(ripple/mag(v(xdut.vddl)))
let vcm_rej = db(ripple/mag(v(vcm)))
let outcm_rej = db(ripple/mag(0.5*(v(outp) + v(outn))))
let outdiff_rej = db(ripple/mag(v(outp) - v(outn)))
echo "vddl_rejection_db = $&vddl_rej"
echo "vcm_rejection_db = $&vcm_rej"
echo "outcm_rejection_db = $&outcm_rej"
echo "outdiff_rejection_db = $&outdiff_rej"
.endc
.end
