*---------------------------------------------------------------------
* model_tune.sp  Tuning loop alone after a supply ramp
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/benches/held.spice

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero, with the reference already present
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n

* resistor mode, or the clock mode on a held pair
.param mode = 0 vr = 0 dcm = 0 tvalid = 0
vvr   vr   0    {vr}
vdcm  dcm  0    {dcm}
xref  clk  mode vcm xtune.xopen.htop xtune.xopen.hbot vr dcm vdd xtune.xopen.snode xtune.xopen.xgrd.valid  held  mode={mode} tvalid={tvalid}

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xtune vddl vcm iref clk mode vdd 0  tune

* The ladder, inputs on VCM, loads the rail as in the top cell.
xlad  vcm  vcm  lp   ln   vddl 0  ladder
cwl   vddl 0    50f

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* KLU is used for speed.
.option klu
.control
set num_threads=1
save vddl vcm
tran 20u 12m 0 50u uic
write model_tune.raw v(vddl) v(vcm)
.endc
.end
