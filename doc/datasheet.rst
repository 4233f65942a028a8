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
untrimmed cutoff spans 0.69 to 1.37 of each setting and leaves its window at four of the
eight crossings (section 6), because the passives alone span 1.69 to 1 against the
window's 1.67 to 1. A tuned mode that trims the cutoff against the ADC clock is later
work. In power-down every integrating capacitor is held at mid-rail, so the filter wakes
into its running state in a bounded time. The macro is built with the kit's 1.8 V MOS
devices, cap_mim_m3_1 capacitors and res_high_po resistors, and its control logic is
sky130_fd_sc_hd cells placed and routed by the stock OpenROAD flow.

The filter is three biquads in rising Q with Ceq = 20 pF each. Each biquad is two equal
symmetrical weak-inversion OTAs, an integrator into C1 and a follower into C2, and all
six OTAs share one tail gate voltage (vtune). A beta multiplier sets the unit current and
a binary bank scales it to 2, 5 or 10 units, so the cutoff tracks 1 / (R C).

::

    in ─(10 kΩ)─► biquad_low_q ─► biquad_mid_q ─► biquad_high_q ─► out (2 pF)
      Q = 0.518        ▲          Q = 0.707  ▲       Q = 1.932  ▲
                       └───────── vtune (2, 5 or 10 units) ─────┘
      bias (beta multiplier, re-arming start-up) ─► bank (1, 2, 4, 8 units) ─► vtune master
      sel1, sel0, pd_n, tune, clk ─► control (sky130_fd_sc_hd) ─► bank enables, hold, run, trim code, ready
      master (six OTA copies) ─► integrator ─► comparator ─► control (tuned mode only)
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
clk         input      Reference clock, 1.024 MHz ±1 %; may run or stop in power-down
tune        input      Static, held while the macro runs: 1 tuned mode, 0 untrimmed mode
ready       output     High once tuned (tuned mode) or running (untrimmed mode)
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
sel1, sel0, pd_n, tune                0 or vdd          driven through 1 kΩ or less
clk                                   1.024 MHz ±1 %    0 to vdd, edges of 5 ns or more
Power-down after the supply settles   at least 0.6 ms   before pd_n rises
====================================  ================  ==============================

The setting and power-down pins must be driven to a rail at all times. Left at mid-rail,
the input gates of the control logic draw about 28 µA at the fast corner, which is 60
times the power-down budget. vcm charges the held capacitors (136 pF of MIM) through the
divider alone in power-down, so the macro must stay in power-down for 0.6 ms after the
supply has settled before it is woken. Woken 0.6 ms after the supply ramp at slow in the
4 kHz setting (late_wake, ``signoff sim signoff/drift_sieve.toml late_wake --corner
slow``, S+E), vcm starts at 0.765 V against its settled 0.858 V and the output is within
2 mV of its running level after 808 µs, inside the 1000 µs of the wake-up row.

4. Electrical characteristics
-----------------------------

The table below holds every row of the specification at the locked corners, with its
minimum, typical and maximum. The rows over mismatch are given in section 5. The corners
are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high resistors and capacitors) and
fast (ff, 1.98 V, 70 C, low resistors and capacitors). The source column gives where a
figure comes from:

- S+E: transistor netlists of every block, with junction areas and estimated wire loads,
  and biquad_high_q as its extracted layout (capacitance only). The top level is a
  schematic. The run is ``signoff run signoff/drift_sieve.toml`` (CI, SIGNOFF OPEN, with
  the project row thd_low pending).
- E: biquad_high_q extracted, on the schematic control, bias, bank and reference, from
  ``signoff run signoff/biquad_high_q.toml`` (CI, SIGNOFF PASS).
- M: the Verilog-A model with its parameters from the model bench at the same corner,
  from the model bench of ``signoff run signoff/drift_sieve.toml`` and again from
  ``make model-records``, which gave the same figures.
- F: the routed control logic, from the flow bench of ``signoff run
  signoff/drift_sieve.toml`` (CI).

