*---------------------------------------------------------------------
* drive.spice  Differential source about the VCM pin
*---------------------------------------------------------------------
* The source follows the VCM pin without loading it, as a buffered
* front end would. The differential signal is the voltage on vd, and
* vcmoff moves the source's common mode off the VCM pin.
.subckt drive vd inp inn vcm params: vcmoff=0
bp  sp 0  v = v(vcm) + vcmoff + 0.5*v(vd)
bn  sn 0  v = v(vcm) + vcmoff - 0.5*v(vd)
rp  sp inp  10k
rn  sn inn  10k
.ends
