*---------------------------------------------------------------------
* fddta_block.sp  FDDTA transconductance, gain, linearity and loads
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param cnext = 1p

*----------------------------------------------------------------
* Supplies
*----------------------------------------------------------------
* VDDL stands in for the tuning loop and is set by the search below.
vdd    vdd     0        {vdd}
vddl   vddl    0        1.2
vsdut  vddl    vddl_dut 0

*----------------------------------------------------------------
* Common-mode level
*----------------------------------------------------------------
* A second FDDTA with every pin on one node puts all eight inverters
* in self-connection, so VCM is the trip point of the same strings.
xvcm   vcm vcm vcm vcm vcm vcm vddl 0  fddta

*----------------------------------------------------------------
* Drive for the device under test
*----------------------------------------------------------------
vid    vid     0        0
vod    vod     0        0
vcmo   vcmo    0        0
bpp    drvpp   0        v = v(vcm) + v(vcmo) + 0.5*v(vid)
bpn    inpn    0        v = v(vcm) + v(vcmo) - 0.5*v(vid)
bnp    innp    0        v = v(vcm)
bnn    innn    0        v = v(vcm)
vcin   inpp    drvpp    dc 0 ac 0

* outputs held, i(vop) and i(von) are the currents the FDDTA delivers
bop    drvop   0        v = v(vcm) + 0.5*v(vod)
bon    drvon   0        v = v(vcm) - 0.5*v(vod)
vop    outp    drvop    dc 0 ac 0
von    outn    drvon    dc 0

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut   inpp inpn innp innn outp outn vddl_dut 0  fddta

*----------------------------------------------------------------
* Start-up copy
*----------------------------------------------------------------
* The rail ramps to the value found for VDDL with the outputs free and
* loaded by cnext. Idle current is read from the held copy in
* the same transient, because with gm7/gm5 = 1 a free FDDTA alone can
* latch under mismatch, where the ladder's terminated nodes cannot.
bramp  vddlt   0        v = v(vddl)*min(time/100u, 1)
vst    vddlt   vddlt_dut 0
xvcmt  vcmt vcmt vcmt vcmt vcmt vcmt vddlt 0  fddta
xfree  vcmt vcmt vcmt vcmt outpt outnt vddlt_dut 0  fddta
clp    outpt   0        {cnext}
cln    outnt   0        {cnext}

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
.control
set num_threads=1

* results stay in the const plot, every analysis opens a new plot
let target  = 33.333e-9
let lo      = 0.6
let hi      = 1.8
let vddl_v  = 0
let gm      = 0
let pass    = 0
let vcm_v   = 0
let iod0    = 0
let c1      = 0
let c3      = 0
let gout    = 0
let gmhi    = 0
let gmlo    = 0
let cin     = 0
let cout    = 0
let idd     = 0
let idd_free = 0
let vod_out = 0

* rail search
op
let const.hi = v(vdd)
while pass < 24
  let const.vddl_v = 0.5*(lo + hi)
  alter vddl dc = const.vddl_v
  dc vid -1m 1m 2m
  let iod = i(vop) - i(von)
  let const.gm = (iod[1] - iod[0])/2m
  if gm > target
    let const.hi = vddl_v
  else
    let const.lo = vddl_v
  end
  let const.pass = pass + 1
end
alter vddl dc = const.vddl_v

* port 1 sweep and odd cubic fit
dc vid -60m 60m 2m
let x = v(vid)
let iod = i(vop) - i(von)
let npoint = length(x)
let const.iod0 = iod[(npoint - 1)/2]
let const.vcm_v = v(vcm)[0]
let y = iod - const.iod0
let m2 = mean(x^2)
let m4 = mean(x^4)
let m6 = mean(x^6)
let b1 = mean(x*y)
let b3 = mean(x^3*y)
let det = m2*m6 - m4^2
let const.c1 = (b1*m6 - b3*m4)/det
let const.c3 = (m2*b3 - m4*b1)/det

* differential output conductance
dc vod -1m 1m 2m
let iod = i(vop) - i(von)
let const.gout = -(iod[1] - iod[0])/2m

* port 1 Gm with its common mode 10 mV above and below VCM
alter vcmo dc = 10m
dc vid -1m 1m 2m
let iod = i(vop) - i(von)
let const.gmhi = (iod[1] - iod[0])/2m
alter vcmo dc = -10m
dc vid -1m 1m 2m
let iod = i(vop) - i(von)
let const.gmlo = (iod[1] - iod[0])/2m
alter vcmo dc = 0

* input and output capacitance at 10 Hz
alter @vcin[acmag] = 1
ac lin 1 10 10
let const.cin = imag(-i(vcin))/(2*pi*10)
alter @vcin[acmag] = 0
alter @vop[acmag] = 1
ac lin 1 10 10
let const.cout = imag(-i(vop))/(2*pi*10)
alter @vop[acmag] = 0

* idle current after a rail ramp
* Gear integration, because trapezoidal rings on the rail current by
* more than 1 nA from step to step once the ramp has ended.
option method=gear
tran 20u 4m
let nlast = length(time) - 1
let const.idd = i(vsdut)[nlast]
let const.idd_free = i(vst)[nlast]
let const.vod_out = v(outpt)[nlast] - v(outnt)[nlast]

setplot const
let gm_ns   = gm*1e9
let idd_na  = idd*1e9
let isc_na  = idd_na/8
let iddf_na = idd_free*1e9
let gout_ns = gout*1e9
let a0      = gm/gout
let c3_c1   = c3/c1
let gm_cm_pct_mv = 100*(gmhi - gmlo)/(20*gm)
let cin_ff  = cin*1e15
let cout_ff = cout*1e15
let vos_mv  = -iod0/gm*1e3
let vodf_mv = vod_out*1e3
echo "vddl_v = $&vddl_v"
echo "vcm_v = $&vcm_v"
echo "gm_ns = $&gm_ns"
echo "isc_na = $&isc_na"
echo "idd_na = $&idd_na"
echo "a0 = $&a0"
echo "gout_ns = $&gout_ns"
echo "c3_c1 = $&c3_c1"
echo "gm_cm_pct_mv = $&gm_cm_pct_mv"
echo "cin_ff = $&cin_ff"
echo "cout_ff = $&cout_ff"
echo "vos_mv = $&vos_mv"
echo "idd_free_na = $&iddf_na"
echo "vod_free_mv = $&vodf_mv"
.endc
.end
