*---------------------------------------------------------------------
* clock_events.sp  Clock and mode events after power-up
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/spar_ladder.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/clock.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* Event times; 1 s is never. The clock starts at clock_on, stops from
* clock_off to clock_back, and MODE is low from mode_off to mode_on.
* Each clock event is moved into the low part of its period.
.param clock_on   = 0
.param clock_off  = 1
.param clock_back = 1
.param mode_off   = 1
.param mode_on    = 1
.param tend       = 40m
.param duty       = 0.5
.param fclk       = 4096
.param per        = {1/fclk}
.param t_on       = {(floor(clock_on/per) + 0.95)*per}
.param t_off      = {(floor(clock_off/per) + 0.95)*per}
.param t_back     = {(floor(clock_back/per) + 0.95)*per}
.param en0        = {clock_on > 0 ? 0 : 1}
.csparam tend = {tend}

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero in 100 us, MODE high unless an event says
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n
vin   vd   0    dc 0
xsrc  vd   inp  inn  vcm  drive
ven   en   0    pwl(0 {en0} {t_on} {en0} {t_on + 10n} 1 {t_off} 1 {t_off + 10n} 0 {t_back} 0 {t_back + 10n} 1)
xclk  clk  en   vdd  clock  fclk={fclk} duty={duty}
vlvl  lvl  0    pwl(0 1 {mode_off} 1 {mode_off + 10u} 0 {mode_on} 0 {mode_on + 10u} 1)
xmode mode lvl  vdd  mode_level

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* The post script finds when VDDL, the replica balance and the outputs
* last left their final values, on one-period running means, as the
* startup bench does. The last event's time is printed beside it.
.option klu
.control
set num_threads=1
save outp outn xdut.vddl xdut.xtune.xopen.rp xdut.xtune.xopen.rn
tran 20u $&tend 0 20u uic
let vddl = v(xdut.vddl)
let balance = v(xdut.xtune.xopen.rp) - v(xdut.xtune.xopen.rn)
let common = 0.5*(v(outp) + v(outn))
let output = v(outp) - v(outn)
write events.raw vddl balance common output
.endc
.end
