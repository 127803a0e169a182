*---------------------------------------------------------------------
* phase_gen.spice  Switch phases for the clocked reference
*---------------------------------------------------------------------
.subckt phase_gen clk mode sen p1 p1e p2 p2e ps psb sample enable vdd vss

* Logic devices are 0.42/0.15 nfets and 0.42/0.5 pfets. A 0.42/0.15 pfet
* leaks 2 nA at fast.

*---------------------------------------------------------------------
* Clock input
*---------------------------------------------------------------------

* CLK receiver
* The 0.42/14 and 0.42/15 limits hold the crowbar current near 1 uA
* while CLK crosses on 100 ns edges. The nfet stops at L = 15 because
* W = 0.42, L = 20 stops the ss transient at its first time point.
xclkb_pl        clkb_up        vss         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=14    ad=0.122  as=0.122  pd=1.42  ps=1.42
xclkb_p         clkb           clk         clkb_up        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xclkb_n         clkb           clk         clkb_dn        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xclkb_nl        clkb_dn        vdd         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=15    ad=0.122  as=0.122  pd=1.42  ps=1.42

* clock buffer, least size
xclki_p         clki           clkb        vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xclki_n         clki           clkb        vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---------------------------------------------------------------------
* Mode buffers
*---------------------------------------------------------------------

* mode inverters, least size
xmodeb_p        modeb          mode        vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmodeb_n        modeb          mode        vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xenable_p       enable         modeb       vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xenable_n       enable         modeb       vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---------------------------------------------------------------------
* Sample one-shot
*---------------------------------------------------------------------

* ramp discharge while CLK is high
xramp_n         ramp           clki        vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ramp charge after CLK falls
* Four 0.42/12 in series set tau_s, the stack's own channel being most
* of the timing capacitance: 190 ns at tt, 140 to 290 ns over corners.
* The pfets stay below L = 15 for the ss model.
xramp_p         ramp_top       clki        vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xramp_s1        ramp_s1        vss         ramp_top       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=12    ad=0.122  as=0.122  pd=1.42  ps=1.42
xramp_s2        ramp_s2        vss         ramp_s1        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=12    ad=0.122  as=0.122  pd=1.42  ps=1.42
xramp_s3        ramp_s3        vss         ramp_s2        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=12    ad=0.122  as=0.122  pd=1.42  ps=1.42
xramp_s4        ramp           vss         ramp_s3        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=12    ad=0.122  as=0.122  pd=1.42  ps=1.42

* snap to VDD once stretch falls, through the clock-gated top device
xramp_f         ramp           stretch     ramp_top       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42

* ramp receiver, limited as the CLK receiver because ramp moves slowly
xstretch_pl     stretch_up     vss         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
xstretch_p      stretch        ramp        stretch_up     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xstretch_n      stretch        ramp        stretch_dn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xstretch_nl     stretch_dn     vdd         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=15    ad=0.122  as=0.122  pd=1.42  ps=1.42

* stretch and its complement, least size
xstretchb_p     stretchb       stretch     vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xstretchb_n     stretchb       stretch     vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* sample request: CLK low while stretch is still high
xsample_pa      sample_mid     clki        vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xsample_pb      sample         stretchb    sample_mid     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xsample_na      sample         clki        vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xsample_nb      sample         stretchb    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---------------------------------------------------------------------
* Phase latch
*---------------------------------------------------------------------

* connect request: stretch or the sample pulse
* The 0.42/4 limit delays the end of the request, so that p2e falls
* at least 3 ns after ps at fast.
* Every limit device sits between the pull-up and the output. Placed
* next to the rail, its channel would share charge with the output
* and the delay would be lost.
xconnreq_pa     connreq_mid    stretch     vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xconnreq_pb     connreq_up     sample      connreq_mid    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xconnreq_ps     connreq        vss         connreq_up     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
xconnreq_na     connreq        stretch     vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xconnreq_nb     connreq        sample      vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* connect and reset NORs, cross-locked into a latch
* The latch holds connect through the sample pulse, when CLK is low
* and the request is still high. The 0.42/10 limits set the gap
* between the phases, 6.5 ns at fast.
xconn_pa        conn_mid       connreq     vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xconn_pb        conn_up        resetlock   conn_mid       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xconn_ps        conn           vss         conn_up        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=10    ad=0.122  as=0.122  pd=1.42  ps=1.42
xconn_na        conn           connreq     vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xconn_nb        conn           resetlock   vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xreset_pa       reset_mid      clki        vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xreset_pb       reset_up       connlock    reset_mid      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xreset_ps       reset          vss         reset_up       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=10    ad=0.122  as=0.122  pd=1.42  ps=1.42
xreset_na       reset          clki        vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xreset_nb       reset          connlock    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---------------------------------------------------------------------
* Connect chain
*---------------------------------------------------------------------

