*---------------------------------------------------------------------
* thd.sp  Distortion of a 50 Hz, 100 mVpp differential tone
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $ROOT/spice/tune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/spar_ladder.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/held.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param ftone = 50
.param apeak = 50m

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vdd   vdd  0    {vdd}
iref  0    iref 100n
vin   vd   0    dc 0 sin(0 {apeak} {ftone})
xsrc  vd   inp  inn  vcm  drive

* resistor mode, or the clock mode on a held pair
.param mode = 0 vr = 0 dcm = 0 tvalid = 0
vvr   vr   0    {vr}
vdcm  dcm  0    {dcm}
xref  clk  mode vcm xdut.xtune.xopen.htop xdut.xtune.xopen.hbot vr dcm vdd xdut.xtune.xopen.snode xdut.xtune.xopen.xgrd.valid  held  mode={mode} tvalid={tvalid}

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Harmonics by direct Fourier sums over the last two periods, on a
* uniform grid, up to the ninth. The window is half-open, because a
* sample at both ends leaks the end value into every harmonic.
* KLU is used for speed.
.option klu
.control
set num_threads=1
save outp outn
tran 20u 140m 0 20u
linearize v(outp) v(outn)
let vo = v(outp) - v(outn)
let win = (time ge 100m)*(time lt 139.99m)
let nwin = mean(win)
let f0 = 50
let k = 1
let h2sum = 0
let h1 = 0
repeat 9
  let ck = 2*mean(win*vo*cos(2*pi*k*f0*time))/nwin
  let sk = 2*mean(win*vo*sin(2*pi*k*f0*time))/nwin
  let hk = sqrt(ck^2 + sk^2)
  if k = 1
    let h1 = hk
  else
    let h2sum = h2sum + hk^2
  end
  let k = k + 1
end
let thd = 100*sqrt(h2sum)/h1
let fund = 1000*h1
echo "fund_mv = $&fund"
echo "thd_pct = $&thd"
.endc
.end
