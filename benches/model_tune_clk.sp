*---------------------------------------------------------------------
* model_tune_clk.sp  Tuning loop alone in clock mode after a ramp
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/tune.spice
.include $ROOT/benches/clock.spice

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero with the clock running and MODE high
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n
ven   en   0    1
xclk  clk  en   clock
vlvl  lvl  0    1
xmode mode lvl  mode_level

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xtune vddl vcm iref clk mode vdd 0  tune

* rail wiring to the ladder, as in the top cell
cwl   vddl 0    50f

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* KLU is used for speed.
.option klu
.control
set num_threads=1
save vddl vcm xtune.xopen.htop xtune.xopen.hbot
tran 20u 16m 0 20u uic
let htop = v(xtune.xopen.htop)
let hbot = v(xtune.xopen.hbot)
write model_tune_clk.raw vddl vcm htop hbot
.endc
.end
