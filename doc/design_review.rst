=============
Design review
=============

The plan of spar-ladder was reviewed before design work against the
specification alone, by hand calculation, and a second reading of the plan
followed, also without simulation. Rows 1 to 9 come from the first review and
rows R1 and R2 from the second. Each finding that held is listed below with
the case that fails, its severity, the fix and the run that covers it.
Figures quoted as measured come from the schematic at the typical corner
unless a corner is named.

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
       set by output conductance (about 110 at every corner). The replica,
       whose outputs are not terminated, carries a self-connected guard
       inverter on each output. A lone FDDTA with free outputs latched in
       4 of 10 slow mismatch samples, which confirms that the guard is needed.
     - fddta_gain row (fddta_block A0 at every corner); ac.dc_gain_db;
       step.overshoot_pct; offset.unlatched over 30 slow samples
   * - 2
     - The ladder in deep weak inversion distorts 2 to 3 % at 50 Hz,
       100 mVpp.
     - breaks thd
     - Inverters run near IC 0.5 (NMOS) with the PMOS string lengthened,
       which lowers c3/c1 to 8 to 9 per V2.
     - thd at every corner; make fddta-corners (c3/c1)
   * - 3
     - At power-up the replica has no rail, both its outputs sit at VSS, and
       the OTA's offset decides the sign. A wrong-sign slow sample leaks pA
       into Crail and takes seconds to start.
     - breaks startup, unlatched
     - A start-up branch senses VDDL with an lvt NMOS and pulls the pass gate
       down with about 80 nA until VDDL passes about 0.44 V.
     - startup at every corner; offset.unlatched over 30 slow samples;
       a recorded start-up mismatch target is planned for the next step
   * - 4
     - With the OTA's full gm the pass-gate pole needs 200 to 400 pF for a
       1 to 2 kHz crossover.
     - breaks loop_margin
     - The OTA runs from a 2 nA tail with no degeneration (gm about 21 nS),
       which with 40 pF at the pass gate crosses over at 130 to 160 Hz with
       59 to 66 degrees of margin.
     - loop at every corner; startup.settle_ms
   * - 5
     - At the fast corner the OTA's output ceiling can sit below the pass
       gate that the load needs, so regulation is lost.
     - costs margin
     - Input pair W/L = 1 with its bulk on VDD, and a 0.84/12 pass device.
       VCM at fast came out at 0.38 V, not 0.21 V, which also helps.
     - startup prints VDDL, pass gate, OTA tail, ceiling and their
       difference at every corner
   * - 6
     - Mismatch of small R feed copies moves VCM by about 3 mV, and the
       replica's Gm by about 3 % against the ladder's.
     - costs cutoff margin
     - Copies are self-cascoded units of at least 100 um2 (rtop - rbot sigma
       1.25 nA at slow). VCM comes from 24 copies of the FDDTA inverter
       (about 22 nA) so that it equals the ladder's trip point.
     - bias_block mismatch run; a recorded mismatch target at the slow
       corner printing VCM error and fc per sample is planned for the next
       step
   * - 7
     - White noise of 32 q Isc per FDDTA, two on node 1, is about three
       times the plan's figure.
     - costs noise margin
     - Budget raised; every device is at least 25 um2.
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
     - a recorded mismatch target of the ac bench at typical is planned for
       the next step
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
       corner); the layout and its LVS come in the next step
