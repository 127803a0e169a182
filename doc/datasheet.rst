========================================
spar-ladder  250 Hz Gm-C low-pass filter
========================================

1. Description
==============

spar-ladder is a third-order Butterworth Gm-C low-pass filter on SKY130 for
the ECG and EEG front end of a wearable or implantable chip. Its cutoff sits
near 250 Hz without trim. The four integrators are fully differential
difference transconductance amplifiers (FDDTA) of eight CMOS inverters each,
with no tail source, after the FDDTA of "A Fully Differential Difference
Transconductance Amplifier Topology Based on CMOS Inverters" (Figure 4).
Self-connected and cross-coupled load inverters hold the output common mode.

The inverters run from a shared rail VDDL. A replica of ten FDDTAs sees
30 mV made by the reference current across a res_high_po resistor, and an
error amplifier sets VDDL through a PMOS pass device so that the replica's
output current equals a tenth of the reference. Every Gm is then
1/(N·k·R), and the cutoff follows the R·C product of the resistor and the
MIM capacitors instead of the supply, the thresholds and the temperature.
A bank of 24 unit inverters on the same rail gives the common-mode level
VCM at which the input must be applied.

With MODE high the replica sees a switched-capacitor reference clocked at
4.096 kHz instead of the resistor, so the cutoff follows a ratio of MIM
capacitors and the clock (section 11).

Every figure below names the run that made it. Transistor figures come from
the filter with the FDDTA, the error OTA, the bias and the ladder's
capacitors extracted from their layouts (section 9) and the rest of the
tuning loop, the clock path and the top level as schematics, unless a table
says otherwise. Model figures come from the Verilog-A FDDTA of section 10.
Of the records of the runs too long for CI (records/), dropout.txt and
supply_ripple.txt were made on the present circuit, and model_thd.txt on
the four drawn blocks before the start-up branch took its present form.
The others were made with the FDDTA as the only drawn block and were not
run again since. Each names the tree it ran on.

2. Block diagram
================

The filter is a doubly terminated ladder of four FDDTAs (A to D) and three
floating capacitors, with the tuning loop beside it.

.. code-block:: text

               +--------------------- tune ---------------------------+
     IREF ---->| bias -> R -> replica (10 x FDDTA) -> error OTA       |
               |                                         |            |
     VDD ----->|                           pass PMOS <---+  40 pF+Rz  |
               |                              |                       |
               |               VDDL <---------+--- Crail 20 pF        |
               |                 +--- 24 x unit inverter ---> VCM     |
               +-----------------|------------------------------------+
                                 v
     INP,INN --> [A][B] --node 1-- [C] --node 2-- [D] --node 3--> OUTP,OUTN
                 four FDDTAs on VDDL, floating MIM capacitors C1, C2, C3

3. Ports
========

The top cell spar_ladder has the ports below. The input common-mode range
holds the DC gain row at tt, slow and fast (make input-cm,
records/input_cm.txt, extracted FDDTA); points below VCM - 40 mV were not
run.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - INP, INN
     - input
     - 50 mV differential, common mode VCM - 40 mV to VCM + 15 mV
     - differential input, applied about VCM through the source's own
       impedance (10 kOhm in the benches)
   * - OUTP, OUTN
     - output
     - VCM +/- 50 mV
     - differential output, at most 1 pF per side, no DC load
   * - VCM
     - output
     - 0.40 to 0.53 V
     - common-mode level for the source ahead, a sense node that must not
       be loaded
   * - IREF
     - input
     - 100 nA into the pin
     - reference current, returned to VSS
   * - CLK
     - input
     - 0 to VDD, 4.096 kHz +/- 1 %, duty 40 to 60 %, edges up to 100 ns
     - clock reference of the clock mode (section 11); may be absent while
       MODE is low, and must then sit at a logic level
   * - MODE
     - input
     - 0 or VDD, may change while running
     - 0 selects the resistor reference, VDD the clock reference
   * - VDD
     - supply
     - 1.62 to 1.98 V
     -
   * - VSS
     - ground
     - 0 V
     -

