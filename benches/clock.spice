*---------------------------------------------------------------------
* clock.spice  Clock and mode sources of the clocked benches
*---------------------------------------------------------------------
* CLK is a pulse with real edges through 1 kOhm, its duty taken at
* the 50 % points. The enable node en (0 or 1) starts and stops it.
* Steps of en must fall in the low part of a period, where they make
* no runt pulse. Both levels follow the VDD node, so that a supply
* ramp never drives the IP's inputs above its own supply.
.subckt clock clk en vdd params: fclk=4096 duty=0.5 tedge=100n
vp  p   0    pulse(0 1 {0.25/fclk} {tedge} {tedge} {duty/fclk - tedge} {1/fclk})
bc  c   0    v = v(vdd)*v(p)*v(en)
rc  c   clk  1k
.ends

* MODE through 1 kOhm; lvl is 0 or 1
.subckt mode_level mode lvl vdd
bm  m   0    v = v(vdd)*v(lvl)
rm  m   mode 1k
.ends