Min and max are the lowest and highest of the three corners, and typical is the typical
corner. Every row of the specification is met. The project row on THD at -60 dBc, the
design target of the symmetrical OTA, is not (section 8). Figures are from the runs of
2026-12-25.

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
     - 3193
     - 3844
     - 4697
     - S+E
     - Hz
   * - Cutoff, 10 kHz setting
     - 7500 to 12500
     - 7961
     - 9575
     - 11701
     - S+E
     - Hz
   * - Cutoff, 20 kHz setting
     - 15000 to 25000
     - 15974
     - 19191
     - 23472
     - S+E
     - Hz
   * - Cutoff, code 11
     - 15000 to 25000
     - 15974
     - 19191
     - 23472
     - S+E
     - Hz
   * - 20 kHz to 4 kHz cutoff ratio (stretch)
     - 4.9 to 5.1
     - 4.993
     - 4.993
     - 5.002
     - S+E
     -
   * - Passband against Butterworth, 0.1 to 1.5 fc (project row)
     - at most 0.5
     - 0.23
     - 0.23
     - 0.39
     - S+E
     - dB
   * - Attenuation at 160 kHz, 20 kHz setting
     - at least 60
     - 106.7
     - 119.5
     - 130.6
     - S+E
     - dB
   * - Attenuation at 160 kHz with 5 fF from in, biquad_low_q and biquad_mid_q onto out (project row)
     - at least 60
     - 76.3
     - 77.1
     - 78.0
     - S+E
     - dB
   * - Output noise, 20 Hz to 20 kHz, 20 kHz setting (.noise)
     - at most 150
     - 79.8
     - 82.5
     - 82.5
     - S+E
     - µVrms
   * - Output noise, 20 Hz to 20 kHz, 4 kHz setting (.noise, project row)
     - at most 150
     - 81.9
     - 90.9
     - 104.4
     - S+E
     - µVrms
   * - THD, 100 mVpp at 1 kHz, 10 kHz setting
     - at most -40 (stretch -50)
     - -58.5
     - -57.3
     - -55.7
     - S+E
     - dBc
   * - THD, 100 mVpp, design target of the symmetrical OTA (project row, not met)
     - at most -60
     - -58.5
     - -57.3
     - -55.7
     - S+E
     - dBc
   * - Output DC minus input DC, every setting (project rows)
     - -3 to 3
     - -1.47
     - -0.49 to 0.21
     - 1.84
     - S+E
     - mV
   * - Wake-up to within 2 mV of the running level, 4 kHz setting, input 50 mV above and below mid-rail, tuner left out
     - at most 1000
     - 471
     - 531
     - 668
     - S+E
     - µs
   * - Wake-up, 10 kHz setting, tuner left out
     - at most 1000
     - 189
     - 229
     - 305
     - S+E
     - µs
   * - Wake-up, 20 kHz setting, tuner left out
     - at most 1000
     - 94
     - 125
     - 181
     - S+E
     - µs
   * - Supply current, 20 kHz setting (typical only)
     - at most 20
     -
     - 9.56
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
     - 0.068
     - 0.390
     - 1.045
     - S+E
     - mV
   * - 1 kHz gain after wake-up, 20 kHz setting (typical only)
     - -0.5 to 0.5
     -
     - -0.062
     -
     - S+E
     - dB
   * - 1 kHz over 50 kHz output, equal tones
     - at least 30
     - 40.1
     - 50.5
     - 60.0
     - S+E
     - dB
   * - Phase margin, followers and reference buffer
     - at least 60
     - 82.3
     - 83.5
     - 84.5
     - S+E
     - deg
   * - Largest biquad Q over its Butterworth Q
     - at most 1.5
     - 1.089
     - 1.095
     - 1.101
     - S+E
     -
   * - Smallest biquad Q over its Butterworth Q (project row)
     - at least 0.9
     - 0.943
     - 0.946
     - 0.949
     - S+E
     -
   * - Biquad Q over Butterworth, extracted biquad_high_q alone
     - at most 1.5
     - 0.965
     - 0.975
     - 0.985
     - E
     -
   * - Step residue after six cutoff periods, both polarities (project row)
     - at most 5
     - 0.99
     - 1.17
     - 1.73
     - S+E
     - %
   * - Bias start-up, tuner left out
     - at most 200
     - 65.3
     - 82.8
     - 116.8
     - S+E
     - µs
   * - Bias pair, resistor-side device VSD, 20 kHz setting (project row)
     - at least 4
     - 6.82
     - 13.81
     - 20.59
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
     - 0.135
     - 0.152
     - 0.152
     - S+E, M
     - %
   * - Model cutoff error, 10 kHz setting
     - at most 3
     - 0.124
     - 0.142
     - 0.167
     - S+E, M
     - %
   * - Model cutoff error, 20 kHz setting
     - at most 3
     - 0.123
     - 0.142
     - 0.156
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


The wake-up and bias start-up figures were taken with the tuner left out. With the tuner in
place the bias settles later and the 10 and 20 kHz settings wake later, within the 1000 µs
row.

