*---------------------------------------------------------------------
* noise_parts.sp  Noise contributors at 10 Hz and 200 Hz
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
* The default sparse solver is kept: KLU breaks .noise. Every device
* spectrum goes to noise_parts.raw for scripts/noise_contributors.py.
.control
set num_threads=1
set filetype=ascii
noise v(outp,outn) vin lin 2 10 200 1
setplot noise1
write noise_parts.raw
let n10 = 1e9*inoise_spectrum[0]
let n200 = 1e9*inoise_spectrum[1]
echo "inoise_10hz_nv = $&n10"
echo "inoise_200hz_nv = $&n200"
.endc
.end
