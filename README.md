# Drift-Sieve

Drift-Sieve is a sixth-order Gm-C anti-aliasing low-pass hard macro on SKY130 for the
audio ADC of a sensor chip's microphone and vibration channel. It has three cutoff settings
of 4, 10 and 20 kHz, meets every row of its specification at the locked corners (0 C at
1.62 V on slow silicon, 70 C at 1.98 V on fast silicon) and over mismatch, and wakes from
power-down in a bounded time. The cutoff is untrimmed and follows R Cmim. At the crossings
of transistors against passives it spans 0.68 to 1.38 of each setting, because the kit's
passives alone span 1.70 to 1 against the window's 1.67 to 1, so those crossings are
outside the untrimmed specification. It is transistor-level IP built with the kit's 1.8 V
MOS, cap_mim_m3_1 and res_high_po. The circuit is described in doc/design.rst.

```
 in ─(10 kΩ)─► biquad_low_q ─► biquad_mid_q ─► biquad_high_q ─► out (2 pF)
   Q = 0.518        ▲          Q = 0.707  ▲       Q = 1.932  ▲
                    └───────── vtune (2, 5 or 10 units) ─────┘
   bias (beta multiplier, re-arming start-up) ─► bank (1, 2, 4, 8 units) ─► vtune master
   sel1, sel0, pd_n ─► control (sky130_fd_sc_hd) ─► bank enables, hold, run
   divider (res_high_po) ─► unity buffer ─► vcm ─► hold switches, vtune master
```

## 1. Results

