# Drift-Sieve

Drift-Sieve is a sixth-order Gm-C anti-aliasing low-pass hard macro on SKY130 for the
audio ADC of a sensor chip's microphone and vibration channel. It has three cutoff
settings of 4, 10 and 20 kHz, meets every row of its specification at the locked corners
(0 C at 1.62 V on slow silicon, 70 C at 1.98 V on fast silicon) and over mismatch, holds
its untrimmed cutoff on slow silicon at 70 C and 1.62 V and on fast silicon at 0 C and
1.98 V, and wakes from power-down in a bounded time. Its transconductors are symmetrical
OTAs, so its output has no systematic offset: without mismatch it sits within 2 mV of an
input at mid-rail in every setting at the locked corners (the offset rows). Mismatch adds
a random offset, which is not specified. By default the cutoff is untrimmed and follows R
Cmim. At the crossings of transistors against passives it then spans 0.68 to 1.37 of each
setting, because the kit's passives alone span 1.69 to 1 against the window's 1.67 to 1.
With tune high the macro trims every OTA's tail current at each wake against a 1.024 MHz
clock, and the tuned cutoff holds within 5 % of each setting at the locked corners and at
the eight crossings. It is transistor-level IP built with the kit's 1.8 V MOS,
cap_mim_m3_1 and res_high_po. The circuit is described in doc/design.rst.

```
 in ─(10 kΩ)─► biquad_low_q ─► biquad_mid_q ─► biquad_high_q ─► out (2 pF)
   Q = 0.518        ▲          Q = 0.707  ▲       Q = 1.932  ▲
                    └───────── vtune (2, 5 or 10 units) ─────┘
   bias (beta multiplier, re-arming start-up) ─► bank (1, 2, 4, 8 units) ─► vtune master
   sel1, sel0, pd_n, tune, clk ─► control (sky130_fd_sc_hd) ─► bank enables, hold, run, trim code, ready
   master (six OTA copies) ─► integrator ─► comparator ─► control (tuned mode only)
   divider (res_high_po) ─► unity buffer ─► vcm ─► hold switches, vtune master
```

## 1. Results

