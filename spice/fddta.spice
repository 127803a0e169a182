*---------------------------------------------------------------------
* fddta.spice  Eight-inverter difference transconductor
*---------------------------------------------------------------------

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

.ends
