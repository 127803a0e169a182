*---------------------------------------------------------------------
* model_tran.sp  Ladder on the FDDTA model with a 50 Hz tone
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
* The filter copy and the model card are written by model_bench.py
* into the run folder, with the parameters fitted in the same run.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/filter_model.spice
.include $SIGNOFF_DIR/fddta_model.spice
.include $ROOT/benches/drive.spice

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* vddl_loop and vcm_loop are the tuning loop's levels in this run,
* apeak the differential peak amplitude of the tone.
vddl  vddl 0    {vddl_loop}
vcm   vcm  0    {vcm_loop}
vin   vd   0    dc 0 sin(0 {apeak} 50)
xsrc  vd   inp  inn  vcm  drive

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vddl 0  ladder_model
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Three periods, the last two of them measured. The tone settles within
* the first, since the slowest pole decays in about 2 ms.
* KLU is used for speed.
.option klu
.control
pre_osdi $SIGNOFF_DIR/fddta.osdi
set num_threads=1
save outp outn
tran 20u 60m 0 20u
let vo = v(outp) - v(outn)
write model_tran.raw vo
.endc
.end
