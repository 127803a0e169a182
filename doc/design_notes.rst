============
Design notes
============

These notes record each design failure met while building spar-ladder, with
its cause and its fix, and the attempts made on rows that are still unmet.
Each figure names the bench and corner that produced it. Figures of the
first cut come from the schematic with estimated wire loads. Later figures
come from the filter with the FDDTA extracted from its layout and the other
blocks as schematics, unless a section says otherwise.

1. FDDTA
========

1.1 Narrow long PMOS fails the slow model
-----------------------------------------

pfet_01v8 at W = 0.42 um and L = 20 um, and at W = 1 um for any long L,
stops the run at the ss corner with a fatal parameter check (negative pclm).
The FDDTA's PMOS units are therefore 0.42/15 um, four in series, and the pass
device is 0.84/12 um. Every pfet size is run at ss before it is used.

1.2 Inversion coefficient above the plan
----------------------------------------

With NMOS strings of 4 x 0.42/20 um the measured gm/Id was 21.8 /V against
30.4 /V in deep weak inversion, which put the NMOS near IC 0.5 rather than
0.3. The PMOS gm/Id has no weak-inversion plateau in the kit's model, so its
IC cannot be read. The strings are therefore sized on measured c3/c1, VDDL
and the Gm change with input common mode (section 1.7). Lengthening the PMOS
string of the first cut from 2 to 4 units lowered c3/c1 at slow from 11.3
to 9.3 per V2 for 40 mV more VDDL.

The slope factor in Gm = 2 Isc/(n UT) is an effective value here, the
harmonic mean of the NMOS and PMOS factors in moderate inversion. From the
fddta_block run at tt it is 2.10 for the first cut (Isc 0.904 nA) and 2.25
for the present strings (Isc 0.970 nA, extracted FDDTA), against 1.36 and
about 2 for the two devices in weak inversion.

1.3 Rail and VCM spread narrower than planned
---------------------------------------------

The block run finds VDDL at 1.341, 1.419 and 1.218 V and VCM at 0.467, 0.512
and 0.416 V (fddta_block on the extracted FDDTA at tt, slow and fast), where
the plan expected about 0.8 V and 0.21 V at fast. The OTA ceiling at fast is
correspondingly less tight. The first cut's strings sat 22 mV lower at slow
(1.395 V).

1.4 Identical loads leave mismatch to set the load conductance
--------------------------------------------------------------

With gm7/gm5 = 1 the differential output conductance is the devices' output
conductance (0.30 nS nominal) plus mismatch (sigma 0.46 nS at slow), so in 3
of 10 slow samples a lone FDDTA has negative output conductance and, with
free outputs, latches. The ladder's terminated nodes tolerate about
-0.45 Gm, far beyond this. The replica, whose outputs are not terminated,
carries one self-connected copy of the unit inverter on each output.

1.5 Trapezoidal integration in the block's idle current
-------------------------------------------------------

After the rail ramp the FDDTA's supply current alternated by 1.45 nA from
step to step under trapezoidal integration. The block bench uses gear
integration, and the filter's power bench averages the supply current over
5 ms.

1.6 Noise contributors
----------------------

The noise bench integrates 31.1 uVrms from 1 to 250 Hz at tt on the extracted
FDDTA, near the plan's 35 uVrms white estimate. The first cut read 29.5 uVrms
on a decade grid that stopped at 223.9 Hz, and 31.6 uVrms once the grid ends
at 250 Hz. The contributor run (make noise-contributors) finds 2.40 uV/rtHz
at 10 Hz, 60 % of it flicker, and 2.03 uV/rtHz at 200 Hz, 6 % flicker. The
eight largest groups at both frequencies are the NMOS and PMOS strings of the
four ladder FDDTAs. At 10 Hz the PMOS strings give 63 % of the power, since
the NMOS strings now carry twice the gate area. At 200 Hz FDDTA D alone gives
44 %, since its noise current enters at the output node. The tuning loop,
bias and source resistors fall outside the eight largest groups, because the
rail's noise reaches the output mostly as common mode.

1.7 Gm against input common mode
--------------------------------

Only the input ports of A and B see the source's common mode, so a source
10 mV above VCM moved the first cut's DC gain from -0.14 to +0.47 dB at tt
(ac bench, vcmoff = 10 mV), 0.03 dB inside the row. The cause is in the unit
inverter. With In = Ip the change of its gm with gate level is
(gmn an - gmp ap)/(gmn + gmp), where a = d(ln gm)/dV. In weak inversion
a = 1/(n UT), and the NMOS factor (1.36) lies well below the PMOS factor
(about 2), so the NMOS both carries more gm and changes it faster. Pushing
the NMOS toward strong inversion lowers its gm/Id and its a together.

The attempts below were made at block level first: fddta_block prints
gm_cm_pct_mv, the change of port-1 Gm for its common mode 10 mV above and
below VCM with the outputs held at VCM, divided by 20 mV. Each variant is a
copy of the tree with only spice/fddta_inv.spice changed, run at tt, slow and
fast on the schematic. VDDL must stay under the fddta_headroom row
(1.45 V at slow) and c3/c1 must not rise.

.. list-table::
   :header-rows: 1

   * - Strings (NMOS; PMOS)
     - Gm change (%/mV) tt, slow, fast
     - c3/c1 (1/V2) tt, slow, fast
     - VDDL at slow (V)
   * - First cut: 4 x 0.42/20; 4 x 0.42/15
     - 0.571, 0.580, 0.547
     - 8.95, 9.32, 7.70
     - 1.395
   * - Attempt 1, longer NMOS: 5 x 0.42/20; 4 x 0.42/15
     - 0.484, 0.487, 0.469
     - 7.84, 8.10, 6.78
     - 1.407
   * - Attempt 2, shorter PMOS: 4 x 0.42/20; 3 x 0.42/15
     - 0.501, 0.491, 0.490
     - 9.55, 10.06, 8.14
     - 1.376
   * - Attempt 3: 6 x 0.42/20; 4 x 0.42/15
     - 0.410, 0.408, 0.403
     - 7.00, 7.17, 6.06
     - 1.417
   * - 6 x 0.42/20; 3 x 0.42/15
     - 0.339, 0.319, 0.346
     - 7.65, 7.97, 6.54
     - 1.399
   * - 8 x 0.42/20; 4 x 0.42/15
     - 0.287, 0.279, not run
     - 5.78, 5.86, not run
     - 1.435
   * - Adopted: 8 x 0.42/20; 4 x 0.42/11.25
     - 0.247, 0.226, 0.257
     - 6.30, 6.54, 5.40
     - 1.419