The noise is an estimate from .noise, because ngspice devices are silent in transient.
The flow times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of
sky130_fd_sc_hd, one at a time. These are the kit's timing corners nearest to the locked
ones, and they are wider than them.

The stopband rows are for the schematic top level with the extracted biquad_high_q. The
top level is not drawn yet, and its drawn layout must keep less than 5 fF from the input
and from the outputs of biquad_low_q and biquad_mid_q to the output. The coupling row
places 5 fF from all three at once. With 20 fF from each, the 160 kHz attenuation falls
to 65.1 dB at typical (coupling bench with 20 fF, run once on a copy, S+E). The coupling row
is from ``signoff run signoff/drift_sieve.toml``.

The OTA is symmetrical, so the DC output has no systematic offset. Without mismatch and
with the input at mid-rail it sits between -1.47 and +1.84 mV of the input over the
settings and corners (offset bench, S+E). Mismatch adds a random offset, which is not
specified. The wake_trace bench at typical, without mismatch, settles 49.7, 49.4 and
49.2 mV above mid-rail in the 4, 10 and 20 kHz settings for an input 50 mV above it.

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
typical  4 kHz    3840  Hz  57.2 Hz   1.49 %   3681 to 3972 Hz    1.08 %
typical  10 kHz   9568  Hz  124 Hz    1.29 %   9274 to 9882 Hz    1.07 %
typical  20 kHz   19182 Hz  230 Hz    1.20 %   18674 to 19848 Hz  1.10 %
slow     4 kHz    3189  Hz  52.6 Hz   1.65 %   3040 to 3313 Hz    1.20 %
slow     10 kHz   7953  Hz  114 Hz    1.43 %   7673 to 8247 Hz    1.18 %
slow     20 kHz   15963 Hz  213 Hz    1.33 %   15473 to 16592 Hz  1.22 %
fast     4 kHz    4692  Hz  61.1 Hz   1.30 %   4528 to 4831 Hz    0.94 %
fast     10 kHz   11696 Hz  132 Hz    1.13 %   11393 to 12027 Hz  0.94 %
fast     20 kHz   23461 Hz  246 Hz    1.05 %   22947 to 24158 Hz  0.96 %
=======  =======  ========  ========  =======  =================  ============

The mismatch rows are listed below, from the 16 samples of CI. The mean less 3 sigma is
taken at slow and the mean plus 3 sigma at fast, where the margin to each end of the
window is smallest.

==============================================  ================  =================
Row                                             Limit             Figure
==============================================  ================  =================
Cutoff, 4 kHz setting, mean and 3 sigma         3000 to 5000 Hz   3098 to 4854 Hz
Cutoff, 10 kHz setting, mean and 3 sigma        7500 to 12500 Hz  7726 to 12092 Hz
Cutoff, 20 kHz setting, mean and 3 sigma        15 to 25 kHz      15483 to 24261 Hz
Cutoff, 20 kHz setting, samples at typical      15 to 25 kHz      18966 to 19848 Hz
Passband shape, samples at slow and fast        at most 1.0 dB    0.15 to 0.72 dB
Largest biquad Q over Butterworth, typical      at most 1.5       1.080 to 1.120
samples
==============================================  ================  =================

The first three rows and the passband shape row are project rows. Over the 48 samples the
3 sigma ends are 3032 to 4876 Hz, 7612 to 12093 Hz and 15325 to 24199 Hz, also inside the
windows.

Every mismatch row is met over CI's 16 samples. The design's own target of 1 % of cutoff
sigma is missed at every locked corner: 1.05 to 1.65 % over 48 samples, highest in the
4 kHz setting at slow. About 1.0 to 1.2 % of it is the draw that all six OTAs share (bias
pair, vbn diode, bank units and vtune master; shared_mismatch, doc/design_review.rst, S1),
and the rest is the OTAs' own mirrors, of which the cutoff takes a third of each
integrator's gm error (doc/design.rst, section 3.1.1). The 4 kHz setting runs the mirrors at
2 units, where the NMOS copies' gm/ID is higher than at 10 units (21 against 15 at
typical). The target stands in signoff/pending.

The passband shape under mismatch is given below beside the nominal figure. The row
judges the samples at slow and fast. The typical samples are shown for reference. Over the
48 samples the shape exceeds 1.0 dB in one sample at typical and two at slow, worst in the
4 kHz setting, where a stage's two OTAs differ most in gm and so move its Q. This stands in
signoff/pending.

