*---------------------------------------------------------------------
* model_tune.sp  Tuning loop levels after a supply ramp
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/benches/drive.spice

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero, with the reference already present
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n
vin   vd   0    dc 0
xsrc  vd   inp  inn  vcm  drive

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
* The top cell's two blocks as separate instances, so that the rail
* carries the ladder's current while VDDL and VCM stay top-level nets.
xtune    vddl vcm iref vdd 0            tune
xladder  inp inn outp outn vddl 0       ladder
cwl      vddl 0    50f
cop      outp 0    1p
con      outn 0    1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
.control
set num_threads=1
save vddl vcm
tran 20u 12m 0 50u uic
write model_tune.raw v(vddl) v(vcm)
.endc
.end
