*---------------------------------------------------------------------
* ladder.spice  Third-order Butterworth Gm-C ladder
*---------------------------------------------------------------------
.subckt ladder inp inn outp outn vddl vss

* node 1: source termination and first shunt capacitor
xa  inp  inn  n1p  n1n  n1p  n1n  vddl vss  fddta
xb  inp  inn  n2p  n2n  n1p  n1n  vddl vss  fddta

* node 2: series inductor as a gyrated capacitor
xc  n1p  n1n  outp outn n2p  n2n  vddl vss  fddta

* node 3: load termination and last shunt capacitor
xd  n2p  n2n  outp outn outp outn vddl vss  fddta

* floating capacitors, two halves in anti-parallel
* Each node totals g*Gm/(2*wc) for 240 Hz with Gm = 32.5 nS, the loop's
* Gm less the replica's sinh expansion. The MIM part is that total less
* the node's port, load and wire capacitance, trimmed on the ac bench
* with the FDDTA extracted.
* C1 = 9.9 pF MIM, 2 x 3 plates
xc11  n1p  n1n  sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xc12  n1p  n1n  sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xc13  n1p  n1n  sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xc14  n1n  n1p  sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xc15  n1n  n1p  sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xc16  n1n  n1p  sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58

* C2 = 20.7 pF MIM, 2 x 7 plates
xc21  n2p  n2n  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc22  n2p  n2n  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc23  n2p  n2n  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc24  n2p  n2n  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc25  n2p  n2n  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc26  n2p  n2n  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc27  n2p  n2n  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc28  n2n  n2p  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc29  n2n  n2p  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc210 n2n  n2p  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc211 n2n  n2p  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc212 n2n  n2p  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc213 n2n  n2p  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04
xc214 n2n  n2p  sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04

* C3 = 9.6 pF MIM, 2 x 3 plates
xc31  outp outn sky130_fd_pr__cap_mim_m3_1 w=28.17 l=28.17
xc32  outp outn sky130_fd_pr__cap_mim_m3_1 w=28.17 l=28.17
xc33  outp outn sky130_fd_pr__cap_mim_m3_1 w=28.17 l=28.17
xc34  outn outp sky130_fd_pr__cap_mim_m3_1 w=28.17 l=28.17
xc35  outn outp sky130_fd_pr__cap_mim_m3_1 w=28.17 l=28.17
xc36  outn outp sky130_fd_pr__cap_mim_m3_1 w=28.17 l=28.17

* wire load, estimated until drawn
cw1p n1p  vss 20f
cw1n n1n  vss 20f
cw2p n2p  vss 25f
cw2n n2n  vss 25f
cw3p outp vss 20f
cw3n outn vss 20f
cwi  inp  vss 10f
cwj  inn  vss 10f

* MIM bottom plates, about 0.035 fF/um2 to substrate, estimated
cb1p n1p  vss 90f
cb1n n1n  vss 90f
cb2p n2p  vss 175f
cb2n n2n  vss 175f
cb3p outp vss 90f
cb3n outn vss 90f

.ends
