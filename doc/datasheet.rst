Drift-Sieve datasheet
=====================

1. Description
--------------

Drift-Sieve is a sixth-order Butterworth Gm-C anti-aliasing low-pass hard macro on
SKY130 for the audio ADC of a sensor chip. Three cutoff settings of 4, 10 and 20 kHz are
selected by a static code, and the macro holds them from 0 to 70 C and from 1.62 to
1.98 V without trimming. In power-down every integrating capacitor is held at mid-rail,
so the filter wakes into its running state in a bounded time. The macro is built with the
kit's 1.8 V MOS devices, cap_mim_m3_1 capacitors and res_high_po resistors, and its
control logic is sky130_fd_sc_hd cells placed and routed by the stock OpenROAD flow.

The filter is three biquads in rising Q. Each biquad is two equal weak-inversion OTAs, an
integrator into C1 and a follower into C2, and all six OTAs share one tail gate voltage
(vtune). A beta multiplier sets the unit current and a binary bank scales it to 2, 5 or
10 units, so the cutoff tracks 1 / (R C) of the kit's resistor and MIM capacitor.

::

    in ─(10 kΩ)─► biquad_low_q ─► biquad_mid_q ─► biquad_high_q ─► out (2 pF)
      Q = 0.518        ▲          Q = 0.707  ▲       Q = 1.932  ▲
                       └───────── vtune (2, 5 or 10 units) ─────┘
      bias (beta multiplier, re-arming start-up) ─► bank (1, 2, 4, 8 units) ─► vtune master
      sel1, sel0, pd_n ─► control (sky130_fd_sc_hd) ─► bank enables, hold, run
      divider (res_high_po) ─► unity buffer ─► vcm ─► hold switches, vtune master

The circuit and its budgets are described in doc/design.rst, and the review of the plan
in doc/design_review.rst.

2. Pins
-------

The macro has one supply and the pins below.

==========  =========  ==========================================================
Pin         Direction  Description
==========  =========  ==========================================================
vdd, vss    supply     1.62 to 1.98 V
in          input      Signal at mid-rail, driven through 10 kΩ
out         output     Filter output, static 2 pF load
sel1, sel0  input      Static setting code: 00 4 kHz, 01 10 kHz, 10 and 11 20 kHz
pd_n        input      Power-down, active low
==========  =========  ==========================================================

3. Operating conditions
-----------------------

3.1 Absolute ratings
~~~~~~~~~~~~~~~~~~~~

The macro contains only the kit's 1.8 V devices, so its absolute ratings are those of
the kit's 1.8 V MOS devices and no stress beyond the recommended range was simulated.
No pin may be driven beyond the supply rails.

3.2 Recommended operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro is specified under the conditions below.

====================================  ==============  ==============================
Condition                             Value           Note
====================================  ==============  ==============================
Supply vdd                            1.62 to 1.98 V
Junction temperature                  0 to 70 C
Input common mode                     vdd / 2         driven through 10 kΩ
Output load                           2 pF            static
sel1, sel0, pd_n                      0 or vdd        driven through 1 kΩ or less
Power-down after the supply settles   at least 0.6 ms before pd_n rises
====================================  ==============  ==============================

The setting and power-down pins must be driven to a rail at all times. Left at mid-rail,
the input gates of the control logic draw about 28 µA at the fast corner, which is 60
times the power-down budget. vcm charges the held capacitors (about 85 pF) through the
divider alone in power-down, so the macro must stay in power-down for 0.6 ms after the
supply has settled before it is woken.

4. Electrical characteristics
-----------------------------

The table below holds every row of the specification over the locked corners, with its
minimum, typical and maximum. The corners are typical (tt, 1.8 V, 27 C), slow (ss,
1.62 V, 0 C, high resistors and capacitors) and fast (ff, 1.98 V, 70 C, low resistors and
capacitors). The source column gives where a figure comes from:

- S+E: transistor netlists of every block, with junction areas and estimated wire loads,
  and biquad_high_q as its extracted layout (capacitance only). The run is ``signoff run
  signoff/drift_sieve.toml`` (CI).
- E: biquad_high_q extracted, on the schematic control, bias, bank and reference, from
  ``signoff run signoff/biquad_high_q.toml`` (CI).
- M: the Verilog-A model with its parameters from the model bench at the same corner,
  from ``make model-records``.
- F: the routed control logic, from the flow bench of ``signoff run
  signoff/drift_sieve.toml`` (CI).

