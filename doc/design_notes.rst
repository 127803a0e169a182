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
fast: pass gate 0.837 V, ceiling 1.112 V).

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

The noise bench integrates 29.5 uVrms from 1 to 250 Hz at tt, near the
plan's 35 uVrms white estimate. The contributor run (make noise-contributors)
finds 2.33 uV/rtHz at 10 Hz, 54 % of it flicker, and 2.08 uV/rtHz at 200 Hz,
5 % flicker. The eight largest groups at both frequencies are the NMOS and
PMOS strings of the four ladder FDDTAs; at 200 Hz FDDTA D alone gives 45 % of
the power, since its noise current enters at the output node. The tuning loop,
bias and source resistors fall outside the eight largest groups, because the
rail's noise reaches the output mostly as common mode.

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
151, 153 and 131 Hz with 61.1, 58.7 and 65.5 degrees of margin (loop at tt,
slow and fast), below the planned 500 Hz. Power-up still settles in 3.8, 4.8
and 2.9 ms (startup) because the start-up branch does the slewing.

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

4. Cutoff over the corners
==========================

The loop makes fc proportional to 1/(R*C). With res_high_po and MIM, R*C
moves by about 1.25 and 0.78 of nominal at the slow and fast corners, a
spread of 1.6:1 against the row's 300/200 = 1.5:1 window, so no centring of
the typical cutoff can meet both ends. The attempts below are ac bench runs
(signoff sim, schematic) at tt, slow and fast, attempts 2 and 3 in a copy of
the tree with only the tuning resistor changed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - tt (Hz)
     - slow (Hz)
     - fast (Hz)
   * - 1
     - res_high_po (2 x 460.6 um at w = 1 um), capacitors trimmed to 240 Hz
       at tt
     - 240.2
     - 192.8
     - 307.3
   * - 2
     - n-diffusion resistor (res_generic_nd, 2 x 1271 um at w = 1 um),
       whose corners are +/-10 % and whose temperature coefficient is
       1.42e-3 /K against 0.51e-3 /K, so its drift partly cancels the
       cold slow and hot fast corners
     - 240.3
     - 212.0
     - 271.9
   * - 3
     - each half of R made of equal parts of res_high_po (230.2 um) and
       res_generic_nd (635.5 um) in series
     - 240.0
     - 201.7
     - 288.2

Attempts 2 and 3 meet the row at all three corners, with 12 Hz and 1.7 Hz
of margin at slow. Both replace some or all of the res_high_po that the
specification names for the tuning resistor, so the filter keeps
res_high_po, and the row stays unmet at fast and slow until that choice is
made. The n-diffusion resistor adds a junction to the substrate along each
half; its leakage at 70 C and its voltage coefficient (not modelled) would
need checking before it is adopted.