Every figure below but one comes from the run `signoff run signoff/drift_sieve.toml`, which CI
makes on every landing. biquad_high_q is simulated as its extracted layout (capacitance
only) in every bench of the macro, and every other block as its schematic (transistor
netlists with junction areas and estimated wire loads). The source column says "S+E" for
these figures, schematic with biquad_high_q extracted. The model rows compare the
Verilog-A model with S+E in the same run, the flow rows come from the routed control logic
in the same run, and the logic bench runs in Icarus. The follower loop gains of the phase-margin row are the one
exception: they are taken on schematic probe copies of the biquads, because the drawn block
exposes no node inside its follower loop (doc/design.rst, section 5). The corners are
typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high resistors and capacitors) and fast
(ff, 1.98 V, 70 C, low resistors and capacitors). Mismatch rows are 16 fixed-seed samples.
The one row from another run is the cutoff sigma over 48 samples, a record outside CI
(`signoff sim signoff/drift_sieve.toml ac --corner typical,slow,fast --samples 48`, S+E).

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| Cutoff, 4 kHz setting | 3 to 5 kHz | 3.822 kHz | 3.206 kHz | 4.640 kHz | S+E | met |
| Cutoff, 10 kHz setting | 7.5 to 12.5 kHz | 9.596 kHz | 8.037 kHz | 11.666 kHz | S+E | met |
| Cutoff, 20 kHz setting | 15 to 25 kHz | 19.32 kHz | 16.19 kHz | 23.52 kHz | S+E | met |
| Cutoff, code 11 | 15 to 25 kHz | 19.32 kHz | 16.19 kHz | 23.52 kHz | S+E | met |
| Cutoff, 20 kHz, 16 samples at typical | 15 to 25 kHz | 19.15 to 19.80 kHz | | | S+E | met |
| Cutoff, 4 kHz, mean and 3 sigma at slow and fast (project row) | 3 to 5 kHz | | 3.054 kHz low end | 4.844 kHz high end | S+E | met |
| Cutoff, 10 kHz, mean and 3 sigma (project row) | 7.5 to 12.5 kHz | | 7.753 kHz low end | 12.086 kHz high end | S+E | met |
| Cutoff, 20 kHz, mean and 3 sigma (project row) | 15 to 25 kHz | | 15.70 kHz low end | 24.27 kHz high end | S+E | met |
| Cutoff sigma, 16 samples, 4 / 10 / 20 kHz (record) | target 1 % | 1.55 / 1.21 / 1.06 % | 1.73 / 1.35 / 1.18 % | 1.32 / 1.04 / 0.91 % | S+E | over target |
| Cutoff sigma, 48 samples, 4 / 10 / 20 kHz (record outside CI) | target 1 % | 1.67 / 1.46 / 1.22 % | 1.85 / 1.61 / 1.34 % | 1.45 / 1.27 / 1.06 % | S+E | over target |
| 20 kHz to 4 kHz ratio (stretch) | 4.9 to 5.1 | 5.056 | 5.050 | 5.070 | S+E | met |
| Passband against Butterworth, 0.1 to 1.5 fc (project row) | at most 0.5 dB | 0.22 dB | 0.23 dB | 0.45 dB | S+E | met |
| Passband, every one of 16 samples (project row) | at most 1.0 dB | | 0.91 dB worst | 0.57 dB worst | S+E | met |
| Attenuation at 160 kHz, 20 kHz setting | at least 60 dB | 118.2 dB | 125.7 dB | 106.3 dB | S+E | met |
| Attenuation at 160 kHz with the 5 fF coupling budget (project row) | at least 60 dB | 77.4 dB | 78.4 dB | 76.6 dB | S+E | met |
| Output noise 20 Hz to 20 kHz, 20 kHz setting | at most 150 uVrms | 85.0 | 83.1 | 81.6 | S+E | met |
| THD, 100 mVpp at 1 kHz, 10 kHz setting | at most -40 dBc | -57.8 | -55.6 | -59.1 | S+E | met |
| THD, stretch | at most -50 dBc | -57.8 | -55.6 | -59.1 | S+E | met |
| Wake-up, 4 kHz setting | at most 1000 us | 564 | 696 | 447 | S+E | met |
| Wake-up, 10 kHz setting | at most 1000 us | 243 | 319 | 182 | S+E | met |
| Wake-up, 20 kHz setting | at most 1000 us | 132 | 186 | 105 | S+E | met |
| Supply current, 20 kHz setting | at most 20 uA, typical | 10.12 uA | | | S+E | met |
| Power-down current, divider included | at most 1 uA, fast | | | 0.457 uA | S+E | met |
| Held capacitor offset in power-down | at most 10 mV | 0.110 mV | 0.600 mV | 0.196 mV | S+E | met |
| 1 kHz gain after wake-up, 20 kHz setting | -0.5 to 0.5 dB, typical | 0.013 dB | | | S+E | met |
| 1 kHz over 50 kHz output, equal tones | at least 30 dB | 50.3 dB | 59.6 dB | 40.1 dB | S+E | met |
| Phase margin, followers and buffer | at least 60 deg | 83.5 | 84.5 | 82.3 | S+E | met |
| Biquad Q over design, largest | at most 1.5 | 1.011 | 1.009 | 1.015 | S+E | met |
| Biquad Q over design, smallest (project row) | at least 0.9 | 0.988 | 0.983 | 0.993 | S+E | met |
| Biquad Q over design, 16 samples at typical | at most 1.5 | 1.002 to 1.032 | | | S+E | met |
| Step residue after six cutoff periods (project row) | at most 5 % | 0.21 % | 0.42 % | 0.19 % | S+E | met |
| Bias start-up | at most 200 us | 80.8 | 117.8 | 65.6 | S+E | met |
| Bias pair VSD, smaller of the two (project row) | at least 4 UT | 12.7 | 19.6 | 5.6 | S+E | met |
| vtune master pair VSD, every setting (project row) | at least 4 UT | 18.4 | 31.5 | 5.9 | S+E | met |
| Control bench failures, reset unknowns | 0 | 0, 0 | | | RTL and gates, Icarus | met (Icarus) |
| Model cutoff error, 4 kHz setting (Verilog-A against transistors) | at most 3 % | 0.049 % | 0.053 % | 0.061 % | model against S+E | met |
| Model cutoff error, 10 kHz setting | at most 3 % | 0.092 % | 0.106 % | 0.092 % | model against S+E | met |
| Model cutoff error, 20 kHz setting | at most 3 % | 0.071 % | 0.110 % | 0.060 % | model against S+E | met |
| Control setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | | 58.64 ns | 59.46 ns | routed logic | met (flow) |
| Control hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | | 0.366 ns | 0.135 ns | routed logic | met (flow) |
| Control routing DRC violations | 0 | 0 | | | routed logic | met (flow) |

The model rows compare the Verilog-A model (model/ota_model.va, parameters from the model
bench at the same corner) with the transistors. The flow rows come from the stock OpenROAD
flow on the control logic, timed at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty one at a time. The full datasheet, with every figure's source and the model
records, is doc/datasheet.rst.

Every row is met. signoff/pending, which CI prints after every run, holds the crossings and
three figures that miss the design's own targets: the cutoff sigma (1.06 to 1.85 % over
48 samples at the locked corners against 1 %, highest in the 4 kHz setting at slow), the
shared part of the tail current at fast (0.87 % against 0.7 %) and the OTA's effective
mirror pole at 10 units (83 w0 against 100). Each 16-sample sigma carries about 18 % of
uncertainty (doc/failures.rst, 2.21), so the sigma is recorded over 48 samples outside CI
(doc/datasheet.rst, section 5).

