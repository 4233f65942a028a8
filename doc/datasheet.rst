Drift-Sieve datasheet
=====================

1. Description
--------------

Drift-Sieve is a sixth-order Butterworth Gm-C anti-aliasing low-pass hard macro on
SKY130 for the audio ADC of a sensor chip. Three cutoff settings of 4, 10 and 20 kHz are
selected by a static code. The cutoff is untrimmed and follows 1 / (R C) of the kit's
resistor and MIM capacitor. It holds its window at the three locked corners (slow silicon
at 0 C and 1.62 V, typical at 27 C and 1.8 V, fast silicon at 70 C and 1.98 V, section 4)
and over mismatch there (section 5). Where the transistor and passive corners cross, the
untrimmed cutoff spans 0.68 to 1.38 of each setting and leaves its window at four of the
eight crossings (section 6), because the passives alone span 1.70 to 1 against the
window's 1.67 to 1. A tuned mode that trims the cutoff against the ADC clock is later
work. In power-down every integrating capacitor is held at mid-rail, so the filter wakes
into its running state in a bounded time. The macro is built with the kit's 1.8 V MOS
devices, cap_mim_m3_1 capacitors and res_high_po resistors, and its control logic is
sky130_fd_sc_hd cells placed and routed by the stock OpenROAD flow.

The filter is three biquads in rising Q with Ceq = 20 pF each. Each biquad is two equal
single-ended weak-inversion OTAs, an integrator into C1 and a follower into C2, and all
six OTAs share one tail gate voltage (vtune). A beta multiplier sets the unit current and
a binary bank scales it to 2, 5 or 10 units, so the cutoff tracks 1 / (R C).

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

====================================  ================  ==============================
Condition                             Value             Note
====================================  ================  ==============================
Supply vdd                            1.62 to 1.98 V
Junction temperature                  0 to 70 C
Input common mode                     vdd / 2           driven through 10 kΩ
Output load                           2 pF              static
sel1, sel0, pd_n                      0 or vdd          driven through 1 kΩ or less
Power-down after the supply settles   at least 0.6 ms   before pd_n rises
====================================  ================  ==============================

The setting and power-down pins must be driven to a rail at all times. Left at mid-rail,
the input gates of the control logic draw about 28 µA at the fast corner, which is 60
times the power-down budget. vcm charges the held capacitors (136 pF of MIM) through the
divider alone in power-down, so the macro must stay in power-down for 0.6 ms after the
supply has settled before it is woken. Woken 0.6 ms after the supply ramp at slow in the
4 kHz setting (late_wake, ``make review``, S+E), vcm starts at 0.766 V against its settled
0.863 V and the output is within 2 mV of its running level after 823 µs, inside the
1000 µs of the wake-up row.

4. Electrical characteristics
-----------------------------

The table below holds every row of the specification at the locked corners, with its
minimum, typical and maximum. The rows over mismatch are given in section 5. The corners
are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high resistors and capacitors) and
fast (ff, 1.98 V, 70 C, low resistors and capacitors). The source column gives where a
figure comes from:

- S+E: transistor netlists of every block, with junction areas and estimated wire loads,
  and biquad_high_q as its extracted layout (capacitance only). The top level is a
  schematic. The run is ``signoff run signoff/drift_sieve.toml`` (CI, SIGNOFF PASS).
- E: biquad_high_q extracted, on the schematic control, bias, bank and reference, from
  ``signoff run signoff/biquad_high_q.toml`` (CI, SIGNOFF PASS).
- M: the Verilog-A model with its parameters from the model bench at the same corner,
  from the model bench of ``signoff run signoff/drift_sieve.toml`` and again from
  ``make model-records``, which gave the same figures.
- F: the routed control logic, from the flow bench of ``signoff run
  signoff/drift_sieve.toml`` (CI).