Every figure below but two comes from the run `signoff run signoff/drift_sieve.toml`, which
CI makes on every landing. biquad_high_q is simulated as its extracted layout (capacitance
only) in every bench of the macro, and every other block as its schematic (transistor
netlists with junction areas and estimated wire loads). The source column says "S+E" for
these figures, schematic with biquad_high_q extracted. The model rows compare the
Verilog-A model with S+E in the same run, the flow rows come from the routed control logic
in the same run, and the logic bench runs in Icarus. The follower loop gains of the
phase-margin row are taken on schematic probe copies of the biquads, because the drawn block
exposes no node inside its follower loop (doc/design.rst, section 5). The corners are
typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high resistors and capacitors) and fast
(ff, 1.98 V, 70 C, low resistors and capacitors). Mismatch rows are 16 fixed-seed samples.
The two rows from other runs are the cutoff sigma over 48 samples, a record outside CI
(`signoff sim signoff/drift_sieve.toml ac --corner typical,slow,fast --samples 48`, S+E),
and the cutoff at the two ends of the temperature and supply range, from `signoff run
signoff/extremes.toml` in the same CI.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| Cutoff, 4 kHz setting | 3 to 5 kHz | 3.833 kHz | 3.208 kHz | 4.704 kHz | S+E | met |
| Cutoff, 10 kHz setting | 7.5 to 12.5 kHz | 9.595 kHz | 7.992 kHz | 11.866 kHz | S+E | met |
| Cutoff, 20 kHz setting | 15 to 25 kHz | 19.17 kHz | 15.96 kHz | 23.83 kHz | S+E | met |
| Cutoff, code 11 | 15 to 25 kHz | 19.17 kHz | 15.96 kHz | 23.83 kHz | S+E | met |
| Cutoff, 4 / 10 / 20 kHz, at ss, 70 C, 1.62 V and at ff, 0 C, 1.98 V (signoff/extremes.toml) | 0.75 to 1.25 of the setting | | 3.052 / 7.819 / 15.87 kHz | 4.908 / 12.008 / 23.77 kHz | S+E | met |
| Cutoff, 20 kHz, 16 samples at typical | 15 to 25 kHz | 18.75 to 19.82 kHz | | | S+E | met |
| Cutoff, 4 kHz, mean and 3 sigma at slow and fast (project row) | 3 to 5 kHz | | 3.013 kHz low end | 4.947 kHz high end | S+E | met |
| Cutoff, 10 kHz, mean and 3 sigma (project row) | 7.5 to 12.5 kHz | | 7.580 kHz low end | 12.387 kHz high end | S+E | met |
| Cutoff, 20 kHz, mean and 3 sigma (project row) | 15 to 25 kHz | | 15.18 kHz low end | 24.80 kHz high end | S+E | met |
| Cutoff sigma, 48 samples, 4 / 10 / 20 kHz (record outside CI) | target 1 % | 1.81 / 1.65 / 1.49 % | 1.97 / 1.81 / 1.64 % | 1.62 / 1.47 / 1.32 % | S+E | over target |
| 20 kHz to 4 kHz ratio (stretch) | 4.9 to 5.1 | 5.003 | 4.976 | 5.066 | S+E | met |
| Passband against Butterworth, 0.1 to 1.5 fc (project row) | at most 0.5 dB | 0.12 dB | 0.34 dB | 0.44 dB | S+E | met |
| Passband, every one of 16 samples (project row) | at most 1.0 dB | | 0.85 dB worst | 0.75 dB worst | S+E | met |
| Attenuation at 160 kHz, 20 kHz setting | at least 60 dB | 134.4 dB | 124.5 dB | 114.5 dB | S+E | met |
| Attenuation at 160 kHz with the 5 fF coupling budget (project row) | at least 60 dB | 76.9 dB | 77.8 dB | 76.0 dB | S+E | met |
| Output noise 20 Hz to 20 kHz, 20 kHz setting | at most 150 uVrms | 77.6 | 76.5 | 72.4 | S+E | met |
| Output noise 20 Hz to 20 kHz, 4 kHz setting (project row) | at most 150 uVrms | 88.8 | 80.4 | 101.5 | S+E | met |
| THD, 100 mVpp at 1 kHz, 10 kHz setting | at most -40 dBc | -66.0 | -63.4 | -69.5 | S+E | met |
| THD, stretch | at most -50 dBc | -66.0 | -63.4 | -69.5 | S+E | met |
| THD, design target of the symmetrical OTA (project row) | at most -60 dBc | -66.0 | -63.4 | -69.5 | S+E | met |
| Output DC minus input DC, every setting (project rows) | -3 to 3 mV | -0.22 to 0.04 mV | -0.61 to -0.25 mV | 0.24 to 0.37 mV | S+E | met |
| Wake-up, 4 kHz setting, input 50 mV above and below mid-rail, tuner left out | at most 1000 us | 639 | 788 | 540 | S+E | met |
| Wake-up, 10 kHz setting, tuner left out | at most 1000 us | 275 | 358 | 220 | S+E | met |
| Wake-up, 20 kHz setting, tuner left out | at most 1000 us | 151 | 211 | 116 | S+E | met |
| Supply current, 20 kHz setting | at most 20 uA, typical | 11.09 uA | | | S+E | met |
| Power-down current, divider included | at most 1 uA, fast | | | 0.498 uA | S+E | met |
| Held capacitor offset in power-down | at most 10 mV | 0.024 mV | 0.276 mV | 0.118 mV | S+E | met |
| 1 kHz gain after wake-up, 20 kHz setting | -0.5 to 0.5 dB, typical | -0.029 dB | | | S+E | met |
| 1 kHz over 50 kHz output, equal tones | at least 30 dB | 51.0 dB | 60.7 dB | 39.7 dB | S+E | met |
| Phase margin, followers and buffer | at least 60 deg | 83.4 | 84.3 | 82.3 | S+E | met |
| Biquad Q over Butterworth, largest | at most 1.5 | 1.059 | 1.052 | 1.069 | S+E | met |
| Biquad Q over Butterworth, smallest (project row) | at least 0.9 | 0.970 | 0.962 | 0.974 | S+E | met |
| Biquad Q over Butterworth, 16 samples at typical | at most 1.5 | 1.035 to 1.087 | | | S+E | met |
| Step residue after six cutoff periods, both polarities (project row) | at most 5 % | 0.63 % | 1.33 % | 0.28 % | S+E | met |
| Bias start-up, tuner left out | at most 200 us | 89.1 | 125.8 | 69.4 | S+E | met |
| Bias pair, resistor-side device VSD (project row) | at least 4 UT | 13.8 | 20.6 | 6.8 | S+E | met |
| vtune master pair VSD, every setting (project row) | at least 4 UT | 18.9 | 32.1 | 6.2 | S+E | met |
| Control bench failures, reset unknowns | 0 | 0, 0 | | | RTL and gates, Icarus | met (Icarus) |
| Model cutoff error, 4 kHz setting (Verilog-A against transistors) | at most 3 % | 0.059 % | 0.057 % | 0.069 % | model against S+E | met |
| Model cutoff error, 10 kHz setting | at most 3 % | 0.077 % | 0.073 % | 0.089 % | model against S+E | met |
| Model cutoff error, 20 kHz setting | at most 3 % | 0.103 % | 0.095 % | 0.123 % | model against S+E | met |
| Control setup slack at 967 ns, slow and fast Liberty, 5 % derate | at least 0 ns | | 486.7 ns | 487.1 ns | routed logic | met (flow) |
| Control hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | | 0.510 ns | 0.186 ns | routed logic | met (flow) |
| Control routing DRC violations | 0 | 0 | | | routed logic | met (flow) |
| Tuned cutoff, 4 kHz setting (project row) | 3.8 to 4.2 kHz | 3.965 kHz | 4.096 kHz | 3.928 kHz | S+E, tuned bench | met |
| Tuned cutoff, 10 kHz setting (project row) | 9.5 to 10.5 kHz | 10.018 kHz | 10.068 kHz | 9.949 kHz | S+E, tuned bench | met |
| Tuned cutoff, 20 kHz setting (project row) | 19 to 21 kHz | 20.29 kHz | 20.51 kHz | 20.16 kHz | S+E, tuned bench | met |
| Tuned cutoff, 4 kHz, mean and 3 sigma over 16 samples (project row) | 3.7 to 4.3 kHz | | 3.913 to 4.254 kHz | 3.768 to 4.089 kHz | S+E, tuned bench | met |
| Tuned cutoff at the eight crossings, 4 / 10 / 20 kHz (signoff/crossings.toml) | within 5 % | 3.886 to 4.129, 9.746 to 10.147, 19.80 to 20.92 kHz | | | S+E, tuned bench | met |
| Wake-up with tuning, 4 / 10 / 20 kHz (project rows) | at most 1000 us | 642 / 285 / 166 | 678 / 339 / 227 | 571 / 263 / 125 | S+E, tuned bench | met |
| Tuning time, first code change to ready (project rows) | at most 250 us | 234 | 234 | 234 | S+E, tuned bench | met |
| Supply current while tuning, mean from bias_ok to ready (bias start-up included), 20 kHz setting (project row) | at most 20 uA, typical | 19.8 uA | | | S+E, tuned bench | met |
| Settling after a supply ramp with pd_n high (project rows) | at most 1000 us | | | | S+E, power-on bench | pending |