=======  =========  ===================  ===================
Corner   Nominal    Worst of CI's 16     Worst of 48
=======  =========  ===================  ===================
typical  0.23 dB    0.66 dB              1.26 dB
slow     0.39 dB    0.63 dB              1.62 dB
fast     0.36 dB    0.72 dB              0.88 dB
=======  =========  ===================  ===================

Over CI's 16 samples at typical, the largest biquad Q over its Butterworth Q has a mean of
1.098 and a sigma of 0.011.

6. Crossing corners
-------------------

The corners that cross the locked ones are run once outside CI (``make crossings``, S+E,
benches ac, ota_gm, startup and stability). The table below gives the untrimmed cutoff of
each setting, whose window is 0.75 to 1.25 of the setting.

===============================  ========  =========  =========  ========
Crossing                         4 kHz     10 kHz     20 kHz     Cutoff
===============================  ========  =========  =========  ========
ss, 0 C, 1.98 V                  3328 Hz   8288 Hz    16646 Hz   met
ff, 70 C, 1.62 V                 4478 Hz   11110 Hz   22104 Hz   met
tt, high passives, 0 C           3110 Hz   7716 Hz    15423 Hz   met
tt, low passives, 70 C           4856 Hz   12131 Hz   24367 Hz   met
ss, low passives, 0 C, 1.62 V    5496 Hz   13598 Hz   27122 Hz   missed
tt, low passives, 0 C            5347 Hz   13178 Hz   26113 Hz   missed
ff, high passives, 70 C, 1.98 V  2743 Hz   6869 Hz    13872 Hz   missed
tt, high passives, 70 C          2835 Hz   7120 Hz    14408 Hz   missed
===============================  ========  =========  =========  ========

The untrimmed cutoff spans 0.69 to 1.37 of each setting over the crossings, 13872 to
27122 Hz in the 20 kHz setting (``make crossings``, run of 2026-12-25). The passives alone
span 1.69 to 1: with the transistors at tt and 27 C, the 20 kHz setting runs from
15.02 kHz with high passives to 25.43 kHz with low passives (``signoff sim
tools/crossings.toml ac --at temp=27`` at the two tt crossings, S+E). The window is 1.67 to 1, so
no untrimmed design whose time constant is R Cmim can hold every crossing, and the centring
on the locked corners leaves four of them outside. The tuned mode (section 12) holds
every crossing within 5 %.

The other rows of these benches at the crossings are given below.

==========================================  ===============================================
Row                                         Crossings
==========================================  ===============================================
20 kHz to 4 kHz ratio, 4.9 to 5.1           4.883 to 5.083, missed at tt, low passives,
                                            0 C (4.883)
Passband against Butterworth, at most 0.5   0.33 to 0.50 dB, met (0.497 dB at ff, high
                                            passives)
Attenuation at 160 kHz, at least 60 dB      97.4 to 142.3 dB, met
Bias start-up, at most 200 µs               65 to 170 µs, met
Phase margin, at least 60 deg               82.2 to 84.5 deg, met
Biquad Q over Butterworth, 0.9 to 1.5       0.940 to 1.106, met
Bias pair VSD, at least 4 UT                6.3 to 21.2 UT, met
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
the held state. With the input 50 mV above or below mid-rail, the wake-up time runs from pd_n
rising to the last time the output is more than 2 mV from its running level, which a run
of its own takes from the running operating point. The curves below are from ``make
plot`` (tools/plot_datasheet.py, bench wake_trace, typical, S+E). Each setting settles
within 1 mV of the input (section 4).

.. image:: wake.png

8. Typical curves
-----------------

The curves below are written by tools/plot_datasheet.py (``make plot``) from the
response, noise_density and wake_trace benches at the locked corners, and from the records
of ``make thd-sweep``. Each names its source in its title.

The response of the three settings at the three corners (S+E). The stopband flattens
between about -120 and -145 dB above a notch at 45 to 250 kHz, where the signal reaches
the output past the filter through the device capacitances. At 1 MHz the gain is -118.4
to -133.6 dB over the settings and corners.

.. image:: response.png

The output noise density of each setting at the three corners (.noise, S+E). Flicker
noise dominates the lower part of the band, and the density peaks near the cutoff. Over
20 Hz to 20 kHz the 4 and 10 kHz settings integrate 90.9 and 92.3 µVrms at typical,
81.9 and 83.4 µVrms at slow and 104.4 and 105.1 µVrms at fast, against 82.5, 79.8 and
80.0 µVrms in the 20 kHz setting that the noise row judges.

