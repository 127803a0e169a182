*---------------------------------------------------------------------
* fddta.spice  Eight-inverter difference transconductor
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Unit inverter
*----------------------------------------------------------------
* Each device is a string of four units, so that layout can
* interleave the units in common centroid and LVS compares them one
* for one.
* nfet 4 x 0.42/20: IC about 0.5 at 0.85 nA, 34 um2 for flicker and match
* pfet 4 x 0.42/15: W/L 0.007 cuts c3/c1 about 20 % for 40 mV of VDDL
* pfet units stay below L = 20 because the ss model fails its parameter
* check there (negative pclm).
* Diffusions are contacted ends (0.42 x 0.29) on every unit, since the
* common-centroid array splits each string into separate devices.
.subckt fddta_inv in out vddl vss
xna  out  in  na    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb  na   in  nb    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc  nb   in  nc    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd  nc   in  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa  out  in  pa    vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb  pa   in  pb    vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc  pb   in  pc    vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd  pc   in  vddl  vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* string links run across the common-centroid array, estimated until drawn
cwna na vss 2f
cwnb nb vss 2f
cwnc nc vss 2f
cwpa pa vss 2f
cwpb pb vss 2f
cwpc pc vss 2f
.ends

*----------------------------------------------------------------
* FDDTA
*----------------------------------------------------------------
* Iop - Ion = Gm*[(inpp - inpn) - (innp - innn)]
* The loads are the same inverter as the inputs, so gm7/gm5 = 1.
.subckt fddta inpp inpn innp innn outp outn vddl vss

* input inverters
xi1  inpp  outn  vddl vss  fddta_inv
xi2  inpn  outp  vddl vss  fddta_inv
xi3  innp  outp  vddl vss  fddta_inv
xi4  innn  outn  vddl vss  fddta_inv

* self-connected loads
xi5  outp  outp  vddl vss  fddta_inv
xi6  outn  outn  vddl vss  fddta_inv

* cross-coupled loads
xi7  outn  outp  vddl vss  fddta_inv
xi8  outp  outn  vddl vss  fddta_inv

* wire load, estimated until drawn
cwinpp  inpp  vss  2f
cwinpn  inpn  vss  2f
cwinnp  innp  vss  2f
cwinnn  innn  vss  2f
cwoutp  outp  vss  4f
cwoutn  outn  vss  4f
cwvddl  vddl  vss  5f

.ends