Min and max are the lowest and highest of the three corners, and typical is the typical
corner. Every row is met. Figures are from the runs of 2026-12-25.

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
     - 3206
     - 3822
     - 4640
     - S+E
     - Hz
   * - Cutoff, 10 kHz setting
     - 7500 to 12500
     - 8037
     - 9596
     - 11666
     - S+E
     - Hz
   * - Cutoff, 20 kHz setting
     - 15000 to 25000
     - 16191
     - 19322
     - 23522
     - S+E
     - Hz
   * - Cutoff, code 11
     - 15000 to 25000
     - 16191
     - 19322
     - 23522
     - S+E
     - Hz
   * - 20 kHz to 4 kHz cutoff ratio (stretch)
     - 4.9 to 5.1
     - 5.050
     - 5.056
     - 5.070
     - S+E
     -
   * - Passband against Butterworth, 0.1 to 1.5 fc (project row)
     - at most 0.5
     - 0.22
     - 0.22
     - 0.45
     - S+E
     - dB
   * - Attenuation at 160 kHz, 20 kHz setting
     - at least 60
     - 106.3
     - 118.2
     - 125.7
     - S+E
     - dB
   * - Attenuation at 160 kHz with 5 fF from in, biquad_low_q and biquad_mid_q onto out (project row)
     - at least 60
     - 76.6
     - 77.4
     - 78.4
     - S+E
     - dB
   * - Output noise, 20 Hz to 20 kHz, 20 kHz setting (.noise)
     - at most 150
     - 81.6
     - 85.0
     - 85.0
     - S+E
     - µVrms
   * - THD, 100 mVpp at 1 kHz, 10 kHz setting
     - at most -40 (stretch -50)
     - -59.1
     - -57.8
     - -55.6
     - S+E
     - dBc
   * - Wake-up to within 2 mV of the running level, 4 kHz setting
     - at most 1000
     - 447
     - 564
     - 696
     - S+E
     - µs
   * - Wake-up, 10 kHz setting
     - at most 1000
     - 182
     - 243
     - 319
     - S+E
     - µs
   * - Wake-up, 20 kHz setting
     - at most 1000
     - 105
     - 132
     - 186
     - S+E
     - µs
   * - Supply current, 20 kHz setting (typical only)
     - at most 20
     -
     - 10.12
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
     - 0.110
     - 0.110
     - 0.600
     - S+E
     - mV
   * - 1 kHz gain after wake-up, 20 kHz setting (typical only)
     - -0.5 to 0.5
     -
     - 0.013
     -
     - S+E
     - dB
   * - 1 kHz over 50 kHz output, equal tones
     - at least 30
     - 40.1
     - 50.3
     - 59.6
     - S+E
     - dB
   * - Phase margin, followers and reference buffer
     - at least 60
     - 82.3
     - 83.5
     - 84.5
     - S+E
     - deg
   * - Largest biquad Q over design
     - at most 1.5
     - 1.009
     - 1.011
     - 1.015
     - S+E
     -
   * - Smallest biquad Q over design (project row)
     - at least 0.9
     - 0.983
     - 0.988
     - 0.993
     - S+E
     -
   * - Biquad Q over design, extracted biquad_high_q alone
     - at most 1.5
     - 0.998
     - 1.006
     - 1.013
     - E
     -
   * - Step residue after six cutoff periods (project row)
     - at most 5
     - 0.19
     - 0.21
     - 0.42
     - S+E
     - %
   * - Bias start-up
     - at most 200
     - 65.6
     - 80.8
     - 117.8
     - S+E
     - µs
   * - Bias pair VSD, smaller device, 20 kHz setting (project row)
     - at least 4
     - 5.64
     - 12.67
     - 19.57
     - S+E
     - UT
   * - vtune master pair VSD, every setting (project row)
     - at least 4
     - 5.87
     - 18.40
     - 31.47
     - S+E
     - UT
   * - Model cutoff error, 4 kHz setting
     - at most 3
     - 0.049
     - 0.049
     - 0.061
     - S+E, M
     - %
   * - Model cutoff error, 10 kHz setting
     - at most 3
     - 0.092
     - 0.092
     - 0.106
     - S+E, M
     - %
   * - Model cutoff error, 20 kHz setting
     - at most 3
     - 0.060
     - 0.071
     - 0.110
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