.. image:: noise.png

THD against input amplitude in the 10 kHz setting at 1 kHz, on the transistors (``make
thd-sweep``, S+E). The second harmonic, from the short input pair's gm following its VSD,
sets the THD at small amplitudes, and the third, from the pair's tanh, takes over above
about 300 mVpp at slow and 450 mVpp at typical. THD reaches -40 dBc at the amplitudes below,
and the dynamic range is that amplitude in rms over the 20 kHz setting's output noise at
the same corner.

=======  ==========  =============  ==========  ============  =============
Corner   100 mVpp    h2, h3         -40 dBc at  Output noise  Dynamic range
=======  ==========  =============  ==========  ============  =============
typical  -57.3 dBc   -57.5, -71.2   477 mVpp    82.5 µVrms    66.2 dB
slow     -55.7 dBc   -56.3, -64.7   353 mVpp    79.8 µVrms    63.9 dB
fast     -58.5 dBc   -58.6, -79.5   615 mVpp    80.0 µVrms    68.7 dB
=======  ==========  =============  ==========  ============  =============

The design targets of the symmetrical OTA, -60 dBc at 100 mVpp at every corner, -40 dBc
at 380 mVpp or more at slow and 64 dB of dynamic range at every corner, are missed where
the table shows, and stand in signoff/pending (doc/failures.rst, 1.27 and 1.30).

.. image:: thd_amplitude.png

9. Layout
---------

biquad_high_q is drawn by tools/layout/biquad_high_q.py, whose OTA is one function
placed twice. Each side of an OTA's input pair is six two-finger units over two strips
(ABBABA and BAABAB) with an off dummy at both ends. The eight loads and two copies form one
NMOS row, L R L R C D L R L R between dummies, so each copy stands at the centroid of its
own four loads, and the PMOS mirror is one strip ordered diode, output, output, diode
between dummies. The hold switches stand first in their row, so their lines stay off c1
and couple 0.2, 0.3 and 0.4 fF from hold, run and vcm into c1 in extraction. The 28 MIM
units (7 of C1, 21 of C2) share one centroid inside a ring of dummies, with vss straps
between the C1 and C2 top-plate straps. The block is 398.8 by 207.9 µm (82916 µm²) and
carries 1426 fF of extracted wiring capacitance, of which 7.3 fF is from c1 to out. It
passes the KLayout and Magic DRC and matches its schematic in LVS (``signoff run
signoff/biquad_high_q.toml``, SIGNOFF PASS).

.. image:: biquad_high_q.png

10. Behavioural model
---------------------

10.1 Model
~~~~~~~~~~

The model is model/ota_model.va, compiled by OpenVAF, and the cascade in
model/drift_sieve_model.sp. The OTA is a weak-inversion pair whose output current is
copy · itail · tanh(vd / (2 n UT)), taken through one pole (tau) for the mirrors' excess
phase. The tail current rolls off as the inputs approach vdd, and the output copies as the
output approaches a rail. The OTA also has its output conductance and pin capacitances.
The biquads carry C1 and C2 as the node totals of their netlists at the corner: MIM units
and estimated wiring for biquad_low_q and biquad_mid_q, and the extracted netlist for
biquad_high_q, including its 7.3 fF from C1 to the output.

The model bench (tools/model_bench.py, CI) simulates the OTA with the control, bias, bank
and reference in each setting at the corner and takes gm, the output conductance, the
large-signal current, n, the phase at w0 and the pin capacitances from it. For the
symmetrical OTA the large-signal current is a quarter of the tail, so copy comes out near
0.25. The large-signal roll-offs are taken in the 10 kHz setting and used in all three.
The bench then runs the model's .ac and the transistors' .ac of the macro at the same
corner. The parameters found at typical are listed below, with the phase lag at
w0 = gm / Ceq and the single pole it corresponds to.

=========  ========  ======  =====  ========  ========  =========  ===========
Setting    itail     copy    n      gm        gout      Lag at w0  Pole
=========  ========  ======  =====  ========  ========  =========  ===========
4 kHz      159.9 nA  0.254   1.60   0.491 µS  1.55 nS   0.88 deg   65 w0
10 kHz     419.3 nA  0.252   1.68   1.217 µS  3.12 nS   0.99 deg   58 w0
20 kHz     890.8 nA  0.251   1.78   2.430 µS  5.22 nS   1.10 deg   52 w0
=========  ========  ======  =====  ========  ========  =========  ===========

