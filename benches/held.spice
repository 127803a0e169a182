*---------------------------------------------------------------------
* held.spice  Reference pins of the filter benches in either mode
*---------------------------------------------------------------------
* mode = 0 is the resistor mode: MODE and CLK low.
* mode = 1 is the clock mode on a held pair: MODE at the VDD node, CLK
* low, so the phase generator rests and the replica's port 1 takes the
* hold nodes, which are driven through 1 Ohm to
*     VCM + dcm +/- vr/2
* with vr and dcm the levels of the clock path's own clocked run. Since
* Cs resets to VCM every period, the pair follows VCM through the SC
* node's lag, (Cres + Cs)/(Cs fclk) with two reservoir plates on five
* Cs plates, from 0 V at power-up as the SC nodes do. The clock guard's
* valid latch, which a stopped clock never sets, is driven as a running
* clock leaves it: cleared while the start-up branch runs (snode high),
* set after, and not before tvalid, when the clock path's own latch was
* set in its power-up run.
.subckt held clk mode vcm htop hbot vr dcm vdd snode valid params: mode=0 tlag={1.4/4096} tvalid=0
rclk  clk   0     1k
bm    m     0     v = mode*v(vdd)
rm    m     mode  1k

* lag, a noiseless integrator
bl    0     lag   i = (v(vcm) - v(lag))/tlag
cl    lag   0     1

bt    ht    0     v = v(lag) + v(dcm) + 0.5*v(vr)
bb    hb    0     v = v(lag) + v(dcm) - 0.5*v(vr)
rt    ht    htop  {mode > 0.5 ? 1 : 1e15}
rb    hb    hbot  {mode > 0.5 ? 1 : 1e15}

* valid latch
* smooth steps, since a hard step through 1 Ohm stalls the time step
* In an operating point the latch is set, as a running clock leaves it,
* and the start-up branch clears it in transients only. Cleared by snode
* in the operating point too, the loop through the latch defeated gmin
* and source stepping at slow and fast.
bv    vl    0     v = mode*v(vdd)*(time > 0 ? 0.5*(1 + tanh((0.5*v(vdd) - v(snode))/20m)) : 1)*min(max((time - tvalid)/10u + 1, 0), 1)
rv    vl    valid {mode > 0.5 ? 1 : 1e15}
.ends
