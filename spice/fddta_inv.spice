*---------------------------------------------------------------------
* fddta_inv.spice  Unit inverter of the FDDTA, VCM bank and guards
*---------------------------------------------------------------------
.subckt fddta_inv in out vddl vss

* Each device is a string of units, so that layout can interleave the
* units in common centroid and LVS compares them one for one.
* nfet 8 x 0.42/20: the long string lifts the NMOS inversion level until
* its gm changes with gate level about as fast as the PMOS's, which
* holds Gm to 0.25 %/mV of input common mode and c3/c1 near 6.3 /V2.
* nfet_01v8_lvt has no model above L = 20, so the string grows instead.
* pfet 4 x 0.42/11.25: shorter than the nfet string, to keep VDDL at
* 1.42 V at slow.
* pfet units stay below L = 20 because the ss model fails its parameter
* check there (negative pclm).
* Diffusions are contacted ends (0.42 x 0.29) on every unit, since the
* common-centroid array splits each string into separate devices.
xna  out  in  na    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20     ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb  na   in  nb    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20     ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc  nb   in  nc    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20     ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd  nc   in  nd    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20     ad=0.122 as=0.122 pd=1.42 ps=1.42
xne  nd   in  ne    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20     ad=0.122 as=0.122 pd=1.42 ps=1.42
xnf  ne   in  nf    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20     ad=0.122 as=0.122 pd=1.42 ps=1.42
xng  nf   in  ng    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20     ad=0.122 as=0.122 pd=1.42 ps=1.42
xnh  ng   in  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20     ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa  out  in  pa    vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=11.25  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb  pa   in  pb    vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=11.25  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc  pb   in  pc    vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=11.25  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd  pc   in  vddl  vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=11.25  ad=0.122 as=0.122 pd=1.42 ps=1.42

* The string links carry no wire estimate here. In the drawn FDDTA the
* extraction gives them, and in the VCM bank and the replica guards
* they are DC nodes.

.ends
