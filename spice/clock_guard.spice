*---------------------------------------------------------------------
* clock_guard.spice  Clock-loss detector and hold qualifier
*---------------------------------------------------------------------
.subckt clock_guard sample ps enable snode itimer lost sen modeh model vdd vss

* Logic devices are 0.42/0.15 nfets and 0.42/0.5 pfets, as in phase_gen.

*---------------------------------------------------------------------
* Loss timer
*---------------------------------------------------------------------

* Every sample pulse empties the timer and the 0.5 nA of itimer refills
* it, 0.3 V a clock period, so about 2.5 periods without a pulse cross
* the receiver. The plate sits on VDD so that the timer powers up full,
* reading a lost clock.
* 14 x 14 um, about 0.4 pF
xct      itimer  vdd     sky130_fd_pr__cap_mim_m3_1  w=14  l=14

* 0.42/1 holds its off current far under itimer at fast and 70 C
xtdis    itimer  sample  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42

* timer receiver, limited as the CLK receiver because the timer moves slowly
xpres_pl pres_up vss     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
xpres_p  present itimer  pres_up vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xpres_n  present itimer  pres_dn vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpres_nl pres_dn vdd     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=15    ad=0.122  as=0.122  pd=1.42  ps=1.42

* lost, which clamps the SC nodes
xlost_p  lost    present vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xlost_n  lost    present vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---------------------------------------------------------------------
* Period counters
*---------------------------------------------------------------------

* Each count node is reset to VDD and then shared with an empty bucket
* once a pulse, so it falls by Cc/(Cc + Cb) = 0.82 a period. The
* receivers trip near 0.7 V at tt (0.5 to 0.9 V over the corners), so
* either counter takes three to five pulses. The first counts sample
* pulses after the clock returns and releases the sample phase. The
* second counts the samples that then reach the hold and sets it valid.
* The counts sit on VDD so that they power up reset.

* sample complement, least size
xsmpb_p  sampleb sample  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xsmpb_n  sampleb sample  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* release counter, reset while the clock is lost or MODE is low
* count 10 x 10 um, about 206 fF, bucket 4.6 x 4.6 um, about 45 fF
xcc      count   vdd     sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xcb      bucket  vss     sky130_fd_pr__cap_mim_m3_1  w=4.6 l=4.6
* 0.42/1 for little off current into the count node
xrst_p   count   present vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xrst_m   count   enable  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xbkt_e   bucket  sampleb vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xbkt_s   count   sample  bucket  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42

* sample enable, limited because the count falls in steps
xsen_pl  sen_up  vss     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
xsen_p   sen     count   sen_up  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xsen_n   sen     count   sen_dn  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xsen_nl  sen_dn  vdd     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=15    ad=0.122  as=0.122  pd=1.42  ps=1.42

* ps complement, least size
xpsb_p   psbar   ps      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xpsb_n   psbar   ps      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* valid counter, reset until the sample phase is released
xcc2     count2  vdd     sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xcb2     bucket2 vss     sky130_fd_pr__cap_mim_m3_1  w=4.6 l=4.6
xrst2    count2  sen     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xbkt2_e  bucket2 psbar   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xbkt2_s  count2  ps      bucket2 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42

* hold valid request
xrdy_pl  rdy_up  vss     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
xrdy_p   ready   count2  rdy_up  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xrdy_n   ready   count2  rdy_dn  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xrdy_nl  rdy_dn  vdd     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=15    ad=0.122  as=0.122  pd=1.42  ps=1.42

*---------------------------------------------------------------------
* Hold valid latch
*---------------------------------------------------------------------

* Set once the count is ready, and kept through a lost clock, so the
* replica keeps its hold through a gap. Cleared while MODE is low and
* while the start-up branch runs (snode high).
xenb_p   enb     enable  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xenb_n   enb     enable  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* valid = NOR(snode, enb, invalid)
* The cross-coupled pfets are 0.42/2. At 0.42/0.5 the transient solver
* at its default tolerance flipped the latch at a clock edge, with no
* input moving.
xval_pa  val_a   snode   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xval_pb  val_b   enb     val_a   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xval_pc  valid   invalid val_b   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=2     ad=0.122  as=0.122  pd=1.42  ps=1.42
xval_na  valid   snode   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xval_nb  valid   enb     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xval_nc  valid   invalid vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* invalid = NOR(ready, valid)
xinv_pa  inv_a   ready   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xinv_pb  invalid valid   inv_a   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=2     ad=0.122  as=0.122  pd=1.42  ps=1.42
xinv_na  invalid ready   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xinv_nb  invalid valid   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* 4 x 4 um plate on valid, so that the latch powers up cleared
xcv      valid   vss     sky130_fd_pr__cap_mim_m3_1  w=4   l=4

*---------------------------------------------------------------------
* Mode switch drive
*---------------------------------------------------------------------

* 0.84/0.5 drives the four mode-switch gates and the R copies' two
* model: the R pair and its copies, modeh: the hold pair
xmodel_p model   valid   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26
xmodel_n model   valid   vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26
xmodeh_p modeh   model   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26
xmodeh_n modeh   model   vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26

*---------------------------------------------------------------------
* Wire load, estimated until drawn
*---------------------------------------------------------------------
cw1   itimer   vss  3f
cw2   pres_up  vss  1f
cw3   pres_dn  vss  1f
cw4   present  vss  3f
cw5   lost     vss  4f
cw6   sampleb  vss  2f
cw7   count    vss  3f
cw8   bucket   vss  1f
cw9   sen_up   vss  1f
cw10  sen_dn   vss  1f
cw11  sen      vss  3f
cw12  psbar    vss  2f
cw13  count2   vss  3f
cw14  bucket2  vss  1f
cw15  rdy_up   vss  1f
cw16  rdy_dn   vss  1f
cw17  ready    vss  2f
cw18  enb      vss  2f
cw19  val_a    vss  1f
cw20  val_b    vss  1f
cw21  valid    vss  3f
cw22  inv_a    vss  1f
cw23  invalid  vss  2f
cw24  model    vss  5f
cw25  modeh    vss  5f

.ends
