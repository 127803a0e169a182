# spar-ladder

spar-ladder is a third-order Butterworth Gm-C low-pass filter for the ECG and
EEG front end of a wearable or implantable chip on SKY130. Its cutoff is set
near 250 Hz without trim. The four integrators are fully differential
difference transconductance amplifiers (FDDTA), each of eight CMOS inverters
in weak inversion with no tail source, and they run from a shared rail VDDL.
A replica loop sets VDDL so that every FDDTA's Gm equals 1/(N·k·R), which
makes the cutoff follow the R·C product instead of the supply, the thresholds
and the temperature.

A clock mode takes the resistor out of the cutoff. With MODE high, a
switched-capacitor resistor clocked by CLK (4.096 kHz, the always-on
32.768 kHz crystal divided by 8) carries Is = Iref/200, and its level,
sampled at the end of each connect phase, drives the replica instead of the
res_high_po pair. Gm then equals (Iref/Is)·fclk·Cs/(N·k), so the cutoff
follows a ratio of MIM capacitors, a count of mirror units and the clock.
With MODE low the filter is the resistor mode and the clock may be absent.

Four blocks are drawn, each by a Magic script of its own with the kit's
device generators (layout/): the FDDTA, the error OTA, the bias and the
ladder's capacitors. Every row of the filter runs on their extracted
netlists in both modes; the rest of the tuning loop, the clock path and the
top level are simulated from their schematics.

## 1. Block diagram

```
            +-------------------------- tune -------------------------------+
  IREF ---->| bias --Iref--> R/2 --VCM-- R/2 --Iref--> (Vr = 30 mV)         |
            |   |                    \                                      |
            |   +--Iref/10--> replica: 10 x FDDTA + latch guard --> OUTP,N  |
            |   +--2 nA tail--> ota5t <------------------------------+      |
            |   +--80 nA------> start-up --+    |                           |
            |                              v    v                           |
  VDD ----->|                   pass PMOS gate (40 pF + 6.6 MOhm zero)      |
            |                              |                                |
            |                    VDDL <----+---- Crail 20 pF                |
            |                      +---- 24 x unit inverter ----> VCM       |
            |                                                               |
            | clock mode:  Iref/200 --> SC pair about VCM --sample--> hold  |
  CLK ----->| phase_gen --> connect, reset, sample phases                   |
            | clock_guard: clamps the SC pair while CLK is lost, holds the  |
            |      sample off after it returns, qualifies the hold          |
  MODE ---->| MODE with a valid hold moves replica port 1 from R/2 pair     |
            |      to hold pair and turns the R copies off                  |
            +----------------------|----------------------------------------+
                                   v
  INP,INN --> [A][B] --node 1-- [C] --node 2-- [D] --node 3--> OUTP,OUTN
              ladder: four FDDTAs on VDDL, floating MIM capacitors C1, C2, C3
```

## 2. Ports

The top cell `spar_ladder` (spice/spar_ladder.spice) has the ports below.

| Port | Direction | Range | Function |
|---|---|---|---|
| INP, INN | input | ± 50 mV differential, common mode VCM − 40 mV to VCM + 15 mV | differential input; its common mode over that range holds the DC gain row at tt, slow and fast |
| OUTP, OUTN | output | VCM ± 50 mV | differential output, at most 1 pF per side, no DC load |
| VCM | output | 0.40 to 0.53 V over the crossings (0.42 to 0.51 V at the three corners) | common-mode level for the source ahead, a sense node |
| IREF | input | 100 nA into the pin | reference current, returned to VSS |
| CLK | input | 0 to VDD, 4.096 kHz ± 1 %, duty 40 to 60 %, edges up to 100 ns | clock reference of the clock mode; may be absent with MODE low, and must then sit at a logic level |
| MODE | input | 0 or VDD, may change while running | 0: resistor reference; VDD: clock reference |
| VDD | supply | 1.62 to 1.98 V | |
| VSS | ground | 0 V | |