4. Electrical characteristics
=============================

The table below gives each row of the specification at the three corners:
tt (1.8 V, 27 C), slow (ss, resistor and capacitor high, 1.62 V, 0 C) and
fast (ff, resistor and capacitor low, 1.98 V, 70 C). All figures come from
one ``signoff run signoff/spar_ladder.toml``, the run of ``.ci/run`` on a
fresh clone of commit ab00c72, with the FDDTA, the error OTA, the bias and
the ladder's capacitors extracted. Figures in bold miss their row.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - -3 dB frequency (Hz)
     - 200 to 300
     - 240.4
     - **193.5**
     - **306.5**
     - ac
   * - DC gain (dB)
     - -1.5 to +0.5
     - -0.09
     - -0.10
     - -0.09
     - ac
   * - Attenuation at 2 kHz (dB)
     - at least 40
     - 54.9
     - 60.3
     - 48.9
     - ac
   * - THD, 50 Hz, 100 mVpp (%)
     - at most 1
     - 0.46
     - 0.66
     - 0.26
     - thd
   * - Input noise, 1 to 250 Hz (uVrms)
     - at most 60
     - 31.1
     -
     -
     - noise
   * - Output offset sigma, 30 samples (mV)
     - at most 6
     -
     - 1.87
     -
     - offset
   * - Samples starting unlatched
     - every one
     -
     - 30 of 30
     -
     - offset
   * - Power from VDD (uW)
     - at most 1.2
     - 0.641
     -
     -
     - power
   * - Step overshoot (%)
     - 4 to 12
     - 8.47
     -
     -
     - step
   * - Tuning loop phase margin (deg)
     - at least 45
     - 70.3
     - 73.9
     - 71.5
     - loop
   * - Power-up settling (ms)
     - at most 20
     - 5.7
     - 7.1
     - 5.5
     - startup
   * - Power-up settling, 10 ms ramp (ms)
     - at most 20
     - 13.4
     - 15.4
     - 12.7
     - startup
   * - Power-up after 3 and 20 ms off, from the return (ms)
     - at most 20
     -
     - 6.8, 7.0
     -
     - dropout

Before the zero the loop read 55.5, 54.7 and 60.9 degrees, power-up 9.6,
10.8 and 7.4 ms (16.8, 18.9 and 15.7 ms with the 10 ms ramp) and THD 0.48,
0.69 and 0.27 %.

Power-up is timed from the start of the supply ramp and counts as settled
once VDDL and the replica balance stay within 1 mV of their final values.
A start-up branch pulls the pass gate down while VDDL is below about 0.8 V,
which lies above every rail that a dropout leaves on the rail capacitor and
well below the lowest settled rail, so a supply that drops out and returns
while that capacitor still holds charge powers up as from zero. The table below gives
the settling after such a dropout, timed from the start of the supply's
return, for a supply that ran 12 ms, fell to 0 V in 100 us, stayed off for
the time given and came back in 100 us (make dropout, records/dropout.txt,
tree 262eab4). The slow corner keeps the most charge on the rail and
settles last. The startup_dropout row holds its 3 and 20 ms cases in every
sign-off run of the resistor mode. The clock mode shares the branch, but
the project runs no dropout in that mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply off (ms)
     - VDDL at the return (V)
     - Settled after the return (ms)
   * - slow
     - 0.3, 1, 3, 6
     - 0.566, 0.541, 0.513, 0.491
     - 6.50, 6.69, 6.79, 6.84
   * - slow
     - 10, 20, 30, 40
     - 0.472, 0.441, 0.419, 0.400
     - 6.90, 7.02, 7.04, 7.13
   * - tt
     - 3, 20
     - 0.440, 0.363
     - 5.98, 6.26
   * - fast
     - 3, 20
     - 0.320, 0.230
     - 6.24, 5.83

The response, the input noise density and the step response at typical
are drawn below (make plots).

.. image:: img/response.png
.. image:: img/noise.png
.. image:: img/step.png

5. Cutoff spread
================

