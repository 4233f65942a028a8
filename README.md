# Drift-Sieve

Drift-Sieve is a sixth-order Gm-C anti-aliasing low-pass hard macro on SKY130 for the
audio ADC of a sensor chip's microphone and vibration channel. Three cutoff settings of
4, 10 and 20 kHz hold from 0 to 70 C and from 1.62 to 1.98 V, and the macro wakes from
power-down in a bounded time. It is transistor-level IP built with the kit's 1.8 V MOS,
cap_mim_m3_1 and res_high_po. The circuit is described in doc/design.rst.

```
 in ─(10 kΩ)─► biquad_low_q ─► biquad_mid_q ─► biquad_high_q ─► out (2 pF)
   Q = 0.518        ▲          Q = 0.707  ▲       Q = 1.932  ▲
                    └───────── vtune (2, 5 or 10 units) ─────┘
   bias (beta multiplier, re-arming start-up) ─► bank (1, 2, 4, 8 units) ─► vtune master
   sel1, sel0, pd_n ─► control (sky130_fd_sc_hd) ─► bank enables, hold, run
   divider (res_high_po) ─► unity buffer ─► vcm ─► hold switches, vtune master
```

## 1. Results

Every figure below comes from the run `signoff run signoff/drift_sieve.toml`, which CI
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

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| Cutoff, 4 kHz setting | 3 to 5 kHz | 4.053 kHz | 3.178 kHz | 4.685 kHz | S+E | met |
| Cutoff, 10 kHz setting | 7.5 to 12.5 kHz | 10.198 kHz | 8.000 kHz | 11.784 kHz | S+E | met |
| Cutoff, 20 kHz setting | 15 to 25 kHz | 20.31 kHz | 15.94 kHz | 23.50 kHz | S+E | met |
| Cutoff, code 11 | 15 to 25 kHz | 20.31 kHz | 15.94 kHz | 23.50 kHz | S+E | met |
| Cutoff, 20 kHz, 16 samples at typical | 15 to 25 kHz | 19.69 to 20.80 kHz | | | S+E | met |
| Cutoff, 4 kHz, mean and 3 sigma at slow and fast (project row) | 3 to 5 kHz | | 2.982 kHz low end | 5.100 kHz high end | S+E | missed, pending |
| Cutoff, 10 kHz, mean and 3 sigma (project row) | 7.5 to 12.5 kHz | | 7.596 kHz low end | 12.769 kHz high end | S+E | missed, pending |
| Cutoff, 20 kHz, mean and 3 sigma (project row) | 15 to 25 kHz | | 15.12 kHz low end | 25.48 kHz high end | S+E | missed, pending |
| 20 kHz to 4 kHz ratio (stretch) | 4.9 to 5.1 | 5.013 | 5.017 | 5.016 | S+E | met |
| Passband against Butterworth, 0.1 to 1.5 fc (project row) | at most 0.5 dB | 0.31 dB | 0.55 dB | 0.58 dB | S+E | missed, pending |
| Attenuation at 160 kHz, 20 kHz setting | at least 60 dB | 121.8 dB | 127.1 dB | 112.9 dB | S+E | met |
| Output noise 20 Hz to 20 kHz, 20 kHz setting | at most 150 uVrms | 118.8 | 119.0 | 119.7 | S+E | met |
| THD, 100 mVpp at 1 kHz, 10 kHz setting | at most -40 dBc | -58.7 | -55.6 | -60.1 | S+E | met |
| THD, stretch | at most -50 dBc | -58.7 | -55.6 | -60.1 | S+E | met |
| Wake-up, 4 kHz setting | at most 1000 us | 522 | 674 | 441 | S+E | met |
| Wake-up, 10 kHz setting | at most 1000 us | 217 | 290 | 171 | S+E | met |
| Wake-up, 20 kHz setting | at most 1000 us | 116 | 163 | 81 | S+E | met |
| Supply current, 20 kHz setting | at most 20 uA, typical | 3.54 uA | | | S+E | met |
| Power-down current, divider included | at most 1 uA, fast | | | 0.457 uA | S+E | met |
| Held capacitor offset in power-down | at most 10 mV | 0.064 mV | 0.056 mV | 0.078 mV | S+E | met |
| 1 kHz gain after wake-up, 20 kHz setting | -0.5 to 0.5 dB, typical | -0.129 dB | | | S+E | met |
| 1 kHz over 50 kHz output, equal tones | at least 30 dB | 47.9 dB | 60.6 dB | 40.5 dB | S+E | met |
| Phase margin, followers and buffer | at least 60 deg | 87.1 | 87.7 | 87.5 | S+E | met |
| Biquad Q over design | at most 1.5 | 1.021 | 1.003 | 1.034 | S+E | met |
| Biquad Q over design, 16 samples at typical | at most 1.5 | 1.012 to 1.051 | | | S+E | met |
| Step residue after six cutoff periods (project row) | at most 5 % | 1.59 % | 2.09 % | 1.47 % | S+E | met |
| Bias start-up | at most 200 us | 59.3 | 71.3 | 59.8 | S+E | met |
| Control bench failures, reset unknowns | 0 | 0, 0 | | | RTL and gates, Icarus | met (Icarus) |
| Model cutoff error, 4 kHz setting (Verilog-A against transistors) | at most 3 % | 0.072 % | 0.037 % | 0.076 % | model against S+E | met |
| Model cutoff error, 10 kHz setting | at most 3 % | 0.062 % | 0.020 % | 0.077 % | model against S+E | met |
| Model cutoff error, 20 kHz setting | at most 3 % | 0.055 % | 0.013 % | 0.072 % | model against S+E | met |
| Control setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | | 58.64 ns | 59.46 ns | routed logic | met (flow) |
| Control hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | | 0.366 ns | 0.135 ns | routed logic | met (flow) |
| Control routing DRC violations | 0 | 0 | | | routed logic | met (flow) |

