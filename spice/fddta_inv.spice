*---------------------------------------------------------------------
* fddta_inv.spice  Unit inverter of the FDDTA, VCM bank and guards
*---------------------------------------------------------------------
.subckt fddta_inv in out vddl vss

* Each device is a string of four units, so that layout can
* interleave the units in common centroid and LVS compares them one
* for one.
* nfet 4 x 0.42/20: IC about 0.5 at 0.85 nA, 34 um2 for flicker and match
* pfet 4 x 0.42/15: W/L 0.007 cuts c3/c1 about 20 % for 40 mV of VDDL
* pfet units stay below L = 20 because the ss model fails its parameter
* check there (negative pclm).
* Diffusions are contacted ends (0.42 x 0.29) on every unit, since the
* common-centroid array splits each string into separate devices.
xna  out  in  na    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb  na   in  nb    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc  nb   in  nc    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd  nc   in  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa  out  in  pa    vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb  pa   in  pb    vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc  pb   in  pc    vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd  pc   in  vddl  vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* The string links carry no wire estimate here. In the drawn FDDTA the
* extraction gives them, and in the VCM bank and the replica guards
* they are DC nodes.

.ends