The wake-up and bias start-up figures were taken with the tuner left out. With the tuner in
place the bias settles later and the 10 and 20 kHz settings wake later, within the 1000 us
row. The supply figure while tuning is a mean from bias_ok to ready, which includes the bias
start-up; while the trials run the macro draws more. The specification's supply row is the
running current.

The untrimmed cutoff falls with temperature by about 0.07 %/K in the 4 kHz setting and by
under 0.01 %/K in the 20 kHz setting, and rises by 1.4 to 1.8 % from 1.62 to 1.98 V, so the
ends of its window lie at slow silicon hot at 1.62 V and fast silicon cold at 1.98 V
(`signoff run signoff/extremes.toml`, S+E). At the locked corners, at those two ends and
at the two crossings of temperature and supply of signoff/crossings.toml (ss, 0 C, 1.98 V
and ff, 70 C, 1.62 V) every setting stays within 3052 to 4908 Hz, 7819 to 12008 Hz and
15.87 to 23.83 kHz.

The drawn Q of each biquad deliberately departs from the Butterworth Q, so that the OTA's
phase brings the passband onto the Butterworth shape (doc/design.rst, section 3.1.2). The
Q rows divide each stage's measured Q by its Butterworth Q.

The model rows compare the Verilog-A model (model/ota_model.va, parameters from the model
bench at the same corner) with the transistors. The flow rows come from the stock OpenROAD
flow on the control logic, timed at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty one at a time. The full datasheet, with every figure's source and the model
records, is doc/datasheet.rst.

