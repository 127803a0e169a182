# spar-ladder

spar-ladder is a third-order Butterworth Gm-C low-pass filter for the ECG and
EEG front end of a wearable or implantable chip on SKY130. Its cutoff is set
near 250 Hz without trim. The four integrators are fully differential
difference transconductance amplifiers (FDDTA), each of eight CMOS inverters
in weak inversion with no tail source, and they run from a shared rail VDDL.
A replica loop sets VDDL so that every FDDTA's Gm equals 1/(N·k·R), which
makes the cutoff follow the R·C product instead of the supply, the thresholds
and the temperature.

This is the first transistor-level cut. Every figure below comes from the
schematic with estimated wire loads; the FDDTA is not drawn yet.

## 1. Block diagram

```
            +-------------------------- tune -------------------------------+
  IREF ---->| bias --Iref--> R/2 --VCM-- R/2 --Iref--> (Vr = 30 mV)         |
            |   |                    \                                      |
            |   +--Iref/10--> replica: 10 x FDDTA + latch guard --> OUTP,N  |
            |   +--2 nA tail--> ota5t <------------------------------+      |
            |   +--80 nA------> start-up --+    |                           |
            |                              v    v                           |
  VDD ----->|                           pass PMOS gate (40 pF)              |
            |                              |                                |
            |                    VDDL <----+---- Crail 20 pF                |
            |                      +---- 24 x unit inverter ----> VCM       |
            +----------------------|----------------------------------------+
                                   v
  INP,INN --> [A][B] --node 1-- [C] --node 2-- [D] --node 3--> OUTP,OUTN
              ladder: four FDDTAs on VDDL, floating MIM capacitors C1, C2, C3
```

## 2. Ports

The top cell `spar_ladder` (spice/spar_ladder.spice) has the ports below.

| Port | Direction | Range | Function |
|---|---|---|---|
| INP, INN | input | VCM ± 50 mV | differential input, applied about VCM |
| OUTP, OUTN | output | VCM ± 50 mV | differential output, at most 1 pF per side, no DC load |
| VCM | output | 0.38 to 0.48 V | common-mode level for the source ahead, a sense node |
| IREF | input | 100 nA into the pin | reference current, returned to VSS |
| VDD | supply | 1.62 to 1.98 V | |
| VSS | ground | 0 V | |

## 3. Results

The table below gives each row of the specification at the three corners:
tt (1.8 V, 27 °C), slow (ss, resistor and capacitor high, 1.62 V, 0 °C) and
fast (ff, resistor and capacitor low, 1.98 V, 70 °C). All figures are from the
schematic, taken from one `signoff run signoff/spar_ladder.toml` on the
committed netlists; the last column names the bench within that run.

| Row | Limit | tt | slow | fast | Run (bench) |
|---|---|---|---|---|---|
| -3 dB frequency (Hz) | 200 to 300 | 240.2 | **192.8** | **307.3** | ac |
| DC gain (dB) | -1.5 to +0.5 | -0.14 | -0.15 | -0.14 | ac |
| Attenuation at 2 kHz (dB) | at least 40 | 55.1 | 60.8 | 48.7 | ac |
| THD, 50 Hz, 100 mVpp (%) | at most 1 | 0.53 | 0.72 | 0.36 | thd |
| Input noise, 1 to 250 Hz (uVrms) | at most 60 | 29.5 | | | noise |
| Output offset sigma (mV) | at most 6 | | 2.25 (30 samples) | | offset |
| Samples unlatched | every one | | 30 of 30 | | offset |
| Power from VDD (uW) | at most 1.2 | 0.603 | | | power |
| Step overshoot (%) | 4 to 12 | 8.10 | | | step |
| Tuning loop phase margin (deg) | at least 45 | 61.1 | 58.7 | 65.5 | loop |
| Power-up settling (ms) | at most 20 | 3.8 | 4.8 | 2.9 | startup |
| Model cutoff error (%) | at most 5 | | | | model, not built yet |
| VDDL (V) | | 1.318 | 1.380 | 1.213 | startup |
| VCM (V) | | 0.430 | 0.471 | 0.383 | startup |

Figures in bold miss their row.

Rows still unmet, and the parts not built yet, are listed in signoff/pending
with their reasons. The cutoff misses its window at slow and fast because the
R·C product of the kit's res_high_po and MIM capacitor spreads more than the
window allows. The three attempts made are recorded in the design notes,
section 4 (Cutoff over the corners).

## 4. Use

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice and the SKY130 kit under `$PDK_ROOT`. Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

The filter's main job at typical (frequency response, step after power-up and
power) runs and prints its figures with:

    make typical

The test command runs the unit tests of the scripts and `signoff run`, whole,
on each configuration in signoff/:

    make test

The design-review runs are `make fddta-corners` (one FDDTA at each corner:
VDDL, Gm, A0 and c3/c1), `make noise-contributors` (the largest
input-referred noise groups at 10 Hz and 200 Hz) and `make startup-corners`
(VDDL, pass gate, OTA tail and ceiling at each corner).

## 5. Files

| Path | Contents |
|---|---|
| spice/ | one block a file: fddta, ota5t, bias (leaf cells), tune, ladder, spar_ladder |
| benches/ | ngspice decks of the sign-off rows and the block runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| scripts/ | noise-contributor report and its raw-file reader |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | design notes and the design review table |
