*---------------------------------------------------------------------
* clock_path.spice  Clock path of the tuning loop with its loads
*---------------------------------------------------------------------
* The divider, the phase generator and the SC pair as tune_open wires
* them, with the mode switches and the replica's twenty port-1 gates on
* the hold nodes. The replica's outputs sit at VCM, as at balance. The
* deck supplies vdd, vddl, vcm, iref, clk and mode.

* The bias block holds the reference diode that the divider mirrors.
* Its copies end on VCM.
xbias iref  vcm   vcm   vcm  vcm  vcm  vcm  idiv  vdd  0  bias
xisd  idiv  isrc  isnk  itimer  vdd  0  is_divider
vist  isrc  stop  0
visb  sbot  isnk  0
xpgen clk mode sen p1 p1e p2 p2e ps psb sample enable vdd 0  phase_gen
xsc   stop sbot vcm htop hbot p1 p1e p2 p2e ps psb lost 0  sc_ref

* The start-up branch is taken as done (snode low), so the guard's
* valid latch is set by its own count alone.
xgrd  sample ps enable 0 itimer lost sen modeh model vdd 0  clock_guard

* mode switches, as in tune_open, the R pair taken as VCM
xmrt  vcm   model gtop  0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrb  vcm   model gbot  0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmct  htop  modeh gtop  0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcb  hbot  modeh gbot  0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
cw12  gtop  0  20f
cw13  gbot  0  20f

* replica port-1 gates, ten a side
xlt1  gtop vcm vddl 0  fddta_inv
xlt2  gtop vcm vddl 0  fddta_inv
xlt3  gtop vcm vddl 0  fddta_inv
xlt4  gtop vcm vddl 0  fddta_inv
xlt5  gtop vcm vddl 0  fddta_inv
xlt6  gtop vcm vddl 0  fddta_inv
xlt7  gtop vcm vddl 0  fddta_inv
xlt8  gtop vcm vddl 0  fddta_inv
xlt9  gtop vcm vddl 0  fddta_inv
xlt10 gtop vcm vddl 0  fddta_inv
xlb1  gbot vcm vddl 0  fddta_inv
xlb2  gbot vcm vddl 0  fddta_inv
xlb3  gbot vcm vddl 0  fddta_inv
xlb4  gbot vcm vddl 0  fddta_inv
xlb5  gbot vcm vddl 0  fddta_inv
xlb6  gbot vcm vddl 0  fddta_inv
xlb7  gbot vcm vddl 0  fddta_inv
xlb8  gbot vcm vddl 0  fddta_inv
xlb9  gbot vcm vddl 0  fddta_inv
xlb10 gbot vcm vddl 0  fddta_inv

* Cs measured on a copy of its plates, 100 V/s
vcr   cr    0    pwl(0 0 10m 1)
xcm1  cr    0    sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcm2  cr    0    sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcm3  cr    0    sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcm4  cr    0    sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcm5  cr    0    sky130_fd_pr__cap_mim_m3_1  w=29 l=29