At slow and fast the pole stands at 63 and 69 w0 in the 4 kHz setting and at 51 and 54 w0
in the 20 kHz setting, in line with the ota_phase bench (doc/design.rst, section 3.1.2).
The DC gain gm / gout is 307 to 486 over the settings and corners.

10.2 Agreement
~~~~~~~~~~~~~~

The model's cutoff is within 0.17 % of the transistors' in every setting at every locked
corner (table of section 4). The table below gives both cutoffs from the model bench.

=========  ======================  ======================  ======================
Setting    Typical (S+E / M)       Slow (S+E / M)          Fast (S+E / M)
=========  ======================  ======================  ======================
4 kHz      3843.6 / 3837.8 Hz      3193.2 / 3188.8 Hz      4696.8 / 4689.6 Hz
10 kHz     9575.2 / 9561.6 Hz      7960.4 / 7950.6 Hz      11701 / 11681 Hz
20 kHz     19190 / 19163 Hz        15973 / 15953 Hz        23472 / 23435 Hz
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
typical  4 kHz    3836 Hz    202.2 dB    295.2 dB    366.2 dB  202.2 dB
typical  10 kHz   9561 Hz    147.9 dB    220.9 dB    279.8 dB  147.9 dB
typical  20 kHz   19157 Hz   110.5 dB    175.0 dB    223.6 dB  110.5 dB
slow     4 kHz    3187 Hz    213.3 dB    309.2 dB    381.8 dB  213.3 dB
slow     10 kHz   7950 Hz    157.8 dB    232.7 dB    293.1 dB  157.8 dB
slow     20 kHz   15947 Hz   119.9 dB    185.3 dB    235.2 dB  119.9 dB
fast     4 kHz    4684 Hz    190.1 dB    279.4 dB    348.6 dB  190.1 dB
fast     10 kHz   11670 Hz   137.3 dB    208.1 dB    264.9 dB  137.3 dB
fast     20 kHz   23403 Hz   100.1 dB    163.8 dB    210.7 dB  100.1 dB
=======  =======  =========  ==========  ==========  ========  =====================

The model's stopband falls without a notch in every case, so its least attenuation from
160 kHz to 1 MHz is the one at 160 kHz. The model has no path past the filter, so its
stopband keeps falling where the transistors' flattens (section 8). At 160 kHz in the
20 kHz setting the model gives 110.5, 119.9 and 100.1 dB at typical, slow and fast,
against 119.5, 130.6 and 106.7 dB on the transistors (S+E), so the model is 6 to 11 dB
more pessimistic there.

The model is not quoted for THD. It carries the pair's tanh and the tail and output
roll-offs, but not the short pair's gm following its VSD, which sets the transistors'
second harmonic. At 100 mVpp in the 10 kHz setting it gives -69.0, -63.3 and -74.0 dBc at
typical, slow and fast against -57.3, -55.7 and -58.5 dBc on the transistors, 8 to 16 dB
off, although its -40 dBc point at slow (358 mVpp) is near the transistors' (353 mVpp),
where the third harmonic dominates. THD against amplitude is given from the transistors
(``make thd-sweep``, section 8).

10.4 A circuit fault that moves the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/output_copy.patch draws the OTA's right copy as two load units, so the right
drain is copied 1:1/2 against 1:1/4 on the left, in the schematic and in the drawn
biquad_high_q. CI's [[fault]] entry checks that it fails the cutoff_4k row. It was run
once with the model bench at the three corners (``signoff sim signoff/drift_sieve.toml ac
model --corner typical,slow,fast --samples 0`` on a patched copy, after ``make layout``,
S+E and M). The table below gives the cutoffs against the clean model bench at slow.

=========  ==================  ==================  ===========
Setting    S+E, clean / fault  M, clean / fault    Model error
=========  ==================  ==================  ===========
4 kHz      3193 / 4304 Hz      3189 / 4832 Hz      12.3 %
10 kHz     7960 / 10760 Hz     7951 / 12062 Hz     12.1 %
20 kHz     15973 / 21681 Hz    15953 / 24241 Hz    11.8 %
=========  ==================  ==================  ===========

The fault moves the transistors' cutoff by 35 to 36 % and the model's by 51 to 52 %. The
patched copy sinks twice the mirror's current at balance, so each OTA settles with its
pair off balance, 86 to 97 mV of output offset over the cascade, and gains less than its
large-signal current suggests. The model has no term for that offset. The fault fails the
cutoff rows of every setting at typical and fast, the shape row (0.55 and 0.82 dB at
typical and fast) and the three model rows at every corner, so the model bench flags a
circuit change that the model does not follow.

