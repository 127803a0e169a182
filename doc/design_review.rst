=============
Design review
=============

The plan of spar-ladder was reviewed before design work against the
specification alone, by hand calculation, and a second reading of the plan
followed, also without simulation. Rows 1 to 9 come from the first review and
rows R1 and R2 from the second. Rows 10 to 15 come from a review of the first
transistor-level cut, which ran its own decks on the schematic at the three
corners and at the crossings. Row 16 comes from a review of the built
filter on the extracted FDDTA, rows 22 to 26 from a review of the clock
mode's plan, and rows 27 to 34 from a review of the clock mode's
verification and its own runs on the built circuit. The 2 % aim of row 17 (the
model's THD) and of row 33 stand in signoff/pending. Each finding that held is listed below with
the case that fails, its severity, the fix and the run that covers it.
Figures quoted as measured come from the typical corner unless a corner is
named, on the extracted FDDTA where the fix came after the drawing.

1. Findings
===========

The table below holds one row for each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Cross-coupled loads weakened to gm7/gm5 = 0.85 leave A0 near 6.7, so
       the DC gain falls to about -2.5 dB and the step overshoot below 4 %.
     - breaks dc_gain
     - All eight inverters are the same strings, so gm7/gm5 = 1.0 and A0 is
       set by output conductance (178 to 184 at the three corners on the
       extracted FDDTA). The replica,
       whose outputs are not terminated, carries a self-connected guard
       inverter on each output. A lone FDDTA with free outputs latched in
       4 of 10 slow mismatch samples, which confirms that the guard is needed.
     - fddta_gain row (fddta_block A0 at every corner); ac.dc_gain_db;
       step.overshoot_pct; offset.unlatched over 30 slow samples
   * - 2
     - The ladder in deep weak inversion distorts 2 to 3 % at 50 Hz,
       100 mVpp.
     - breaks thd
     - Inverters run with the NMOS in moderate inversion (strings of eight
       0.42/20 units) and PMOS strings of four 0.42/11.25 units, which
       lowers c3/c1 to 5.4 to 6.5 per V2 at the three corners.
     - thd at every corner; fddta_linearity row; make crossings
   * - 3
     - At power-up the replica has no rail, both its outputs sit at VSS, and
       the OTA's offset decides the sign. A wrong-sign slow sample leaks pA
       into Crail and takes seconds to start.
     - breaks startup, unlatched
     - A start-up branch senses VDDL with a thick-oxide NMOS and pulls the
       pass gate down with about 80 nA, toward a copy of the pass device,
       until VDDL passes about 0.8 V (row 35).
     - startup at every corner; offset.unlatched over 30 slow samples;
       make mismatch-startup (records/mismatch_startup.txt)
   * - 4
     - With the OTA's full gm the pass-gate pole needs 200 to 400 pF for a
       1 to 2 kHz crossover.
     - breaks loop_margin
     - The OTA runs from a 2 nA tail with no degeneration (gm about 21 nS),
       which with 40 pF at the pass gate crosses over at 122 to 140 Hz with
       55 to 61 degrees of margin at the three corners (50 degrees at the
       worst crossing) on the extracted FDDTA. A 6.6 MOhm PMOS string in
       series with the 40 pF, shorted during power-up, adds a zero near
       600 Hz: 68 to 72 degrees in the resistor mode.
     - loop at every corner; startup.settle_ms
   * - 5
     - At the fast corner the OTA's output ceiling can sit below the pass
       gate that the load needs, so regulation is lost.
     - costs margin
     - Input pair W/L = 1 with its bulk on VDD, and a 0.84/12 pass device.
       VCM at fast came out at 0.42 V, not 0.21 V, which also helps; the
       least room above the pass gate over the crossings is 0.25 V.
     - startup prints VDDL, pass gate, OTA tail, ceiling and their
       difference at every corner; make crossings
   * - 6
     - Mismatch of small R feed copies moves VCM by about 3 mV, and the
       replica's Gm by about 3 % against the ladder's.
     - costs cutoff margin
     - Copies are self-cascoded units of at least 100 um2 (rtop - rbot sigma
       1.25 nA at slow). VCM comes from 24 copies of the FDDTA inverter
       (about 22 nA) so that it equals the ladder's trip point.
     - bias_block mismatch run; make mismatch-vcm
       (records/mismatch_vcm.txt)
   * - 7
     - White noise of 32 q Isc per FDDTA, two on node 1, is about three
       times the plan's figure.
     - costs noise margin
     - Budget raised; every NMOS string has 67 um2 of gate and every PMOS
       string 19 um2.
     - noise at typical; make noise-contributors (10 Hz and 200 Hz)
   * - 8
     - The replica's sinh law expands, so the loop sets Gm about 2.4 % low,
       and the typical cutoff lands near 228 Hz.
     - costs cutoff margin
     - Capacitors sized at Gm = 32.5 nS and trimmed on the ac bench to
       240 Hz at typical.
     - ac.fc_hz at typical within 240 +/- 3 Hz
   * - 9
     - The kit's mc section varies neither the res_high_po sheet nor the MIM
       density, so a Monte Carlo spread of the cutoff reads about 1 %
       instead of about 13 %.
     - wrong datasheet figures
     - The datasheet spread is to be given as a sum of corner and tuning
       terms plus mismatch runs.
     - make mismatch-fc (records/mismatch_fc.txt) beside the corner and
       tuning terms
   * - R1
     - Degenerating the error OTA twentyfold multiplies its offset, which the
       loop holds across the replica outputs and which moves the cutoff.
     - costs cutoff margin
     - No degeneration; the low gm comes from the 2 nA tail, and slewing at
       power-up is left to the start-up branch. The first plain OTA still
       held -1.5 to +5.4 mV of systematic offset (38 to 40 dB of gain) and
       failed the 1 mV replica balance in 13 of 30 slow samples. Its five
       devices are now self-cascode composites of 1600 to 1800 um2: 75 to
       77 dB, systematic offset under 0.1 mV, sigma 0.27 mV at slow. The
       OTA's term is in the tuning budget of the design notes (0.1 %).
     - ota_offset row (ota5t_block, 30 slow samples); offset.unlatched
   * - R2
     - Parallel-only unit devices cannot reach the inversion coefficient
       that THD needs at under 1 nA without huge gate area.
     - blocks layout
     - Every FDDTA device is a string of four identical units written out in
       the netlist (NMOS 4 x 0.42/20, PMOS 4 x 0.42/15), so layout can place
       them in common centroid and LVS compares them one for one.
     - fddta_linearity and fddta_headroom rows (fddta_block at every
       corner); LVS of the drawn FDDTA in its own configuration, which
       compares the 96 series units one for one
   * - 10
     - Over the specification's full ranges R*C spans 1.72:1, so the cutoff
       reads about 186 Hz at ss, R and C high, 70 C, 1.62 V and about 318 Hz
       at ff, R and C low, 0 C, 1.98 V. The n-diffusion resistor and the half
       mix also miss at the first crossing. The crossings of passives
       against transistors are wider still: 182.5 Hz at ff, R and C high,
       70 C, 1.98 V and 323.6 Hz at ss, R and C low, 0 C, 1.62 V (make
       crossings, extracted FDDTA).
     - breaks cutoff
     - None without trim. Three attempts are recorded with the crossing
       figures (186.9 and 316.2 Hz with res_high_po); the design keeps
       res_high_po and the row stays pending, printed as unmet.
     - make cutoff-attempts (records/cutoff_attempt_1.txt to _3.txt);
       make crossings; the cutoff row
   * - 11
     - A source 10 mV above VCM moved the DC gain to +0.47 dB at tt and
       +0.49 dB at slow, and 30 mV to +2.1 dB, because the inverter's gm
       changes about 0.6 %/mV with its gate level and only A and B see the
       source's common mode.
     - costs dc_gain margin
     - Longer NMOS strings and shorter PMOS units cut the change to
       0.23 to 0.26 %/mV with less c3/c1 and the rail within its row (design
       notes 1.7). The README's port table gives the input common-mode
       tolerance that holds the DC gain row.
     - dc_gain_input_cm row (ac with the source 10 mV above and below VCM at
       every corner); fddta_block prints gm_cm_pct_mv
   * - 12
     - The VCM bank and the replica guards used the unit inverter from the
       FDDTA's own file, which the drawn FDDTA's flat extracted netlist
       replaces.
     - breaks every bench once drawn
     - The unit inverter lives in spice/fddta_inv.spice, used by the FDDTA
       schematic, the VCM bank and the guards.
     - every bench at every corner runs with the FDDTA extracted
   * - 13
     - The noise grid stopped at 223.9 Hz (29.5 instead of 31.6 uVrms), and
       the THD window held both end points, a floor near 0.1 % THD.
     - wrong figures
     - The noise grid is linear from 1 to 250 Hz, and the THD window is
       half-open.
     - noise and thd rows; the measurement code's known-answer tests are
       not built yet (listed in signoff/pending)
   * - 14
     - c3/c1 was 11.3 per V2 at ff, R and C low, 0 C, 1.98 V, above the
       project's row of 10, with THD not run there. At slow the margin to
       1 % THD was 17 % of amplitude.
     - costs thd margin
     - The resized strings of finding 11 give 8.3 per V2 at that crossing.
       THD runs at every crossing and over 30 slow samples.
     - make crossings (records/crossings.txt); make mismatch-thd
       (records/mismatch_thd.txt); thd at every corner
   * - 15
     - 100 Hz ripple on VDD reaches VDDL at about -33 dB at slow, against
       about -55 dB at tt, because the pass device has little voltage
       across it. The differential output rejects it by far more.
     - no row, datasheet figure
     - None needed. With the FDDTA, the error OTA, the bias and the
       ladder capacitors extracted, VDDL rejects the ripple by 40.5, 25.9
       and 40.6 dB at tt, slow and fast, the output common mode by 47.7,
       33.0 and 47.7 dB, and the differential output by at least 74.2 dB
       over 10 mismatch samples a corner (design notes 3.4). The figures
       go to the datasheet.
     - make supply-ripple (records/supply_ripple.txt)
   * - 16
     - The startup bench called VDDL settled within 1 % of its end value,
       14 mV or about 16 % of Gm, so it read 4.9 ms at slow where VDDL
       takes 8.8 ms to come within 1 mV.
     - wrong startup figure
     - Settled now means VDDL and the replica balance within 1 mV of their
       final values, with the output common mode within 5 mV and the
       differential within 1 mV, counted from the start of the supply ramp.
       A project row runs the bench again with a 10 ms ramp.
     - startup row (100 us ramp) and startup_slow_ramp row (10 ms ramp) at
       every corner in both modes' configurations, clocked in the clock mode
   * - 17
     - The model's THD read 7.8 % above the transistors' at tt (0.515
       against 0.478 % at 100 mVpp), because the model had no common-mode
       path: the inverters' even currents move each node's common mode at
       twice the tone, and the next FDDTA's Gm follows its input common mode.
     - wrong model figures
     - Gm against input common mode, the common-mode current of the input
       common mode, and the even currents of the inputs and of the loads,
       all fitted in the block run. The error falls to +1.1 to +3.8 % at
       100 mVpp and +3.5 to +6.0 % at 200 mVpp over the three corners, so
       the 2 % aim is still open (signoff/pending, design notes section 6.2).
     - make model-thd (records/model_thd.txt)
   * - 18
     - The model's vddl pin carried no current and set nothing, Vs was a
       fitted constant and sinh was unbounded, so a model FDDTA could not sit
       in the replica, follow a rail, carry temperature or start up.
     - model unusable in the loop
     - Isc, go and gcm follow VDDL as exp((VDDL - VDDL0)/vg), the rail
       current as exp((VDDL - VDDL0)/vgd) and the trip point linearly, all
       fitted from the block at the loop's rail 10 mV either side; Vs = 2 n
       UT with n fitted; a fourth-order knee bends the sinh over to the
       strings' current at 400 mV. A filter of model FDDTAs in the ladder and
       the replica, with the transistor bias, OTA and VCM bank, settles its
       own rail from a supply ramp to within 0.1 mV of the transistor loop's
       and gives the cutoff within 0.18 % at the three corners.
     - model_own_loop row (model bench, both modes' configurations)
   * - 19
     - The corner finder interpolated linearly between the two grid points
       around a 3.0 dB drop and took the first point as the DC gain, so a
       173 Hz RC low-pass on a 10-point-a-decade grid read -0.83 %, a
       third-order Butterworth -1.76 %, and a grid starting at 100 Hz gave
       221.9 Hz without an error.
     - wrong model figures
     - The corner is the half-power point (10 log10 2 below the first point),
       found on a cubic spline of dB against log f through three points on
       each side of the crossing, the same crossing code as the clocked tones.
       A record whose first three points differ by more than 0.01 dB is
       refused. The worst error over 150 to 350 Hz on that grid is 0.08 %.
     - test_response (corner_grid and rolloff_grid cases in tests/cases,
       written by make_cases.sh)
   * - 20
     - THD took the harmonic bins of the frequency given and nothing else,
       so a 51 Hz tone read as 50 Hz gave 2.99 % and 52.5 Hz with 2 % HD2 and
       1 % HD3 gave 5.79 %, both without an error.
     - wrong model figures
     - The record is refused when the bins beside the fundamental and
       between the harmonics hold more than 0.1 % of the fundamental. The
       model's 50 Hz records hold about 3e-9.
     - test_thd (off_tones case in tests/cases, written by make_cases.sh)
   * - 21
     - The drawn FDDTA ran its leaving tracks inpp, outn, inpn, outp, innp,
       innn side by side, so three inputs coupled 5.6 to 7.3 fF into an
       output against 1.3 fF for innn; the repeated ABCDDCBA order left a
       quadratic spread of 20.9 um2 between inverters; metal1 straps covered
       75 % of every gate, and the extracted cell moved fc by -1.65 % at tt.
     - minor, uses the cutoff budget
     - Inputs and outputs in separate track groups with the rail track
       between them, the order ABCDDCBA DCBAABCD DCBAABCD ABCDDCBA (3.5 um2),
       every track beside its contacts and a gate contact over the middle
       fifth of the gate. Every input couples at most 0.24 fF into an output,
       and the extracted cell moves fc by -0.92 % at tt.
     - FDDTA configuration (DRC, LVS, fddta_gain); the shift in design
       notes section 1.8 and the datasheet's drawn FDDTA section
   * - 22
     - With the SC path on the replica's R nodes, the 150 kOhm halves shunt
       each 30 MOhm SC half, Vr falls to about 0.6 mV and the loop drives
       VDDL toward VDD.
     - breaks the clock mode
     - The SC pair has its own nodes. MODE moves the replica's port-1 gates
       between the R pair and the held pair with NMOS switches that carry
       only gate current, and turns the R copies off at their outputs.
     - held_vr row (clock_path bench) and the clocked startup bench's held
       Vr and VDDL at tt, slow and fast
   * - 23
     - The SC node ripples by about Vr and its mean moves with the clock's
       duty, which would move the cutoff from 219 to 252 Hz between 60 and
       40 % duty.
     - breaks the cutoff in clock mode
     - A 190 ns sample pulse at the end of the connect phase copies the SC
       node onto the hold nodes, so the replica sees Is/(fclk Cs) whatever
       the duty. The planted fault that drives the sample switches from the
       connect phase instead moves Vr by 2.8 % between 50 and 60 % duty.
     - sc_duty row (sc_ref_block at 40, 50 and 60 % duty, every corner);
       sample_on_connect_phase fault
   * - 24
     - A single instant of the rippling replica outputs judged latching,
       and a deterministic clock puts every sample on the same phase.
     - wrong unlatched figure in clock mode
     - Every clocked bench that judges a level averages it over whole clock
       periods (eight, or a one-period running mean for settling).
     - startup_clk and clock_events benches; the offset bench now runs on
       the held pair with the clock stopped, where nothing ripples
   * - 25
     - In clock mode Gm does not follow Iref, so a reference step shows no
       loop dynamics, and an ac run on a held rail is not the IP's circuit.
     - wrong loop and cutoff figures in clock mode
     - First fixed by tones through the clocked filter and tones injected
       at the loop's break. Row 27 replaced that: the linear rows run on the
       held pair, whose reference follows the clock path's Vr and VCM, and
       no reference step is used.
     - loop, ac and noise rows of the clock mode's configuration; the
       tones_check row (row 30)
   * - 26
     - Clocked runs of the whole filter were not budgeted.
     - CI time
     - The clock is 4.096 kHz. Measured, a clocked run takes about 65
       accepted points a clock period and costs about ten times the CPU of a
       resistor-mode run for the same simulated time. The clocked runs are
       kept to the power-up and the tones check (row 28).
     - the README's table of CPU-minutes per bench
   * - 27
     - A held pair at the resistor mode's absolute levels sits 16 mV below
       and 14 mV above the clock mode's VCM at slow and fast, which moves
       the replica's Gm by 3.6 % either way; at power-up VCM starts 70 to
       180 mV above its final level.
     - wrong cutoff on a held pair
     - The pair is driven through 1 Ohm from the filter's own VCM node, to
       VCM + dcm +/- vr/2, with vr and dcm from the clock path's clocked run
       at the same corner and sample, in the same command bench
       (held_pair.py). The pair follows VCM through the SC node's lag,
       1.4/fclk, and the offset bench takes the clock path's own power-up
       wave of vr and dcm.
     - every filter row of the clock mode's configuration; held_common row
       (dcm within 2 mV); tones_check row
   * - 28
     - The clock mode's configuration, run clocked, needs about 15
       CPU-hours, and `.ci/run` already took 47.5 minutes without it.
     - CI time
     - Three layers: the clock path alone, clocked; every locked row but
       power-up and power on the held pair, at about the resistor mode's
       cost; clocked runs for power-up with both ramps, ended 16 periods
       after 20 ms, and for the tones check and power at tt. The clock
       mode's configuration runs first in `make test`.
     - the README's table of CPU-minutes and the measured `.ci/run`
   * - 29
     - A clock that starts 10 ms after power-up settles 17.1 ms later at
       tt and was run at tt only; slow powers up 3.9 ms slower.
     - may miss 20 ms at slow
     - The clock guard keeps the replica on the R pair until the hold has
       taken three or four samples, so a late clock finds the loop settled
       on the resistor reference and only steps from one reference's rail
       to the other's (design notes, section 7.10).
     - late_clock case of make clock-cases at tt, slow and fast
       (records/clock_cases.txt)
   * - 30
     - Five tones of 5 mV expand each Gm by about 0.15 %, which .ac cannot
       see, so tones against .ac would pass a clock effect from -0.7 to
       +0.3 %.
     - weak check of the held pair
     - Tones against tones: one deck (tones.sp), one preset and one window,
       once clocked and once on the held pair with dcm in, within 0.1 %.
       Measured on the built bench, a preset from the operating point moved
       VDDL by 2.5 mV in the first 40 us, and 1 mV tones read the cutoff
       2 % apart in two windows of the same run, so both runs power up on
       the held pair, the clock starts at 10 ms, and four 5 mV tones are
       read over 14 to 30 ms (design notes, section 7.8).
     - tones_check row at tt; make tones-check at slow and fast
       (records/tones_check.txt)
   * - 31
     - With the clock stopped, the SC nodes run toward the rails and the off
       sample switch leaks the hold; about 20 % of Vr over a 5 ms gap at
       fast by hand estimate.
     - may miss 20 ms after a clock gap at fast
     - Measured at fast before the fix: +3.6 % of Vr and -2.9 mV of common
       mode over the stop. The clock guard clamps both SC nodes to VCM
       while the clock is lost, and the droop fell to 0.31 uV/ms at fast
       (design notes, sections 7.10 and 7.12).
     - hold_droop case and clock_gap case of make clock-cases at tt, slow
       and fast (records/clock_cases.txt)
   * - 32
     - The first sample after a 5 ms gap puts about seven times Vr on the
       hold, and VDDL falls 231 mV at slow for about 2 ms.
     - slow recovery after clock events
     - The clock guard (spice/clock_guard.spice): the SC nodes clamped to
       VCM after about 2.5 periods without a sample pulse, the sample
       phase released four or five periods after the clock returns, and a
       latch that keeps the replica on its hold through the gap.
     - guard rows of the clock configuration (clock_guard_block); clock_gap
       case of make clock-cases with VDDL's move at the return
       (records/clock_cases.txt)
   * - 33
     - 30 samples at tt spread the clock mode's cutoff by 2.9 % sigma,
       past 230 to 270 Hz at 3 sigma.
     - stretch row at risk over mismatch
     - The bias block's matched NMOS units and the divider's first stage at
       400 um2 each, which took the held Vr from 1.3 to 0.85 % sigma. The
       replica's own offset against Vr remains the largest share, and the
       aim of 2 % is not met after three attempts (design notes, section
       7.14).
     - make mismatch-fc-clock and make mismatch-fc_clock-shares
       (records/mismatch_fc_clock.txt); signoff/pending
   * - 34
     - The clocked benches drove CLK and MODE to the final VDD from the
       start, up to 1.6 V above the ramping supply.
     - unphysical power-up in clock mode
     - CLK and MODE now follow the VDD node in the benches' clock and mode
       sources.
     - startup and startup_slow_ramp rows of the clock mode at every corner
   * - 35
     - After 3 to 20 ms off, Crail holds VDDL above the start-up threshold
       and slow settles in 21 to 24 ms.
     - breaks startup after a dropout
     - Thick-oxide sense near 0.8 V, pass-device copy parks the gate
     - startup_dropout row, make dropout