The tuning loop makes the cutoff proportional to 1/(R·C). The kit's
res_high_po and MIM capacitor move R·C by about 1.25 and 0.78 of nominal at
the slow and fast corners, a spread of 1.6:1 against the row's 1.5:1, so
the cutoff misses its row at slow and fast without trim. The spread is
given below as its parts: the nominal corners, the crossings of the
specification's ranges, and the tuning term from mismatch, which the kit's
mismatch switch leaves apart from R·C: it varies each device's own
resistance and capacitance, a local term that shrinks with its area, but
not the global sheet resistance of res_high_po or the MIM capacitance per
area, which move only with the corners.

The crossings come from make crossings (records/crossings.txt), one run a
case with no mismatch.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, R and C, temperature, supply
     - Cutoff (Hz)
   * - tt
     - tt, typical, 27 C, 1.8 V
     - 240.0
   * - slow
     - ss, high, 0 C, 1.62 V
     - 193.3
   * - fast
     - ff, low, 70 C, 1.98 V
     - 305.6
   * - ff hot at low supply
     - ff, low, 70 C, 1.62 V
     - 305.8
   * - ss with R and C low
     - ss, low, 0 C, 1.62 V
     - 323.6
   * - ff with R and C high
     - ff, high, 70 C, 1.98 V
     - 182.5
   * - sf
     - sf, typical, 27 C, 1.8 V
     - 240.0
   * - fs
     - fs, typical, 27 C, 1.8 V
     - 240.1
   * - ss hot
     - ss, high, 70 C, 1.62 V
     - 186.9
   * - ff cold
     - ff, low, 0 C, 1.98 V
     - 316.2

The mismatch terms come from 30 fixed-seed samples each (make mismatch).

.. list-table::
   :header-rows: 1

   * - Term
     - Mean (Hz)
     - Sigma
     - Run
   * - Tuning at tt
     - 239.0
     - 5.8 Hz (2.45 %)
     - records/mismatch_fc.txt
   * - Tuning at slow
     - 193.4
     - 4.0 Hz (2.1 %)
     - records/mismatch_vcm.txt

The nominal corners widened by three sigma of the tuning term span 179.1
to 327.9 Hz. Three attempts with other resistors of the kit are recorded in
the design notes (section 4); none holds the row over the full ranges.

6. Supply rejection
===================

A 100 Hz ripple on VDD, with the loop closed and the input at DC, reaches
the nodes below attenuated by the figures given (make supply-ripple,
records/supply_ripple.txt, tree ab00c72, with the FDDTA, the error OTA, the
bias and the ladder capacitors extracted). The differential figure needs
mismatch to be finite and is the least of 10 samples a corner.

.. list-table::
   :header-rows: 1

   * - Node
     - tt (dB)
     - slow (dB)
     - fast (dB)
   * - VDDL
     - 40.5
     - 25.9
     - 40.6
   * - VCM
     - 46.8
     - 32.7
     - 47.0
   * - Output common mode
     - 47.7
     - 33.0
     - 47.7
   * - Differential output
     - 88.8
     - 74.2
     - 92.8

At slow the pass device has about 0.2 V across it, so VDDL follows the
supply more closely.

7. Power
========

The filter draws 0.641 uW from VDD at tt (power bench, from a transient
that starts at a supply ramp, with the reference current excluded). The
rail VDDL settles at 1.341, 1.405 and 1.237 V and VCM at 0.466, 0.505 and
0.424 V at tt, slow and fast (startup bench).

8. Area
=======

