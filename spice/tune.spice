*---------------------------------------------------------------------
* tune.spice  Replica loop that sets the FDDTA rail
*---------------------------------------------------------------------
.subckt tune vddl vcm iref clk mode vdd vss
xopen vddl vcm pg pg iref clk mode vdd vss  tune_open
.ends

* The loop with the OTA output and the pass gate as separate ports,
* so that the loop bench can break it where the top level joins them.
.subckt tune_open vddl vcm ota pg iref clk mode vdd vss

*----------------------------------------------------------------
* Reference copies
*----------------------------------------------------------------
xbias iref rtopc rbotc rp tail sdn snode idiv vdd vss  bias

* The R copies are cut at their outputs in clock mode. A switch there
* carries the copy's current without joining R, since R is fed by a
* current, and it adds about 0.1 mV to the copy's drain.
* 1/0.5: Ron near 2 kOhm with the gate at VDD
xrct  rtopc model rtop  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcb  rbot  model rbotc vss  sky130_fd_pr__nfet_01v8  w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

*----------------------------------------------------------------
* Tuning resistor, split about VCM
*----------------------------------------------------------------
* 300 kOhm with 100 nA gives Vr = 30 mV across replica port 1
* 460.6 um at w = 1 um is 150 kOhm a half at typical
xrt  rtop vcm  vss  sky130_fd_pr__res_high_po w=1 l=460.6
xrb  vcm  rbot vss  sky130_fd_pr__res_high_po w=1 l=460.6

*----------------------------------------------------------------
* Clock reference
*----------------------------------------------------------------
* Is = Iref/200 across the switched-capacitor pair gives the held
* htop - hbot = Is/(fclk*Cs) on the replica's port 1.
xisd  idiv isrc isnk itimer vdd vss  is_divider
xpgen clk mode sen p1 p1e p2 p2e ps psb sample enable vdd vss  phase_gen
xsc   isrc isnk vcm htop hbot p1 p1e p2 p2e ps psb lost vss  sc_ref

* The SC nodes sit on VCM while the clock is lost, the sample phase
* waits four periods after it returns, and the replica stays on the R
* pair until the hold is valid.
xgrd  sample ps enable snode itimer lost sen modeh model vdd vss  clock_guard

*----------------------------------------------------------------
* Mode selection
*----------------------------------------------------------------
* The replica's port-1 gates move between the R pair and the held pair.
* The switches carry only gate current, so their Ron is not in Vr.
* 0.42/0.5: the least channel charge that still turns on at slow
xmrt  rtop  model gtop  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrb  rbot  model gbot  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmct  htop  modeh gtop  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcb  hbot  modeh gbot  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

*----------------------------------------------------------------
* Replica, N = 10
*----------------------------------------------------------------
* ik of the bias block draws Iref/k from rp
xr1  gtop gbot vcm  vcm  rp rn vddl vss  fddta
xr2  gtop gbot vcm  vcm  rp rn vddl vss  fddta
xr3  gtop gbot vcm  vcm  rp rn vddl vss  fddta
xr4  gtop gbot vcm  vcm  rp rn vddl vss  fddta
xr5  gtop gbot vcm  vcm  rp rn vddl vss  fddta
xr6  gtop gbot vcm  vcm  rp rn vddl vss  fddta
xr7  gtop gbot vcm  vcm  rp rn vddl vss  fddta
xr8  gtop gbot vcm  vcm  rp rn vddl vss  fddta
xr9  gtop gbot vcm  vcm  rp rn vddl vss  fddta
xr10 gtop gbot vcm  vcm  rp rn vddl vss  fddta

* latch guard: one self-connected unit inverter on each output
xg1   rp rp vddl vss  fddta_inv
xg2   rn rn vddl vss  fddta_inv

*----------------------------------------------------------------
* Error amplifier and pass device
*----------------------------------------------------------------
xota  rp rn ota tail zoff vdd vss  ota5t
* 0.84/12 leaves the fast gate 0.27 V under the OTA ceiling and keeps
* the slow gate above 0.18 V at 300 nA
xpass vddl pg vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=12  ad=0.24 as=0.24 pd=2.26 ps=2.26

* rail capacitor, 13 x 1.58 pF, 28 um plates inside the generator's limit
xcr1  vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr2  vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr3  vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr4  vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr5  vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr6  vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr7  vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr8  vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr9  vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr10 vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr11 vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr12 vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcr13 vddl vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=28

