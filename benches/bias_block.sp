*---------------------------------------------------------------------
* bias_block.sp  Reference copies of the bias block
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* VCM as the filter's startup bench reads it at each corner
.param vcm   = 'vdd < 1.7 ? 0.47 : (vdd > 1.9 ? 0.38 : 0.43)'
.param iref  = 100n
.param tramp = 100u
.param vlow  = 0.15
.param vhigh = 0.6

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vdd    vdd   0  pwl(0 0 {tramp} {vdd})
iin    0     iref  {iref}

* rtop and ik step to the ends of their range after the reading at 5 ms
vrtop  rtop  0  pwl(0 {vcm} 5.2m {vcm} 5.25m {vlow} 6.2m {vlow} 6.25m {vhigh})
vik    ik    0  pwl(0 {vcm} 5.2m {vcm} 5.25m {vlow} 6.2m {vlow} 6.25m {vhigh})
vrbot  rbot  0  {vcm}
vtail  tail  0  pwl(0 0 {tramp} {vdd-0.3})
vsdn   sdn   0  0.9
vspu   spu   0  0.4

* the Is divider's PMOS diode, about 0.8 V under vdd
vidiv  idiv  0  pwl(0 0 {tramp} {vdd-0.8})

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut  iref rtop rbot ik tail sdn spu idiv vdd 0  bias

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
.control
set num_threads=1
save v(iref) i(vdd) i(vrtop) i(vrbot) i(vik) i(vtail) i(vsdn) i(vspu) i(vidiv)
tran 5u 7m

meas tran irtop  find i(vrtop) at=5m
meas tran irbot  find i(vrbot) at=5m
meas tran iik    find i(vik)   at=5m
meas tran itail  find i(vtail) at=5m
meas tran isdn   find i(vsdn)  at=5m
meas tran ispu   find i(vspu)  at=5m
meas tran iidiv  find i(vidiv) at=5m
meas tran idd    find i(vdd)   at=5m
meas tran vgs    find v(iref)  at=5m
meas tran iklow  find i(vik)   at=6.2m
meas tran ikhigh find i(vik)   at=7m
meas tran itlow  find i(vrtop) at=6.2m
meas tran ithigh find i(vrtop) at=7m

let i_rtop_na = irtop*1e9
let i_rbot_na = -irbot*1e9
let i_ik_na = -iik*1e9
let i_tail_na = itail*1e9
let i_sdn_na = -isdn*1e9
let i_spu_na = ispu*1e9
let i_idiv_na = -iidiv*1e9
let idd_na = -idd*1e9
let vgs_diode_v = vgs
let d_rtop_rbot_na = i_rtop_na - i_rbot_na
let ik_ratio = 100/i_ik_na
let idiv_ratio = 100/i_idiv_na
let ik_range_pct = 100*(ikhigh - iklow)/iik
let rtop_range_pct = 100*(ithigh - itlow)/irtop

echo "i_rtop_na = $&i_rtop_na"
echo "i_rbot_na = $&i_rbot_na"
echo "i_ik_na = $&i_ik_na"
echo "i_tail_na = $&i_tail_na"
echo "i_sdn_na = $&i_sdn_na"
echo "i_spu_na = $&i_spu_na"
echo "i_idiv_na = $&i_idiv_na"
echo "idd_na = $&idd_na"
echo "vgs_diode_v = $&vgs_diode_v"
echo "d_rtop_rbot_na = $&d_rtop_rbot_na"
echo "ik_ratio = $&ik_ratio"
echo "idiv_ratio = $&idiv_ratio"
echo "ik_range_pct = $&ik_range_pct"
echo "rtop_range_pct = $&rtop_range_pct"
.endc
.end