Four blocks are drawn. The table below gives their cells (CELL.area_um2 of
each block's own configuration, ``signoff run signoff/NAME.toml``); the rail
capacitor, the pass device, the start-up, the VCM bank, the clock path and
the top level are not drawn yet and have no area beyond their MIM plates.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - One FDDTA
     - 4 507
     - fddta.area_um2
   * - Fourteen FDDTAs (ladder and replica)
     - 63 098
     - fourteen times the drawn cell
   * - Error OTA, with its 40 pF
     - 47 445
     - ota5t.area_um2
   * - Bias
     - 36 322
     - bias.area_um2
   * - Ladder capacitors
     - 77 980
     - ladder_caps.area_um2
   * - Rail capacitor plates, not drawn
     - 10 192
     - thirteen 28 x 28 um plates in the netlist

9. Drawn blocks
===============

Each drawn block is a Magic script (layout/) that places the kit's
generated devices and wires them with straight tracks. Each passes DRC in
Magic and in the kit's KLayout deck and an LVS match one for one in its own
configuration, with one row of its own and a planted layout fault that LVS
catches, and its extracted netlist (capacitance only) replaces its
schematic in every run of the filter in both modes.

9.1 FDDTA
---------

Each inverter of the FDDTA is a string of eight 0.42/20 um nfet_01v8_lvt
units and four 0.42/11.25 um pfet_01v8 units, drawn as separate devices.
The units of the four input inverters and of the four load inverters are
interleaved in common centroid (ABCDDCBA DCBAABCD DCBAABCD ABCDDCBA along
each NMOS array, ABCDDCBA DCBAABCD along each PMOS array), with a dummy at
each end of every array. Input and output tracks lie in separate groups
with the rail track between them, so every input couples at most 0.24 fF
into an output. The table below comes from the fddta_block bench on the
extracted cell (``signoff run signoff/fddta.toml``), which also gives
4507 um2 and 543 fF of extracted wiring.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - Rail for Gm = 33.3 nS (V)
     - 1.341
     - 1.419
     - 1.218
   * - Differential gain A0 (V/V)
     - 181.7
     - 177.5
     - 183.7
   * - c3/c1 (1/V2)
     - 6.30
     - 6.54
     - 5.40

With only the FDDTA drawn, its extraction moves the cutoff at tt by
-0.92 % from the schematic (242.72 against 244.98 Hz, ac bench with the
other blocks' layout keys taken out, design notes section 1.8).

.. image:: img/fddta_layout.png

9.2 Error OTA
-------------

The pair's and the mirror's self-cascode sections are split into parallel
units in point-symmetric columns with dummies, the zero string sits beside
them and the 25 plates of the 40 pF above. Its row is the input offset over
30 samples at slow: sigma 0.232 mV, worst 0.476 mV, against 1 mV
(ota_offset, ``signoff run signoff/ota5t.toml``). The extracted OTA reads
58 dB of gain where its schematic reads 76 dB, because ngspice's default
gmin of 1 pS sits across each of the 24 drain junctions that the drawn
units put on the output; with gmin at 1e-15 both read 85 dB (design notes
section 8.1). Every run of the filter keeps the default gmin, so its
figures carry this loss.

.. image:: img/ota5t_layout.png

9.3 Bias
--------

Every matched NMOS copy (the reference diode, the R bottom sinks, the PMOS
feed, the k:1 copy and the Is divider's first stage) is a self-cascode unit
in one common-centroid array of four columns of eight with dummy units at
the ends, and the PMOS diode and the resistor top source are interleaved
halves beside them. Its row is the k:1 ratio at every corner: 10.0012,
10.0014 and 10.0007 at tt, slow and fast, against 9.9 to 10.1 (k_ratio,
``signoff run signoff/bias.toml``).

.. image:: img/bias_layout.png

9.4 Ladder capacitors
---------------------

The 26 unit plates of C1, C2 and C3 sit in a 3 x 9 common-centroid core
inside a ring of dummy plates, every half of every capacitor centred on the
array's centre, with grounded tracks between the nodes. Its row is the
differential ratio C2/C1 with the bottom plates: 2.0847, 2.0861 and 2.0833
at tt, slow and fast, against 2.0794 to 2.1003 (ladder_caps_ratio,
``signoff run signoff/ladder_caps.toml``).

.. image:: img/ladder_caps_layout.png

10. Model
=========

The Verilog-A FDDTA (model/fddta.va, compiled with OpenVAF) gives each
input port the sinh transfer of the inverter pair, Iop - Ion =
Isc·[sinh((vd1 - vos)/Vs) - sinh(vd2/Vs)], with Vs = 2·n·UT and Isc = Gm·Vs
at the fitted rail VDDL0. Every current of the model follows the rail it is
given as exp((VDDL - VDDL0)/vg), its own rail current as
exp((VDDL - VDDL0)/vgd), and the outputs' trip point moves with VDDL by
dvcm. Each port's Isc moves with its input common mode, the input common
mode and the even-order currents of the inputs and of the loads drive the
outputs' common mode, a differential conductance go and a common-mode
conductance gcm load the outputs, the sinh bends over to the strings'
overload current ilim, and cin and cout are the port capacitances. The
model bench fits it at each corner from the FDDTA block at the rail that
the tuning loop, with the ladder on its rail, sets there. It then runs the
ladder once with model FDDTAs at that rail, once with the transistors, and
once as a filter of model FDDTAs in the ladder and the replica with the
transistor bias, OTA, pass device and VCM bank, which powers up from a
supply ramp and settles its own rail. The figures below come from make
model-thd (records/model_thd.txt, commit 5103de8, every block drawn), whose
fit and cutoffs are those of the model bench in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - Gm (nS)
     - 33.14
     - 29.73
     - 37.69
   * - Vs (mV)
     - 162.2
     - 151.3
     - 185.1
   * - Slope factor n
     - 3.14
     - 3.21
     - 3.13
   * - Rail exponent vg (mV)
     - 138.2
     - 128.0
     - 157.2
   * - Rail current (nA)
     - 7.71
     - 6.39
     - 9.91
   * - Gm against input common mode (% per 10 mV)
     - 2.47
     - 2.51
     - 2.26
   * - Even current, input and loads (nA/V2)
     - -21.0, -42.1
     - -19.2, -38.4
     - -21.9, -43.7
   * - go, gcm (nS)
     - 0.182, 66.5
     - 0.168, 59.7
     - 0.204, 75.6
   * - cin, cout (fF)
     - 440, 730
     - 447, 740
     - 433, 721
   * - Cutoff, transistors (Hz)
     - 240.62
     - 193.69
     - 306.91
   * - Cutoff error, model at the loop's rail (%)
     - -0.27
     - -0.28
     - -0.28
   * - Rail of the model's own loop (V), transistor loop's
     - 1.3406, 1.3406
     - 1.4046, 1.4046
     - 1.2368, 1.2368
   * - Cutoff error, model on its own loop (%)
     - -0.28
     - -0.27
     - -0.29

The fitted offset is zero because the block run has no mismatch. At tt the
model filter reaches 1 % THD at 149.2 mVpp, which over the transistors'
31.1 uVrms of input noise gives a dynamic range of 64.6 dB (stretch row,
at least 60 dB). Against amplitude the model reads 1.1 to 3.8 % above the
transistors at 100 mVpp and 3.5 to 6.0 % at 200 mVpp over the three
corners, as the plot below shows, against the project's aim of 2 %
(signoff/pending).

.. image:: img/thd_amplitude.png

11. Clock mode
==============

With MODE high the replica's first port no longer sees the res_high_po
pair. A copy Is = Iref/200 of the reference current, made by a count of
identical mirror units, feeds a switched-capacitor resistor of two halves
about VCM, each an 8.5 pF MIM capacitor switched at CLK. Each half settles
where the charge taken in one connect phase equals Is/fclk. A sample pulse
of about 190 ns at the end of the connect phase copies the pair onto the
hold nodes, which the MODE switches join to the replica's port-1 gates, so
the replica sees Is/(fclk·Cs) whatever the clock's duty. Gm then equals
(Iref/Is)·fclk·Cs/(N·k), and the cutoff follows the ratio of the switched
and ladder MIM capacitors, the count of 200 mirror units and the clock. The
R copies are cut off at their outputs. With MODE low every switch of the SC
pair is held closed, which parks both halves and the hold nodes on VCM, and
the clock may be absent.

A clock guard watches the sample pulses. After about 2.5 clock periods
without one the clock counts as lost, and both SC nodes are clamped to VCM
so that they cannot run toward a rail. When the clock returns, the sample
phase stays off for four or five periods while the SC nodes settle again,
and the hold keeps its last level meanwhile. At power-up, after MODE rises
and after a late first clock, the replica stays on the R pair, with the R
copies on, until the hold has taken three or four samples. A clock lost
while the hold is valid leaves the replica on the hold, whose level then
droops by under 1 uV/ms from the devices' own leakage (hold_droop bench at
fast, with the simulator's gmin cut to 1e-15 S).

11.1 Clock path
---------------

The clock path's blocks are judged on their own in the filter's sign-off
run. The table below gives the figures of the sc_ref_block,
phase_gen_block and is_divider_block benches in the sign-off run of
section 4. The held-Vr error compares the hold nodes, averaged
over whole clock periods, with 2·Is/(fclk·Cs) for an ideal Is and the Cs
read from a copy of the plates. Leakage is that of the switches on one SC
node at its level, read with the clock stopped and Is off.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - Held Vr (mV)
     -
     - 28.69
     - 25.57
     - 32.44
   * - Held Vr error (%)
     - within 0.5
     - -0.14
     - -0.11
     - -0.16
   * - Held Vr change, duty 40 or 60 % (%)
     - at most 0.5
     - 0.006
     - 0.007
     - 0.007
   * - Switch leakage on an SC node (pA)
     - at most 0.5
     - 0.004
     - 0.002
     - 0.302
   * - Divider output drain leakage, top and bottom (pA)
     -
     - 0.002
     - 0.001
     - 0.105, 0.189
   * - Iref/Is of the source copy
     - 198 to 202
     - 199.49
     - 199.71
     - 199.37
   * - Phase generator power at 4.096 kHz (nW)
     - at most 10
     - 4.1
     - 3.0
     - 6.2
   * - Least non-overlap of the phases (ns)
     - at least 5
     - 10.0
     - 17.6
     - 6.5
   * - Sample pulse (ns)
     -
     - 190
     - 287
     - 143

Over 30 mismatch samples at slow the source and sink copies of Is vary by
1.16 % and 1.74 % (one sigma), and their sum, which sets Vr, by 1.21 %
(is_divider_block with --samples 30, run once outside the sign-off on the
tree before the bias block's 400 um2 units, and not run again since). The
divider draws 11.0 nA from VDD at each corner, the clock guard's 0.5 nA
timer unit included (is_divider_block, fed from its first-stage copy in the
bias block, in the sign-off run of section 4).

The clock mode's own configuration runs the clock path once more as a
whole, with the divider fed from its first-stage copy in the bias block and
the replica's twenty gates on the hold nodes behind their mode switches,
and the clock guard (clock_path bench, 10 ms from the supply ramp). Its held pair is what the filter benches of section 11.2
hold. The table below gives it at each corner, Is being read at the SC
nodes, from the clock_path bench of the clock mode's sign-off run named in
section 11.2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - Held Vr (mV)
     -
     - 28.79
     - 25.62
     - 32.60
   * - Held Vr against 2·Is/(fclk·Cs) (%)
     - within 0.5
     - -0.20
     - -0.16
     - -0.22
   * - Held pair's common mode against VCM (mV)
     - within 2
     - -0.28
     - -0.28
     - -0.33
   * - Is (nA)
     -
     - 0.502
     - 0.501
     - 0.503
   * - Cs, one half (pF)
     -
     - 8.50
     - 9.54
     - 7.51

11.2 Filter in clock mode
-------------------------

The clock mode is signed off in three layers, since the clock reaches the
filter's signal path only through the held pair. The clock path runs
alone, clocked, with the replica's gates as its load. The whole filter
then runs with MODE high and CLK low, its hold nodes driven through 1 Ohm
to VCM + dcm ± vr/2 with vr and dcm from the clock path's run of the same
corner and sample, and the pair following VCM through the SC node's lag of
1.4/fclk. Every locked row but power-up and power runs on that held pair
with the resistor mode's own analyses. Power-up, power and a check of the
held pair against the clocked filter run clocked. The table below gives
the figures of ``signoff run signoff/spar_ladder_clk.toml`` in the run of ``.ci/run``
on a fresh clone of commit ab00c72, with the FDDTA, the error OTA, the
bias and the ladder's capacitors extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Cutoff (Hz)
     - 251.2
     - 253.1
     - 249.0
   * - DC gain (dB)
     - -0.10
     - -0.10
     - -0.10
   * - Attenuation at 2 kHz (dB)
     - 53.8
     - 53.6
     - 54.1
   * - THD, 50 Hz, 100 mVpp (%)
     - 0.42
     - 0.33
     - 0.40
   * - Input noise, 1 to 250 Hz (uVrms)
     - 30.2
     -
     -
   * - Loop phase margin (deg)
     - 70.3
     - 83.7
     - 60.3
   * - Loop crossover (Hz)
     - 125
     - 63
     - 149
   * - Step overshoot (%)
     - 8.47
     -
     -
   * - Power-up settling, 100 us and 10 ms ramps (ms)
     - 6.5, 14.3
     - 8.3, 16.4
     - 8.6, 14.9
   * - Output offset sigma, 30 samples (mV)
     -
     - 1.87
     -
   * - Samples unlatched
     -
     - 30 of 30
     -
   * - Power from VDD (uW)
     - 0.479
     -
     -
   * - Model cutoff error (%)
     - -0.28
     - -0.42
     - -0.28
   * - Model on its own loop, cutoff error (%)
     - -0.28
     - -0.27
     - -0.28
   * - Tones, clocked against held pair (%)
     - +0.01
     -
     -
   * - Held Vr (mV)
     - 28.79
     - 25.62
     - 32.60
   * - Held Vr against 2·Is/(fclk·Cs) (%)
     - -0.20
     - -0.16
     - -0.22
   * - Held pair's common mode against VCM (mV)
     - -0.28
     - -0.28
     - -0.33
   * - VDDL (V)
     - 1.347
     - 1.440
     - 1.205
   * - VCM (V)
     - 0.469
     - 0.521
     - 0.410

The cutoff spreads by 1.6 % over the three corners, against 58 % in the
resistor mode. Gm is proportional to fclk, so a clock 1 % slow or fast
moves the cutoff by 1 % (248.11 and 253.22 Hz at tt against 250.74 Hz,
section 11.3), while the duty from 40 to 60 % moves it by under 0.01 %
(sections 11.1 and 11.3). The held pair reads within
0.01 % of the clocked filter at tt (tones check, four 15 mV tones read
over 14 to 30 ms, the clock started at 10 ms on a settled held pair); the
same check read +0.04 % at slow on the tree before the clock guard, and
at fast both runs had not finished after 60 minutes and were stopped
(`make tones-check`, records/tones_check.txt). The filter draws 0.479 uW from VDD at tt in
clock mode, over whole clock periods of the clocked run, 0.16 uW less than
in the resistor mode, since the R copies are off there. The noise is
.noise on the held pair: it holds the rail's noise but not that of the
switched capacitors.

A mode change moves the rail from one reference's level to the other's,
and the cutoff with it. The table below sets the two modes side by side
(ac and startup benches of each mode's sign-off run named above).

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDL, resistor mode (V)
     - VDDL, clock mode (V)
     - Cutoff, resistor mode (Hz)
     - Cutoff, clock mode (Hz)
   * - tt
     - 1.341
     - 1.347
     - 240.4
     - 251.2
   * - slow
     - 1.405
     - 1.440
     - 193.5
     - 253.1
   * - fast
     - 1.237
     - 1.205
     - 306.5
     - 249.0

Over the crossings of the specification's ranges the clock mode's cutoff
stays within 247.3 to 253.4 Hz (fast at 0 C and slow at 70 C), the loop's
margin is 51.7 degrees or more (fast at 0 C) and power-up settles within
14.9 ms (records/crossings_clk.txt, make crossings-clock: the held-pair
benches, the clock path and the clocked startup bench with its 100 us
ramp, run before the clock guard and the bias block's larger units were
added and not run again since). Over 30 fixed-seed mismatch samples at tt, each with its own clock
path and held pair, the cutoff spreads 2.20 % sigma about 248.2 Hz, from
238.2 to 257.3 Hz, and the held Vr 0.86 % sigma (records/mismatch_fc_clock.txt,
make mismatch-fc-clock). The same kind of sweep spreads the resistor
mode's cutoff 2.45 % sigma about 239.0 Hz (records/mismatch_fc.txt), to
which the resistor's own corners add. The kit varies each device's local
resistance and capacitance but not the global sheet values of res_high_po
and MIM, which do not enter the clock mode's cutoff except through Cs
against the ladder's capacitors. The clock mode's spread misses the
project's aim of 2 % sigma and stands in signoff/pending, with the shares
of its contributors in the record.

11.3 Clock and mode events
--------------------------

The cases below start from a 100 us supply ramp with the FDDTA extracted,
each at tt, slow and fast (make clock-cases, records/clock_cases.txt, runs
of `python3 scripts/clock_cases.py -j 4` started on commit fe88d6c, whose
netlists and clocked decks are those of the commit that the record names). Settling is judged as in
the startup bench, with VDDL and the replica balance within 1 mV of their
final values and the outputs' common mode within 5 mV, on one-period
running means, and is given after the case's last event. VDDL's move is
the largest departure of its one-period mean from its level just before
the clock comes back. The project aims at 16 ms after the last event and
a move under 20 mV at the clock's return.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow
     - fast
   * - No clock at power-up, the clock starts at 10 ms: settled after it (ms)
     - 5.0
     - 9.7
     - 8.0
   * - Same case: VDDL's step to the clock mode's rail (mV)
     - +6.6
     - +36.0
     - -35.2
   * - The clock stops at 15 ms for 5 ms: settled after its return (ms)
     - 4.0
     - 4.7
     - 4.0
   * - Same case: VDDL's move at the return (mV)
     - -1.3
     - -0.8
     - -1.9
   * - MODE falls at 15 ms: settled after it (ms)
     - 2.7
     - 4.7
     - 4.9
   * - MODE falls at 15 ms and rises at 35 ms: settled after the rise (ms)
     - 5.1
     - 9.4
     - 7.8
   * - 10 ms supply ramp: settled after the ramp's start (ms)
     - 16.7
     - 18.8
     - 15.5
   * - Held Vr's drift over a 5 ms stop, clock path alone (uV/ms)
     - 0.02
     - 0.17
     - 0.37

A late first clock finds the loop settled on the R pair, which the
replica keeps until the hold is valid, so VDDL only steps from one
reference's rail to the other's, by the difference of the two modes'
rails in section 11.2. A gap leaves the replica on its hold, whose SC nodes
sit on VCM meanwhile, and the first sample after the return lands within
2 mV of VDDL's level. The figure below shows both cases at slow, the corner
where the two rails lie furthest apart (make plots-clock, from the slow
runs above).

.. image:: img/clock_events.png
   :alt: VDDL through a late clock and a clock gap at slow

The 10 ms supply ramp misses the project's 16 ms at tt and slow, while the
specification's 20 ms is met at every corner (design notes, section 7.13,
and signoff/pending). The hold's drift is read on the clock path alone
with the simulator's gmin at 1e-15 S. In the whole filter's benches, which
keep ngspice's default gmin of 1e-12 S, the gap case carries a drift of
about 0.44 mV/ms of the hold's common mode from that gmin, and still
settles within 4.7 ms of the return.

The clock's duty and frequency run on the held pair with the clock path
at the case's setting, at tt (commit 3bd1cf5, `python3
scripts/clock_cases.py --cases clock_nominal,clock_slow,clock_fast --corners
tt` for the last three). Against 250.74 Hz at 50 % duty and 4.096 kHz, a
duty of 40 or 60 % moves the cutoff by -0.008 %, and a clock 1 % slow or
fast by -1.05 and +0.99 %.