A longer NMOS lowers both the sensitivity and c3/c1 at the cost of rail, and
a shorter PMOS buys the rail back. Odd unit counts cannot be placed in an
exact common centroid of four inverters, so the adopted PMOS string keeps
four units and shortens each to 11.25 um. Single NMOS units longer than
20 um fail with 'could not find a valid modelname' (nfet_01v8_lvt has no bin
there), so the string grows to eight units. The adopted row is the extracted
FDDTA (signoff run of the FDDTA's configuration); the schematic gives the
same figures to three digits.

In the filter the adopted strings move the DC gain at tt to +0.21 dB for a
source 10 mV above VCM and -0.26 dB 10 mV below (ac on the schematic, before
the capacitors were trimmed again), against +0.47 and -0.60 dB before. The
dc_gain_input_cm row holds the DC gain row with the source 10 mV above and
below VCM at every corner. c3/c1 at ff, R and C low, 0 C and 1.98 V falls from
11.3 to 8.3 /V2 (fddta_block, schematic), which brings that crossing inside
the fddta_linearity row. The negative side is flat: at 20 and 30 mV below
VCM the DC gain reads about -0.3 and -0.2 dB, because the inverter's gm
passes through a minimum below its trip point.

1.8 Drawn FDDTA
---------------

layout/fddta.tcl places every unit with Magic's device generator and routes
them with straight tracks that the script computes. The four arrays are each
one column of units with a dummy at each end: the input NMOS and the load
NMOS units (32 each) below, and the input PMOS and load PMOS units (16 each)
above, with the metal3 buses between the two regions. Along each NMOS
column the inverters A to D follow ABCDDCBA DCBAABCD DCBAABCD ABCDDCBA, and
along each PMOS column ABCDDCBA DCBAABCD. In both the four inverters share
one centroid, and their mean squared distances from it lie within 3.5 um2
of each other (20.9 um2 with the first cut's repeated ABCDDCBA). Every unit
spans the full width of its array, so a gradient across the width is
common to all. The dummies have gate, source and drain on the array's rail,
and LVS drops them.

Each string alternates its ends between the two sides of the column, so
both ends of every link sit on one side, and links whose rows do not
overlap share a track. Every contact reaches its track just outside the
diffusion, so no strap crosses a gate. The gate tracks run over a gate
contact that covers the middle fifth of the gate, and the rail track lies
between them and the output tracks. The cell is 4507 um2 (fddta.area_um2)
with 543 fF of extracted wiring (fddta.wiring_fF), both from the signoff
run of the FDDTA's configuration, and every input couples at most 0.24 fF
into an output (7.3 fF in the first cut). On the extracted FDDTA the block
run reads A0 of 181.7, 177.5 and 183.7 and c3/c1 of 6.30, 6.54 and 5.40 per
V2 (tt, slow, fast), equal to the schematic's within 0.1 %, and cin of
440 fF against 386 fF on the schematic at tt. With only the FDDTA drawn,
the extracted cell moves the cutoff at tt by -0.92 % from the schematic
(242.72 against 244.98 Hz, ac with the other blocks' layout keys taken
out); the first cut moved it by -1.67 %.

The failures met while drawing:

- A helper named snap hid Magic's own command and the script stopped. It
  was renamed.
- Via1 on the 0.23 um gate strip broke the via enclosure rule (512 DRC
  errors). A metal1 pad under each gate via fixed it, and a metal2 pad under
  each via2 fixed the same fault one level up.
- Risers from the NMOS and PMOS arrays to the buses met at the same x, and
  LVS found inpp shorted to three other nets. Nets that leave an NMOS array
  now sit on the left of its tracks and those of a PMOS array on the right,
  and the script stops if two risers come within one track pitch. After the
  PMOS string was shortened the PMOS region is moved 0.4 um to the right
  (p_offset) for the same reason.
- The first floorplan put the four arrays side by side, with buses about
  80 um long (674 fF of wiring, 48 fF between outp and outn). Stacking the
  NMOS and PMOS regions shortened them. Most of the rest is the gate strips
  and the stubs over the channels, which a wider track pitch barely moved.

The second cut, which separated the input and output tracks, met these:

- Moving the straps off the channels alone took the shift only from
  -1.67 to -1.47 %. The straps had shielded neighbouring rows from each
  other, and without them the gate-to-gate coupling rose (inpp to inpn
  from 23 to 35 fF). Most of what remained was the full-length gate
  contact, poly, local interconnect and metal1 along 20 um. Shortening it
  to the centred fifth lowered both the coupling to ground and between rows.
- With the gate tracks in the middle of the channel the risers from the
  NMOS and PMOS arrays met between the buses again, and p_offset was chosen
  again (-5 um).

1.9 Planted faults after the drawing
------------------------------------

Once the FDDTA is drawn the filter simulates its extracted netlist, so the
first circuit fault, which made one cross-coupled load self-connected in the
FDDTA's schematic, no longer reached any run of the filter. The same slip is
now the layout fault (the load table of the layout script, caught by LVS in
the FDDTA's configuration), and the filter's circuit fault copies node 2 onto
the feedback port of FDDTA D, which removes the load termination and is
caught by the DC gain row. Two other circuit slips were tried and not kept:
D's feedback port with its outputs crossed leaves the operating point
symmetric, so the ac bench still reads -0.04 dB, and A's input port crossed
leaves no -3 dB point for the ac bench to find, so the run gives no figure.

2. Bias and error OTA
=====================

2.1 Plain mirrors drift with output voltage
-------------------------------------------

The kit's long devices lose about 0.9 % of current per 100 mV of drain
voltage at any length, so a plain copy missed 1 % across its output range
(bias_block on a plain-mirror draft: rtop 8 % high, ik 5.4 % over 0.15 to
0.6 V). Every matched copy is now a self-cascoded unit (a long device
under a wide one), which holds ik within 0.4 % across that range
(bias_block at each corner).

2.2 A series string does not divide current exactly
---------------------------------------------------

Iref/k built as a string of ten units identical to the diode's gave a ratio
of 8.46 instead of 10, because the stacked devices do not combine into one
long device in the model. The diode is now ten units in parallel and ik is
one unit (ratio 10.00 to 10.01 at the three corners, sigma 0.73 % at slow).

2.3 Narrow devices stop scaling
-------------------------------

Below about 1.5 um of width the current of a long device no longer falls
with W, so the 2 nA OTA tail and the 5 nA start-up pull-up came out at 6 to
9 nA. Both are now series stacks of wider devices at L = 20 um.

2.4 Error OTA gain and offset
-----------------------------

The loop holds the error OTA's input offset across the replica outputs, and
the offset bench's unlatched criterion asks for that difference to be under
1 mV. The first OTA, a plain five-transistor stage of 10/10 um devices, had
38 to 40 dB of gain and so a systematic offset of (V(out) - V(mir))/A0,
-1.5 to +5.4 mV across the corners, plus a random part with sigma 0.98 mV at
slow. In the first full run 13 of 30 slow samples missed the 1 mV replica
balance, although VDDL and the outputs had settled in every one.

Each of the five transistors is now a self-cascode composite: a long section
of series 20 um units that sets the current and carries the matching area
(1600 um2 for the pair, 1800 um2 for the mirror), under a wide short section.
The gain rises to 75 to 77 dB and the systematic offset falls to 0.004 to
0.09 mV (ota5t_block at each corner, out at the filter's pass gate), and the slow sigma to 0.27 mV (ota_offset row of the signoff run,
30 slow samples, worst 0.63 mV). The larger gate area on the replica
outputs costs loop phase margin (about 80 degrees before, about 60 after),
still well above 45 degrees.

Two measurement faults were met on the way. An op-point servo on the OTA's
input lands on false solutions once the gain passes about 60 dB, so the block
bench nulls the output current with a fixed count of Newton steps on a
series offset source. Stepping the absolute input level (0.43 V) kept only
about six digits, so the offset source starts at zero instead.

3. Tuning loop
==============

3.1 VCM inverter as copies of the unit inverter
-----------------------------------------------

A self-connected inverter made of single 0.42/20 and 0.42/15 devices sits
2 mV below the trip point of the four-unit strings, and a quarter-length
pair 1 mV above it. Each millivolt costs about 0.9 % of Gm between the
replica and the ladder's inner nodes, so VCM is made by 24 copies of the
FDDTA's own inverter in parallel (about 22 nA) instead of one 100 nA
inverter.

3.2 Loop crossover
------------------

With the OTA at gm 21 nS and 40 pF at the pass gate the loop crosses over at
140, 133 and 122 Hz with 55.7, 54.8 and 61.0 degrees of margin (loop at tt,
slow and fast, in the signoff run of the filter with the FDDTA extracted),
below the planned 500 Hz. The first cut, on the schematic FDDTA with its
shorter strings, read 61.1, 58.7 and 65.5 degrees. The margin fell with the
resized strings and the drawing together; the two were not run apart. Power-up still settles in
4.0, 4.9 and 3.3 ms (startup) because the start-up branch does the slewing.
The least margin over the crossings is 50.1 degrees, for ff with R and C
high at 70 C and 1.98 V (section 5.1).

3.3 Tuning error budget
-----------------------

The terms below move the Gm that the loop sets, as one sigma at slow. Each
comes from a block run with 30 fixed-seed samples at slow, except the
replica term, which comes from 10 samples.

.. list-table::
   :header-rows: 1

   * - Term
     - Basis
     - Gm error
   * - Replica offset
     - FDDTA input offset sigma 2.61 mV (fddta_block), over the square root
       of 10 replicas, against Vr = 30 mV
     - 2.8 %
   * - k:1 mirror
     - Iref/ik sigma (bias_block)
     - 0.7 %
   * - R feed copies
     - rtop - rbot sigma 1.25 nA (bias_block) into the 24-copy VCM inverter
       (about 0.8 uS) gives 1.5 mV of VCM error, at 0.9 % per mV
     - 1.4 %
   * - Error OTA offset
     - sigma 0.27 mV (ota_offset row, 30 slow samples) across the replica's guard conductance
       (about 35 nS) against Iref/k = 10 nA
     - 0.1 %
   * - Sum
     - root sum of squares
     - 3.2 %

The OTA's term was 0.3 % with the first OTA and would have been about 7 %
with the twentyfold degeneration of the plan, which multiplies the offset
of the load mirror by the same factor.

3.4 Supply rejection
--------------------

make supply-ripple puts 100 Hz ripple on VDD, with the tuning loop closed
and the input at DC, and records the rejection at VDDL, VCM, the output
common mode and the differential output (records/supply_ripple.txt, tree
ab00c72, with the FDDTA, the error OTA, the bias and the ladder capacitors
extracted). With no mismatch VDDL rejects it by 40.5, 25.9 and 40.6 dB at
tt, slow and fast, VCM by 46.8, 32.7 and 47.0 dB and the output common mode
by 47.7, 33.0 and 47.7 dB. At slow the pass device has only about 0.2 V
across it (VDDL 1.405 V from 1.62 V), so its output conductance passes more
of the ripple, and the loop's gain at 100 Hz, close to its crossover, does
little to remove it. The differential output needs mismatch to see the
ripple at all: over 10 samples a corner it rejects it by at least 88.8,
74.2 and 92.8 dB. No row of the specification holds supply rejection; the
figures go to the datasheet. The record before this one, made on tree
4c7c144 with only the FDDTA drawn, read 45.0 and 45.9 dB on VDDL at tt and
fast; the datasheet quoted it after the error OTA and the bias were drawn,
which took about 4.5 dB at both corners. Which part of those layouts
passes the ripple was not looked into.

3.5 A zero for the loop's margin
--------------------------------

The loop's phase at its crossover is spent in three places (loop bench at
fast, with the tuning resistor lengthened so that Vr is the clock mode's
33 mV): the OTA's capacitor takes 90 degrees, the replica outputs, loaded
by the OTA's 1600 um2 input gates, 25 degrees, and the rest of the OTA
(its mirror's pole) 16.
That left 47 degrees, and 43.1 in clock mode (section 7.5). The OTA's
capacitor now returns to vdd through a string of twelve 0.55/20 PMOS units
in triode, 6.6 MOhm at tt (8.7 at slow, 5.6 at fast), which puts a zero
near 600 Hz. The resistor-mode margins rise from 55.5, 54.7 and 60.9 to
67.9, 71.6 and 69.2 degrees at tt, slow and fast, with the crossovers
nearly where they were (143, 139 and 123 Hz), and the stand-in for the
clock mode at fast from 47.4 to 58.4 degrees (records/loop_zero.txt).

Two first cuts failed:

- Twenty NMOS units between the OTA output and the capacitor, gates on
  vdd, put 40 junctions in the pass gate's DC path, and ngspice's gmin
  across each (1.2 pA a unit at 0.6 V) took the OTA's gain from 76 to
  54 dB and moved its offset to between +0.2 and +2.3 mV over the corners,
  up to 1.21 mV at slow, outside the ota_offset row (ota5t_block at each
  corner, records/loop_zero.txt). On the vdd side of the capacitor the
  string's drains and wells sit at vdd, and no DC current reaches the
  OTA's output: the gain and the offset figures came back unchanged.
  0.42/20 NMOS units have no valid model at slow (Pclm below zero).
- With the string on the vdd side, the start-up branch's 80 nA dropped
  0.7 V across it, so the pass gate fell at once, VDDL passed the branch's
  0.45 V threshold and the branch let go before the capacitor had moved.
  The pass gate then sprang back, and the OTA's 2 nA slewed the 40 pF for
  the rest: power-up took 19.1, 27.8 and 10.6 ms at tt, slow and fast, and
  37.2 ms at slow with a 10 ms ramp (startup). A PMOS switch now shorts
  the string while the branch runs, driven by an inverter on the branch's
  sense node. Power-up settles in 8.0, 7.0 and 6.9 ms, and 13.8, 15.7 and
  13.2 ms with a 10 ms ramp, faster than before the zero (9.6, 10.8 and
  7.4 ms, 16.8, 18.9 and 15.7 ms); the better-damped loop is the likely
  reason, which was not run apart.

3.6 Power-up after a supply dropout
-----------------------------------

A supply that drops out for a few milliseconds leaves Crail charged. VDDL
first falls with VDD through the pass device's drain junction, then the
rail's loads drain it slowly, so the supply comes back to a rail of 0.40 to
0.57 V at slow for 40 ms down to 0.3 ms off (records/dropout.txt). With
the branch's sense an lvt 0.42/20 that let go at about 0.45 V, those rails
were at or above its threshold, and the branch did not fire. The pass gate,
whose capacitor returns to VDD, came back near 1.06 V with the supply, the
pass device nearly off. At such a rail the replica cannot deliver Iref/k,
and the gate fell only as fast as the OTA's 2 nA slews the 40 pF. The
dropout bench read 21.4 and 24.1 ms after the return at slow for 3 and
20 ms off, against the 20 ms of the startup row (dropout at slow on tree
94a3cc6 with the bench added, sparse solver). No earlier bench returned
the supply while the rail held charge, so none saw it.

Attempts:

1. The sense made of two lvt 0.42/20 in series, so that the branch ran
   until VDDL passed 0.96, 1.07 and 0.84 V at tt, slow and fast (own DC
   runs of the sense with the bias block's 5 nA pull-up). Its node then
   rested at the lower device's 0.45 V, and two inverters restored the
   switch's gate to the rails. The dropout cases settled in 8.8 ms, but
   the cold power-up at slow took 11.1 ms, and 20.4 ms with the 10 ms ramp
   (startup), against 8.2 and 16.0 before, and tt and fast took 10.1 and
   8.9 ms. The 80 nA pulled the gate to 0.17 V against its settled 0.39 V
   before the branch let go, VDDL overshot to 1.49 V, and the OTA then
   took 10 ms to bring the gate back (an own run of the startup deck at
   slow with the branch's nodes saved).
2. As attempt 1, with a copy of the pass device (0.84/20) from VDD to the
   sink, switched in while the branch runs. As the gate nears the level at
   which the copy carries the sink's 80 nA, the copy takes the current,
   so the gate stops 15, 33 and 71 mV above its settled level at slow, tt
   and fast instead of at VSS (own operating points of the bias block into
   the copy, at each corner's settled gate). Power-up took 5.68, 7.09 and
   5.55 ms, 12.9, 14.9 and 12.1 ms with the 10 ms ramp, and 6.3 to 6.9 ms
   after dropouts of 0.3 to 40 ms at slow (make dropout on tree a0fa626).
   But the operating point no longer converged at slow: gmin and source
   stepping failed, and ngspice's 10 us transient operating point left
   VDDL near 0 V, so the ac bench read 100.9 Hz and the supply-ripple
   bench a rail of 0.05 V. With
   the copy on the sink side of a second switch the resistor mode
   converged by gmin stepping, but the clock mode's held pair still failed
   at slow.
3. One thick-oxide sense device, nfet_g5v0d10v5 0.42/20, whose node swings
   rail to rail as the lvt device's did, so no inverter is needed. It
   passes the 5 nA of spu at VDDL = 0.81, 0.88 and 0.71 V at tt, slow and
   fast (own DC runs as in attempt 1), above every rail that the dropouts
   left and 0.48 V or more below the lowest settled rail (1.19 V, ff with
   R and C high at 70 C). The copy of attempt 2 sits on the sink side of
   the second switch, where it draws nothing once the branch has let go.
   The held pair's bench model of the clock guard's valid latch now takes
   the latch as set in an operating point, as a running clock leaves it,
   and lets the start-up branch clear it in transients only. Cleared by
   the branch's node in the operating point too, the loop through it
   defeated gmin and source stepping at slow and fast with this sense,
   where the single lvt sense had converged. The operating points of the
   ac, loop and noise benches of both modes at the three corners then
   converge by gmin stepping, and their figures lie within 0.1 Hz, 0.1
   degree and 0.1 uVrms of those of the sign-off run of commit 7cd1050
   (signoff sim of those benches in each configuration).

Attempt 3 is kept. Its figures, from the sign-off runs and make dropout,
are in the datasheet, sections 4 and 11.2. The dropout bench runs with
KLU, which read the 3 ms case at slow within 0.03 ms of the sparse solver
in half the time.

4. Cutoff over the corners
==========================

The loop makes fc proportional to 1/(R*C). With res_high_po and MIM, R*C
moves by about 1.25 and 0.78 of nominal at the slow and fast corners, a
spread of 1.6:1 against the row's 300/200 = 1.5:1 window, so no centring of
the typical cutoff can meet both ends. Over the specification's full ranges
the temperature crossings widen it to 1.72:1: the slow process with R and C
high at 70 C and 1.62 V, and the fast process with R and C low at 0 C and
1.98 V.

Each attempt below is a copy of the tree with only the tuning resistor of
spice/tune.spice changed, run with the ac bench at tt, slow and fast and at
the two temperature crossings on the extracted FDDTA. make cutoff-attempts
writes one record per attempt (records/cutoff_attempt_1.txt to _3.txt) with
the netlist lines and the command of each case.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - tt (Hz)
     - slow (Hz)
     - fast (Hz)
     - slow at 70 C (Hz)
     - fast at 0 C (Hz)
   * - 1
     - res_high_po (2 x 460.6 um at w = 1 um), capacitors trimmed to 240 Hz
       at tt
     - 240.0
     - 193.3
     - 305.6
     - 186.9
     - 316.2
   * - 2
     - n-diffusion resistor (res_generic_nd, 2 x 1271 um at w = 1 um),
       whose corners are +/-10 % and whose temperature coefficient is
       1.42e-3 /K against 0.51e-3 /K, so its drift partly cancels the
       cold slow and hot fast corners
     - 240.1
     - 212.4
     - 269.9
     - 193.1
     - 296.6
   * - 3
     - each half of R made of equal parts of res_high_po (230.2 um) and
       res_generic_nd (635.5 um) in series
     - 239.8
     - 202.2
     - 286.4
     - 189.8
     - 305.7

Attempts 2 and 3 meet the row at the three locked corners, but the
temperature coefficient that helps there works against the row at the
crossings: both miss at the slow process with R and C high at 70 C, and
attempt 3 also at the fast process with R and C low at 0 C. No resistor of
the kit closes the row over the full ranges without trim, so the filter
keeps res_high_po and the row stays unmet, printed with its figures. The
first cut's figures on the schematic were 240.2, 192.8 and 307.3 Hz for
attempt 1, and the n-diffusion resistor adds a junction to the substrate
along each half whose leakage at 70 C and voltage coefficient are not
modelled.

5. Crossings and mismatch
=========================

5.1 Corner crossings
--------------------

make crossings runs fddta_block, ota5t_block, bias_block, loop, ac (with
the source's common mode at VCM and 10 mV either side), thd and startup once
at each crossing of the specification's ranges: the slow corner itself; ff
at 70 C and 1.62 V with R and C low; ss with R and C low and ff with R and C
high; sf and fs at 1.8 V and 27 C; and the two temperature crossings of the
cutoff (ss, R and C high, 70 C, 1.62 V; ff, R and C low, 0 C, 1.98 V). The
FDDTA is extracted in every run. records/crossings.txt holds every figure
and signoff's line for each row missed.

Only the cutoff misses. It reads 193.3 Hz at slow, 305.8 Hz for ff hot at
1.62 V, 323.6 Hz for ss with R and C low, 182.5 Hz for ff with R and C
high, 186.9 and 316.2 Hz at the temperature crossings, and 240.0 and
240.1 Hz at sf and fs. The passive-against-transistor crossings are the
widest, 1.77:1, because the tuning loop leaves a residue of about 2 % that
follows the transistors and the supply: with R and C low at 0 C the cutoff
is 323.6 Hz with ss transistors at 1.62 V and 316.2 Hz with ff at 1.98 V.

Every other row holds at every crossing. The least margins are the loop's
phase margin, 50.1 degrees for ff with R and C high (crossover 145 Hz, a run
made before the loop's zero of section 3.5), the
OTA's room above the pass gate, 0.25 V in the same case, and THD, 0.69 % at
slow. c3/c1 reads 8.32 per V2 for ff with R and C low at 0 C (fddta_block,
extracted), inside the project's row of 10, where the first cut read 11.3,
and THD there is 0.41 %. The DC gain with the source 10 mV off VCM stays
within -0.32 and +0.26 dB.

The OTA and bias benches hold their inputs at the replica level and the pass
gate, which the benches' own table gives only for tt, slow and fast. Each
crossing takes both levels from its own startup run instead, and the
record lists them.

5.2 Mismatch
------------

make mismatch runs four sweeps of 30 samples at signoff's default seed, each
on the extracted FDDTA, and records every sample, failures included.

- Power-up at slow (records/mismatch_startup.txt): every sample settles, in
  4.30 to 5.03 ms, and every sample is unlatched at 20.1 ms. The replica
  balance, rp - rn of the replica outputs, has a sigma of 0.22 mV (worst
  +0.43 mV), near the error OTA's own offset sigma of 0.27 mV (section
  2.4), which the loop holds across the replica outputs.
- VCM against the ladder's trip point at slow (records/mismatch_vcm.txt):
  VCM less the mean common mode of the ladder's three node pairs has a
  sigma of 1.90 mV (worst +4.5 mV), and the cutoff a sigma of 4.0 Hz about
  193.4 Hz. A fit of the cutoff against that error gives -0.38 %/mV with a
  correlation of -0.35, so the VCM error explains only a part of the spread;
  the rest is the replica and the mirrors.
- Cutoff at typical (records/mismatch_fc.txt): 240.1 Hz with a sigma of
  5.3 Hz (2.2 %), 231.4 to 249.4 Hz. The kit's mismatch section varies
  neither the res_high_po sheet nor the MIM density, so this is the tuning
  term alone, against 3.2 % from the budget of section 3.3. The corner terms
  of the nominal runs are -19.5 % at slow and +27.3 % at fast; widened by
  three sigma of the tuning term they give 180.6 to 325.8 Hz.
- THD at slow (records/mismatch_thd.txt): 0.70 % with a sigma of 0.04 %,
  0.61 to 0.77 %, against the nominal 0.69 %, so mismatch leaves the
  margin to the 1 % row nearly whole.

6. Model
========

6.1 Fit at the loop's rail
--------------------------

The model bench takes VDDL and VCM from a 12 ms power-up of the tuning block
with the ladder on its rail, as in the top cell, and fits the model from the
FDDTA block held at that rail: Gm and the offset from a small sweep of the
first port, Vs from c3/c1 of a wider one and the slope factor n from Vs =
2 n UT, go and gcm from sweeps of the outputs, and cin and cout from an AC
run. The model's common-mode target is the trip point of a self-connected
copy in the same run, about 0.2 mV from the loop's VCM. The same block run
moves the rail 10 mV either side for the exponents of Isc (vg, 128 to
157 mV) and of the rail current (vgd), and the trip point's slope against
VDDL (0.44); moves the first port's common mode 20 mV either side for Gm's
slope against it (2.26 to 2.51 % per 10 mV) and the common-mode current it
delivers (gmc); takes the even part of the common-mode current against the
first port's input (e2) and against the output pair (e2o, from the loads,
twice e2); and sweeps the first port to 400 mV for the overload knee.

6.2 Distortion
--------------

The first model's THD at 100 and 200 mVpp read 6 to 11 % above the
transistors' at every corner. The review traced it to the common-mode path:
the inverters' even-order currents move each node's common mode at twice
the tone, and the next FDDTA's Gm moves about 2.5 % per 10 mV of its input
common mode, which mixes into a compressive third harmonic that the model
lacked. Three attempts were made, each recorded with make model-thd and the
last kept in records/model_thd.txt:

1. Gm against the port's input common mode, the common-mode current that
   the input common mode delivers (gmc) and the even current of the inputs
   (e2): the error at tt went from 7.8 to 7.7 % at 100 mVpp and 8.2 % at
   200 mVpp. With gmc set to zero the model read 2.4 % high, so the
   compression was there but too weak.
2. The loads' even current against the output pair (e2o), which the
   self-connected and cross-coupled loads add at the outputs and which
   fits at twice e2: +0.5 % at 100 mVpp at tt with e2o at twice e2, in a
   trial on the fitted card.
3. Both even currents fitted on a shape that bends over beyond 0.3 V,
   which the model's power-up needed (section 6.5): +1.1 and +3.5 % at tt,
   +1.9 and +5.1 % at slow, +3.8 and +6.0 % at fast, at 100 and 200 mVpp.

The 2 % aim holds at 100 mVpp at tt and slow only. The error grows with
amplitude and at fast, which points at terms of fifth order that a cubic
fit of a 60 mV sweep does not carry; it stays in signoff/pending.

6.3 OpenVAF targets the host
----------------------------

OpenVAF compiles for the host's own processor unless told otherwise, which
the project's build rules forbid, so every compile passes --target_cpu
generic.

6.4 Tuning run with the ladder
------------------------------

The model bench's tuning run first had no ladder on VDDL. With the ladder
on the rail the levels moved by 0.1 mV at most, but the planted fault on the
FDDTA's second port then kept VDDL moving 5.8 mV at the end of the 12 ms
run, and the bench refused that run, so the fault gave no figure instead of
a failing one. The run now carries the ladder, and how far VDDL and VCM
still move over its last 2 ms is a figure of its own with a row
(model_tune_settled, 1 mV), so that an unsettled rail fails a row rather
than leaving the bench without figures. In the same way the transistor
filter's output polarity at 0.1 Hz, which the bench used to refuse when
swapped, is a figure with a row (output_polarity), and the corner is taken
on the magnitude either way.

6.5 A model filter on its own loop
----------------------------------

A filter with model FDDTAs in the ladder and the replica, and the
transistor bias, OTA, pass device, start-up and VCM bank, powers up from a
supply ramp (model_loop.sp) and settles its rail within 0.1 mV of the
transistor loop's. Its response is then taken at the operating point with
that rail as the nodeset (model_loop_ac.sp), since the operating point
alone lands on the rail's dead state at -0.05 V. The cutoff lies within
0.18 % of the transistors' at the three corners (model bench, schematic
OTA and bias).

The ramp first stopped with 'timestep too small' somewhere between 20 us
and 1 ms into it at every corner, in transistor nodes as often as in the
model's. The model without its rail dependence ran through, and so did the
old model. With the rail down, every current of the model fell by its
exponential toward zero and left the ladder's and the replica's nodes with
almost no conductance. A floor of a thousandth of the working level on the
rail factor, which stands for the strings' leakage, let every corner run
through. A sinh through limexp and a Gm that moves with the input common
mode exponentially rather than linearly, so that it cannot change sign far
from the trip point, were added on the way and kept.

7. Clock mode
=============

7.1 Switched-capacitor reference
--------------------------------

Each half of the SC pair is 8.5 pF of MIM (five 29 um plates) switched
between its node and VCM, with a 3.4 pF reservoir on the node and a 1.7 pF
hold capacitor beside the replica's port-1 gates. Is = Iref/200 = 0.5 nA
from the divider gives 14.4 mV a half at 4.096 kHz, and the held pair
reads 28.69 mV at tt against 2 Is/(fclk Cs) = 28.73 mV (sc_ref_block, ideal
Is, real phase generator). The error stays within -0.11 to -0.16 % at the
three corners, and 40 or 60 % duty moves the held Vr by under 0.01 %.

A half-width dummy on the SC node side of the top-plate switch was
planned. With the bottom plate opened first, the top-plate switch's charge
lands in the reservoir alike in both halves, and the dummy moved the held Vr
by under 0.03 % while it added 60 % to the node's junction leakage at 70 C
(0.37 against 0.23 pA, sc_ref_block at fast). It was taken out. The dummy on
the hold side of the sample switch stays.

7.2 Leakage at 70 C
-------------------

The switches' junctions leak 0.23 pA from each SC node at fast (0.046 % of
Is, read from the node's drift with the clock stopped and Is off, gmin cut
to 1 fS), and the divider's output drains add 0.11 pA at the top node and
0.19 pA at the bottom one (is_divider_block). Both halves leak toward VSS,
which lowers the top half and deepens the bottom one alike, so the held
difference keeps only their mismatch. The default gmin of 1 pS would read as
0.5 pA at 0.45 V, which is why the block benches cut it.

7.3 Start-up from an empty hold
-------------------------------

The hold nodes start at 0 V, so the loop first sees no Vr and drives VDDL
to its top, then slews it down with the OTA's 2 nA into 40 pF. Power-up
therefore settled later than in the resistor mode: 13.1, 13.6 and 14.5 ms at
tt, slow and fast with a 100 us ramp, and 18.0, 20.2 and 18.6 ms from the
start of a 10 ms ramp (startup_clk), so that the slow case with the 10 ms
ramp missed 20 ms by 0.2 ms.

With the loop's zero and the start-up bypass of section 3.5 it settles in
11.0, 14.9 and 12.2 ms, and 16.7, 19.1 and 15.6 ms with the 10 ms ramp
(startup bench of the clock mode's configuration, records/clock_benches.txt),
which meets the row at every corner. The slow corner keeps the least room:
there VDDL sits at 1.441 V, 0.18 V under VDD, where the pass device leaves
saturation and its gain falls, so the loop crosses over near 50 Hz and
settles slowest.

7.4 Simulation time
-------------------

A clocked run of the whole filter takes about 65 accepted points a clock
period with about nine Newton iterations a point (rusage of a 4 ms
power-up at tt), where the resistor mode takes a few points a period. The
switching of the SC network, not the phase generator, sets the cost: an
ideal-pulse stand-in for the generator took as long, and neither gear
integration, trtol = 40, ngspice's device bypass nor looser abstol and
vntol made that run faster. KLU, which the clocked decks use, ran the
resistor mode's startup bench 2.3 times faster than the sparse solver. One
clocked millisecond costs about 35 CPU-seconds with eight runs side by
side, so the clock mode's configuration, with its 30 clocked offset samples
of 22 ms, needs about 15 CPU-hours and runs outside CI.

Each ngspice run also spends about 107 CPU-seconds before its first time
point, 80 of them expanding the subcircuits and parameters of about 2100
kit devices and 27 parsing the kit's 360 000 lines (rusage of a 3 ms clocked
run of the ac bench at fast, whose analysis took 106 seconds). That is about
an eighth of a clocked offset sample.

The start-up branch of section 3.6 made the sign-off slower, and a run of
the project's CI on its commit did not finish within its two-hour limit,
the clock mode's configuration alone taking 94 minutes. Two causes were
measured. The clocked power-ups took 89 CPU-minutes against 56 (the tt
case with the 10 ms ramp had not finished after 25 minutes, where the
earlier circuit, run beside it, took 13). The
operating points of the ac and loop benches no longer converge directly
but by gmin stepping, which took a loop run from about 1 minute to 6 to 8;
a node-set of the sense node at 0 V left the gmin stepping in place. The
offset bench, 30 power-ups in each mode, had always used the sparse
solver, where KLU reads the same offsets in half the time. The transient benches
of the whole filter now use KLU, and make test runs the two filter
configurations side by side, so that each one's last long runs overlap
the other's work. In the offset's power-up nearly all of the Newton
iterations fall in its first 3 ms, about 32 an accepted point between 1
and 3 ms against 2 once the loop has settled (rusage of one slow sample of
the resistor mode, run to 1, 3, 10 and 40 ms); neither gear integration,
a larger itl4 nor a ten times larger abstol cut them. Their cause was not
found.

7.5 Loop margin at fast
-----------------------

In clock mode the held Vr follows 1/Cs, so it is 32.6 mV at fast against
about 26 mV for Iref·R in the resistor mode, where R is low there. The
replica's output current moves with Vr times the slope of Gm against the
rail, so the loop gain rises with it: the loop crosses over at 151.6 Hz with
43.1 degrees of margin at fast, against 126.9 Hz and 54.5 degrees at tt and
69.6 Hz and 67.4 degrees at slow (loop bench of the clock mode, tones of
1 mV injected in series between the OTA output and the pass gate). The row
asks for 45 degrees. A smaller OTA tail would have slowed the power-up that
already sat near its limit. The plan's own lever, a series resistor that
adds a zero beside the pass-gate capacitor, needs less than the 13 MOhm
first estimated for a zero near 300 Hz: 6.6 MOhm, a zero near 600 Hz, gives
back enough (section 3.5). With it the clock mode reads 65.6, 82.2 and 54.8
degrees at tt, slow and fast, crossing over at 130, 60 and 152 Hz (loop
bench of the clock mode, records/clock_benches.txt). At slow the loop
crossed over just under the bench's lowest tone of 50 Hz, and the bench
refused the run, so it now adds a 25 Hz tone over a 40 ms window.

7.6 Noise on held levels
------------------------

The clock mode's noise bench first put back only the held Vr, through 1 Ohm
from bench sources with the clock stopped low, and let the loop set the
rail at the operating point. That operating point found the unpowered state
(VDDL near 0 V), and a start from the clocked rail by nodeset did not help.
With the rail held too, as the plan has it, the operating point came out at
1.3459 V, but the operating point that .noise computes for itself did not
converge, so neither run gave a figure (noise bench of
sweeps/spar_ladder_clk.toml at tt, twice). With the clock stopped the SC
nodes have no DC path but Is. Holding them as well, at their clocked
levels, did not help either: the operating point of the analysis itself
again ran out of iterations after gmin stepping (third run). The same
operating point and .noise, started on those levels in a fresh ngspice run
with no transient before them, converged at once, so the clocked run left
ngspice's state in a form its solver could not restart from. The bench now
keeps the levels as variables and resets the circuit before it closes the
hold path: 30.3 uVrms from 1 to 250 Hz at tt (noise bench of the clock
mode's configuration, records/clock_benches.txt), against 30.2 from the
model bench's own .noise on held levels. Both leave out the rail's and the
switched capacitors' own noise.

7.7 Verification in three layers
--------------------------------

The clock reaches the filter's signal path through one place, the held
pair on the replica's port-1 gates, so the clock mode is verified in three
layers. The clock path runs alone, clocked, with the divider fed from the
bias block's reference diode and the replica's twenty gates as its load
(clock_path bench, 8 ms, about 16 CPU-seconds). Every locked row but
power-up and power then runs on the whole filter with MODE high, CLK low
and the hold nodes driven through 1 Ohm to VCM + dcm +/- vr/2, with vr and
dcm from the clock path's run of the same corner and sample, in one
command bench (held_pair.py). The pair follows VCM through the SC node's
lag of 1.4/fclk, which the loop's .ac sees. Power-up with both ramps and
the tones check with power run clocked.

The held pair reproduces the clocked filter. The clock path gives a held
Vr of 28.77, 25.61 and 32.57 mV at tt, slow and fast and a common mode
0.23 to 0.27 mV below VCM, and the held filter reads 250.8, 253.0 and
248.4 Hz by .ac, against 251.4, 253.4 and 249.0 Hz from five 5 mV tones
through the clocked filter before this change (records/clock_benches.txt),
whose tones lift Gm by about 0.15 %. The loop's margin on the held pair is
68.1, 82.7 and 57.3 degrees at tt, slow and fast (loop bench by .ac),
against 65.6, 82.2 and 54.8 from injected tones with the clock running.

The whole clock-mode configuration took 32 minutes and 245 CPU-minutes on
8 cores in one `.ci/run`, 134 of them in the 30 offset samples and 52 in
the six clocked power-up runs. At that cost the crossings and the cutoff
over mismatch, each about 10 CPU-hours clocked, run as recorded targets:
the cutoff stays within 247.3 to 253.4 Hz at the crossings
(records/crossings_clk.txt), and spreads 2.6 % sigma over 30 samples at tt
(records/mismatch_fc_clock.txt), against 2.9 % from the clocked runs of the
design review.

7.8 Tones check
---------------

The tones check runs one deck (tones.sp) twice, clocked and on the held
pair, and compares the corner read from the same tones. Its first cut
started both runs from the operating point of the held pair, with the SC
nodes pulled to the pair's levels until the first connect phase had
ended. VDDL then fell 2.5 mV within 40 us of the start in both runs and
took about 3 ms to return, and with 1 mV tones the two runs read 254.4
and 247.9 Hz, 2.6 % apart (power bench at tt). The operating point is not
a state that the transient keeps, for reasons not found. Both runs now
power up on the held pair, the clock starts at 10 ms, and the preset is
let go at the end of the first connect phase; VDDL then agrees within
30 uV, but the corners still read 1.45 % apart with 1 mV tones over
14 to 22 ms. Two windows of the same held run differ by as much, since the
outputs of a run wander by some 10 uV against a 1 mV tone. With 5 mV tones
over 14 to 30 ms the difference fell to 0.21 %, and two halves of one run
still differed by 0.2 %. With 15 mV tones the halves of the held run agree
within 0.06 % and those of the clocked run within 0.1 %, and the clocked
run reads 0.09 % below the held one. In the final deck the check reads
+0.01 % at tt and +0.04 % at slow; at fast both runs, the held one too,
had not finished after 60 minutes and were stopped (records/tones_check.txt),
for a cause not yet found. The tones' own expansion lifts the
corner by about 0.6 % at 15 mV, alike in both runs, so it cancels. ngspice
with reltol = 1e-4 had not passed 0.6 ms of the 30 ms run in 15 minutes and
was stopped.

7.9 Power-up on the held pair
-----------------------------

The offset bench powers each sample up from a supply ramp, so the held
pair must follow the clock path's own power-up. Its first cut drove the
pair with the clock path's vr and dcm, each a mean over a clock period, on
top of the filter's VCM. The clock path's dcm starts at -0.5 V, since its
VCM source rises in 100 us while its SC nodes follow with their lag, and
on the filter's own VCM, which starts high with the rail, this held
port 1 far below port 2. The replica's balance still read 2.1 mV 20 ms
after the ramp, and 2 of 2 samples at slow read latched. The pair now
follows the filter's VCM through the SC node's lag from 0 V, as the SC
nodes do, with dcm at its settled value and vr as the clock path's
power-up wave, and 3 of 3 samples read unlatched (offset bench at slow).

7.10 Clock loss and return
--------------------------

Without a clock the phase generator rests in reset, the SC nodes keep
integrating Is on their reservoirs, and the first sample after the clock
returns put about seven times Vr on the hold. A late clock at tt settled
17.2 ms after it started and moved VDDL by -146 mV, and the 5 ms stop at
fast moved the held Vr by +3.6 % and its common mode by -2.9 mV (make
clock-cases at tt and the hold_droop bench at fast on commit e9bdacc,
before the clock guard). The clock guard (spice/clock_guard.spice) now does three things.
A timer, emptied by every sample pulse and refilled by a 0.5 nA unit of the
Is divider, flags the clock as lost after about 2.5 quiet periods and
clamps both SC nodes to VCM. A count node, reset while the clock is lost or
MODE is low and shared with a small bucket at each sample pulse, releases
the sample phase four or five periods after the clock returns, so the SC
nodes are near their level again before the hold sees them. A second count
of the samples that reach the hold sets a latch, which keeps the replica on
the R pair until the hold has taken three or four samples. The latch holds
through a lost clock, so a gap leaves the replica on its hold, and it is
cleared while MODE is low and while the start-up branch runs.

The first cut had one count node and a second receiver with a low
threshold for the latch. The receivers' thresholds sit 0.1 V apart at tt,
so the latch was set one period after the sample phase was released, on
an almost empty hold. The second counter fixed it. On the guard's block
bench (clock_guard_block at tt, slow and fast) the loss is flagged 2.54,
2.63 and 2.52 periods after the last pulse, the first sample comes 4, 5
and 4 periods after the clock returns, the hold turns valid 4, 4 and 3
periods after that, and the guard draws 1.1, 1.0 and 4.0 nW, its timer
current included.

7.11 A latch flipped by the solver
----------------------------------

With 0.42/0.5 pfets in its cross-coupled pair, the valid latch flipped at
a clock edge with none of its inputs moving, in the guard's block bench at
ngspice's default tolerances (trapezoidal rule, reltol 1e-3). The same
deck with gear integration, or with reltol 1e-4, kept the latch cleared
until the count was done, and extra capacitance on either latch node alone
did not stop the flip. With the cross-coupled pfets at 0.42/2 the latch
holds at the default tolerances at all three corners, and the block bench
runs at those tolerances so that a flip would show there first.

7.12 Droop of the hold and gmin
-------------------------------

With the SC nodes clamped, a 5 ms stop at slow and at fast still moved the
hold pair's common mode by -2.1 and -2.2 mV and Vr by -0.4 % (hold_droop
bench), at the same rate at 0 and at 70 C. The rate is that of ngspice's
gmin of 1e-12 S across each junction on the hold nodes. Rerun at a gmin of
1e-15 S the droop fell to 0.15 and 0.31 uV/ms of Vr at slow and fast, and
the common mode moved -0.36 mV at fast, the junctions' own leakage at
70 C. The droop bench now runs at that gmin. The filter's clocked benches
keep the default, so their clock-gap case carries the larger droop.

7.13 Power-up from a 10 ms ramp
-------------------------------

The project aims at a settled filter 16 ms after the start of a 10 ms
supply ramp. In clock mode the slow corner settled at 18.9 ms with the
clock guard in, as without it (startup bench of the clock configuration
at slow with --at tramp=10m). The OTA's 40 pF returns to VDD, so during
the ramp the pass gate rides up with the supply while the OTA pulls it
down at 2 nA, about 50 mV/ms. VDDL trails VDD by 0.46 V at the end of the
ramp and then overshoots its final level by 5 mV, which the loop, crossing
over near 50 Hz at slow where the pass device works in triode with
0.18 V across it, removes in about 7 ms.

Attempts:

1. The clock guard alone, the replica on the R pair until the hold is
   valid: 18.9 ms at slow.
2. The pass device at 1.68/12 instead of 0.84/12, twice the W/L: 16.16 ms
   at slow, the overshoot 14 mV but gone three times as fast; the loop's
   margin at fast fell from 57.3 to 51.6 degrees (loop bench of the clock
   configuration), closer to the 45 degree row at the cold fast crossing,
   which read 51.7 degrees before.
3. The pass device at 0.84/6, the same W/L with a quarter of the gate
   area: 16.16 ms at slow and 51.7 degrees at fast, so the margin is lost
   to the higher gain, not to the gate's capacitance.

None meets 16 ms, so the pass device stays at 0.84/12. The start-up
branch built later against supply dropouts (section 3.6) pulls the pass
gate down while VDDL is below about 0.8 V and parks it near its settled
level. With it the 10 ms ramp settles 14.3, 16.4 and 14.9 ms from its
start at tt, slow and fast in clock mode (startup_slow_ramp row of the clock mode's
configuration in the .ci/run of ab00c72). The slow corner is still 0.4 ms
past the aim, which stands in signoff/pending.

7.14 Matching in clock mode
---------------------------

Over 30 samples at tt the clock mode's cutoff spread 2.6 % sigma, against
the project's aim of 2 %, with the held Vr at 1.3 %. The kit's mismatch is
a threshold shift divided by the square root of each device's area and
multiplier (mult), and mult enters nothing else in the kit's MOSFET and
MIM models, so a large mult on a device switches its mismatch off. Runs of
the bias block and the Is divider alone, with one group's mismatch on,
gave the first divider stage 0.81 %, the single-unit source 0.74 %, the
sink feed 0.51 % and the k:1 copy 0.61 % (40 seeds a group, DC deck).

Attempts:

1. Every divider unit at four times its area: the PMOS diode's gate then
   carries about 70 pF, which 10 nA could not settle in the clock path's
   8 ms run (the held Vr still moved 5.3 mV over its last eight periods at
   every corner), so the held-pair benches refused it.
2. The long device of every matched NMOS unit in the bias block, and the
   divider's first stage, as two 10/20 in series instead of one 5/20, the
   W/L unchanged: the first stage fell to 0.40 %, the k:1 copy to 0.41 %
   and the held Vr to 0.85 %, and the cutoff to 2.48 % sigma (30 samples,
   make mismatch-fc_clock on commit da59ca3). What remains comes mostly
   from the replica: two samples with only the replica's mismatch on, at
   the nominal Vr, read 252.1 and 245.6 Hz.
3. Twenty replica FDDTAs with k = 5 instead of ten with k = 10, so that
   their offsets average over twice as many: the hold's gate load doubles,
   so the clock path needed 12 ms to settle, and the loop's margin at fast
   fell to 38.6 degrees (loop bench of the clock configuration), under the
   45 degree row. It was not kept.

The circuit keeps attempt 2. With the clock guard in as well, 30 samples
spread the cutoff 2.20 % sigma and the held Vr 0.86 % (make
mismatch-fc_clock, records/mismatch_fc_clock.txt). Six of those samples,
rerun with one group's mismatch on at a time (make
mismatch-fc_clock-shares), put 2.61 % on the replica FDDTAs, their latch
guards and the error OTA together, 0.64 % on the ladder, 0.54 % on the k:1
copy and 0.67 % on the Is divider's Vr, so the replica's balance is what a
next attempt must cut. The 2 % aim stands in signoff/pending. A column in the bias block's wire loads once lost its
space before the node name during attempt 2 (cw77 joined to its node), and
ngspice dropped the line with a warning, which voided the held_vr and
held_common rows until it was mended.

7.15 The held pair behind the clock guard
-----------------------------------------

The filter benches on a held pair stop the clock, so the guard's latch
never sets there and the replica would stay on the R pair. The bench's
held pair therefore drives the latch's node through 1 Ohm as a running
clock leaves it: cleared while the start-up branch runs and set after it,
and for the offset bench's power-up, not before the time at which the
clock path's own latch was set in that sample's run. The clock path's
bench first had the hold switches without the R-side switches beside
them, so the replica gates floated near 0 V until the hold turned valid
and then took about 30 mV off the hold pair's common mode. At slow the
pair was still moving 11.8 uV over the last 16 periods of the 8 ms run,
and the held-pair ac bench refused it (nominal slow run of make
mismatch-fc_clock on commit fe88d6c). With the R-side switches in the
bench, holding the gates on VCM as the R pair holds them in the product,
the kick is gone.

7.16 Presets against the clock guard
------------------------------------

The first `.ci/run` with the clock guard failed in two benches of the
clock mode's configuration. The model bench's tuning run and the clocked
tones run stopped with "timestep too small" at the guard's latch node,
which the held pair drove through 1 Ohm with a hard step when the start-up
branch let go. Smooth steps, a tanh of the start-up node over 20 mV and a
10 us ramp in time that is complete at the operating point, ran through.
The tones deck then powered up with VCM 0.4 V below ground and VDDL stuck
at 0.57 V, in both its clocked and its held run: its preset drove the SC
nodes through 1 Ohm to VCM ± Vr/2 while the guard's clamps, closed with
the clock stopped, tied them to VCM, and the two fought through the weak
VCM bank. The SC nodes are now left to the clamps, and the hold's preset
is let go at 49.75 periods, after the first samples that the guard lets
through have pulled the SC nodes onto it.

7.17 A slow sample's held common mode
-------------------------------------

With the OTA, the bias and the ladder's capacitors drawn, the offset
samples are drawn anew, and in the first run of the clock mode's
configuration slow sample 4 stopped in its clock path: the held pair's
common mode still moved 24.4 uV over the last eight periods of the 8 ms
run, against the held pair's 10 uV. Its Is source and sink differ by 1.4 %
(496 against 503 pA), and the common mode settles in a tail that lasts
past 8 ms. The clock path now runs 10 ms, where the same sample moves
0.4 uV.

8. Drawn blocks
===============

8.1 Error OTA
-------------

layout/ota5t.tcl places the NMOS mirror and the PMOS pair in two tap rings
side by side, the PMOS ring in its own well, with the MIM array of the
pass-gate capacitor above them. Each matched section is split into parallel
units in point-symmetric columns with a dummy at both ends of every column:
the mirror's long section as 15/20 units, its wide section as 12.5/1, the
pair's long section as 20/20 and its wide section as 12.5/2. The zero
string and its bypass switch sit in the last PMOS column. The cell is
47,445 um2 with 4,704 fF of extracted wiring (ota5t.area_um2 and
ota5t.wiring_fF, signoff run of the OTA's configuration), of which 1,760 fF
lie between cz and out, about 70 fF a plate on top of the 25 MIM devices.

Over 30 slow samples the extracted OTA's offset is -0.006 mV on average
with sigma 0.232 mV and a worst sample of +0.476 mV, against 0.233 mV and
-0.553 mV on the schematic (ota_offset row of the same run).

The extracted OTA reads 58 dB of gain where its schematic reads 76 dB
(ota5t_block at tt, slow and fast, extracted and --schematic). The wide
sections drawn as 12.5 um units put 24 drain junctions on out where the
schematic has two, and ngspice puts its default gmin of 1 pS across each
junction. Splitting only the wide devices of the schematic into 1, 2, 4, 8
and 16 units gave 76.5, 74.0, 70.6, 66.3 and 61.2 dB, and with gmin at
1e-15 the extracted block and the schematic both read 85 dB (82 dB at
slow). The configurations keep ngspice's default gmin, so every figure of
the filter carries this loss: the OTA's systematic offset reads 0.34 mV at
tt and 0.70 mV at fast, and at fast 2 of 30 samples exceed 1 mV. The
ota_offset row is judged at slow, where the systematic part is 0.03 mV.

The failures met while drawing:

- Full-height dummy ties in the narrow L = 1 and L = 2 columns merged over
  the shared tap band into metal1 wider than 3 um, which needs 0.28 um to
  the next gate contact (m1.3ab). The rail terminals and dummies are now
  tied with 1 um strips.
- Each device's units sit in two columns, so the inner nodes of the
  self-cascodes were two nets each and LVS failed. Those nodes have buses
  of their own.
- The device generator centres a multi-plate MIM array on its origin, so
  the script moves the array by its bounding box.

8.2 Bias
--------

layout/bias.tcl places every matched NMOS copy as a self-cascode unit in
four columns of eight with a dummy unit at each end: the reference diode,
the R bottom sinks and the PMOS feed as five point-symmetric pairs each,
and the k:1 copy and the Is divider's first-stage copy as the pair nearest
the centre, half a pitch off it. The first-stage copy moved from the
divider into the bias block for this (port idiv), and the divider now
takes its PMOS diode's gate as a port; the filter's figures did not move
(ac, is_divider_block and bias_block identical at tt, held_vr -0.2009
against -0.1986 %). The PMOS diode and the resistor top source are 14/8
halves in the order P T T P with dummies, and their cascodes, the tail and
the pull-up stacks sit in the column beside them. The cell is 36,322 um2
with 1,524 fF of wiring (signoff run of the bias configuration).

The k:1 ratio reads 10.0012, 10.0014 and 10.0007 extracted at tt, slow and
fast (k_ratio row), against 10.0011, 10.0014 and 10.0007 on the schematic.
Over 30 samples of the extracted block its sigma is 0.40, 0.43 and 0.36 %,
so the row's 1 % is judged on the nominal block, not on every sample. The
tail and pull-up copies come out about 3 % below the schematic.

The failures met while drawing:

- Magic's latch-up rules found N diffusion up to 51 um from a tap in the
  NMOS rows. Each column now has a tap band between its two long devices,
  without metal1, so the row wiring crosses it.
- The 28/8 sources drawn as four 7 um fingers set pgate 6 mV above the
  schematic and the tail and pull-up copies 8 % low. Each half is one 14/8
  finger now.
- The 32/20 start-up sink drawn as four 8/20 fingers lost 1.9 % of its
  current. Two 16/20 fingers lose 0.17 to 1.0 %.

8.3 Ladder capacitors
---------------------

The ladder's floating capacitors are a cell of their own (ladder_caps),
so that they can be drawn. Its 26 MIM unit plates sit in a 3 x 9
common-centroid core inside a ring of dummy plates on the same pitch
(31.64 x 41.78 um). Every half of every capacitor has its centroid at the
array's centre, and the centre site holds a dummy because each half has an
odd number of plates. The dummies are shorted and tied to the substrate.
Wiring runs in channels between the rows, with grounded tracks between the
nodes, so that it adds to each node's own capacitance rather than coupling
one node into another (at most 5 fF between different nodes). The cell is
77,980 um2 with 1,132 fF of wiring.

The table below gives the differential capacitances, each side's bottom
plates counted half (ladder_caps_block, extracted, at tt, slow and fast).

.. list-table::
   :header-rows: 1

   * - Corner
     - C1 (pF)
     - C2 (pF)
     - C3 (pF)
     - C2/C1
     - C3/C1
   * - tt
     - 10.035
     - 20.921
     - 9.759
     - 2.0847
     - 0.97246
   * - slow
     - 11.248
     - 23.463
     - 10.938
     - 2.0861
     - 0.97247
   * - fast
     - 8.888
     - 18.516
     - 8.643
     - 2.0833
     - 0.97247

The failures met while drawing:

- A MIM's bottom plate needs 1.2 um to other metal3 and 1.34 um to
  unrelated metal3 (capm.2b_a, capm.11), so the tracks sit 1.4 um from the
  plates.
- Magic extracts metal4 over metal3 inside the capm at 84 aF/um2 although
  the capm lies between them. With the generator's full top contact this
  added about 4 % to each capacitor; the plates now have the narrowest top
  contact, which leaves under 1 fF a plate.
- In the first cut, tracks of different nodes ran side by side and n1n to
  n2p and n2n to outp each picked up 68 fF. Grounded tracks now separate
  the nodes.

8.4 The drawn blocks in the filter
----------------------------------

With all four blocks drawn the cutoff at tt reads 240.41 Hz in the
resistor mode against 244.98 Hz with every block a schematic (ac at tt,
extracted and --schematic), -1.86 %, of which the FDDTA alone takes -0.92 %.
The plates were not trimmed again, since both modes' cutoffs stay where
they were set: 240.4 Hz in the resistor mode and 251.2 Hz in the clock mode
at tt (the sign-off runs of the .ci/run of commit 7cd1050). Every run of
the filter is slower on the extracted blocks, the clock mode's benches
taking 355 CPU-minutes where they took 222, so the clock mode's
configuration no longer fits its 30 minutes on 8 cores (signoff/pending).