Every locked row is met, and `signoff run signoff/drift_sieve.toml` ends SIGNOFF OPEN,
because the project rows that miss stand pending: the settling after a supply ramp with
pd_n high in the 4 kHz and 10 kHz settings, which starts from capacitors at 0 V
(doc/failures.rst, 1.36). THD against amplitude on the transistors (`make thd-sweep`, S+E)
reaches -40 dBc at 566 and 432 mVpp at typical and slow and stays under it up to 700 mVpp
at fast, a dynamic range of 68.2, 66.0 and over 70.7 dB over the 20 kHz setting's noise,
which meets the targets of 380 mVpp and 64 dB at slow. signoff/pending, which CI prints
after every run, holds that row, the parts of the tuned mode not run in CI (the 10 and 20
kHz settings over mismatch, the logic as transistors in a tuning, THD with the clock
running), the shortcuts of the untrimmed benches (the tuner left out, clk as a digital
source) and the figures that miss the design's own targets: the cutoff sigma (1.32 to 1.97
% over 48 samples against 1 %), the passband shape over 48 samples, the shared part of the
tail current, the OTA's effective mirror pole (50 to 61 w0 against 100) and the trim's
steps at the MOS corners and its settling. Each 16-sample sigma carries about 18 % of
uncertainty (doc/failures.rst, 2.21), so the sigma is recorded over 48 samples outside CI
(doc/datasheet.rst, section 5). signoff/crossings.toml ends SIGNOFF OPEN with the
untrimmed rows pending at the crossings of transistors against passives, where the tuned
rows are met, and signoff/extremes.toml ends SIGNOFF PASS.

The stopband figures are for the schematic top level with the extracted biquad_high_q.
The top level is not drawn, and its stopband depends on the coupling there. The drawn top
level must keep less than 5 fF from the input and from the outputs of biquad_low_q and
biquad_mid_q to the output. With 5 fF from each of the three at once the attenuation at
160 kHz is at least 76.0 dB (the coupling row), and with 20 fF each it is 64.9 dB at
typical (benches/coupling.sp with its capacitors at 20 fF, run once on a copy, S+E).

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
| Q over Butterworth, extracted biquad_high_q | at most 1.5 | 0.975 | 0.965 | 0.985 | met |
| Area | | 82916 um2 | | | |

The OTA is drawn by one function of the layout script and placed twice, each time as one
row of devices under its own routing channel. Each side of the input pair is six
two-finger units over two strips (ABBABA and BAABAB) with an off dummy at both ends, so
both sides share one centroid and the same edges. The eight loads and two copies form one
NMOS row, L R L R C D L R L R between dummies, so each copy stands at the centroid of its
own four loads. The copies' two self-cascodes share a strip of their own between dummies,
and the PMOS mirror is one strip ordered diode, output, output, diode between dummies. The
hold switches stand first in their row, so the hold and run lines stay off c1 (0.2 and 0.3
fF of extracted coupling into c1), and vss straps run between the C1 and C2 top-plate
straps. The 28 MIM units of C1 and C2 share one centroid inside a ring of dummies (`make
layout-plot` redraws the picture). The planted layout fault, one C1 unit joined to the
output strap, is caught by LVS.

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
| clk | input | Reference clock, 1.024 MHz +-1 %, from the ADC's clock; may run or stop in power-down and in the untrimmed mode |
| tune | input | Static; taken while the macro is not running and held while it runs. 1 tunes the cutoff to clk at every wake, 0 is the untrimmed mode |
| ready | output | High once tuning is done (tuned mode) or once the macro runs (untrimmed mode); low in power-down |

The setting pins must be driven to a rail at all times. Left at mid-rail in power-down,
the input gates of the control logic draw about 28 uA at the fast corner. After the supply
has settled the macro must stay in power-down for at least 0.6 ms before it is woken,
because vcm charges the held capacitors through the divider alone.

## 3. Use

### 3.1 Tuned mode

With tune high at a wake the macro trims its cutoff to clk and raises ready once done,
400 clock periods (about 391 us) after its bias runs. clk must run at 1.024 MHz from pd_n
rising until ready rises, and may stop afterwards; the clock gate inside the macro is the
only load on clk and is closed after tuning and in power-down. With tune high and no
clock the filter runs near its untrimmed cutoff and ready stays low. With tune low the
macro is the untrimmed filter, its cutoff follows R Cmim, and ready follows the running
state. The code is found afresh at every wake and frozen until the next one, so within a
wake the tuned cutoff moves with temperature and supply.
The method and its budget are in doc/design.rst, section 6.

### 3.2 Commands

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
`make blocks` runs the block testbenches of the bias, the reference, the tail trim, the gm
master and the tuned mode's integrator and comparator (about 30 minutes), and `make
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
| signoff/ | Configurations (the macro, the drawn biquad and the crossings), the copy of the locked limits, the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design, design review, design failures, curves |