The stopband rows are for the schematic top level with the extracted biquad_high_q. The
top level is not drawn yet, and its drawn layout must keep less than 5 fF from the input
and from the outputs of biquad_low_q and biquad_mid_q to the output. The coupling row
places 5 fF from all three at once. With 20 fF from each, the 160 kHz attenuation falls
to 65.4 dB at typical (coupling bench with 20 fF, run once on a copy, S+E). The coupling row is from
``signoff run signoff/drift_sieve.toml`` and was recorded again by ``make review`` with
the same figures.

No row covers the DC offset. The OTA's output source and copy are different devices at
different VSD, which gives 3 to 4 mV of offset an OTA in the 20 kHz setting and about
-0.9 mV in the 4 kHz setting, so the DC output moves by about 14 mV between the settings
(doc/design.rst, section 3.1). The wake_trace bench at typical (S+E) settles 53.0, 43.0
and 40.2 mV above mid-rail in the 4, 10 and 20 kHz settings for an input 50 mV above it.

5. Mismatch
-----------

The mismatch rows of CI use 16 fixed-seed samples of the kit's device mismatch (S+E,
``signoff run signoff/drift_sieve.toml``). Because a sigma from 16 samples carries about
18 % of uncertainty of its own, the cutoff spread is also recorded over 48 samples, the
same 16 and 32 more (``signoff sim signoff/drift_sieve.toml ac --corner
typical,slow,fast --samples 48``, S+E, run of 2026-12-25, not part of CI). The table
below gives the mean and sigma of the cutoff over the 48 samples at each corner, the
lowest and highest sample, and the sigma of the 16 samples that CI judges.

=======  =======  ========  ========  =======  =================  ============
Corner   Setting  Mean      Sigma     Sigma    48 samples         Sigma, CI 16
=======  =======  ========  ========  =======  =================  ============
typical  4 kHz    3829  Hz  64.1 Hz   1.67 %   3674 to 3942 Hz    1.55 %
typical  10 kHz   9615  Hz  140 Hz    1.46 %   9268 to 9889 Hz    1.21 %
typical  20 kHz   19357 Hz  236 Hz    1.22 %   18791 to 19800 Hz  1.06 %
slow     4 kHz    3212  Hz  59.3 Hz   1.85 %   3071 to 3317 Hz    1.73 %
slow     10 kHz   8054  Hz  129 Hz    1.61 %   7737 to 8311 Hz    1.35 %
slow     20 kHz   16217 Hz  218 Hz    1.34 %   15696 to 16639 Hz  1.18 %
fast     4 kHz    4648  Hz  67.6 Hz   1.45 %   4484 to 4770 Hz    1.32 %
fast     10 kHz   11688 Hz  149 Hz    1.27 %   11318 to 11978 Hz  1.04 %
fast     20 kHz   23558 Hz  250 Hz    1.06 %   22961 to 24033 Hz  0.91 %
=======  =======  ========  ========  =======  =================  ============

The mismatch rows are listed below, from the 16 samples of CI. The mean less 3 sigma is
taken at slow and the mean plus 3 sigma at fast, where the margin to each end of the
window is smallest.

==============================================  ================  =================
Row                                             Limit             Figure
==============================================  ================  =================
Cutoff, 4 kHz setting, mean and 3 sigma         3000 to 5000 Hz   3054 to 4844 Hz
Cutoff, 10 kHz setting, mean and 3 sigma        7500 to 12500 Hz  7753 to 12086 Hz
Cutoff, 20 kHz setting, mean and 3 sigma        15 to 25 kHz      15695 to 24272 Hz
Cutoff, 20 kHz setting, samples at typical      15 to 25 kHz      19148 to 19800 Hz
Passband shape, samples at slow and fast        at most 1.0 dB    0.11 to 0.91 dB
Largest biquad Q over design, typical samples   at most 1.5       1.002 to 1.032
==============================================  ================  =================

The first three rows and the passband shape row are project rows. Over the 48 samples the
3 sigma ends are 3034 to 4851 Hz, 7666 to 12134 Hz and 15564 to 24309 Hz, also inside the
windows.

