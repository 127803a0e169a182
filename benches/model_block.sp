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
* vddl_loop is the rail that the tuning loop settled to in this run.
vddl   vddl    0        {vddl_loop}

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
voc    voc     0        0
bpp    drvpp   0        v = v(vcm) + 0.5*v(vid)
bpn    inpn    0        v = v(vcm) - 0.5*v(vid)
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
xdut   inpp inpn innp innn outp outn vddl 0  fddta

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
write model_block_wide.raw vin iod

* differential output
dc vod -1m 1m 0.5m
let vout = v(vod)
let iod = i(vop) - i(von)
write model_block_go.raw vout iod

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
