*---------------------------------------------------------------------
* ota5t.spice  Error OTA of the tuning loop
*---------------------------------------------------------------------
.subckt ota5t inp inn out tail zoff vdd vss

* Each device is a self-cascode composite. The long section (a) sets the
* current and carries the matching area, and the wide section (b) holds the
* drain of (a) 100 to 180 mV off its source. The gain of about 75 dB keeps
* the systematic offset under 0.1 mV, although out sits at the pass gate
* (0.40 to 0.84 V) and mir at 0.26 to 0.38 V.
* The drawn block splits each b section into 12.5 um units, which puts 24
* drain junctions on out. ngspice's default gmin of 1 pS across each one
* takes the extracted gain to 58 dB and the systematic offset to 0.34 mV
* at tt and 0.70 mV at fast. With gmin at 1e-15 the extracted block and
* this schematic both read 85 dB.

*---------------------------------------------------------------------
* Input pair
*---------------------------------------------------------------------
* a: two 40/20 units in series, 1600 um2 for matching, W/L 1 keeps gm at 20 nS
* b: W/L 50 times that of a
* Bulk on vdd raises VT, so the tail stays low enough for the slow corner
* and the ceiling high enough for the fast pass gate.
xp1a1  p1s   inp   tail  vdd  sky130_fd_pr__pfet_01v8  w=40   l=20  ad=11.6  as=11.6  pd=80.58   ps=80.58
xp1a2  p1x   inp   p1s   vdd  sky130_fd_pr__pfet_01v8  w=40   l=20  ad=11.6  as=11.6  pd=80.58   ps=80.58
xp1b   mir   inp   p1x   vdd  sky130_fd_pr__pfet_01v8  w=100  l=2   ad=29    as=29    pd=200.58  ps=200.58
xp2a1  p2s   inn   tail  vdd  sky130_fd_pr__pfet_01v8  w=40   l=20  ad=11.6  as=11.6  pd=80.58   ps=80.58
xp2a2  p2x   inn   p2s   vdd  sky130_fd_pr__pfet_01v8  w=40   l=20  ad=11.6  as=11.6  pd=80.58   ps=80.58
xp2b   out   inn   p2x   vdd  sky130_fd_pr__pfet_01v8  w=100  l=2   ad=29    as=29    pd=200.58  ps=200.58

*---------------------------------------------------------------------
* Load mirror
*---------------------------------------------------------------------
* a: three 30/20 units in series, 1800 um2, more than the pair because
*    mirror mismatch reaches the input scaled by gm_n/gm_p (about 1.5),
*    and W/L 0.5 lifts the diode toward the pass gate
* b: W/L 400 times that of a, short to keep the gate area on mir small
* nfet_01v8 rather than lvt for its lower VT mismatch
xn1a1  n1s1  mir   vss   vss  sky130_fd_pr__nfet_01v8  w=30   l=20  ad=8.7   as=8.7   pd=60.58   ps=60.58
xn1a2  n1s2  mir   n1s1  vss  sky130_fd_pr__nfet_01v8  w=30   l=20  ad=8.7   as=8.7   pd=60.58   ps=60.58
xn1a3  n1x   mir   n1s2  vss  sky130_fd_pr__nfet_01v8  w=30   l=20  ad=8.7   as=8.7   pd=60.58   ps=60.58
xn1b   mir   mir   n1x   vss  sky130_fd_pr__nfet_01v8  w=200  l=1   ad=58    as=58    pd=400.58  ps=400.58
xn2a1  n2s1  mir   vss   vss  sky130_fd_pr__nfet_01v8  w=30   l=20  ad=8.7   as=8.7   pd=60.58   ps=60.58
xn2a2  n2s2  mir   n2s1  vss  sky130_fd_pr__nfet_01v8  w=30   l=20  ad=8.7   as=8.7   pd=60.58   ps=60.58
xn2a3  n2x   mir   n2s2  vss  sky130_fd_pr__nfet_01v8  w=30   l=20  ad=8.7   as=8.7   pd=60.58   ps=60.58
xn2b   out   mir   n2x   vss  sky130_fd_pr__nfet_01v8  w=200  l=1   ad=58    as=58    pd=400.58  ps=400.58

*---------------------------------------------------------------------
* Zero resistor
*---------------------------------------------------------------------
* The capacitor returns to vdd through about 6.6 MOhm (8.7 at slow, 5.6
* at fast), which puts a zero near 600 Hz and gives back the phase that
* the replica outputs and the mirror take near the crossover (about
* 130 Hz). Twelve 0.55/20 PMOS units in triode, gates on vss, rather than
* poly: res_high_po would need about 7 mm of 0.35 um strip. The string
* sits on the vdd side of the capacitor, where its drains and wells are at
* vdd and no junction or gate current reaches out. On the out side the
* junction leakage of a string (1.2 pA a unit with ngspice's gmin) took
* 22 dB off the OTA's gain.
xz1   cz    vss  z1    vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz2   z1    vss  z2    vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz3   z2    vss  z3    vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz4   z3    vss  z4    vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz5   z4    vss  z5    vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz6   z5    vss  z6    vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz7   z6    vss  z7    vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz8   z7    vss  z8    vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz9   z8    vss  z9    vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz10  z9    vss  z10   vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz11  z10   vss  z11   vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68
xz12  z11   vss  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=20  ad=0.16 as=0.16 pd=1.68 ps=1.68

* The start-up branch pulls out down with 80 nA, which would drop 0.7 V
* across the string and let the branch release before the capacitor has
* moved; power-up then waited on the OTA's 2 nA (28 ms at slow). zoff is
* low while the branch runs, and this switch shorts the string.
* 1/1: about 15 kOhm on, against 6.6 MOhm
xzs   cz    zoff vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------------------------------------
* Pass-gate capacitor, 25 x 1.58 pF
*---------------------------------------------------------------------
* Plates stay at 28 um, inside the 30 um limit of the device generator.
* The top plate is on out, so the bottom-plate parasitic lands on cz.
xc1   out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc2   out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc3   out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc4   out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc5   out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc6   out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc7   out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc8   out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc9   out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc10  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc11  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc12  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc13  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc14  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc15  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc16  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc17  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc18  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc19  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc20  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc21  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc22  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc23  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc24  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28
xc25  out   cz   sky130_fd_pr__cap_mim_m3_1  w=28 l=28

.ends