## 3. Results

### 3.1 Resistor mode

The table below gives each row of the specification at the three corners:
tt (1.8 V, 27 °C), slow (ss, resistor and capacitor high, 1.62 V, 0 °C) and
fast (ff, resistor and capacitor low, 1.98 V, 70 °C). Every figure comes from
one `signoff run signoff/spar_ladder.toml` on the committed netlists (the
run of `.ci/run` on a fresh clone of commit ab00c72), with the FDDTA, the
error OTA, the bias and the ladder's capacitors extracted from their
layouts and the other blocks as schematics; the last column names the
bench within that run. The model rows compare the
Verilog-A FDDTA (model/fddta.va), fitted at each corner, with the same
transistors. doc/datasheet.rst gives the full characteristics.

| Row | Limit | tt | slow | fast | Run (bench) |
|---|---|---|---|---|---|
| -3 dB frequency (Hz) | 200 to 300 | 240.4 | **193.5** | **306.5** | ac |
| DC gain (dB) | -1.5 to +0.5 | -0.09 | -0.10 | -0.09 | ac |
| DC gain, source 10 mV off VCM (dB) | -1.5 to +0.5 | -0.26 to +0.21 | -0.26 to +0.21 | -0.26 to +0.18 | ac |
| Attenuation at 2 kHz (dB) | at least 40 | 54.9 | 60.3 | 48.9 | ac |
| THD, 50 Hz, 100 mVpp (%) | at most 1 | 0.46 | 0.66 | 0.26 | thd |
| Input noise, 1 to 250 Hz (uVrms) | at most 60 | 31.1 | | | noise |
| Output offset sigma (mV) | at most 6 | | 1.87 (30 samples) | | offset |
| Samples unlatched | every one | | 30 of 30 | | offset |
| Power from VDD (uW) | at most 1.2 | 0.641 | | | power |
| Step overshoot (%) | 4 to 12 | 8.47 | | | step |
| Tuning loop phase margin (deg) | at least 45 | 70.3 | 73.9 | 71.5 | loop |
| Power-up settling (ms) | at most 20 | 5.7 | 7.1 | 5.5 | startup |
| Power-up settling, 10 ms ramp (ms) | at most 20 | 13.4 | 15.4 | 12.7 | startup |
| Power-up after 3 and 20 ms off, from the return (ms) | at most 20 | | 6.8, 7.0 | | dropout |
| Model cutoff error (%) | within 5 | -0.27 | -0.27 | -0.28 | model |
| Model on its own loop, cutoff error (%) | within 5 | -0.28 | -0.27 | -0.29 | model |
| Model bench's tuning run, last 2 ms (mV) | at most 1 | 0.02 | 0.04 | 0.02 | model |
| Output polarity at 0.1 Hz | +1 | +1 | +1 | +1 | model |
| Dynamic range, stretch (dB) | at least 60 | 64.6 | | | model |
| Error OTA offset (mV) | within 1 | | 0.23 sigma, worst 0.48 (30 samples) | | ota5t_block |
| FDDTA gain A0 (V/V) | at least 20 | 181.7 | 177.5 | 183.7 | fddta_block |
| FDDTA c3/c1 (1/V2) | at most 10 | 6.30 | 6.54 | 5.40 | fddta_block |
| FDDTA rail for Gm = 33.3 nS (V) | at most 1.45 | 1.341 | 1.419 | 1.218 | fddta_block |
| VDDL (V) | | 1.341 | 1.405 | 1.237 | startup |
| VCM (V) | | 0.466 | 0.505 | 0.424 | startup |

