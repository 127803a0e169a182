*---------------------------------------------------------------------
* sc_ref.spice  Switched-capacitor reference resistor about VCM
*---------------------------------------------------------------------
.subckt sc_ref stop sbot vcm htop hbot p1 p1e p2 p2e ps psb lost vss

* Each half carries Is, so its node settles where the charge taken by Cs
* in one connect phase equals Is/fclk. The value at the end of the
* connect phase is Is/(fclk*Cs) whatever the duty, and only that instant
* is sampled onto the hold nodes.
* Both halves see the same switch charge and leakage toward VSS, which
* moves stop and sbot the same way, so the differential Vr keeps only
* their difference.

*---------------------------------------------------------------------
* Top half
*---------------------------------------------------------------------

* Cs, 5 x 1.70 pF: 14.4 mV at 0.5 nA and 4.096 kHz
* top plate switched, bottom plate held on VCM except at the edges
xcst1  cta   cba   sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcst2  cta   cba   sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcst3  cta   cba   sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcst4  cta   cba   sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcst5  cta   cba   sky130_fd_pr__cap_mim_m3_1  w=29 l=29

* connect and reset switches
* 0.84/0.15: Ron near 2 kOhm, 20 ns with Cs, least channel charge
xs1t   stop  p2    cta   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2t   cba   p2e   vcm   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3t   cta   p1    vcm   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xs4t   cba   p1e   vcm   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26

* No dummy on stop: xs1t opens after the bottom plate, so its charge
* lands in the reservoir alike in both halves. A dummy there moved Vr by
* under 0.03 % and added 60 % to the node's leakage at 70 C.

* reservoir, 2 x 1.70 pF: holds the rise over a 60 % reset phase to 13 mV
xcht1  stop  vss   sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcht2  stop  vss   sky130_fd_pr__cap_mim_m3_1  w=29 l=29

* sample switch and its half-width dummy on the hold side
xs5t   stop  ps    htop  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xd5t   htop  psb   htop  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold, 1.70 pF beside the replica gates
xcht   htop  vss   sky130_fd_pr__cap_mim_m3_1  w=29 l=29

*---------------------------------------------------------------------
* Bottom half
*---------------------------------------------------------------------

xcsb1  ctb   cbb   sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcsb2  ctb   cbb   sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcsb3  ctb   cbb   sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcsb4  ctb   cbb   sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xcsb5  ctb   cbb   sky130_fd_pr__cap_mim_m3_1  w=29 l=29

xs1b   sbot  p2    ctb   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2b   cbb   p2e   vcm   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3b   ctb   p1    vcm   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xs4b   cbb   p1e   vcm   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26

xchb1  sbot  vss   sky130_fd_pr__cap_mim_m3_1  w=29 l=29
xchb2  sbot  vss   sky130_fd_pr__cap_mim_m3_1  w=29 l=29

xs5b   sbot  ps    hbot  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xd5b   hbot  psb   hbot  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

xchb   hbot  vss   sky130_fd_pr__cap_mim_m3_1  w=29 l=29

*---------------------------------------------------------------------
* Clamps
*---------------------------------------------------------------------

* While the clock is lost the SC nodes sit on VCM. Left alone they
* integrate Is toward a rail, and the first sample after the clock
* returns would put several times Vr on the hold.
* 0.42/0.5: under 15 mV across it when off, so its leakage is mostly
* the small drain junction's
xclt   stop  lost  vcm   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5   ad=0.12 as=0.12 pd=1.42 ps=1.42
xclb   sbot  lost  vcm   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5   ad=0.12 as=0.12 pd=1.42 ps=1.42

*---------------------------------------------------------------------
* Wire load and MIM bottom plates, estimated until drawn
*---------------------------------------------------------------------
cw1   stop  vss  15f
cw2   sbot  vss  15f
cw3   cta   vss  10f
cw4   ctb   vss  10f
cw5   htop  vss  15f
cw6   hbot  vss  15f
* Cs bottom plates, about 0.035 fF/um2 to substrate
cb1   cba   vss  150f
cb2   cbb   vss  150f

.ends