Every mismatch row is met. The design's own target of 1 % of cutoff sigma is missed at
every locked corner: 1.06 to 1.85 % over 48 samples, highest in the 4 kHz setting at slow.
About 1.0 to 1.2 % of it is the draw that all six OTAs share (bias pair, vbn diode, bank
units and vtune master; shared_mismatch, doc/design_review.rst, S1), and the rest is the
OTAs' own mirrors and the stage Q errors that their gm mismatch causes. The 4 kHz setting
runs the OTA mirrors at 2 units, where their gm/ID is higher than at 10 units (21 against
15.7 at typical), so the same current mismatch gives more gm mismatch (doc/design.rst,
section 3.1). The target stands in signoff/pending.

The passband shape under mismatch is given below beside the nominal figure. The row
judges the samples at slow and fast. The typical samples are shown for reference.

=======  =========  ===================  ===================
Corner   Nominal    Worst of CI's 16     Worst of 48
=======  =========  ===================  ===================
typical  0.22 dB    0.63 dB              0.63 dB
slow     0.23 dB    0.91 dB              0.91 dB
fast     0.45 dB    0.57 dB              0.67 dB
=======  =========  ===================  ===================

Over CI's 16 samples at typical, the largest biquad Q over its design value has a mean of
1.013 and a sigma of 0.007.

6. Crossing corners
-------------------

The corners that cross the locked ones are run once outside CI (``make crossings``, S+E,
benches ac, ota_gm, startup and stability). The table below gives the untrimmed cutoff of
each setting, whose window is 0.75 to 1.25 of the setting.

===============================  ========  =========  =========  ========
Crossing                         4 kHz     10 kHz     20 kHz     Cutoff
===============================  ========  =========  =========  ========
ss, 0 C, 1.98 V                  3285 Hz   8269 Hz    16706 Hz   met
ff, 70 C, 1.62 V                 4483 Hz   11185 Hz   22327 Hz   met
tt, high passives, 0 C           3090 Hz   7733 Hz    15531 Hz   met
tt, low passives, 70 C           4835 Hz   12165 Hz   24550 Hz   met
ss, low passives, 0 C, 1.62 V    5521 Hz   13728 Hz   27502 Hz   missed
tt, low passives, 0 C            5321 Hz   13211 Hz   26316 Hz   missed
ff, high passives, 70 C, 1.98 V  2701 Hz   6841 Hz    13892 Hz   missed
tt, high passives, 70 C          2817 Hz   7137 Hz    14505 Hz   missed
===============================  ========  =========  =========  ========

The untrimmed cutoff spans 0.68 to 1.38 of each setting over the crossings, 13892 to
27502 Hz in the 20 kHz setting (``make crossings``, run of 2026-12-25). The passives alone span 1.70 to 1: with the transistors
at tt and 27 C, the 20 kHz setting runs from 15.22 kHz with high passives to 25.86 kHz
with low passives (ac on the schematic, ``signoff sim tools/crossings.toml ac`` at
27 C). The window is 1.67 to 1, so no untrimmed design whose time constant is
R Cmim can hold every crossing, and the centring on the locked corners leaves four of them
outside. The tuned mode, a trim of the cutoff against the ADC clock, is the remedy and is
later work.

The other rows of these benches at the crossings are given below.

==========================================  ===============================================
Row                                         Crossings
==========================================  ===============================================
20 kHz to 4 kHz ratio, 4.9 to 5.1           4.946 to 5.149, missed at ff, high passives,
                                            70 C, 1.98 V (5.14) and tt, high passives,
                                            70 C (5.15)
Passband against Butterworth, at most 0.5   0.22 to 0.54 dB, missed at ss, low passives
                                            (0.54 dB) and tt, low passives, 0 C
                                            (0.502 dB)
Attenuation at 160 kHz, at least 60 dB      96.1 to 141.8 dB, met
Bias start-up, at most 200 µs               65 to 170 µs, met
Phase margin, at least 60 deg               82.2 to 84.5 deg, met
Biquad Q over design, 0.9 to 1.5            0.978 to 1.023, met
Bias pair VSD, at least 4 UT                5.1 to 20.2 UT, met
vtune master pair VSD, at least 4 UT        4.6 to 33.0 UT, met
==========================================  ===============================================

The two VSD rows are from the bias_headroom bench at the same corners (``signoff sim
tools/crossings.toml bias_headroom``). An earlier run of the stability bench read 0 deg of
phase margin at ss with low passives, because the unwrap started a turn high; the bench
now folds the crossover phase. The wake, noise, THD, step and coupling benches were not
run at the crossings.