Figures in bold miss their row. Before the loop's zero the previous run
read 55.5, 54.7 and 60.9 degrees of margin, power-up in 9.6, 10.8 and
7.4 ms (16.8, 18.9 and 15.7 ms with a 10 ms ramp), THD 0.48, 0.69 and
0.27 % and model cutoff errors of -0.26, +0.03 and -0.17 %; VDDL, VCM and
the error OTA's figures did not move (records/loop_zero.txt). Power-up counts as settled once VDDL and
the replica balance stay within 1 mV of their final values, timed from the
start of the supply ramp. The offset's 30 samples are drawn anew whenever
devices are added, so its sigma moved from 2.61 to 1.86 mV with the clock
path, to 1.90 mV with the zero's fifteen devices and to 2.14 mV with the
clock guard and the bias block's larger units, where it stayed with the
drawn blocks, and to 1.87 mV with the start-up branch's two added devices
(from 2.16 to 1.87 mV in clock mode). The divider's 11.0 nA, the clock guard's timer unit included, adds 0.02 uW in both modes. The four FDDTA
rows are the project's own
and hold on the drawn FDDTA alone in its own configuration too
(`signoff run signoff/fddta.toml`, which also runs DRC and LVS).

Rows still unmet, and the parts not built yet, are listed in signoff/pending
with their reasons. The cutoff misses its window at slow and fast because the
R·C product of the kit's res_high_po and MIM capacitor spreads more than the
window allows; over the crossings of the specification's ranges it spans
182.5 to 323.6 Hz (records/crossings.txt). The three attempts made are
recorded in the design notes, section 4 (Cutoff over the corners).

The input common-mode range of the port table comes from `make input-cm`
(records/input_cm.txt): the DC gain reads +0.40, +0.42 and +0.34 dB at tt,
slow and fast with the source 15 mV above VCM, +0.62, +0.65 and +0.52 dB at
20 mV above, and -0.13 to +0.16 dB at 40 mV below. Points below -40 mV were
not run.

### 3.2 Clock mode

The clock reaches the filter's signal path only through the held pair on
the replica's port 1, so the clock mode is verified in three layers. The
clock path runs alone, clocked, with the divider, the phase generator, the
SC pair and the replica's gates as its load (clock_path bench). Every
locked row but power-up and power then runs on the whole filter with MODE
high, CLK low and the hold nodes driven through 1 Ohm to
VCM + dcm ± vr/2, where vr and dcm come from the clock path's run of the
same corner and sample in the same bench (benches/held_pair.py), and the
pair follows VCM through the SC node's lag of 1.4/fclk. Power-up with both
ramps runs clocked, and so do the power and the tones check, which reads
the same four tones once clocked and once on the held pair. Every figure
below comes from one `signoff run signoff/spar_ladder_clk.toml` on the
committed netlists (the run of `.ci/run` on a fresh clone of commit
ab00c72), with the FDDTA, the error OTA, the bias and the ladder's
capacitors extracted from their layouts. The last column gives the layer (1 the clock path alone, 2 the
held pair, 3 the clocked filter) and the bench.

