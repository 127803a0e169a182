*---------------------------------------------------------------------
* model_block.sp  FDDTA sweeps for the model fit
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Netlist
*----------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

*----------------------------------------------------------------
* Supplies
*----------------------------------------------------------------
* vddl_loop is the rail that the tuning loop settled to in this run,
* and vdl moves it. vdut carries the device's own rail current.
vrail  rail    0        {vddl_loop}
vdl    vddl    rail     0
vdut   vddl    vdutl    0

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
vic    vic     0        0
vod    vod     0        0
voc    voc     0        0
bpp    drvpp   0        v = v(vcm) + v(vic) + 0.5*v(vid)
bpn    inpn    0        v = v(vcm) + v(vic) - 0.5*v(vid)
bnp    innp    0        v = v(vcm)
bnn    innn    0        v = v(vcm)
vcin   inpp    drvpp    dc 0 ac 0

* outputs held, i(vop) and i(von) are the currents the FDDTA delivers
bop    drvop   0        v = v(vcm) + v(voc) + 0.5*v(vod)
bon    drvon   0        v = v(vcm) + v(voc) - 0.5*v(vod)
vop    outp    drvop    dc 0 ac 0
von    outn    drvon    dc 0

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut   inpp inpn innp innn outp outn vdutl 0  fddta

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
* Each sweep goes to a raw file of its own for the fit.
.control
set num_threads=1

* port 1 near the origin
dc vid -1m 1m 0.5m
let vin = v(vid)
let iod = i(vop) - i(von)
let vcm_block = v(vcm)
write model_block_gm.raw vin iod vcm_block

* port 1 over +-60 mV
dc vid -60m 60m 2m
let vin = v(vid)
let iod = i(vop) - i(von)
let ioc = i(vop) + i(von)
write model_block_wide.raw vin iod ioc

* port 1 at overload
dc vid -400m 400m 400m
let vin = v(vid)
let iod = i(vop) - i(von)
write model_block_overload.raw vin iod

* port 1 about input common modes 20 mV either side of VCM
dc vid -1m 1m 1m vic -20m 20m 10m
let vin = v(vid)
let vcmin = v(vic)
let iod = i(vop) - i(von)
let ioc = i(vop) + i(von)
write model_block_cm.raw vin vcmin iod ioc

* rail 10 mV either side of the loop's
dc vid -1m 1m 1m vdl -10m 10m 10m
let vin = v(vid)
let vrail = v(vddl)
let iod = i(vop) - i(von)
let idd = i(vdut)
let vcm_block = v(vcm)
write model_block_rail.raw vin vrail iod idd vcm_block

* differential output
dc vod -1m 1m 0.5m
let vout = v(vod)
let iod = i(vop) - i(von)
write model_block_go.raw vout iod

* differential output over +-60 mV
dc vod -60m 60m 2m
let vout = v(vod)
let ioc = i(vop) + i(von)
write model_block_outwide.raw vout ioc

* output common mode
dc voc -5m 5m 2.5m
let vout = v(voc)
let ioc = i(vop) + i(von)
write model_block_gcm.raw vout ioc

* input and output capacitance at 10 Hz
alter @vcin[acmag] = 1
ac lin 1 10 10
let yin = -i(vcin)
write model_block_cin.raw yin
alter @vcin[acmag] = 0
alter @vop[acmag] = 1
ac lin 1 10 10
let yout = -i(vop)
write model_block_cout.raw yout
.endc
.end