Min and max are the lowest and highest of the three corners, and typical is the typical
corner. Figures are from the runs of 2026-12-24 on the commit that carries this datasheet.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 8 12

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Source
     - Unit
   * - Cutoff, 4 kHz setting
     - 3000 to 5000
     - 3178
     - 4053
     - 4685
     - S+E
     - Hz
   * - Cutoff, 10 kHz setting
     - 7500 to 12500
     - 8000
     - 10198
     - 11784
     - S+E
     - Hz
   * - Cutoff, 20 kHz setting
     - 15000 to 25000
     - 15942
     - 20315
     - 23497
     - S+E
     - Hz
   * - Cutoff, code 11
     - 15000 to 25000
     - 15942
     - 20315
     - 23497
     - S+E
     - Hz
   * - 20 kHz to 4 kHz cutoff ratio (stretch)
     - 4.9 to 5.1
     - 5.013
     - 5.013
     - 5.017
     - S+E
     -
   * - Passband against Butterworth, 0.1 to 1.5 fc (project row, missed)
     - at most 0.5
     - 0.31
     - 0.31
     - 0.58
     - S+E
     - dB
   * - Attenuation at 160 kHz, 20 kHz setting
     - at least 60
     - 112.9
     - 121.8
     - 127.1
     - S+E
     - dB
   * - Output noise, 20 Hz to 20 kHz, 20 kHz setting (.noise)
     - at most 150
     - 118.8
     - 118.8
     - 119.7
     - S+E
     - µVrms
   * - THD, 100 mVpp at 1 kHz, 10 kHz setting
     - at most -40 (stretch -50)
     - -60.1
     - -58.7
     - -55.6
     - S+E
     - dBc
   * - Wake-up to within 2 mV of the running level, 4 kHz setting
     - at most 1000
     - 441
     - 522
     - 674
     - S+E
     - µs
   * - Wake-up, 10 kHz setting
     - at most 1000
     - 171
     - 217
     - 290
     - S+E
     - µs
   * - Wake-up, 20 kHz setting
     - at most 1000
     - 81
     - 116
     - 163
     - S+E
     - µs
   * - Supply current, 20 kHz setting (typical only)
     - at most 20
     -
     - 3.54
     -
     - S+E
     - µA
   * - Power-down current, divider included (fast only)
     - at most 1
     -
     -
     - 0.457
     - S+E
     - µA
   * - Held capacitor offset from mid-rail in power-down
     - at most 10
     - 0.056
     - 0.064
     - 0.078
     - S+E
     - mV
   * - 1 kHz gain after wake-up, 20 kHz setting (typical only)
     - -0.5 to 0.5
     -
     - -0.129
     -
     - S+E
     - dB
   * - 1 kHz over 50 kHz output, equal tones
     - at least 30
     - 40.5
     - 47.9
     - 60.6
     - S+E
     - dB
   * - Phase margin, followers and reference buffer
     - at least 60
     - 87.1
     - 87.1
     - 87.7
     - S+E
     - deg
   * - Biquad Q over design
     - at most 1.5
     - 1.003
     - 1.021
     - 1.034
     - S+E
     -
   * - Biquad Q over design, extracted biquad_high_q alone
     - at most 1.5
     - 1.003
     - 1.020
     - 1.034
     - E
     -
   * - Step residue after six cutoff periods (project row)
     - at most 5
     - 1.47
     - 1.59
     - 2.09
     - S+E
     - %
   * - Bias start-up
     - at most 200
     - 59.3
     - 59.3
     - 71.3
     - S+E
     - µs
   * - Model cutoff error, 4 kHz setting
     - at most 3
     - 0.037
     - 0.072
     - 0.076
     - S+E, M
     - %
   * - Model cutoff error, 10 kHz setting
     - at most 3
     - 0.020
     - 0.062
     - 0.077
     - S+E, M
     - %
   * - Model cutoff error, 20 kHz setting
     - at most 3
     - 0.013
     - 0.055
     - 0.072
     - S+E, M
     - %
   * - Control testbench failures, reset unknowns (Icarus)
     - 0
     -
     - 0, 0
     -
     - RTL, gates
     -
   * - Worst setup slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 58.64
     -
     - 59.46
     - F
     - ns
   * - Worst hold slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 0.135
     -
     - 0.366
     - F
     - ns
   * - Routing DRC violations after detailed routing
     - 0
     -
     - 0
     -
     - F
     -

The noise is an estimate from .noise, because ngspice devices are silent in transient.
The flow times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of
sky130_fd_sc_hd, one at a time. These are the kit's timing corners nearest to the locked
ones, and they are wider than them.

5. Mismatch
-----------