| Row | Limit | tt | slow | fast | Layer (bench) |
|---|---|---|---|---|---|
| -3 dB frequency (Hz) | 200 to 300 | 251.2 | 253.1 | 249.0 | 2 (ac) |
| Cutoff within 8 % of 250 Hz, stretch (Hz) | 230 to 270 | 251.2 | 253.1 | 249.0 | 2 (ac) |
| DC gain (dB) | -1.5 to +0.5 | -0.10 | -0.10 | -0.10 | 2 (ac) |
| Attenuation at 2 kHz (dB) | at least 40 | 53.8 | 53.6 | 54.1 | 2 (ac) |
| THD, 50 Hz, 100 mVpp (%) | at most 1 | 0.42 | 0.33 | 0.40 | 2 (thd) |
| Input noise, 1 to 250 Hz, held pair (uVrms) | at most 60 | 30.2 | | | 2 (noise) |
| Output offset sigma (mV) | at most 6 | | 1.87 (30 samples) | | 1 and 2 (offset) |
| Samples unlatched | every one | | 30 of 30 | | 1 and 2 (offset) |
| Power from VDD (uW) | at most 1.2 | 0.479 | | | 3 (power) |
| Step overshoot (%) | 4 to 12 | 8.47 | | | 2 (step) |
| Tuning loop phase margin (deg) | at least 45 | 70.3 | 83.7 | 60.3 | 2 (loop) |
| Power-up settling (ms) | at most 20 | 6.5 | 8.3 | 8.6 | 3 (startup) |
| Power-up settling, 10 ms ramp (ms) | at most 20 | 14.3 | 16.4 | 14.9 | 3 (startup) |
| Model cutoff error (%) | within 5 | -0.28 | -0.42 | -0.28 | 2 (model) |
| Model on its own loop, cutoff error (%) | within 5 | -0.28 | -0.27 | -0.28 | 2 (model) |
| Model bench's tuning run, last 2 ms (mV) | at most 1 | 0.01 | 0.32 | 0.01 | 2 (model) |
| Output polarity at 0.1 Hz | +1 | +1 | +1 | +1 | 2 (model) |
| Dynamic range, stretch (dB) | at least 60 | 65.2 | | | 2 (model) |
| Tones, clocked against held pair (%) | within 0.1 | +0.01 | | | 3 (power) |
| Held Vr against 2·Is/(fclk·Cs) (%) | within 0.5 | -0.20 | -0.16 | -0.22 | 1 (clock_path) |
| Held pair's common mode against VCM (mV) | within 2 | -0.28 | -0.28 | -0.33 | 1 (clock_path) |
| Held Vr (mV) | | 28.79 | 25.62 | 32.60 | 1 (clock_path) |
| Clock loss flagged after the last sample (periods) | 1.5 to 6 | 2.54 | 2.63 | 2.52 | 1 (clock_guard_block) |
| Sample phase after the clock's return (periods) | 3 to 8 | 4.0 | 5.0 | 4.0 | 1 (clock_guard_block) |
| Samples onto the hold before the replica takes it (periods) | at least 2 | 4.0 | 4.0 | 3.0 | 1 (clock_guard_block) |
| Clock guard power (nW) | at most 5 | 1.09 | 0.97 | 4.01 | 1 (clock_guard_block) |
| VDDL (V) | | 1.347 | 1.440 | 1.205 | 3 (startup) |
| VCM (V) | | 0.469 | 0.521 | 0.410 | 3 (startup) |

The noise is .noise on the held pair, with the rail's own noise in it but
not that of the switched capacitors, which ngspice cannot give. The tones
check compares the half-power point below the 125 Hz gain of four 15 mV
tones (125, 250, 375 and 2000 Hz over 14 to 30 ms, the clock started at
10 ms on a settled held pair); it is the project's own row, at most 0.1 %
apart. The same check at slow and fast is `make tones-check`
(records/tones_check.txt, on the tree before the clock guard): +0.04 % at slow, while both runs at fast had
not finished after 60 minutes and were stopped, which stands in
signoff/pending. The cutoff moves by 1.6 % over the three
corners, where the resistor mode's moves by 58 %, because Cs and the
ladder's capacitors are the same MIM: the held Vr follows 1/Cs and Gm with
it. The held pair sits 0.28 to 0.33 mV below VCM, and the held Vr within
0.16 to 0.22 % of 2·Is/(fclk·Cs) with Is read at the SC nodes. The clock
path's blocks are also judged in the resistor mode's configuration
(section 11.1 of the datasheet). Over the crossings of the specification's
ranges the cutoff stayed within 247.3 to 253.4 Hz before the clock guard
was added and any block was drawn but the FDDTA (records/crossings_clk.txt),
and over 30 fixed-seed mismatch samples at tt it spreads 2.20 % sigma, 238.2
to 257.3 Hz, on the schematic OTA, bias and ladder capacitors
(records/mismatch_fc_clock.txt); neither record was run again on the drawn
blocks. That spread stands against the project's aim of 2 % in
signoff/pending. A clock guard clamps the SC nodes to
VCM while the clock is lost, releases the sample phase a few periods after
it returns and keeps the replica on the R pair until the hold is valid;
after a late clock, a 5 ms clock gap and MODE falling or rising the filter
settles within 9.7 ms of the event at every corner, and VDDL moves under
2 mV when the clock returns (records/clock_cases.txt, before the blocks
were drawn). With the drawn blocks and the start-up branch the 10 ms
supply ramp settles 14.3, 16.4 and 14.9 ms from its start at tt, slow and
fast (table above), inside the specification's 20 ms but past the
project's 16 at slow, which stands in signoff/pending.

