*---------------------------------------------------------------------
* model_ac.sp  Ladder response on the FDDTA model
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
* vddl_loop and vcm_loop are the tuning loop's levels in this run.
vddl  vddl 0    {vddl_loop}
vcm   vcm  0    {vcm_loop}
vin   vd   0    dc 0 ac 1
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
.control
pre_osdi $SIGNOFF_DIR/fddta.osdi
set num_threads=1
ac dec 50 0.1 10k
let h = v(outp) - v(outn)
write model_ac.raw h
.endc
.end
