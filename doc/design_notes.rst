============
Design notes
============

These notes record each design failure met while building the first cut of
spar-ladder, with its cause and its fix, and the attempts made on rows that
are still unmet. Every figure comes from the schematic with estimated wire
loads, and names the bench and corner that produced it.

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

With NMOS strings of 4 x 0.42/20 um the measured gm/Id is 21.8 /V against
30.4 /V in deep weak inversion, which puts the NMOS near IC 0.5 rather than
0.3. The PMOS gm/Id has no weak-inversion plateau in the kit's model, so its
IC cannot be read. The strings were sized on measured c3/c1 and VDDL instead
(fddta_block: c3/c1 of 8.95, 9.32 and 7.70 per V2 at tt, slow and fast).
Lengthening the PMOS string from 2 to 4 units lowered c3/c1 at slow from 11.3
to 9.3 per V2 for 40 mV more VDDL.

1.3 Rail and VCM spread narrower than planned
---------------------------------------------

The block run finds VDDL at 1.319, 1.395 and 1.196 V and VCM at 0.430, 0.477
and 0.376 V (tt, slow, fast), where the plan expected about 0.8 V and 0.21 V
at fast. The OTA ceiling at fast is correspondingly less tight (startup at
fast: pass gate 0.833 V, ceiling 1.112 V).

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

2. Bias and error OTA
=====================

2.1 Plain mirrors drift with output voltage
-------------------------------------------

The kit's long devices lose about 0.9 % of current per 100 mV of drain
voltage at any length, so a plain copy missed 1 % across its output range
(rtop 8 % high, ik 5.4 % over 0.15 to 0.6 V). Every matched copy is now a
self-cascoded unit (a long device under a wide one), which holds ik within
0.4 % across that range.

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

OTA_NOTE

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

With the OTA at gm 20 nS and 40 pF at the pass gate the loop crosses over at
154, 161 and 130 Hz with 79.5, 77.3 and 82.6 degrees of margin (loop at tt,
slow and fast), below the planned 500 Hz. Start-up still settles in 3.1, 4.4
and 1.7 ms (startup) because the start-up branch does the slewing.

4. Cutoff over the corners
==========================

The loop makes fc proportional to 1/(R*C). With res_high_po and MIM, R*C
moves by about 1.25 and 0.78 of nominal at the slow and fast corners, a
spread of 1.6:1 against the row's 300/200 = 1.5:1 window, so no centring of
the typical cutoff can meet both ends. The attempts below were run with the
ac bench at tt, slow and fast on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - tt (Hz)
     - slow (Hz)
     - fast (Hz)
   * - 1
     - res_high_po, capacitors trimmed to 240 Hz at tt
     - 239.9
     - 190.6
     - 310.5
   * - 2
     - n-diffusion resistor (res_generic_nd, w = 1 um, 2 x 1271 um), whose
       corners are +/-10 % and whose temperature coefficient is
       1.42e-3 /K against 0.51e-3 /K, so its drift partly cancels the
       cold-slow and hot-fast corners
     - 240.0
     - 209.5
     - 274.2
   * - 3
     - each half of R made of equal parts of res_high_po and res_generic_nd
     - 239.7
     - 199.4
     - 290.8

Attempt 2 meets the row at all three corners with 9.5 Hz of margin at slow,
and attempt 3 misses the slow end by 0.6 Hz. Both replace the res_high_po
that the specification names for the tuning resistor, so the filter keeps
res_high_po, and the row stays unmet at fast and slow until that choice is
made. The n-diffusion resistor adds a junction to the substrate on each
half; its leakage at 70 C and its voltage coefficient (not modelled) would
need checking before it is adopted.
