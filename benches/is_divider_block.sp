*---------------------------------------------------------------------
* is_divider_block.sp  Iref/200 source and sink of the SC resistor
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* VCM as the filter's startup bench reads it at each corner
.param vcm   = {vdd < 1.7 ? 0.505 : (vdd > 1.9 ? 0.424 : 0.466)}
.param iref  = 100n
.param tramp = 100u
.param vsrc  = {vcm + 0.015}
.param vsnk  = {vcm - 0.015}
.param vleak = 0.45

* Gmin is cut to 1 fS because the default 1 pS across every junction is
* 0.2 % of Is per volt and would hide the drain leakage. Gear integration
* is used because trapezoidal steps make the output currents alternate by
* 0.2 % from step to step.
.option gmin=1e-15 method=gear

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vdd    vdd   0     pwl(0 0 {tramp} {vdd})
iin    0     iref  {iref}

* nominal level to 8 ms, both at vleak to 9 ms, then five steps 1 ms apart
vsrc   isrc  0     pwl(0 {vsrc} 8m {vsrc} 8.05m {vleak}
+                      9m {vleak} 9.05m 0.30  10m 0.30 10.05m 0.40
+                      11m 0.40 11.05m 0.50  12m 0.50 12.05m 0.60
+                      13m 0.60 13.05m 0.70)
vsnk   isnk  0     pwl(0 {vsnk} 8m {vsnk} 8.05m {vleak}
+                      9m {vleak} 9.05m 0.25  10m 0.25 10.05m 0.35
+                      11m 0.35 11.05m 0.45  12m 0.45 12.05m 0.55
+                      13m 0.55 13.05m 0.65)

* The bias block holds the reference diode and the divider's first
* stage, which feeds pgate. It has a supply of its own, so that VDD's
* current is the divider's, and its other copies end on VCM.
vddb   vddb  0     pwl(0 0 {tramp} {vdd})
vvcm   vcm   0     {vcm}
xbias  iref  vcm   vcm   vcm   vcm   vcm   vcm   pgate vddb  0  bias

* the clock guard's timer, at the middle of its sawtooth
vtim   itimer 0    0.15

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  pgate isrc isnk itimer vdd 0  is_divider

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Junction currents are read from the output devices themselves, with
* the copy still running, so they hold only the drain diodes and GIDL.
.control
set num_threads=1
save i(vdd) i(vsrc) i(vsnk)
+ @m.xdut.xsrcb.msky130_fd_pr__pfet_01v8[ibd]
+ @m.xdut.xsrcb.msky130_fd_pr__pfet_01v8[igidl]
+ @m.xdut.xsnb.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xdut.xsnb.msky130_fd_pr__nfet_01v8_lvt[igidl]
tran 5u 14m

* nominal
meas tran isrc6  find i(vsrc) at=6m
meas tran isrc8  find i(vsrc) at=8m
meas tran isnk6  find i(vsnk) at=6m
meas tran isnk8  find i(vsnk) at=8m
meas tran idd8   find i(vdd)  at=8m

* drain leakage at vleak
meas tran jsrc   find @m.xdut.xsrcb.msky130_fd_pr__pfet_01v8[ibd] at=9m
meas tran gsrc   find @m.xdut.xsrcb.msky130_fd_pr__pfet_01v8[igidl] at=9m
meas tran jsnk   find @m.xdut.xsnb.msky130_fd_pr__nfet_01v8_lvt[ibd] at=9m
meas tran gsnk   find @m.xdut.xsnb.msky130_fd_pr__nfet_01v8_lvt[igidl] at=9m

* compliance steps
meas tran isrc_1 find i(vsrc) at=10m
meas tran isrc_2 find i(vsrc) at=11m
meas tran isrc_3 find i(vsrc) at=12m
meas tran isrc_4 find i(vsrc) at=13m
meas tran isrc_5 find i(vsrc) at=14m
meas tran isnk_1 find i(vsnk) at=10m
meas tran isnk_2 find i(vsnk) at=11m
meas tran isnk_3 find i(vsnk) at=12m
meas tran isnk_4 find i(vsnk) at=13m
meas tran isnk_5 find i(vsnk) at=14m

let is_src_na = isrc8*1e9
let is_snk_na = -isnk8*1e9
let is_sum_na = is_src_na + is_snk_na
let iref_a = @iin[dc]
let ratio_src = iref_a/isrc8
let ratio_snk = -iref_a/isnk8
let settle_src_pct = 100*abs(isrc8 - isrc6)/abs(isrc8)
let settle_snk_pct = 100*abs(isnk8 - isnk6)/abs(isnk8)

* supply current less the sourced output
let idd_na = -idd8*1e9 - is_src_na

let src = vector(5)
let src[0] = isrc_1
let src[1] = isrc_2
let src[2] = isrc_3
let src[3] = isrc_4
let src[4] = isrc_5
let snk = vector(5)
let snk[0] = isnk_1
let snk[1] = isnk_2
let snk[2] = isnk_3
let snk[3] = isnk_4
let snk[4] = isnk_5
let src_compliance_pct = 100*(maximum(src) - minimum(src))/isrc8
let snk_compliance_pct = 100*(maximum(snk) - minimum(snk))/abs(isnk8)

let leak_src_pa = (abs(jsrc) + abs(gsrc))*1e12
let leak_snk_pa = (abs(jsnk) + abs(gsnk))*1e12

* both output drains together
let leak_pa = leak_src_pa + leak_snk_pa

echo "is_src_na = $&is_src_na"
echo "is_snk_na = $&is_snk_na"
echo "is_sum_na = $&is_sum_na"
echo "ratio_src = $&ratio_src"
echo "ratio_snk = $&ratio_snk"
echo "settle_src_pct = $&settle_src_pct"
echo "settle_snk_pct = $&settle_snk_pct"
echo "src_compliance_pct = $&src_compliance_pct"
echo "snk_compliance_pct = $&snk_compliance_pct"
echo "idd_na = $&idd_na"
echo "leak_src_pa = $&leak_src_pa"
echo "leak_snk_pa = $&leak_snk_pa"
echo "leak_pa = $&leak_pa"
.endc
.end
