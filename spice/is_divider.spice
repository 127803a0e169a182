*---------------------------------------------------------------------
* is_divider.spice  Is copy divided by 20 for the SC resistor
*---------------------------------------------------------------------
.subckt is_divider pgate isrc isnk itimer vdd vss

* Each ratio is a count of identical parallel self-cascode units, because
* a series string does not divide current exactly in this kit.

* The output drains face the SC nodes, whose leakage budget is 0.5 pA at
* 70 C. At ff and 70 C the kit's n+ and p+ drains leak about 0.1 and
* 0.07 pA per um of width, so the cascode devices of the output units are
* narrow and short.

*---------------------------------------------------------------------
* Second divider, Iref/200
*---------------------------------------------------------------------

* pgate takes Iref/10 from the first divider, a unit of the bias
* block's matched array.

* PMOS diode, twenty units at 0.5 nA
* a: 100 um2 for matching, deep weak inversion at 0.5 nA
* b: 1/0.5 for a narrow output drain, VT roll-off keeps a's VSD at 0.17 to 0.19 V
xpd1a    pd1    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd1b    pgate  pgate  pd1    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd2a    pd2    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd2b    pgate  pgate  pd2    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd3a    pd3    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd3b    pgate  pgate  pd3    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd4a    pd4    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd4b    pgate  pgate  pd4    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd5a    pd5    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd5b    pgate  pgate  pd5    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd6a    pd6    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd6b    pgate  pgate  pd6    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd7a    pd7    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd7b    pgate  pgate  pd7    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd8a    pd8    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd8b    pgate  pgate  pd8    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd9a    pd9    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd9b    pgate  pgate  pd9    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd10a   pd10   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd10b   pgate  pgate  pd10   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd11a   pd11   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd11b   pgate  pgate  pd11   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd12a   pd12   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd12b   pgate  pgate  pd12   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd13a   pd13   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd13b   pgate  pgate  pd13   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd14a   pd14   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd14b   pgate  pgate  pd14   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd15a   pd15   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd15b   pgate  pgate  pd15   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd16a   pd16   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd16b   pgate  pgate  pd16   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd17a   pd17   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd17b   pgate  pgate  pd17   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd18a   pd18   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd18b   pgate  pgate  pd18   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd19a   pd19   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd19b   pgate  pgate  pd19   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd20a   pd20   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xpd20b   pgate  pgate  pd20   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* source output, one unit
xsrca    srcx   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xsrcb    isrc   pgate  srcx   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* sink feed, one unit
xfda     fdx    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xfdb     ngate  pgate  fdx    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* clock guard's timer, one unit
xtma     tmx    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xtmb     itimer pgate  tmx    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

*---------------------------------------------------------------------
* Sink pair, 1:1
*---------------------------------------------------------------------

* NMOS diode and sink output, one unit each
* a: three 5/20 in series, 300 um2, lower S lifts b's source to 100 mV at ss
* b: lvt 1.5/0.5 for a narrow drain, at 1 um some ss samples miss 0.5 %
xnda1    nd1    ngate  vss    vss  sky130_fd_pr__nfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xnda2    nd2    ngate  nd1    vss  sky130_fd_pr__nfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xnda3    nd3    ngate  nd2    vss  sky130_fd_pr__nfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xndb     ngate  ngate  nd3    vss  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.5  ad=0.435 as=0.435 pd=3.58   ps=3.58
xsna1    sn1    ngate  vss    vss  sky130_fd_pr__nfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xsna2    sn2    ngate  sn1    vss  sky130_fd_pr__nfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xsna3    sn3    ngate  sn2    vss  sky130_fd_pr__nfet_01v8     w=5    l=20   ad=1.45  as=1.45  pd=10.58  ps=10.58
xsnb     isnk   ngate  sn3    vss  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.5  ad=0.435 as=0.435 pd=3.58   ps=3.58

*---------------------------------------------------------------------
* Wire load, estimated until drawn
*---------------------------------------------------------------------
cw1      pgate  vss    6f
cw2      ngate  vss    2f
cw3      isrc   vss    2f
cw4      isnk   vss    2f
cw5      srcx   vss    1f
cw6      fdx    vss    1f
cw7      nd1    vss    1f
cw8      nd2    vss    1f
cw9      nd3    vss    1f
cw10     sn1    vss    1f
cw11     sn2    vss    1f
cw12     sn3    vss    1f
cw13     pd1    vss    1f
cw14     pd2    vss    1f
cw15     pd3    vss    1f
cw16     pd4    vss    1f
cw17     pd5    vss    1f
cw18     pd6    vss    1f
cw19     pd7    vss    1f
cw20     pd8    vss    1f
cw21     pd9    vss    1f
cw22     pd10   vss    1f
cw23     pd11   vss    1f
cw24     pd12   vss    1f
cw25     pd13   vss    1f
cw26     pd14   vss    1f
cw27     pd15   vss    1f
cw28     pd16   vss    1f
cw29     pd17   vss    1f
cw30     pd18   vss    1f
cw31     pd19   vss    1f
cw32     pd20   vss    1f
cw33     tmx    vss    1f

.ends