7. Power-down and wake-up
-------------------------

When pd_n is low the bias, bank and buffer are off, C1 and C2 of every biquad are held
at vcm through transmission gates, and only the divider draws current (0.457 µA at fast).
When pd_n rises, the bias restarts through its re-arming kick and the filter wakes from
the held state. With the input 50 mV above mid-rail, the wake-up time runs from pd_n
rising to the last time the output is more than 2 mV from its running level, which a run
of its own takes from the running operating point. The curves below are from ``make
plot`` (tools/plot_datasheet.py, bench wake_trace, typical, S+E). Each setting settles to
its own DC level, which differs between the settings by the OTA offset (section 4).

.. image:: wake.png

8. Typical curves
-----------------

The curves below are written by tools/plot_datasheet.py (``make plot``) from the
response, noise_density and wake_trace benches at the locked corners, and from the model
records. Each names its source in its title.

The response of the three settings at the three corners (S+E). The stopband flattens
between about -125 and -145 dB above a notch at 45 to 250 kHz, where the signal reaches
the output past the filter through the device capacitances. At 1 MHz the gain is -124.9
to -142.4 dB over the settings and corners.

.. image:: response.png

The output noise density of each setting at the three corners (.noise, S+E). Flicker
noise dominates the lower part of the band, and the density peaks near the cutoff. Over
20 Hz to 20 kHz the 4 and 10 kHz settings integrate 101.5 and 98.9 µVrms at typical,
91.7 and 89.7 µVrms at slow and 115.6 and 112.0 µVrms at fast, against 85.0, 83.1 and
81.6 µVrms in the 20 kHz setting that the noise row judges.

.. image:: noise.png

THD against input amplitude in the 10 kHz setting at 1 kHz (M, section 10.3).

.. image:: thd_amplitude.png

9. Layout
---------

biquad_high_q is drawn by tools/layout/biquad_high_q.py. Each side of an OTA's input pair
is six two-finger units over two strips (ABBABA and BAABAB) with an off dummy at both
ends, and the output copy stands between the right loads with the left loads around them.
The hold switches stand first in their row, so their lines stay off c1 and couple 0.2 to
0.6 fF into c1 and vcm in extraction. The 30 MIM units (7 of C1, 23 of C2) share one
centroid inside a ring of dummies, with vss straps between the C1 and C2 top-plate
straps. The block is 386.2 by 205.9 µm (79503 µm²) and carries 1501 fF of extracted
wiring capacitance, of which 11.0 fF is from c1 to out. It passes the KLayout and Magic
DRC and matches its schematic in LVS, 114 devices and 8 ports (``signoff run
signoff/biquad_high_q.toml``, SIGNOFF PASS).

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
biquad_high_q, including its 11.0 fF from C1 to the output.

The model bench (tools/model_bench.py, CI) simulates the OTA with the control, bias, bank
and reference in each setting at the corner and takes gm, the output conductance, the
large-signal current, n, the phase at w0 and the pin capacitances from it. The
large-signal roll-offs are taken in the 10 kHz setting and used in all three. The bench
then runs the model's .ac and the transistors' .ac of the macro at the same corner. The
parameters found at typical are listed below, with the phase lag at w0 = gm / Ceq and the
single pole it corresponds to.

=========  ========  ======  =====  ========  ========  =========  ===========
Setting    itail     copy    n      gm        gout      Lag at w0  Pole
=========  ========  ======  =====  ========  ========  =========  ===========
4 kHz      180.8 nA  0.220   1.59   0.483 µS  0.123 nS  0.51 deg   112 w0
10 kHz     466.6 nA  0.224   1.67   1.208 µS  0.236 nS  0.59 deg   97 w0
20 kHz     987.5 nA  0.225   1.77   2.423 µS  0.414 nS  0.69 deg   83 w0
=========  ========  ======  =====  ========  ========  =========  ===========

At slow and fast the pole stands at 109 and 114 w0 in the 4 kHz setting and at 83 w0 in
the 20 kHz setting, in line with the ota_phase bench (section 12).