### 3.3 Drawn blocks

Each drawn block has a configuration of its own (signoff/NAME.toml), which
runs DRC in Magic and in the kit's KLayout deck, LVS against its schematic,
capacitance extraction, one row on the block alone and a planted layout
fault, each caught by LVS. The table below gives them from the same run of
`.ci/run` (the ladder capacitors' from the rerun on the mended tree).

| Block | Area (um2) | Wiring (fF) | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| FDDTA | 4 507 | 543 | gain A0 (V/V) | at least 20 | 181.7 | 177.5 | 183.7 |
| Error OTA | 47 445 | 4 704 | offset over 30 samples (mV) | within 1 | | 0.23 sigma, worst 0.48 | |
| Bias | 36 322 | 1 524 | Iref/I(ik) | 9.9 to 10.1 | 10.001 | 10.001 | 10.001 |
| Ladder capacitors | 77 980 | 1 132 | C2/C1 | 2.0794 to 2.1003 | 2.0847 | 2.0861 | 2.0833 |

With only the FDDTA drawn its extraction moves the cutoff at tt by -0.92 %
from the schematic, and the three other blocks' by another -0.94 % (ac at
tt, design notes sections 1.8 and 8).

## 4. Use

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice and the SKY130 kit under `$PDK_ROOT`. Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

The filter's main job at typical (frequency response, step after power-up and
power) runs in both modes and prints its figures with:

    make typical

It builds the layout and the Python environment first, then runs the
resistor mode's ac, step and power benches and the clock mode's ac and step
benches on the held pair with the clock path's own bench, both modes side
by side, in about 5.5 minutes on 8 cores at the end of the `.ci/run` of
commit ab00c72 (with the drawn blocks extracted, and two other
single-threaded runs on the machine for part of that time), against the
5 minutes planned for it, which stands in signoff/pending. The clock
mode's power comes from a clocked run that takes about 18 CPU-minutes, so
it is left to `make test`. `make typical-resistor` and `make typical-clock`
run one mode each.

The test command runs the unit tests of the scripts and `signoff run`,
whole, on each configuration in signoff/: the two filter configurations
side by side, the clock mode's with 6 jobs at a time and the resistor
mode's with 4, then the drawn blocks' own:

    make test

The `.ci/run` of commit ab00c72, on a fresh clone with HOME empty, ran
the configurations one after the other. It took 116
minutes: the clock mode's configuration reached SIGNOFF PASS in 55 minutes
and the resistor mode's SIGNOFF OPEN in 52 (its open item, the cutoff at
slow and fast, in signoff/pending), the drawn FDDTA's, OTA's, bias's and
ladder capacitors' configurations SIGNOFF PASS in under a minute each, and
`make typical` then ran as above. For about 40 minutes of the resistor
mode's configuration up to five other single-threaded ngspice runs shared
the 8 cores, so its time and its CPU-minutes below read high. Each
configuration ended on a few long runs (the clocked power-ups of up to
20 minutes, the dropouts, the planted faults), with fewer runs than
cores for its last 10 to 15 minutes, which is why `make test` now runs
the two side by side. The `.ci/run` of commit 69ee967 on a fresh clone, with 6 and 5
jobs side by side and nothing else on the machine, took 69 minutes with
the same figures in both configurations: the clock mode's SIGNOFF PASS
and the resistor mode's SIGNOFF OPEN, each in 62 to 63 minutes, the drawn
blocks' SIGNOFF PASS and `make typical` after them. It peaked at 16
ngspice runs and 22 of the machine's 24 GB, since a model or tones job
runs two, so the resistor mode now takes 4 jobs; no whole `.ci/run` was
made with 4. The clock mode's 30-minute budget stays unmet and stands in
signoff/pending.