The stopband figures are for the schematic top level with the extracted biquad_high_q.
The top level is not drawn, and its stopband depends on the coupling there. The drawn top
level must keep less than 5 fF from the input and from the outputs of biquad_low_q and
biquad_mid_q to the output. With 5 fF from each of the three at once the attenuation at
160 kHz is at least 76.6 dB (the coupling row), and with 20 fF each it is 65.4 dB at
typical (benches/coupling.sp with its capacitors at 20 fF, run once on a copy, schematic;
make review records the 5 fF case at the three corners).

The magnitude response of the three settings at the three corners is shown below
(schematic with biquad_high_q extracted, written by tools/plot_datasheet.py from the
response bench).

![Magnitude response of the three settings](doc/response.png)

The last biquad, biquad_high_q, is drawn (tools/layout/biquad_high_q.py, `make layout`).
It passes the KLayout and Magic DRC and matches its schematic in LVS, and its own
configuration, signoff/biquad_high_q.toml, simulates the extracted block on the schematic
control, bias, bank and reference. The figures of that run (`signoff run
signoff/biquad_high_q.toml`, SIGNOFF PASS) are listed below.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Q over design, extracted biquad_high_q | at most 1.5 | 1.006 | 0.998 | 1.013 | met |
| Area | | 79503 um2 | | | |

Each OTA is one row of devices under its own routing channel. Each side of the input pair
is six two-finger units over two strips (ABBABA and BAABAB) with an off dummy at both ends,
so both sides share one centroid and the same edges. The copy sits between the right loads
and the left loads around them. The hold switches stand first in their row, so the hold and
run lines stay off c1 (0.2 to 0.6 fF of extracted coupling into c1 and vcm), and vss straps
run between the C1 and C2 top-plate straps. The 30 MIM units of C1 and C2 share one centroid
inside a ring of dummies (`make layout-plot` redraws the picture). The planted layout fault,
one C1 unit joined to the output strap, is caught by LVS.

![Layout of biquad_high_q](doc/biquad_high_q.png)

## 2. Ports

The macro has one supply and these pins.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | Signal at mid-rail, driven through 10 kOhm |
| out | output | Filter output, static 2 pF load |
| sel1, sel0 | input | Static setting code; 00 4 kHz, 01 10 kHz, 10 and 11 20 kHz |
| pd_n | input | Power-down, active low |

The setting pins must be driven to a rail at all times. Left at mid-rail in power-down,
the input gates of the control logic draw about 28 uA at the fast corner. After the supply
has settled the macro must stay in power-down for at least 0.6 ms before it is woken,
because vcm charges the held capacitors through the divider alone.

## 3. Use

The project needs the kit under $PDK_ROOT (sky130A), ngspice, OpenVAF, Yosys, OpenROAD
with its flow scripts under $FLOW_HOME (default /opt/orfs/flow), Icarus Verilog, Magic
and netgen, Python 3 with pytest and gdstk, KLayout and matplotlib for the pictures, and
`signoff`, the project's sign-off tool, which is installed on the machine. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

Run the macro's benches at the typical corner:

    make bench

Run the tests that CI runs (the build, pytest, then `signoff run` on every configuration
in signoff/):

    make ci

`make review` and `make crossings` record the block runs behind the design review, the
planted faults of the review and the crossing corners in build/review and build/crossings,
`make blocks` runs the block testbenches of the bias and the reference, and `make
model-records` writes the model's stopband, THD and spectrum records into build/records.
`make thd-sweep` records THD against amplitude on the transistors at the three corners, with
the dynamic range over each corner's output noise, into build/records. `make plot` redraws
the datasheet's curves in doc/ (it needs the records of `make thd-sweep`) and `make
layout-plot` redraws doc/biquad_high_q.png. `make flow` runs the control logic's flow with
its timing on its own. None of them is part of CI.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block; the biquads are written by tools/biquads.py |
| rtl/, tb/ | Control logic and its self-checking Icarus bench |
| flow/ | Stock OpenROAD flow settings and constraints of the control logic |
| model/ | Verilog-A OTA model and the behavioural cascade |
| benches/ | ngspice decks of the whole macro, one per bench of signoff/drift_sieve.toml |
| tools/ | Sizing tables, generators, the layout of biquad_high_q, the control build, review and crossing scripts |
| signoff/ | Configuration, the copy of the locked limits, the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design, design review, design failures, curves |