Mismatch rows use 16 fixed-seed samples of the kit's device mismatch (S+E, ``signoff run
signoff/drift_sieve.toml``). The table below gives the mean and sigma of the cutoff over
the samples at each corner, and the lowest and highest sample.

=======  =======  ========  ========  =======  =================
Corner   Setting  Mean      Sigma     Sigma    Samples
=======  =======  ========  ========  =======  =================
typical  4 kHz    4062  Hz  77  Hz    1.89 %   3926 to 4185 Hz
typical  10 kHz   10197 Hz  153 Hz    1.50 %   9898 to 10418 Hz
typical  20 kHz   20325 Hz  316 Hz    1.55 %   19688 to 20795 Hz
slow     4 kHz    3186  Hz  68  Hz    2.13 %   3063 to 3297 Hz
slow     10 kHz   7999  Hz  135 Hz    1.68 %   7736 to 8198 Hz
slow     20 kHz   15950 Hz  277 Hz    1.73 %   15391 to 16358 Hz
fast     4 kHz    4675  Hz  141 Hz    3.03 %   4499 to 5097 Hz
fast     10 kHz   11742 Hz  343 Hz    2.92 %   11252 to 12707 Hz
fast     20 kHz   23422 Hz  685 Hz    2.92 %   22424 to 25349 Hz
=======  =======  ========  ========  =======  =================

Over the same samples at typical, the worst biquad Q over its design value has a mean of
1.030 and a sigma of 0.012 (1.012 to 1.051), and every sample meets its row. The 20 kHz
cutoff at typical meets its window in every sample.

The rows of mean and 3 sigma at slow and fast are missed after three recorded attempts
each (doc/design_review.rst, R1, and signoff/drift_sieve.toml, out_of_reach). Their best
figures are 2982 Hz (mean less 3 sigma, 4 kHz setting, slow) and 5100, 12769 and
25476 Hz (mean plus 3 sigma, fast). The OTAs' own 4/4 and 4/8 mirrors give about 2 % of
gm sigma each (ota_phase, 16 samples), and at fast the bias pair's cascode sets gm R, so
the shared part of the tail current has 3.1 % sigma there, against 1.3 % at typical.

6. Crossing corners
-------------------

The corners that cross the locked ones are run once outside CI (``make crossings``,
schematic with biquad_high_q extracted). The table below gives the 20 kHz cutoff, whose
window is 15 to 25 kHz. The 4 and 10 kHz settings miss at the same crossings.

=================================  =========  ========
Crossing                           Cutoff     Result
=================================  =========  ========
ss, 0 C, 1.98 V                    16829 Hz   met
ff, 70 C, 1.62 V                   21513 Hz   met
tt, high passives, 0 C             16035 Hz   met
ss, low passives, 0 C, 1.62 V      27812 Hz   missed
tt, low passives, 0 C              27938 Hz   missed
tt, low passives, 70 C             26168 Hz   missed
ff, high passives, 70 C, 1.98 V    12957 Hz   missed
tt, high passives, 70 C            14998 Hz   missed
=================================  =========  ========

Transistors against passives move the untrimmed cutoff beyond its window, because the
resistor and MIM corners alone span about 0.82 to 1.26 of nominal and the centring cannot
cover both ends. The master-slave tuning loop that trims the cutoff against the ADC clock
is the remedy and is later work. Start-up, phase margin, Q and the step residue are met
at every crossing, and the passband row at two of them.

7. Power-down and wake-up
-------------------------

When pd_n is low the bias, bank and buffer are off, C1 and C2 of every biquad are held
at vcm through transmission gates, and only the divider draws current (0.457 µA at fast).
When pd_n rises, the bias restarts through its re-arming kick and the filter wakes from
the held state. With the input 50 mV above mid-rail, the wake-up time runs from pd_n
rising to the last time the output is more than 2 mV from its running level, which a run
of its own takes from the running operating point. The curves
below are from ``make plot`` (tools/plot_datasheet.py, bench wake_trace, typical,
schematic with biquad_high_q extracted).

.. image:: wake.png

8. Typical curves
-----------------

The curves below are written by tools/plot_datasheet.py (``make plot``) from the
response, noise_density and wake_trace benches at the locked corners, and from the model
records. Each names its source in its title.

The response of the three settings at the three corners (schematic with biquad_high_q
extracted). Above about 100 kHz the stopband flattens at -120 to -140 dB, where the
signal reaches the output past the filter through the device capacitances.

.. image:: response.png

The output noise density of each setting at the three corners (.noise, schematic with
biquad_high_q extracted). Flicker noise dominates below 100 Hz. Over 20 Hz to 20 kHz the
4 and 10 kHz settings integrate 127 and 132 µVrms at typical and 145 and 149 µVrms at
fast, against 119 µVrms in the 20 kHz setting that the noise row judges.

