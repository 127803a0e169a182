*---------------------------------------------------------------------
* tones.sp  Tones through the filter, clocked or on a held pair
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/spar_ladder.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/clock.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* clocked = 1 starts the clock at ton, clocked = 0 keeps it
* stopped low. vr and dcm come from the clock path's own run.
.param clocked = 0
.param vr      = 0
.param dcm     = 0
.param atone   = 15m
.param fclk    = 4096
.param duty    = 0.5

* The clock starts at the beginning of period 41, about 10 ms in, once
* the loop has settled on the preset pair. The clock guard keeps the SC
* nodes on VCM until the first sample pulse, at 41.75 periods, and
* holds the sample phase off for four or five periods after it. The
* preset hold is let go at 49.75 periods, once the first samples have
* pulled the SC nodes onto it.
.param ton      = {41/fclk}
.param trelease = {49.75/fclk}

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* Both runs power up on the preset pair with the clock stopped, so
* that the clocked run begins settled and only the clock's own effect
* separates the two. The tones are on from the start.
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n
vt1   t1   0    sin(0 {atone} 125)
vt2   t2   t1   sin(0 {atone} 250)
vt3   t3   t2   sin(0 {atone} 375)
vt4   vd   t3   sin(0 {atone} 2000)
xsrc  vd   inp  inn  vcm  drive
ven   en   0    pwl(0 0 {ton} 0 {ton + 10n} {clocked})
xclk  clk  en   vdd  clock  fclk={fclk} duty={duty}
vlvl  lvl  0    1
xmode mode lvl  vdd  mode_level

* Preset: the hold nodes pulled through 1 Ohm to VCM + dcm +/- vr/2,
* and the clock guard's valid latch set once the start-up branch is
* done, for good on the held pair and until trelease when clocked. The
* SC nodes are left to the guard's clamps. A preset on them through
* 1 Ohm fought the clamps and pulled VCM 0.4 V below ground.
vkeep keep 0    pwl(0 1 {trelease} 1 {trelease + 10n} {1 - clocked})
vvr   vr   0    {vr}
vdcm  dcm  0    {dcm}
bup   up   0    v = v(vcm) + v(dcm) + 0.5*v(vr)
bdn   dn   0    v = v(vcm) + v(dcm) - 0.5*v(vr)
bht   0    xdut.xtune.xopen.htop  i = v(keep)*(v(up) - v(xdut.xtune.xopen.htop))
bhb   0    xdut.xtune.xopen.hbot  i = v(keep)*(v(dn) - v(xdut.xtune.xopen.hbot))

* the clock guard's valid latch, as a running clock leaves it
bval  0    xdut.xtune.xopen.xgrd.valid  i = v(keep)*(v(vdd)*0.5*(1 + tanh((0.5*v(vdd) - v(xdut.xtune.xopen.snode))/20m)) - v(xdut.xtune.xopen.xgrd.valid))

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* The script takes each tone's gain over 14 to 30 ms and the rail and
* supply power over whole clock periods. KLU is used for speed.
.option klu
.control
set num_threads=1
save vd outp outn xdut.vddl vdd vdd#branch
tran 10u 30m 0 20u uic
let vo = v(outp) - v(outn)
let vddl = v(xdut.vddl)
let power = -v(vdd)*vdd#branch
write tones.raw vd vo vddl power
.endc
.end