10.2 Agreement
~~~~~~~~~~~~~~

The model's cutoff is within 0.11 % of the transistors' in every setting at every locked
corner (table of section 4). The table below gives both cutoffs from the model bench.

=========  ======================  ======================  ======================
Setting    Typical (S+E / M)       Slow (S+E / M)          Fast (S+E / M)
=========  ======================  ======================  ======================
4 kHz      3821.6 / 3819.8 Hz      3205.8 / 3204.1 Hz      4639.2 / 4636.4 Hz
10 kHz     9595.5 / 9586.7 Hz      8036.3 / 8027.8 Hz      11665 / 11654 Hz
20 kHz     19321 / 19307 Hz        16191 / 16173 Hz        23522 / 23507 Hz
=========  ======================  ======================  ======================

10.3 Records on the model
~~~~~~~~~~~~~~~~~~~~~~~~~

The records below come from ``make model-records`` (tools/model_records.py, run of
2026-12-25), which runs the model bench at each locked corner and then the model alone.
They are not part of CI. The stopband of every setting from 100 Hz to 1 MHz is given
below as attenuation from the 100 Hz gain.

=======  =======  =========  ==========  ==========  ========  =====================
Corner   Setting  Cutoff     At 160 kHz  At 500 kHz  At 1 MHz  Least above 160 kHz
=======  =======  =========  ==========  ==========  ========  =====================
typical  4 kHz    3819 Hz    197.5 dB    276.6 dB    341.6 dB  197.5 dB
typical  10 kHz   9585 Hz    146.9 dB    212.3 dB    262.2 dB  146.9 dB
typical  20 kHz   19291 Hz   110.0 dB    171.6 dB    214.1 dB  110.0 dB
slow     4 kHz    3201 Hz    207.1 dB    288.2 dB    354.8 dB  207.1 dB
slow     10 kHz   8022 Hz    156.1 dB    222.3 dB    273.5 dB  156.1 dB
slow     20 kHz   16151 Hz   119.2 dB    181.0 dB    224.2 dB  119.2 dB
fast     4 kHz    4632 Hz    187.0 dB    263.9 dB    327.0 dB  187.0 dB
fast     10 kHz   11643 Hz   136.8 dB    201.3 dB    249.9 dB  136.8 dB
fast     20 kHz   23476 Hz   100.0 dB    161.3 dB    203.0 dB  100.0 dB
=======  =======  =========  ==========  ==========  ========  =====================

The model's stopband falls without a notch in every case, so its least attenuation from
160 kHz to 1 MHz is the one at 160 kHz. The model has no path past the filter, so its
stopband keeps falling where the transistors' flattens (section 8). At 160 kHz in the
20 kHz setting the model gives 110.0, 119.2 and 100.0 dB at typical, slow and fast,
against 118.2, 125.7 and 106.3 dB on the transistors (S+E), so the model is 6 to 8 dB
more pessimistic there.

THD against input amplitude at 1 kHz in the 10 kHz setting, with harmonics 2 to 5 taken
as in the thd bench, reaches -40 dBc at 521 mVpp at typical, 128 mVpp at slow and
759 mVpp at fast. At 100 mVpp the model gives -68.1, -41.8 and -74.1 dBc, against -57.8,
-55.6 and -59.1 dBc on the transistors (S+E). The model carries the pair's tanh and the
tail and output roll-offs but no nonlinearity of the mirrors and output conductance, so
its THD at small amplitudes is 10 dB low at typical and 15 dB low at fast. At slow it is
14 dB high. The tail roll-off fitted at slow is far wider than at the other corners
(0.44 V against 0.15 V at typical and 0.09 V at fast), and the model's THD at slow does
not describe the circuit. With the 20 kHz setting's 85.0 µVrms of noise (S+E) and the
-40 dBc amplitude of the model at typical (184 mVrms), the dynamic range is about 67 dB
at typical. No dynamic range is given at slow, where only the transistors' 100 mVpp point
(-55.6 dBc) is trusted, which alone gives about 53 dB.

The output spectrum of the 100 mVpp, 1 kHz case at typical (M) is given below. The
fundamental is 49.96 mV.