*----------------------------------------------------------------
* Start-up
*----------------------------------------------------------------
* While VDDL is below about 0.8 V the sense device is off, spu holds
* snode high, and the switches pull the pass gate down with sdn. The
* branch must release above any rail that a supply dropout leaves on
* Crail (up to 0.57 V at slow), so that the supply's return powers up
* as from zero, and well below the lowest settled rail (1.19 V).
* The thick-oxide device passes the 5 nA of spu at VDDL = 0.81 V (tt),
* 0.88 V (slow) and 0.71 V (fast). It stays in triode once released,
* carrying only the 5 nA.
xsen  snode  vddl   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.12 as=0.12 pd=1.4  ps=1.4
* The switches connect the pass gate to the sink.
* 1/1 passes the 80 nA of sdn with little VGS.
xsw   pg     snode  sp   vss  sky130_fd_pr__nfet_01v8      w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xss   sp     snode  sdn  vss  sky130_fd_pr__nfet_01v8      w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
* A copy of the pass device on sp takes the sink's 80 nA as the gate
* nears the level at which it carries that current, so the gate stops
* close to its settled level rather than at vss. Pulled below it, the
* rail overshoots and the OTA's 2 nA must bring the gate back.
* 0.84/20 stops the gate 15, 33 and 71 mV above its settled level at
* slow, tt and fast. The copy draws nothing while xss is off.
xpk   sp     sp     vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=20  ad=0.24 as=0.24 pd=2.26 ps=2.26
* zoff, low while the branch runs, shorts the OTA's zero resistor.
* 1/20 holds the current through both devices to at most 66 nA at tt and
* 230 nA at fast while snode crosses over, once at power-up; snode sits at
* a rail otherwise.
xzip  zoff   snode  vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
xzin  zoff   snode  vss  vss  sky130_fd_pr__nfet_01v8      w=1    l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58

*----------------------------------------------------------------
* Common-mode level
*----------------------------------------------------------------
* 24 self-connected copies of the FDDTA's own inverter, about 22 nA,
* so that VCM is the trip point of the ladder's inverters at every
* corner. A scaled single inverter would sit 1 to 2 mV off it.
xv1  vcm vcm vddl vss  fddta_inv
xv2  vcm vcm vddl vss  fddta_inv
xv3  vcm vcm vddl vss  fddta_inv
xv4  vcm vcm vddl vss  fddta_inv
xv5  vcm vcm vddl vss  fddta_inv
xv6  vcm vcm vddl vss  fddta_inv
xv7  vcm vcm vddl vss  fddta_inv
xv8  vcm vcm vddl vss  fddta_inv
xv9  vcm vcm vddl vss  fddta_inv
xv10 vcm vcm vddl vss  fddta_inv
xv11 vcm vcm vddl vss  fddta_inv
xv12 vcm vcm vddl vss  fddta_inv
xv13 vcm vcm vddl vss  fddta_inv
xv14 vcm vcm vddl vss  fddta_inv
xv15 vcm vcm vddl vss  fddta_inv
xv16 vcm vcm vddl vss  fddta_inv
xv17 vcm vcm vddl vss  fddta_inv
xv18 vcm vcm vddl vss  fddta_inv
xv19 vcm vcm vddl vss  fddta_inv
xv20 vcm vcm vddl vss  fddta_inv
xv21 vcm vcm vddl vss  fddta_inv
xv22 vcm vcm vddl vss  fddta_inv
xv23 vcm vcm vddl vss  fddta_inv
xv24 vcm vcm vddl vss  fddta_inv

* wire load, estimated until drawn
cw1 rtop  vss 10f
cw2 rbot  vss 10f
cw3 vcm   vss 30f
cw4 rp    vss 30f
cw5 rn    vss 30f
cw6 ota   vss 5f
cw7 pg    vss 5f
cw8 tail  vss 5f
cw9 snode vss 5f
cw10 sdn  vss 5f
cw11 vddl vss 30f
cw12 gtop  vss 20f
cw13 gbot  vss 20f
cw14 rtopc vss 3f
cw15 rbotc vss 3f
cw16 zoff  vss 3f
cw17 sp    vss 3f

.ends
