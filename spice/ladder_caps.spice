*---------------------------------------------------------------------
* ladder_caps.spice  Floating MIM capacitors of the ladder
*---------------------------------------------------------------------
.subckt ladder_caps n1p n1n n2p n2n outp outn vss

* two halves in anti-parallel, top plate first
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

.ends