11. Control logic
-----------------

control decodes sel1 and sel0 to the bank enables and gates every enable with pd_n, so a
low pd_n forces them to 0 even while the setting pins are unknown. It drives hold and run
to the switches, holding the capacitors until the bias runs, and runs the tuning sequence
of section 12 with its code register and the clock gate. rtl/control.sv is mapped to
sky130_fd_sc_hd cells by the project's own synthesis script inside the stock OpenROAD flow
(tools/control_flow.sh, flow/control/), which places and routes it on a 60 um square die:
151 cells, 28 flops, one latch for tune and one dlclkp clock gate, which is the only load
on clk. The flow times clk at 967 ns (1.024 MHz less 1 %) at the slow and fast Liberty with
a 5 % derate.

The benches include the routed netlist in one of two views written by
tools/control_spice.py: as XSPICE digital models (each cell a d_lut of its Liberty
function, the flops d_dff, the latches d_dlatch) in most benches, and as the kit's
transistors in the supply and power-down benches and in one tuning at typical outside CI,
whose code must equal that of the digital models and does not yet (doc/design.rst,
section 6.10).

12. Tuned mode
--------------

With tune high the macro trims every OTA's tail current at each wake until its cutoff
holds to clk, then freezes the code and raises ready. The trim is an 8-bit PMOS array in
the vtune master, the measurement a master of six OTA copies integrating a divider step
into a reference capacitor in two phases of reversed polarity, and the decision an
auto-zeroed comparator against a threshold of MIM units, so the tuned cutoff follows
f_clk times ratios of MIM capacitance and res_high_po (doc/design.rst, section 6). Each
setting is tuned on its own units. With tune low the array is off and the current path
is the untrimmed one, and every row of section 4 is taken in that mode.

12.1 Sequence
~~~~~~~~~~~~~

tune passes a latch while the macro is not running and is held once it runs, so it is
taken at every wake and after a supply ramp with pd_n high. With tune high, control waits
160 clock periods after the bias runs, then makes eight trials of 30 periods, most
significant bit first, and raises ready 400 periods after the bias runs. The master,
divider, integrator and comparator are then off, and the clock gate, the only load on clk,
is closed. With tune high and no clock the filter runs at code 100, near the untrimmed
current, and ready stays low. In power-down and during the power-on reset the code returns
to 100.

12.2 Figures
~~~~~~~~~~~~

The figures below are from the tuned bench (tools/tune_bench.py, ``signoff run
signoff/drift_sieve.toml`` and ``signoff run signoff/crossings.toml``, S+E). The bench wakes
the macro with tune high and the clock running, with control as its routed netlist in
XSPICE digital models and the input 50 mV above mid-rail, reads the code, and takes the
cutoff from an ac run of the blocks at that code, with the tuner in place and off.

The table lists the tuned figures at the locked corners, and the 4 kHz setting's cutoff
over 16 mismatch samples (mean and 3 sigma).

===========================================  ===============  ==========  ==========  ==========
Figure                                       Limit            Typical     Slow        Fast
===========================================  ===============  ==========  ==========  ==========
Tuned cutoff, 4 kHz setting                  3800 to 4200 Hz  4042        4169        3985
Tuned cutoff, 10 kHz setting                 9500 to 10500    9769        9887        9700
Tuned cutoff, 20 kHz setting                 19000 to 21000   19464       19722       19355
Code, 4 / 10 / 20 kHz                        not 0 or 255     70/102/129  37/61/81    111/153/190
Wake-up with tuning, 4 / 10 / 20 kHz, us     at most 1000     594/263/153 637/322/216 510/194/100
Tuning, first code change to ready, us       at most 250      234         234         234
Supply while tuning, 20 kHz setting          at most 20 uA    16.3 uA     14.0 uA     21.4 uA
Tuned 4 kHz cutoff over mismatch, 3 sigma    3700 to 4300 Hz              3905-4430   3803-4244
===========================================  ===============  ==========  ==========  ==========

The supply row holds at typical, where it is specified; at fast the tuning draws 21.4 uA.
The 3 sigma end at slow is over its limit (sigma 2.1 %) and stands in signoff/pending.

The code is found afresh at every wake and frozen until the next one, so within a wake
the tuned cutoff moves with temperature and supply.

12.3 Crossings
~~~~~~~~~~~~~~

