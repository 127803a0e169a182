*---------------------------------------------------------------------
* spar_ladder.spice  Tuned third-order Gm-C low-pass filter
*---------------------------------------------------------------------
.subckt spar_ladder inp inn outp outn vcm iref clk mode vdd vss

xtune    vddl vcm iref clk mode vdd vss  tune
xladder  inp inn outp outn vddl vss      ladder

* rail wiring between tune and ladder, estimated until drawn
cwl vddl vss 50f

.ends