The tables below give the CPU-minutes of each bench of the two filter
configurations in the run of ab00c72, summed over corners and samples.
Each run is one ngspice thread, and its minutes are its wall time from its
run folder's first file to its last, so they count the time a run shared
its core. All transient benches of the whole filter solve with KLU, which
halved the offset bench's time against the sparse solver with the same
figures (a held-pair offset sample at slow, 6 against 12 minutes with six
runs side by side).

| Bench | Layer | Runs | CPU-minutes | Longest run (minutes) |
|---|---|---|---|---|
| offset | 1 and 2 | 30 | 194.2 | 8.1 |
| startup | 3 | 6 | 89.4 | 20.2 |
| model | 1 and 2 | 3 | 23.9 | 9.1 |
| thd | 1 and 2 | 3 | 17.8 | 6.1 |
| power (tones check) | 1 and 3 | 1 | 17.6 | 17.6 |
| loop | 1 and 2 | 3 | 15.2 | 5.6 |
| ac | 1 and 2 | 3 | 9.2 | 3.4 |
| step | 1 and 2 | 1 | 7.6 | 7.6 |
| clock_path | 1 | 3 | 4.5 | 1.7 |
| noise | 1 and 2 | 1 | 2.1 | 2.1 |
| clock_guard_block | 1 | 3 | 0.6 | 0.2 |
| Total | | 57 | 382.1 | |

The resistor mode's configuration, in the same run (with the other runs
beside it, as said above); its three planted faults, each caught, took
the rest of its 52 minutes.

| Bench | Runs | CPU-minutes | Longest run (minutes) |
|---|---|---|---|
| offset | 30 | 186.4 | 11.3 |
| model | 3 | 28.1 | 11.0 |
| ac | 9 | 25.8 | 3.4 |
| loop | 3 | 20.6 | 7.9 |
| startup | 6 | 19.9 | 6.0 |
| thd | 3 | 15.7 | 5.5 |
| dropout | 2 | 9.6 | 5.1 |
| power | 1 | 8.9 | 8.9 |
| step | 1 | 8.3 | 8.3 |
| sc_ref_block | 3 | 4.3 | 1.5 |
| fddta_block | 3 | 3.8 | 1.6 |
| noise, phase_gen_block, ota5t_block, is_divider_block | 37 | 3.4 | 1.4 |
| Total | 101 | 334.7 | |

Against the run of 7cd1050 (before the start-up branch took its present
form) the clocked power-ups take 89 CPU-minutes instead of 56: the tt
case with the 10 ms ramp had not finished after 25 minutes, where the
earlier circuit, run beside it, took 13. The operating points of the ac
and loop benches no longer converge directly but by gmin stepping, which
took a loop run from about 1 minute to 6 to 8 (with the other runs
beside it). Neither cause was removed: a node-set on the start-up
branch's sense node left the gmin stepping in place.

`make test` builds the drawn blocks' GDS first (`make layout`, into
build/gds/; it is never committed), and `make layout-NAME` builds one.
`make layout-image` redraws doc/img/NAME_layout.png for each drawn block
with KLayout's Python module (`$PYTHON_EXE`).

The design-review runs are `make fddta-corners` (one FDDTA at each corner:
VDDL, Gm, A0 and c3/c1), `make noise-contributors` (the largest
input-referred noise groups at 10 Hz and 200 Hz) and `make startup-corners`
(VDDL, pass gate, OTA tail and ceiling at each corner). The runs too long
for CI write their results, failures included, under records/, each naming
the command that made it. dropout.txt and supply_ripple.txt were made on
the present circuit, and model_thd.txt on the four drawn blocks before the
start-up branch took its present form. The others were made with the FDDTA
as the only drawn block and were not run again:

