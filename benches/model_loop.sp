*---------------------------------------------------------------------
* model_loop.sp  Model filter settling its own rail from a ramp
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
* Every FDDTA of the ladder and the replica is the model, with the
* card fitted in this run; the bias, the OTA, the pass device and the
* unit inverters of the VCM bank and the guards stay transistors.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/filter_model.spice
.include $SIGNOFF_DIR/fddta_model.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/held.spice

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero, with the reference already present
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n
vin   vd   0    dc 0 ac 1
xsrc  vd   inp  inn  vcm  drive

* resistor mode, or the clock mode on a held pair
.param mode = 0 vr = 0 dcm = 0 tvalid = 0
vvr   vr   0    {vr}
vdcm  dcm  0    {dcm}
xref  clk  mode vcm xdut.xtune.xopen.htop xdut.xtune.xopen.hbot vr dcm vdd xdut.xtune.xopen.snode xdut.xtune.xopen.xgrd.valid  held  mode={mode} tvalid={tvalid}

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder_model
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* The rail that the loop settles to from the ramp is the nodeset of
* the response run, model_loop_ac.sp, since the operating point alone
* can land on the rail's dead state.
* KLU is used for speed.
.option klu
.control
pre_osdi $SIGNOFF_DIR/fddta.osdi
set num_threads=1
save xdut.vddl vcm
tran 20u 12m 0 50u uic
let vddl = v(xdut.vddl)
let vcm = v(vcm)
write model_loop.raw vddl vcm
.endc
.end
