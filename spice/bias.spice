*---------------------------------------------------------------------
* bias.spice  Reference current copies for the tuning loop
*---------------------------------------------------------------------
.subckt bias iref rtop rbot ik tail sdn spu idiv vdd vss

* Every matched copy is a self-cascode unit. The long device (a) sets the current
* and the wide device (b) holds its drain near 80 mV. The kit's long devices lose
* about 1 % of current per 100 mV of drain voltage at any length, so a plain copy
* cannot hold 1 % across its output range.

*---------------------------------------------------------------------
* NMOS copies
*---------------------------------------------------------------------

* reference diode, ten units
* a: two 10/20 in series, W/L 0.25 for IC near 0.1 at 10 nA, 400 um2 so
*    that a copy of one unit (the replica sink) holds about 0.3 %
* b: 20 times the W/L of a
* nfet_01v8 for its lower VT mismatch, VGS about 0.5 V at slow
xref1a1   ref1s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref1a2   ref1    iref   ref1s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref1b    iref    iref   ref1    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref2a1   ref2s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref2a2   ref2    iref   ref2s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref2b    iref    iref   ref2    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref3a1   ref3s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref3a2   ref3    iref   ref3s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref3b    iref    iref   ref3    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref4a1   ref4s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref4a2   ref4    iref   ref4s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref4b    iref    iref   ref4    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref5a1   ref5s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref5a2   ref5    iref   ref5s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref5b    iref    iref   ref5    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref6a1   ref6s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref6a2   ref6    iref   ref6s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref6b    iref    iref   ref6    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref7a1   ref7s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref7a2   ref7    iref   ref7s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref7b    iref    iref   ref7    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref8a1   ref8s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref8a2   ref8    iref   ref8s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref8b    iref    iref   ref8    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref9a1   ref9s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref9a2   ref9    iref   ref9s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref9b    iref    iref   ref9    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref10a1  ref10s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref10a2  ref10   iref   ref10s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xref10b   iref    iref   ref10   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58

* resistor bottom sink, ten units
xbot1a1   bot1s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot1a2   bot1    iref   bot1s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot1b    rbot    iref   bot1    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot2a1   bot2s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot2a2   bot2    iref   bot2s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot2b    rbot    iref   bot2    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot3a1   bot3s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot3a2   bot3    iref   bot3s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot3b    rbot    iref   bot3    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot4a1   bot4s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot4a2   bot4    iref   bot4s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot4b    rbot    iref   bot4    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot5a1   bot5s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot5a2   bot5    iref   bot5s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot5b    rbot    iref   bot5    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot6a1   bot6s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot6a2   bot6    iref   bot6s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot6b    rbot    iref   bot6    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot7a1   bot7s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot7a2   bot7    iref   bot7s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot7b    rbot    iref   bot7    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot8a1   bot8s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot8a2   bot8    iref   bot8s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot8b    rbot    iref   bot8    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot9a1   bot9s   iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot9a2   bot9    iref   bot9s   vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot9b    rbot    iref   bot9    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot10a1  bot10s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot10a2  bot10   iref   bot10s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xbot10b   rbot    iref   bot10   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58

* replica sink, one unit for Iref/10, the k:1 copy
xika1     ik0s    iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xika2     ik0     iref   ik0s    vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xikb      ik      iref   ik0     vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58

* Is copy, one unit, 10 nA into the divider's PMOS diode
xdiva1    divs    iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xdiva2    div     iref   divs    vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xdivb     idiv    iref   div     vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58

* PMOS diode feed, ten units
xfeed1a1  feed1s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed1a2  feed1   iref   feed1s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed1b   pgate   iref   feed1   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed2a1  feed2s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed2a2  feed2   iref   feed2s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed2b   pgate   iref   feed2   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed3a1  feed3s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed3a2  feed3   iref   feed3s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed3b   pgate   iref   feed3   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed4a1  feed4s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed4a2  feed4   iref   feed4s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed4b   pgate   iref   feed4   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed5a1  feed5s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed5a2  feed5   iref   feed5s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed5b   pgate   iref   feed5   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed6a1  feed6s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed6a2  feed6   iref   feed6s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed6b   pgate   iref   feed6   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed7a1  feed7s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed7a2  feed7   iref   feed7s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed7b   pgate   iref   feed7   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed8a1  feed8s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed8a2  feed8   iref   feed8s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed8b   pgate   iref   feed8   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed9a1  feed9s  iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed9a2  feed9   iref   feed9s  vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed9b   pgate   iref   feed9   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed10a1 feed10s iref   vss     vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed10a2 feed10  iref   feed10s vss  sky130_fd_pr__nfet_01v8  w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58
xfeed10b  pgate   iref   feed10  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58

* start-up sink, about 80 nA
* eight units wide, plain device because its node swings to 0 V
xsdn      sdn     iref   vss     vss  sky130_fd_pr__nfet_01v8  w=32   l=20  ad=9.28  as=9.28  pd=64.58  ps=64.58

*---------------------------------------------------------------------
* PMOS copies
*---------------------------------------------------------------------

* PMOS diode and resistor top source
* a: W/L 3.5 for IC near 0.1 at 100 nA, 224 um2 for matching
* b: 10 times the W/L of a
xpdioa    pdio    pgate  vdd     vdd  sky130_fd_pr__pfet_01v8  w=28   l=8   ad=8.12  as=8.12  pd=56.58  ps=56.58
xpdiob    pgate   pgate  pdio    vdd  sky130_fd_pr__pfet_01v8  w=70   l=2   ad=20.3  as=20.3  pd=140.58 ps=140.58
xtopa     ptop    pgate  vdd     vdd  sky130_fd_pr__pfet_01v8  w=28   l=8   ad=8.12  as=8.12  pd=56.58  ps=56.58
xtopb     rtop    pgate  ptop    vdd  sky130_fd_pr__pfet_01v8  w=70   l=2   ad=20.3  as=20.3  pd=140.58 ps=140.58

* OTA tail, about 2 nA
* Narrow devices stop scaling with W in this kit, so a 1 um wide stack of four sets
* the 1:50 ratio. No cascode, because the node may sit 0.1 V below vdd.
xtail1    tail1   pgate  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58
xtail2    tail2   pgate  tail1   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58
xtail3    tail3   pgate  tail2   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58
xtail4    tail    pgate  tail3   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58

* start-up pull-up, about 5 nA
* stack of two for the 1:20 ratio
xspu1     spu1    pgate  vdd     vdd  sky130_fd_pr__pfet_01v8  w=3    l=20  ad=0.87  as=0.87  pd=6.58   ps=6.58
xspu2     spu     pgate  spu1    vdd  sky130_fd_pr__pfet_01v8  w=3    l=20  ad=0.87  as=0.87  pd=6.58   ps=6.58

.ends