========  ==========
Harmonic  Level
========  ==========
2         -72.8 dBc
3         -70.4 dBc
4         -84.4 dBc
5         -80.8 dBc
6         -77.5 dBc
7         -74.8 dBc
8         -72.5 dBc
9         -70.4 dBc
========  ==========

Harmonics 4 to 9 rise steadily with their order, which points to the numerical floor of
the transient rather than the circuit. The run with the tanh made linear that would
measure this floor was not repeated for this model.

10.4 A circuit fault that moves the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/output_copy.patch draws the OTA's output copy as two units, so the copy is
1:1 for 1:2, in the schematic and in the drawn biquad_high_q. It doubles every OTA's gm
at balance, and CI's [[fault]] entry checks that it fails the cutoff_4k row. At the slow
corner, where the cutoff is lowest, it was run once with the model bench (``signoff sim
signoff/drift_sieve.toml ac model --corner slow --samples 0`` on a patched copy, after
``make layout``, S+E and M, before the OTA's cascode-bias diode was split into two
units). The table below gives the cutoffs against the clean model bench at slow.

=========  ==================  ==================  ===========
Setting    S+E, clean / fault  M, clean / fault    Model error
=========  ==================  ==================  ===========
4 kHz      3207 / 5132 Hz      3206 / 6576 Hz      28.1 %
10 kHz     8039 / 12646 Hz     8032 / 16533 Hz     30.7 %
20 kHz     16193 / 25561 Hz    16179 / 33436 Hz    30.8 %
=========  ==================  ==================  ===========

The fault moves the transistors' cutoff by 57 to 60 % and the model's by 105 to 107 %.
The model bench found the model's gm doubled (0.455 to 0.908 µS at slow in the 4 kHz
setting), but in the macro the patched copy sinks twice the output source's current at
balance, so each OTA settles with its pair off balance and gains less than twice its gm.
The model has no term for that offset. The fault fails the cutoff rows of every setting,
the shape row (1.72 dB) and the three model rows at slow, so the model bench flags a
circuit change that the model does not follow.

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

- The untrimmed cutoff leaves its window at four of the eight crossings of transistors
  against passives, where it spans 0.68 to 1.38 of each setting (section 6). The passives
  alone span 1.70 to 1 against the window's 1.67 to 1. The tuned mode, a trim against the
  ADC clock, is the remedy. At the crossings the passband misses 0.5 dB at ss with low
  passives (0.54 dB) and at tt, 0 C with low passives (0.502 dB), and the 20 kHz to 4 kHz
  ratio misses 5.1 at the two hot crossings with high passives (5.14 and 5.15).
- The cutoff sigma is 1.06 to 1.85 % over the locked corners and settings (48 samples),
  above the 1 % target, while the 3 sigma rows are met (section 5).
- The OTA's phase lag at w0 corresponds to one pole at 82 to 83 w0 in the 20 kHz setting
  (10 units) and 109 to 114 w0 in the 4 kHz setting (2 units) over the three corners
  (ota_phase, ``make review``, OTA on the schematic bias and bank). The right-node pole
  alone is about 115 w0 at typical. 100 w0 at 10 units is not reached, because it would
  need a Ceq of about 24 to 26 pF and more than the 12 µA of supply that the margin
  allows.
- The DC output moves by about 14 mV between the 4 and 20 kHz settings through the OTA's
  systematic offset, and no row covers it (section 4).
- The top level is not drawn. The stopband rows are for the schematic top level with the
  extracted biquad_high_q, and the drawn top level must keep less than 5 fF from the input
  and from the outputs of biquad_low_q and biquad_mid_q to the output (section 4).
- The model's THD at 100 mVpp is 10 dB below the transistors' at typical and 15 dB below
  at fast, and 14 dB above at slow, where its fitted tail roll-off is too wide. Its
  stopband has no feedthrough floor and is 6 to 8 dB more pessimistic at 160 kHz in the
  20 kHz setting. It carries no systematic offset, so it does not follow the output copy
  fault (section 10.4).
- The follower loop gains of the phase-margin row are taken on schematic probe copies of
  the biquads, because the drawn block exposes no node inside its follower loop. The
  phase margin is taken at the three corners only, not over mismatch.