| Target | Record | Contents |
|---|---|---|
| `make crossings` | crossings.txt | every block bench at the crossings of the specification's ranges |
| `make supply-ripple` | supply_ripple.txt | rejection of 100 Hz ripple on VDD at VDDL, VCM and the outputs |
| `make mismatch` | mismatch_startup.txt, mismatch_vcm.txt, mismatch_fc.txt, mismatch_thd.txt | 30 fixed-seed samples each: power-up, VCM against the ladder's trip point, cutoff at typical, THD at slow |
| `make input-cm` | input_cm.txt | DC gain against the source's common mode |
| `make dropout` | dropout.txt | power-up after a supply dropout, at slow for 0.3 to 40 ms off and at tt and fast for 3 and 20 ms |
| `make cutoff-attempts` | cutoff_attempt_1.txt to _3.txt | the three tuning-resistor attempts of the cutoff row |
| `make model-thd` | model_thd.txt | THD of the model filter from 50 to 400 mVpp at each corner, with the transistors at 100 and 200 mVpp |
| `make tones-check` | tones_check.txt | the tones check of the held pair against the clocked filter at slow and fast |
| `make clock-cases` | clock_cases.txt | clock-mode limit and mode-change cases at tt, slow and fast (late clock, clock gap, MODE falling, MODE both ways, 10 ms ramp, the hold's droop over a 5 ms stop) and at tt (duty, clock frequency), longest first on `CASE_JOBS` cores; `python3 scripts/clock_cases.py` with --cases and --corners runs a part, --list prints the runs and --append adds its block to the record |
| `make crossings-clock` | crossings_clk.txt | the clock mode's filter benches and clock path at the crossings |
| `make mismatch-fc-clock` | mismatch_fc_clock.txt | the clock mode's cutoff over 30 samples at tt, each sample's clock path and held pair |
| `make mismatch-fc_clock-shares` | mismatch_fc_clock.txt | each device group's share of that spread, from reruns of the first samples with only that group's mismatch on |

`make venv` installs numpy, scipy and matplotlib (requirements.txt) into
build/venv for the measurement package, the model bench and the plots;
`make test` makes it first. `make model` compiles the FDDTA model with
OpenVAF, and `make plots` draws the datasheet's curves in doc/img/ from fresh
runs and records/model_thd.txt.

## 5. Files

| Path | Contents |
|---|---|
| spice/ | one block a file: fddta, fddta_inv (the unit inverter), ota5t, bias, ladder_caps (the ladder's MIM plates), is_divider (Iref/200), phase_gen (switch phases from CLK), sc_ref (switched-capacitor reference), clock_guard (clock loss and hold valid) (leaf cells), tune, ladder, spar_ladder |
| layout/ | fddta.tcl, ota5t.tcl, bias.tcl and ladder_caps.tcl, the Magic scripts of the drawn blocks |
| model/ | fddta.va, the Verilog-A FDDTA with the sinh transfer, its rail and its common-mode path |
| spar_measure/ | the measurement package: ngspice raw reader, half-power corner, DC gain and polarity, THD, worst over corners, figures of clocked records |
| benches/ | ngspice decks of the sign-off rows, the block runs and the sweeps; held.spice and held_pair.py put the filter decks on the clock path's held pair, clock_path.sp runs the clock path alone, and the clocked decks (startup_clk, tones, clock_events) use clock.spice and clock_post.py |
| signoff/ | the sign-off configurations (filter in each mode, and each drawn block), the locked limits and the pending list |
| sweeps/ | the crossing, supply-ripple, mismatch and clock-case configurations, which add corners or benches to a filter's |
| scripts/ | the sweeps' drivers, the noise-contributor report, the cutoff attempts, the datasheet plots and the layout picture |
| records/ | results of the runs too long for CI |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | datasheet, design notes, the design review table and the plots |
