*---------------------------------------------------------------------
* bias.spice  Reference current copies for the tuning loop
*---------------------------------------------------------------------
.subckt bias iref rtop rbot ik tail sdn spu vdd vss

* Every matched copy is a self-cascode unit. The long device (a) sets the current
* and the wide device (b) holds its drain near 80 mV. The kit's long devices lose
* about 1 % of current per 100 mV of drain voltage at any length, so a plain copy
* cannot hold 1 % across its output range.

*---------------------------------------------------------------------
* NMOS copies
*---------------------------------------------------------------------

* reference diode, ten units
* a: W/L 0.25 for IC near 0.1 at 10 nA, 100 um2 for matching
* b: 20 times the W/L of a
* nfet_01v8 for its lower VT mismatch, VGS about 0.5 V at slow
xref1a   ref1   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xref1b   iref   iref   ref1   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref2a   ref2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xref2b   iref   iref   ref2   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref3a   ref3   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xref3b   iref   iref   ref3   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref4a   ref4   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xref4b   iref   iref   ref4   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref5a   ref5   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xref5b   iref   iref   ref5   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref6a   ref6   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xref6b   iref   iref   ref6   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref7a   ref7   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xref7b   iref   iref   ref7   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref8a   ref8   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xref8b   iref   iref   ref8   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref9a   ref9   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xref9b   iref   iref   ref9   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xref10a  ref10  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xref10b  iref   iref   ref10  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58

* resistor bottom sink, ten units
xbot1a   bot1   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xbot1b   rbot   iref   bot1   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot2a   bot2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xbot2b   rbot   iref   bot2   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot3a   bot3   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xbot3b   rbot   iref   bot3   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot4a   bot4   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xbot4b   rbot   iref   bot4   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot5a   bot5   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xbot5b   rbot   iref   bot5   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot6a   bot6   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xbot6b   rbot   iref   bot6   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot7a   bot7   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xbot7b   rbot   iref   bot7   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot8a   bot8   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xbot8b   rbot   iref   bot8   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot9a   bot9   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xbot9b   rbot   iref   bot9   vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbot10a  bot10  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xbot10b  rbot   iref   bot10  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58

* replica sink, one unit for Iref/10
xika     ik0    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xikb     ik     iref   ik0    vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58

* PMOS diode feed, ten units
xfeed1a  feed1  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xfeed1b  pgate  iref   feed1  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed2a  feed2  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xfeed2b  pgate  iref   feed2  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed3a  feed3  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xfeed3b  pgate  iref   feed3  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed4a  feed4  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xfeed4b  pgate  iref   feed4  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed5a  feed5  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xfeed5b  pgate  iref   feed5  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed6a  feed6  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xfeed6b  pgate  iref   feed6  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed7a  feed7  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xfeed7b  pgate  iref   feed7  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed8a  feed8  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xfeed8b  pgate  iref   feed8  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed9a  feed9  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xfeed9b  pgate  iref   feed9  vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58
xfeed10a feed10 iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xfeed10b pgate  iref   feed10 vss  sky130_fd_pr__nfet_01v8  w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58

* start-up sink, about 80 nA
* eight units wide, plain device because its node swings to 0 V
xsdn     sdn    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=32   l=20  ad=9.28  as=9.28  pd=64.58  ps=64.58

*---------------------------------------------------------------------
* PMOS copies
*---------------------------------------------------------------------

* PMOS diode and resistor top source
* a: W/L 3.5 for IC near 0.1 at 100 nA, 224 um2 for matching
* b: 10 times the W/L of a
xpdioa   pdio   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=28   l=8   ad=8.12  as=8.12  pd=56.58  ps=56.58
xpdiob   pgate  pgate  pdio   vdd  sky130_fd_pr__pfet_01v8  w=70   l=2   ad=20.3  as=20.3  pd=140.58 ps=140.58
xtopa    ptop   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=28   l=8   ad=8.12  as=8.12  pd=56.58  ps=56.58
xtopb    rtop   pgate  ptop   vdd  sky130_fd_pr__pfet_01v8  w=70   l=2   ad=20.3  as=20.3  pd=140.58 ps=140.58

* OTA tail, about 2 nA
* Narrow devices stop scaling with W in this kit, so a 1 um wide stack of four sets
* the 1:50 ratio. No cascode, because the node may sit 0.1 V below vdd.
xtail1   tail1  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58
xtail2   tail2  pgate  tail1  vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58
xtail3   tail3  pgate  tail2  vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58
xtail4   tail   pgate  tail3  vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58

* start-up pull-up, about 5 nA
* stack of two for the 1:20 ratio
xspu1    spu1   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=3    l=20  ad=0.87  as=0.87  pd=6.58   ps=6.58
xspu2    spu    pgate  spu1   vdd  sky130_fd_pr__pfet_01v8  w=3    l=20  ad=0.87  as=0.87  pd=6.58   ps=6.58

*---------------------------------------------------------------------
* Wire load, estimated until drawn
*---------------------------------------------------------------------
cw1      iref   vss    5f
cw2      rtop   vss    3f
cw3      rbot   vss    3f
cw4      ik     vss    3f
cw5      tail   vss    2f
cw6      sdn    vss    2f
cw7      spu    vss    2f
cw8      pgate  vss    4f
cw9      pdio   vss    1f
cw10     ptop   vss    1f
cw11     ik0    vss    1f
cw12     vdd    vss    5f
cw13     ref1   vss    1f
cw14     ref2   vss    1f
cw15     ref3   vss    1f
cw16     ref4   vss    1f
cw17     ref5   vss    1f
cw18     ref6   vss    1f
cw19     ref7   vss    1f
cw20     ref8   vss    1f
cw21     ref9   vss    1f
cw22     ref10  vss    1f
cw23     bot1   vss    1f
cw24     bot2   vss    1f
cw25     bot3   vss    1f
cw26     bot4   vss    1f
cw27     bot5   vss    1f
cw28     bot6   vss    1f
cw29     bot7   vss    1f
cw30     bot8   vss    1f
cw31     bot9   vss    1f
cw32     bot10  vss    1f
cw33     feed1  vss    1f
cw34     feed2  vss    1f
cw35     feed3  vss    1f
cw36     feed4  vss    1f
cw37     feed5  vss    1f
cw38     feed6  vss    1f
cw39     feed7  vss    1f
cw40     feed8  vss    1f
cw41     feed9  vss    1f
cw42     feed10 vss    1f
cw43     tail1  vss    1f
cw44     tail2  vss    1f
cw45     tail3  vss    1f
cw46     spu1   vss    1f

.ends