.. image:: noise.png

THD against input amplitude in the 10 kHz setting at 1 kHz (behavioural model, section 10).

.. image:: thd_amplitude.png

9. Layout
---------

biquad_high_q is drawn by tools/layout/biquad_high_q.py. Its two OTAs are rows of devices
with common-centroid input pairs, and the 24 MIM units of C1 and C2 share one centroid
inside a ring of dummies. It is 255.7 by 177.7 µm (45442 µm²) and carries 1009 fF of
extracted wiring capacitance. It passes the KLayout and Magic DRC and matches its
schematic in LVS (``signoff run signoff/biquad_high_q.toml``, SIGNOFF PASS).

.. image:: biquad_high_q.png

10. Behavioural model
---------------------

10.1 Model
~~~~~~~~~~

The model is model/ota_model.va, compiled by OpenVAF, and the cascade in
model/drift_sieve_model.sp. The OTA is a weak-inversion pair whose output current is
copy · itail · tanh(vd / (2 n UT)), taken through one pole (tau) for the mirror's excess
phase. The tail current rolls off as the inputs approach vdd, and the output copies as the
output approaches a rail. The OTA also has its output conductance and pin capacitances.
The biquads carry C1 and C2 as the node totals of their netlists at the corner: MIM units
and estimated wiring for biquad_low_q and biquad_mid_q, and the extracted netlist for
biquad_high_q, including its 30 fF from C1 to the output.

The model bench (tools/model_bench.py, CI) simulates the OTA with the control, bias, bank
and reference in each setting at the corner and takes gm, the output conductance, the
tail current, the copy ratio, n, the phase at w0 and the pin capacitances from it. The
large-signal roll-offs are taken in the 10 kHz setting and used in all three. The bench
then runs the model's .ac and the transistors' .ac of the macro at the same corner. The
parameters found at typical are listed below.

=========  ========  ======  =====  ==============  ========  ============
Setting    itail     copy    n      gm              gout      Phase at w0
=========  ========  ======  =====  ==============  ========  ============
4 kHz      46.2 nA   0.525   1.53   0.307 µS        1.53 nS   -1.38 deg
10 kHz     119.7 nA  0.519   1.56   0.768 µS        3.74 nS   -1.50 deg
20 kHz     245.8 nA  0.515   1.60   1.525 µS        7.13 nS   -1.60 deg
=========  ========  ======  =====  ==============  ========  ============

10.2 Agreement
~~~~~~~~~~~~~~

The model's cutoff is within 0.08 % of the transistors' in every setting at every locked
corner (table of section 4). The table below gives both cutoffs.

=========  ======================  ======================  ======================
Setting    Typical (S+E / M)       Slow (S+E / M)          Fast (S+E / M)
=========  ======================  ======================  ======================
4 kHz      4052.5 / 4049.6 Hz      3177.8 / 3176.7 Hz      4684.6 / 4681.0 Hz
10 kHz     10197 / 10191 Hz        7999.1 / 7997.5 Hz      11784 / 11775 Hz
20 kHz     20314 / 20303 Hz        15942 / 15940 Hz        23496 / 23479 Hz
=========  ======================  ======================  ======================

10.3 Records on the model
~~~~~~~~~~~~~~~~~~~~~~~~~

The records below come from ``make model-records`` (tools/model_records.py, run of
2026-12-24), which runs the model bench at each locked corner and then the model alone.
They are not part of CI. The stopband of every setting from 100 Hz to 1 MHz is given
below as attenuation from the 100 Hz gain.

=======  =======  =========  ==========  ==========  ========  =====================
Corner   Setting  Cutoff     At 160 kHz  At 500 kHz  At 1 MHz  Least above 160 kHz
=======  =======  =========  ==========  ==========  ========  =====================
typical  4 kHz    4045 Hz    208.0 dB    319.4 dB    371.1 dB  208.0 dB
typical  10 kHz   10177 Hz   146.6 dB    228.8 dB    298.0 dB  146.6 dB
typical  20 kHz   20278 Hz   107.9 dB    176.6 dB    231.8 dB  107.9 dB
slow     4 kHz    3176 Hz    224.1 dB    336.4 dB    387.3 dB  224.1 dB
slow     10 kHz   7994 Hz    159.9 dB    245.8 dB    318.6 dB  159.9 dB
slow     20 kHz   15934 Hz   120.4 dB    191.2 dB    248.8 dB  120.4 dB
fast     4 kHz    4674 Hz    199.3 dB    308.9 dB    361.9 dB  199.3 dB
fast     10 kHz   11758 Hz   139.1 dB    220.0 dB    288.2 dB  139.1 dB
fast     20 kHz   23445 Hz   100.6 dB    168.7 dB    223.1 dB  100.6 dB
=======  =======  =========  ==========  ==========  ========  =====================

