*---------------------------------------------------------------------
* drive.spice  Differential source about the VCM pin
*---------------------------------------------------------------------
* The source follows the VCM pin without loading it, as a buffered
* front end would. The differential signal is the voltage on vd.
.subckt drive vd inp inn vcm
bp  sp 0  v = v(vcm) + 0.5*v(vd)
bn  sn 0  v = v(vcm) - 0.5*v(vd)
rp  sp inp  10k
rn  sn inn  10k
.ends
