*---------------------------------------------------------------------
* ota5t.spice  Error OTA of the tuning loop
*---------------------------------------------------------------------
.subckt ota5t inp inn out tail vdd vss

* input pair
* W = L = 10 for matching. W/L near 1 and bulk on vdd hold the tail, and
* so the output ceiling, high enough for the pass gate at the fast corner.
xp1  mir  inp  tail  vdd  sky130_fd_pr__pfet_01v8      w=10 l=10  ad=2.9 as=2.9 pd=20.6 ps=20.6
xp2  out  inn  tail  vdd  sky130_fd_pr__pfet_01v8      w=10 l=10  ad=2.9 as=2.9 pd=20.6 ps=20.6

* load mirror
* 100 um2 a device for matching, weak inversion at 1 nA
* nfet_01v8 rather than lvt for its lower output conductance at 1 nA
xn1  mir  mir  vss   vss  sky130_fd_pr__nfet_01v8      w=10 l=10  ad=2.9 as=2.9 pd=20.6 ps=20.6
xn2  out  mir  vss   vss  sky130_fd_pr__nfet_01v8      w=10 l=10  ad=2.9 as=2.9 pd=20.6 ps=20.6

* pass-gate capacitor, 25 x 1.58 pF
* Plates stay at 28 um, inside the 30 um limit of the device generator.
* The top plate is on out, so the bottom-plate parasitic lands on vdd.
xc1   out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc2   out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc3   out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc4   out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc5   out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc6   out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc7   out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc8   out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc9   out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc10  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc11  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc12  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc13  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc14  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc15  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc16  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc17  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc18  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc19  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc20  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc21  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc22  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc23  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc24  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc25  out  vdd  sky130_fd_pr__cap_mim_m3_1  w=28 l=28

* wire load, estimated until drawn
cw1  inp   vss  5f
cw2  inn   vss  5f
cw3  tail  vss  5f
cw4  mir   vss  5f
cw5  out   vss  10f
cw6  vdd   vss  10f

.ends