The model's stopband falls without a notch in every case, so its least attenuation from
160 kHz to 1 MHz is the one at 160 kHz. The model has no path past the filter, so its
stopband keeps falling where the transistors' flattens at -120 to -140 dB (section 8). At 160 kHz in the 20 kHz setting
the model gives 107.9 dB at typical and 100.6 dB at fast, against 121.8 and 112.9 dB on
the transistors, so the model is the more pessimistic there.

THD against input amplitude at 1 kHz in the 10 kHz setting, with harmonics 2 to 5 taken
as in the thd bench, reaches -40 dBc at 501 mVpp at typical, 334 mVpp at slow and
691 mVpp at fast. At 100 mVpp the model gives -69.1, -62.0 and -73.3 dBc, against -58.7,
-55.6 and -60.1 dBc on the transistors. The model carries the pair's tanh and the tail
and output roll-offs but no nonlinearity of the mirrors and output conductance, so its
THD at small amplitudes is about 10 dB low. With the 20 kHz setting's 119 µVrms of noise
(S+E) and the -40 dBc amplitude of the model (177 mVrms at typical, 118 mVrms at slow),
the dynamic range is about 63 dB at typical and 60 dB at slow.

The output spectrum of the 100 mVpp, 1 kHz case at typical (model) is given below. The
fundamental is 49.20 mV.

========  ======
Harmonic  Level
========  ======
2         -96.5 dBc
3         -69.6 dBc
4         -84.4 dBc
5         -80.7 dBc
6         -77.4 dBc
7         -74.6 dBc
8         -72.4 dBc
9         -70.3 dBc
========  ======

The model's numerical floor in this transient, with the tanh made linear, is a harmonic
of about 6 µV, so harmonics 6 to 9 at about -70 to -77 dBc are at that floor and not the
circuit's.

10.4 A circuit fault that moves the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/output_copy.patch draws the OTA's NMOS output copies with two fingers each,
so the copy is 1:1 for 1:2, in the schematic and in the drawn biquad_high_q. It doubles
every OTA gm, and CI's [[fault]] entry checks that the cutoff_4k row fails at every
corner. At the slow corner, where the cutoff is lowest, it was run once with the model
bench (``signoff sim signoff/drift_sieve.toml ac model --corner slow`` on a patched
copy). The transistors' 4 kHz cutoff moved from 3178 to 6569 Hz and the model's own cutoff
from 3177 to 6554 Hz (+106 %), so the model follows the fault and still agrees within
0.22 %. The model bench itself fails on a broken model: with the tanh's argument missing
its factor 2 (gm doubled in the model alone) it reads 111.6, 112.1 and 112.6 % at typical.

11. Control logic
-----------------

control decodes sel1 and sel0 to the bank enables and gates every enable with pd_n, so a
low pd_n forces them to 0 even while the setting pins are unknown. It drives hold and run
to the switches. rtl/control.sv is mapped to sky130_fd_sc_hd cells by the project's own
synthesis script inside the stock OpenROAD flow (tools/control_flow.sh, flow/control/),
which then places and routes it on a 60 µm square die. The macro simulates the SPICE view
written from the flow's final netlist (11 cells: two inv_1, and3_1, nor2_1, a21oi_1, four
buf_1 and two buf_2). The flow changed no cell, because port buffering is off and no
repair was needed.

The SDC has a 100 ns virtual clock with 20 ns input and output delays. The pins are
static, so the clock only gives the decode a settling budget and the hold check a
reference.

12. Known limits
----------------

- The untrimmed cutoff leaves its window at the crossings of transistors against
  passives (section 6). The master-slave tuning loop addresses it.
- The mean and 3 sigma of the cutoff at slow and fast miss the window (section 5), and
  the passband against Butterworth misses 0.5 dB at slow and fast (0.55 and 0.58 dB).
  Both are project rows, missed after three recorded attempts each.
- At fast the bias pair's cascode sets gm R, which raises the shared sigma to 3.1 %.
- The model's THD at small amplitudes is about 10 dB lower than the transistors', and its
  stopband has no feedthrough floor (section 10.3).
- The follower loop gains of the phase-margin row are taken on schematic probe copies of
  the biquads, because the drawn block exposes no node inside its follower loop.