The model rows compare the Verilog-A model (model/ota_model.va, parameters from the model
bench at the same corner) with the transistors. The flow rows come from the stock OpenROAD
flow on the control logic, timed at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty one at a time. The full datasheet, with every figure's source and the model
records, is doc/datasheet.rst.

The rows that are not met stand in signoff/pending with their reasons, and CI prints that
list after every run. The mismatch rows at the slow and fast corners and the
passband row are missed after three recorded attempts each (doc/design_review.rst, R1 and
R2). At the fast corner the bias pair's cascode sets gm R, so the shared part of the tail
current has 3.1 % sigma there, against 1.3 % at typical. At the crossings of transistors
against passives the untrimmed cutoff leaves its window, because no single centring covers
both ends of that spread. Those runs are recorded in doc/design_review.rst (finding 7).

The magnitude response of the three settings at the three corners is shown below
(schematic with biquad_high_q extracted, written by tools/plot_datasheet.py from the
response bench).

![Magnitude response of the three settings](doc/response.png)

The last biquad, biquad_high_q, is drawn (tools/layout/biquad_high_q.py, `make layout`).
It passes the KLayout and Magic DRC and matches its schematic in LVS, and its own
configuration, signoff/biquad_high_q.toml, simulates the extracted block on the schematic
control, bias, bank and reference. The figures of that run (`signoff run
signoff/biquad_high_q.toml`, SIGNOFF PASS) are listed below.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| Q over design, extracted biquad_high_q | at most 1.5 | 1.020 | 1.003 | 1.034 | met |
| Area | | 45442 um2 | | | |
| Extracted wiring capacitance | | 1009 fF | | | |

Each OTA is one row of devices under its own routing channel, with the input pair as
common-centroid two-finger units and the NMOS loads and copies interleaved. The 24 MIM
units of C1 and C2 share one centroid inside a ring of dummies (`make layout-plot` redraws
the picture). The planted layout fault, one C1 unit joined to the output strap, is caught
by LVS.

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
`make plot` redraws the datasheet's curves in doc/ (it needs the model records) and `make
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
