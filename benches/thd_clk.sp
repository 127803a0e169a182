*---------------------------------------------------------------------
* thd_clk.sp  Distortion of a 50 Hz, 100 mVpp tone in clock mode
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
.param ftone = 50
.param apeak = 50m

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* supply ramps from zero with the clock running and MODE high; the
* tone is on from the start
vdd   vdd  0    pwl(0 0 100u {vdd})
iref  0    iref 100n
vin   vd   0    dc 0 sin(0 {apeak} {ftone})
xsrc  vd   inp  inn  vcm  drive
ven   en   0    1
xclk  clk  en   clock
vlvl  lvl  0    1
xmode mode lvl  mode_level

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  inp inn outp outn vcm iref clk mode vdd 0  spar_ladder
cop   outp 0  1p
con   outn 0  1p

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Harmonics by direct Fourier sums over one whole period from 16 ms,
* after the loop has settled, on a uniform grid of 10 us, up to the
* ninth. The window is half-open. KLU is used for speed.
.option klu
.control
set num_threads=1
save outp outn
tran 10u 36m 0 20u uic
linearize v(outp) v(outn)
let vo = v(outp) - v(outn)
let win = (time ge 16m)*(time lt 35.995m)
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