signoff/crossings.toml runs the untrimmed and the tuned cutoff at the eight crossings of
section 6 (S+E).

The table gives the untrimmed and the tuned cutoff of each setting in Hz. The
untrimmed window is 0.75 to 1.25 of the setting and the tuned one 0.95 to 1.05.

===============================  ===============  ===============  ================
Crossing                         4 kHz            10 kHz           20 kHz
===============================  ===============  ===============  ================
ss, 0 C, 1.98 V                  3328 / 4083      8288 / 9833      16646 / 19996
ff, 70 C, 1.62 V                 4478 / 3985      11110 / 9739     22104 / 19466
tt, high passives, 0 C           3109 / 4083      7716 / 9877      15422 / 19851
tt, low passives, 70 C           4856 / 3965      12131 / 9663     24367 / 19384
ss, low passives, 0 C, 1.62 V    5496 / 3996      13598 / 9591     27122 / 19048
tt, low passives, 0 C            5347 / 3969      13178 / 9673     26113 / 19354
ff, high passives, 70 C, 1.98 V  2743 / 4092      6868 / 9908      13872 / 19988
tt, high passives, 70 C          2835 / 4145      7120 / 9909      14408 / 19869
===============================  ===============  ===============  ================

The untrimmed cutoff misses its window at four crossings, because the passives alone span
1.69 to 1 against the window's 1.67 to 1 (section 6). The tuned cutoff is within -4.8 to
+3.6 % of each setting at all eight, and no code sits at an end of its range. The wake-up,
noise, THD and other rows are not run in the tuned mode at the crossings.

13. Known limits
----------------

- The untrimmed cutoff leaves its window at four of the eight crossings of transistors
  against passives, where it spans 0.69 to 1.37 of each setting (section 6). The passives
  alone span 1.69 to 1 against the window's 1.67 to 1. The tuned mode holds them (section
  12). At the crossings the untrimmed 20 kHz to 4 kHz ratio misses 4.9 at tt, 0 C with low
  passives (4.883).
- The untrimmed benches other than supply and power-down leave the tuner out, and run clk
  as a digital source on the digital view of control. THD with the clock running and the
  supply through 10 Ohm was not run. The tuned cutoff over mismatch is run in the 4 kHz
  setting alone.
- The trim was run at its corners once outside CI: steps reach 1.10 % at the sf, ss and fs
  MOS corners in the 4 kHz setting, and over mismatch the step at code 128 can be
  negative. The sequence has no redundant step, so a wrong early decision costs a code or
  two.
- THD at 100 mVpp is -55.7 to -58.5 dBc, short of the symmetrical OTA's design target of
  -60 dBc, and at slow THD reaches -40 dBc at 353 mVpp, short of 380 mVpp, for 63.9 dB of
  dynamic range against 64 (section 8). The short input pair's gm follows its VSD; a
  longer pair removes the second harmonic but widens the cutoff spread beyond the 3 sigma
  rows (doc/failures.rst, 1.27).
- The cutoff sigma is 1.05 to 1.65 % over the locked corners and settings (48 samples),
  above the 1 % target, while the 3 sigma rows are met (section 5). Over 48 samples the
  passband shape exceeds 1.0 dB in three of 144 samples at the three corners, two of them
  at slow, while the row over CI's 16 samples is met.
- The OTA's phase lag at w0 corresponds to one pole at 51 to 54 w0 in the 20 kHz setting
  (10 units) and 63 to 69 w0 in the 4 kHz setting (2 units) over the three corners
  (ota_phase at Ceq = 20 pF). 100 w0 is not reached, because the PMOS mirror that would
  reach it widens the gm spread beyond what the 3 sigma cutoff rows allow. The drawn Q of
  each stage takes the lag into account (doc/design.rst, section 3.1.2).
- The top level is not drawn. The stopband rows are for the schematic top level with the
  extracted biquad_high_q, and the drawn top level must keep less than 5 fF from the input
  and from the outputs of biquad_low_q and biquad_mid_q to the output (section 4).
- The model is not quoted for THD, which it gives 8 to 16 dB low at 100 mVpp. Its
  stopband has no feedthrough floor and is 6 to 11 dB more pessimistic at 160 kHz in the
  20 kHz setting. It carries no offset, so it does not follow the output copy fault
  (section 10.4).
- The follower loop gains of the phase-margin row are taken on schematic probe copies of
  the biquads, because the drawn block exposes no node inside its follower loop. The
  phase margin is taken at the three corners only, not over mismatch.