* p2e drive, least size
xconnb_p        connb          conn        vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xconnb_n        connb          conn        vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* p2 drive
* the 0.42/4 limit puts p2 about 3 ns behind p2e at fast
xconnlate_p     connlate       connb       vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xconnlate_n     connlate       connb       vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xconnlateb_p    connlateb_up   connlate    vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xconnlateb_ps   connlateb      vss         connlateb_up   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
xconnlateb_n    connlateb      connlate    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* lock toward the reset NOR, high while p2 is on
xconnlock_p     connlock       connlateb   vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xconnlock_n     connlock       connlateb   vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---------------------------------------------------------------------
* Reset chain
*---------------------------------------------------------------------

* p1e drive, least size
xresetb_p       resetb         reset       vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xresetb_n       resetb         reset       vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* p1 drive
* the 0.42/4 limit puts p1 about 3 ns behind p1e at fast
xresetlate_p    resetlate      resetb      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xresetlate_n    resetlate      resetb      vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xresetlateb_p   resetlateb_up  resetlate   vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xresetlateb_ps  resetlateb     vss         resetlateb_up  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
xresetlateb_n   resetlateb     resetlate   vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* lock toward the connect NOR, high while p1 is on
xresetlock_p    resetlock      resetlateb  vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xresetlock_n    resetlock      resetlateb  vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---------------------------------------------------------------------
* Outputs
*---------------------------------------------------------------------

* ps drive, the sample pulse taken only while the clock guard allows it
xsampleb_pa     sampleb        sample      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xsampleb_pb     sampleb        sen         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xsampleb_na     sampleb        sample      sampleb_mid    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xsampleb_nb     sampleb_mid    sen         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* output NANDs, held high while MODE is low
* least size for four 0.42/0.15 switch gates
xp2e_pa         p2e            connb       vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xp2e_pb         p2e            enable      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xp2e_na         p2e            connb       p2e_mid        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp2e_nb         p2e_mid        enable      vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp2_pa          p2             connlateb   vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xp2_pb          p2             enable      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xp2_na          p2             connlateb   p2_mid         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp2_nb          p2_mid         enable      vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp1e_pa         p1e            resetb      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xp1e_pb         p1e            enable      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xp1e_na         p1e            resetb      p1e_mid        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp1e_nb         p1e_mid        enable      vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp1_pa          p1             resetlateb  vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xp1_pb          p1             enable      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xp1_na          p1             resetlateb  p1_mid         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp1_nb          p1_mid         enable      vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps_pa          ps             sampleb     vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xps_pb          ps             enable      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xps_na          ps             sampleb     ps_mid         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps_nb          ps_mid         enable      vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* psb taken from the ps net, so that it rises within 1 ns of the
* fall of ps
xpsb_p          psb            ps          vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xpsb_n          psb            ps          vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---------------------------------------------------------------------
* Wire load, estimated until drawn
*---------------------------------------------------------------------
cw1   clkb_up        vss  1f
cw2   clkb_dn        vss  1f
cw3   clkb           vss  2f
cw4   clki           vss  4f
cw5   modeb          vss  2f
cw6   enable         vss  5f
cw9   ramp_s1        vss  1f
cw10  ramp_s2        vss  1f
cw11  ramp_s3        vss  1f
cw12  ramp_top       vss  1f
cw13  ramp           vss  2f
cw14  stretch_up     vss  1f
cw15  stretch_dn     vss  1f
cw16  sample_mid     vss  1f
cw17  stretch        vss  3f
cw18  stretchb       vss  2f
cw19  sample         vss  3f
cw20  connreq_up     vss  1f
cw21  connreq_mid    vss  1f
cw22  conn_up        vss  1f
cw23  conn_mid       vss  1f
cw24  reset_up       vss  1f
cw25  reset_mid      vss  1f
cw26  connreq        vss  2f
cw27  conn           vss  2f
cw28  reset          vss  2f
cw29  connlateb_up   vss  1f
cw30  connb          vss  3f
cw31  connlate       vss  2f
cw32  connlateb      vss  3f
cw33  connlock       vss  2f
cw34  resetlateb_up  vss  1f
cw35  resetb         vss  3f
cw36  resetlate      vss  2f
cw37  resetlateb     vss  3f
cw38  resetlock      vss  2f
cw39  sampleb        vss  2f
cw40  p2e_mid        vss  1f
cw41  p2_mid         vss  1f
cw42  p1e_mid        vss  1f
cw43  p1_mid         vss  1f
cw44  ps_mid         vss  1f
cw45  p2e            vss  3f
cw46  p2             vss  3f
cw47  p1e            vss  3f
cw48  p1             vss  3f
cw49  ps             vss  3f
cw51  psb            vss  3f
cw52  sampleb_mid    vss  1f

.ends
