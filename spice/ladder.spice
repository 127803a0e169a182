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

* floating capacitors, drawn as a cell of their own
xcaps n1p  n1n  n2p  n2n  outp outn vss  ladder_caps

* wire load, estimated until drawn
cw1p n1p  vss 20f
cw1n n1n  vss 20f
cw2p n2p  vss 25f
cw2n n2n  vss 25f
cw3p outp vss 20f
cw3n outn vss 20f
cwi  inp  vss 10f
cwj  inn  vss 10f

.ends
