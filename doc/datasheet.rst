Drift-Sieve datasheet
=====================

1. Description
--------------

Drift-Sieve is a sixth-order Butterworth Gm-C anti-aliasing low-pass hard macro on
SKY130 for the audio ADC of a sensor chip. Three cutoff settings of 4, 10 and 20 kHz are
selected by a static code. By default the cutoff is untrimmed and follows 1 / (R C) of the
kit's resistor and MIM capacitor. It holds its window at the three locked corners (slow
silicon at 0 C and 1.62 V, typical at 27 C and 1.8 V, fast silicon at 70 C and 1.98 V,
section 4), over mismatch there (section 5), and on slow silicon at 70 C and 1.62 V and
fast silicon at 0 C and 1.98 V, where temperature and supply take it furthest (section 6).
Where the transistor and passive corners cross, the untrimmed cutoff spans 0.68 to 1.37
of each setting and leaves its window at six of the eight crossings (section 6), because
the passives alone span 1.69 to 1 against the window's 1.67 to 1. A tuned mode trims the
cutoff against the ADC clock at every wake and holds it within 5 % there (section 12). In
power-down every integrating capacitor is held at mid-rail, so the filter wakes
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
slow``, S+E), vcm starts at 0.767 V against its settled 0.860 V and the output is within
2 mV of its running level after 710 µs, inside the 1000 µs of the wake-up row.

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
  the project rows of the power-on settling and the tuned 4 kHz cutoff over mismatch
  pending).
- E: biquad_high_q extracted, on the schematic control, bias, bank and reference, from
  ``signoff run signoff/biquad_high_q.toml`` (CI, SIGNOFF PASS).
- M: the Verilog-A model with its parameters from the model bench at the same corner,
  from the model bench of ``signoff run signoff/drift_sieve.toml`` and again from
  ``make model-records``, which gave the same figures.
- F: the routed control logic, from the flow bench of ``signoff run
  signoff/drift_sieve.toml`` (CI).

Min and max are the lowest and highest of the three corners, and typical is the typical
corner. Every row of the specification is met, and so is the project row on THD at
-60 dBc, the design target of the symmetrical OTA. Figures are from the runs of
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
     - 3208
     - 3833
     - 4704
     - S+E
     - Hz
   * - Cutoff, 10 kHz setting
     - 7500 to 12500
     - 7992
     - 9595
     - 11866
     - S+E
     - Hz
   * - Cutoff, 20 kHz setting
     - 15000 to 25000
     - 15961
     - 19174
     - 23829
     - S+E
     - Hz
   * - Cutoff, code 11
     - 15000 to 25000
     - 15961
     - 19174
     - 23829
     - S+E
     - Hz
   * - 20 kHz to 4 kHz cutoff ratio (stretch)
     - 4.9 to 5.1
     - 4.976
     - 5.003
     - 5.066
     - S+E
     -
   * - Passband against Butterworth, 0.1 to 1.5 fc (project row)
     - at most 0.5
     - 0.12
     - 0.12
     - 0.44
     - S+E
     - dB
   * - Attenuation at 160 kHz, 20 kHz setting
     - at least 60
     - 114.5
     - 134.4
     - 134.4
     - S+E
     - dB
   * - Attenuation at 160 kHz with 5 fF from in, biquad_low_q and biquad_mid_q onto out (project row)
     - at least 60
     - 76.0
     - 76.9
     - 77.8
     - S+E
     - dB
   * - Output noise, 20 Hz to 20 kHz, 20 kHz setting (.noise)
     - at most 150
     - 72.4
     - 77.6
     - 77.6
     - S+E
     - µVrms
   * - Output noise, 20 Hz to 20 kHz, 4 kHz setting (.noise, project row)
     - at most 150
     - 80.4
     - 88.8
     - 101.5
     - S+E
     - µVrms
   * - THD, 100 mVpp at 1 kHz, 10 kHz setting
     - at most -40 (stretch -50)
     - -69.5
     - -66.0
     - -63.4
     - S+E
     - dBc
   * - THD, 100 mVpp, design target of the symmetrical OTA (project row)
     - at most -60
     - -69.5
     - -66.0
     - -63.4
     - S+E
     - dBc
   * - Output DC minus input DC, every setting (project rows)
     - -3 to 3
     - -0.61
     - -0.22 to 0.04
     - 0.37
     - S+E
     - mV
   * - Wake-up to within 2 mV of the running level, 4 kHz setting, input 50 mV above and below mid-rail, tuner left out
     - at most 1000
     - 540
     - 639
     - 788
     - S+E
     - µs
   * - Wake-up, 10 kHz setting, tuner left out
     - at most 1000
     - 220
     - 275
     - 358
     - S+E
     - µs
   * - Wake-up, 20 kHz setting, tuner left out
     - at most 1000
     - 116
     - 151
     - 211
     - S+E
     - µs
   * - Supply current, 20 kHz setting (typical only)
     - at most 20
     -
     - 11.09
     -
     - S+E
     - µA
   * - Power-down current, divider included (fast only)
     - at most 1
     -
     -
     - 0.498
     - S+E
     - µA
   * - Held capacitor offset from mid-rail in power-down
     - at most 10
     - 0.024
     - 0.024
     - 0.276
     - S+E
     - mV
   * - 1 kHz gain after wake-up, 20 kHz setting (typical only)
     - -0.5 to 0.5
     -
     - -0.029
     -
     - S+E
     - dB
   * - 1 kHz over 50 kHz output, equal tones
     - at least 30
     - 39.7
     - 51.0
     - 60.7
     - S+E
     - dB
   * - Phase margin, followers and reference buffer
     - at least 60
     - 82.3
     - 83.4
     - 84.3
     - S+E
     - deg
   * - Largest biquad Q over its Butterworth Q
     - at most 1.5
     - 1.052
     - 1.059
     - 1.069
     - S+E
     -
   * - Smallest biquad Q over its Butterworth Q (project row)
     - at least 0.9
     - 0.962
     - 0.970
     - 0.974
     - S+E
     -
   * - Biquad Q over Butterworth, extracted biquad_high_q alone
     - at most 1.5
     - 0.969
     - 0.980
     - 0.988
     - E
     -
   * - Step residue after six cutoff periods, both polarities (project row)
     - at most 5
     - 0.28
     - 0.63
     - 1.33
     - S+E
     - %
   * - Bias start-up, tuner left out
     - at most 200
     - 69.4
     - 89.1
     - 125.8
     - S+E
     - µs
   * - Bias pair, resistor-side device VSD, 20 kHz setting (project row)
     - at least 4
     - 6.80
     - 13.80
     - 20.57
     - S+E
     - UT
   * - vtune master pair VSD, every setting (project row)
     - at least 4
     - 6.20
     - 18.86
     - 32.06
     - S+E
     - UT
   * - Model cutoff error, 4 kHz setting
     - at most 3
     - 0.057
     - 0.059
     - 0.069
     - S+E, M
     - %
   * - Model cutoff error, 10 kHz setting
     - at most 3
     - 0.073
     - 0.077
     - 0.089
     - S+E, M
     - %
   * - Model cutoff error, 20 kHz setting
     - at most 3
     - 0.095
     - 0.103
     - 0.123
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
     - 486.7
     -
     - 487.1
     - F
     - ns
   * - Worst hold slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 0.186
     -
     - 0.510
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
to 64.9 dB at typical (coupling bench with 20 fF, run once on a copy, S+E). The coupling row
is from ``signoff run signoff/drift_sieve.toml``.

The OTA is symmetrical, so the DC output has no systematic offset. Without mismatch and
with the input at mid-rail it sits between -0.61 and +0.37 mV of the input over the
settings and corners (offset bench, S+E). Mismatch adds a random offset, which is not
specified. The wake_trace bench at typical, without mismatch, settles 49.9, 49.8 and
49.7 mV above mid-rail in the 4, 10 and 20 kHz settings for an input 50 mV above it.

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
typical  4 kHz    3833  Hz  69.6 Hz   1.81 %   3665 to 4014 Hz    1.90 %
typical  10 kHz   9596  Hz  159 Hz    1.65 %   9127 to 9965 Hz    1.61 %
typical  20 kHz   19181 Hz  286 Hz    1.49 %   18362 to 19815 Hz  1.50 %
slow     4 kHz    3209  Hz  63.3 Hz   1.97 %   3055 to 3373 Hz    2.07 %
slow     10 kHz   7992  Hz  144 Hz    1.81 %   7568 to 8329 Hz    1.77 %
slow     20 kHz   15967 Hz  262 Hz    1.64 %   15225 to 16555 Hz  1.67 %
fast     4 kHz    4705  Hz  76.2 Hz   1.62 %   4519 to 4902 Hz    1.68 %
fast     10 kHz   11867 Hz  174 Hz    1.47 %   11347 to 12270 Hz  1.42 %
fast     20 kHz   23834 Hz  315 Hz    1.32 %   22936 to 24529 Hz  1.32 %
=======  =======  ========  ========  =======  =================  ============

The mismatch rows are listed below, from the 16 samples of CI. The mean less 3 sigma is
taken at slow and the mean plus 3 sigma at fast, where the margin to each end of the
window is smallest.

==============================================  ================  =================
Row                                             Limit             Figure
==============================================  ================  =================
Cutoff, 4 kHz setting, mean and 3 sigma         3000 to 5000 Hz   3013 to 4947 Hz
Cutoff, 10 kHz setting, mean and 3 sigma        7500 to 12500 Hz  7580 to 12387 Hz
Cutoff, 20 kHz setting, mean and 3 sigma        15 to 25 kHz      15184 to 24795 Hz
Cutoff, 20 kHz setting, samples at typical      15 to 25 kHz      18747 to 19815 Hz
Passband shape, samples at slow and fast        at most 1.0 dB    0.12 to 0.85 dB
Largest biquad Q over Butterworth, typical      at most 1.5       1.035 to 1.087
samples
==============================================  ================  =================

The first three rows and the passband shape row are project rows. Over the 48 samples the
3 sigma ends are 3019 to 4934 Hz, 7560 to 12390 Hz and 15180 to 24780 Hz, also inside the
windows, by 0.6 to 0.9 % at the nearer end.

Every mismatch row is met over CI's 16 samples. The design's own target of 1 % of cutoff
sigma is missed at every locked corner: 1.32 to 1.97 % over 48 samples, highest in the
4 kHz setting at slow. Most of it is the draw that all six OTAs share (bias pair, vbn
diode, bank units and vtune master; shared_mismatch, 16 samples at typical, 1.53 to 1.67 %
of tail current), and the rest is the OTAs' own mirrors, of which the cutoff takes
a third of each integrator's gm error (doc/design.rst, section 3.1.1). The 4 kHz setting
runs the mirrors at 2 units, where the NMOS copies' gm/ID is higher than at 10 units (20.7
against 14.1 at typical). The target stands in signoff/pending. The previous OTA, with a
0.5 um pair and plain copies, read 1.05 to 1.65 % over its own 48 samples.

The passband shape under mismatch is given below beside the nominal figure. The row
judges the samples at slow and fast. The typical samples are shown for reference. Over the
48 samples the shape exceeds 1.0 dB in two samples at slow (1.23 dB at worst), where a
stage's two OTAs differ most in gm and so move its Q. This stands in signoff/pending.

=======  =========  ===================  ===================
Corner   Nominal    Worst of CI's 16     Worst of 48
=======  =========  ===================  ===================
typical  0.12 dB    0.59 dB              0.83 dB
slow     0.34 dB    0.85 dB              1.23 dB
fast     0.44 dB    0.75 dB              0.75 dB
=======  =========  ===================  ===================

Over CI's 16 samples at typical, the largest biquad Q over its Butterworth Q has a mean of
1.061 and a sigma of 0.014.

6. Temperature, supply and crossing corners
-------------------------------------------

6.1 Ends of the temperature and supply range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The untrimmed cutoff falls with temperature, by about 0.07 %/K in the 4 kHz setting and
under 0.01 %/K in the 20 kHz setting, and rises by 1.4 to 1.8 % from 1.62 to 1.98 V, so its
window ends on slow silicon hot at low supply and on fast silicon cold at high supply.
signoff/extremes.toml holds the untrimmed cutoff rows there (CI, S+E, SIGNOFF PASS). The
table gives the cutoff in Hz, whose window is 0.75 to 1.25 of the setting.

=========================================  ========  =========  =========  ========
Corner                                     4 kHz     10 kHz     20 kHz     Cutoff
=========================================  ========  =========  =========  ========
ss, high passives, 70 C, 1.62 V            3052      7819       15874      met
ff, low passives, 0 C, 1.98 V              4908      12008      23774      met
=========================================  ========  =========  =========  ========

The drift of each setting is given in doc/design.rst, section 3.2.1. Only the ac bench
runs at these two corners.

6.2 Crossings
~~~~~~~~~~~~~

The corners that cross the locked ones are run once outside CI (``make crossings``, S+E,
benches ac, ota_gm, startup and stability). The table below gives the untrimmed cutoff of
each setting, whose window is 0.75 to 1.25 of the setting.

===============================  ========  =========  =========  ========
Crossing                         4 kHz     10 kHz     20 kHz     Cutoff
===============================  ========  =========  =========  ========
ss, 0 C, 1.98 V                  3254 Hz   8124 Hz    16193 Hz   met
ff, 70 C, 1.62 V                 4642 Hz   11689 Hz   23458 Hz   met
tt, high passives, 0 C           3034 Hz   7535 Hz    14984 Hz   missed
tt, low passives, 70 C           4967 Hz   12555 Hz   25262 Hz   missed
ss, low passives, 0 C, 1.62 V    5492 Hz   13519 Hz   27064 Hz   missed
tt, low passives, 0 C            5195 Hz   12745 Hz   25298 Hz   missed
ff, high passives, 70 C, 1.98 V  2734 Hz   6979 Hz    14119 Hz   missed
tt, high passives, 70 C          2888 Hz   7384 Hz    14956 Hz   missed
===============================  ========  =========  =========  ========

The untrimmed cutoff spans 0.68 to 1.37 of each setting over the crossings, 14119 to
27064 Hz in the 20 kHz setting (``make crossings``, run of 2026-12-25). The passives alone
span 1.69 to 1, so no untrimmed design whose time constant is R Cmim can hold every
crossing, and the centring on the locked corners and on the ends of section 6.1 leaves six
of them outside. With the smaller temperature drift, the two crossings of typical
transistors where the drift used to pull the cutoff back (high passives at 0 C, low
passives at 70 C) now miss by up to 1.1 %. The tuned mode (section 12) holds every
crossing within 5 %.

The other rows of these benches at the crossings are given below.

==========================================  ===============================================
Row                                         Crossings
==========================================  ===============================================
20 kHz to 4 kHz ratio, 4.9 to 5.1           4.870 to 5.179, missed at tt, low passives,
                                            0 C (4.870), ff, high passives, 70 C (5.164)
                                            and tt, high passives, 70 C (5.179)
Passband against Butterworth, at most 0.5   0.32 to 0.47 dB, met (0.465 dB at tt, low
                                            passives, 70 C)
Attenuation at 160 kHz, at least 60 dB      103.3 to 139.8 dB, met
Bias start-up, at most 200 µs               69 to 174 µs, met
Phase margin, at least 60 deg               82.1 to 84.5 deg, met
Biquad Q over Butterworth, 0.9 to 1.5       0.955 to 1.071, met
Bias pair VSD, at least 4 UT                6.3 to 21.1 UT, met
vtune master pair VSD, at least 4 UT        4.9 to 33.6 UT, met
==========================================  ===============================================

The two VSD rows are from the bias_headroom bench at the same corners (``signoff sim
tools/crossings.toml bias_headroom``). The stability bench folds the crossover phase into
(-360, 0] degrees, because at ss with low passives its unwrap once started a turn high.
The wake, noise, THD, step and coupling benches were not run at the crossings.

7. Power-down and wake-up
-------------------------

When pd_n is low the bias, bank and buffer are off, C1 and C2 of every biquad are held
at vcm through transmission gates, and only the divider draws current (0.498 µA at fast).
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
between about -110 and -145 dB above a notch at 30 to 170 kHz, where the signal reaches
the output past the filter through the device capacitances. At 1 MHz the gain is -109.0
to -135.9 dB over the settings and corners.

.. image:: response.png

The output noise density of each setting at the three corners (.noise, S+E). Flicker
noise dominates the lower part of the band, and the density peaks near the cutoff. Over
20 Hz to 20 kHz the 4 and 10 kHz settings integrate 88.8 and 89.1 µVrms at typical,
80.4 and 81.3 µVrms at slow and 101.5 and 100.2 µVrms at fast, against 77.6, 76.5 and
72.4 µVrms in the 20 kHz setting that the noise row judges.

.. image:: noise.png

THD against input amplitude in the 10 kHz setting at 1 kHz, on the transistors (``make
thd-sweep``, S+E). The second and third harmonics are near each other at 100 mVpp, and the
third, from the pair's tanh, takes over above about 200 mVpp. THD reaches -40 dBc at the
amplitudes below, and the dynamic range is that amplitude in rms over the 20 kHz setting's
output noise at the same corner.

=======  ==========  =============  ==============  ============  ==============
Corner   100 mVpp    h2, h3         -40 dBc at      Output noise  Dynamic range
=======  ==========  =============  ==============  ============  ==============
typical  -66.0 dBc   -67.5, -72.1   566 mVpp        77.6 µVrms    68.2 dB
slow     -63.4 dBc   -66.1, -66.9   432 mVpp        76.5 µVrms    66.0 dB
fast     -69.5 dBc   -70.9, -78.2   over 700 mVpp   72.4 µVrms    over 70.7 dB
=======  ==========  =============  ==============  ============  ==============

The design targets of the symmetrical OTA, -60 dBc at 100 mVpp at every corner, -40 dBc
at 380 mVpp or more at slow and 64 dB of dynamic range at every corner, are met. With the
0.5 um pair they were not (-55.7 dBc, 353 mVpp and 63.9 dB at slow, doc/failures.rst, 1.27
and 1.30).

.. image:: thd_amplitude.png

9. Layout
---------

biquad_high_q is drawn by tools/layout/biquad_high_q.py, whose OTA is one function
placed twice. Each side of an OTA's input pair is six two-finger units over two strips
(ABBABA and BAABAB) with an off dummy at both ends. The eight loads and two copies form one
NMOS row, L R L R C D L R L R between dummies, so each copy stands at the centroid of its
own four loads, and the copies' two self-cascodes share a strip of their own between
dummies. The PMOS mirror is one strip ordered diode, output, output, diode between
dummies. The hold switches stand first in their row, so their lines stay off c1. The 28
MIM units (7 of C1, 21 of C2) share one centroid inside a ring of dummies, with vss straps
between the C1 and C2 top-plate straps. The block is 394.4 by 209.0 µm (82431 µm²) and
carries 1530 fF of extracted wiring capacitance, of which 8.3 fF is from c1 to out. It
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
biquad_high_q, including its 8.3 fF from C1 to the output.

The model bench (tools/model_bench.py, CI) simulates the OTA with the control, bias, bank
and reference in each setting at the corner and takes gm, the output conductance, the
large-signal current, n, the phase at w0 and the pin capacitances from it. For the
symmetrical OTA the large-signal current is a quarter of the tail, less the self-cascoded
copies' own shortfall, so copy comes out at 0.227 to 0.237. The large-signal roll-offs are taken in the 10 kHz setting and used in all three.
The bench then runs the model's .ac and the transistors' .ac of the macro at the same
corner. The parameters found at typical are listed below, with the phase lag at
w0 = gm / Ceq and the single pole it corresponds to.

=========  ========  ======  =====  ========  ========  =========  ===========
Setting    itail     copy    n      gm        gout      Lag at w0  Pole
=========  ========  ======  =====  ========  ========  =========  ===========
4 kHz      176.7 nA  0.235   1.66   0.484 µS  0.30 nS   0.99 deg   58 w0
10 kHz     485.2 nA  0.231   1.79   1.207 µS  0.90 nS   1.08 deg   53 w0
20 kHz     1067 nA   0.227   1.95   2.407 µS  2.14 nS   1.16 deg   49 w0
=========  ========  ======  =====  ========  ========  =========  ===========

At slow and fast the pole stands at 57 and 60 w0 in the 4 kHz setting and at 50 and 49 w0
in the 20 kHz setting, in line with the ota_phase bench (doc/design.rst, section 3.1.2).
The DC gain gm / gout is 1105 to 1672 over the settings and corners, against 307 to 486
with the plain copies.

10.2 Agreement
~~~~~~~~~~~~~~

The model's cutoff is within 0.13 % of the transistors' in every setting at every locked
corner (table of section 4). The table below gives both cutoffs from the model bench.

=========  ======================  ======================  ======================
Setting    Typical (S+E / M)       Slow (S+E / M)          Fast (S+E / M)
=========  ======================  ======================  ======================
4 kHz      3832.2 / 3834.5 Hz      3207.6 / 3209.4 Hz      4703.8 / 4707.0 Hz
10 kHz     9594.7 / 9602.1 Hz      7991.3 / 7997.1 Hz      11865 / 11876 Hz
20 kHz     19173 / 19193 Hz        15960 / 15975 Hz        23828 / 23857 Hz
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
typical  4 kHz    3833 Hz    204.2 dB    300.3 dB    373.3 dB  204.2 dB
typical  10 kHz   9599 Hz    148.1 dB    222.6 dB    282.7 dB  148.1 dB
typical  20 kHz   19185 Hz   110.4 dB    175.4 dB    224.8 dB  110.4 dB
slow     4 kHz    3206 Hz    214.6 dB    312.9 dB    387.4 dB  214.6 dB
slow     10 kHz   7994 Hz    157.7 dB    233.6 dB    294.8 dB  157.7 dB
slow     20 kHz   15967 Hz   119.8 dB    185.4 dB    235.6 dB  119.8 dB
fast     4 kHz    4702 Hz    191.9 dB    285.1 dB    356.4 dB  191.9 dB
fast     10 kHz   11866 Hz   136.9 dB    209.6 dB    268.1 dB  136.9 dB
fast     20 kHz   23848 Hz   99.3 dB     163.6 dB    211.7 dB  99.3 dB
=======  =======  =========  ==========  ==========  ========  =====================

The model's stopband falls without a notch in every case, so its least attenuation from
160 kHz to 1 MHz is the one at 160 kHz. The model has no path past the filter, so its
stopband keeps falling where the transistors' flattens (section 8). At 160 kHz in the
20 kHz setting the model gives 110.4, 119.8 and 99.3 dB at typical, slow and fast,
against 134.4, 124.5 and 114.5 dB on the transistors (S+E), so the model is 5 to 24 dB
more pessimistic there.

The model is not quoted for THD. It carries the pair's tanh and the tail and output
roll-offs, but not the pair's gm following its VSD, which adds a second harmonic on the
transistors. At 100 mVpp in the 10 kHz setting it gives -70.1, -65.3 and -74.4 dBc at
typical, slow and fast against -66.0, -63.4 and -69.5 dBc on the transistors, 2 to 5 dB
off, and its -40 dBc points (535, 407 and 778 mVpp) lie within 6 % of the transistors' at
typical and slow (566 and 432 mVpp). THD against amplitude is given from the transistors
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
4 kHz      3208 / 4311 Hz      3209 / 4729 Hz      9.7 %
10 kHz     7991 / 10714 Hz     7997 / 11672 Hz     8.9 %
20 kHz     15960 / 21400 Hz    15975 / 23242 Hz    8.6 %
=========  ==================  ==================  ===========

The fault moves the transistors' cutoff by 34 % and the model's by 45 to 47 %. The
patched copy sinks twice the mirror's current at balance, so each OTA settles with its
pair off balance, 79 to 107 mV of output offset over the cascade, and gains less than its
large-signal current suggests. The model has no term for that offset. The fault fails the
cutoff rows of every setting at typical and fast, the shape row (0.55 and 0.93 dB at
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

===========================================  ===============  ============  ============  ============
Figure                                       Limit            Typical       Slow          Fast
===========================================  ===============  ============  ============  ============
Tuned cutoff, 4 kHz setting                  3800 to 4200 Hz  3965          4096          3928
Tuned cutoff, 10 kHz setting                 9500 to 10500    10018         10068         9949
Tuned cutoff, 20 kHz setting                 19000 to 21000   20287         20513         20162
Code, 4 / 10 / 20 kHz                        not 0 or 255     74/101/122    40/60/74      116/156/189
Wake-up with tuning, 4 / 10 / 20 kHz, us     at most 1000     642/285/166   678/339/227   571/263/125
Tuning, first code change to ready, us       at most 250      234           234           234
Supply, mean bias_ok to ready, 20 kHz, uA    at most 20       19.8          16.7          23.7
Tuned 4 kHz cutoff over mismatch, 3 sigma    3700 to 4300 Hz                3913-4254     3768-4089
===========================================  ===============  ============  ============  ============

The supply figures while tuning are means from bias_ok to ready, which include the bias
start-up; the limit on them is the project's own. While the trials run the macro draws more
than these means. The specification's supply row is the running current (section 4). The
OTA's gm/ID is lower with the 1 um pair and the self-cascoded copies, and the 20 kHz
threshold is 7.5 % higher than ten times the 4 kHz one (doc/design.rst, section 6.4), so the
tuning draws more than with the 0.5 um pair (16.3 uA at typical). The 4 kHz cutoff over
mismatch has a sigma of 1.39 % at slow and 1.36 % at fast.

The code is found afresh at every wake and frozen until the next one, so within a wake
the tuned cutoff moves with temperature and supply.

12.3 Crossings
~~~~~~~~~~~~~~

signoff/crossings.toml runs the untrimmed and the tuned cutoff at the eight crossings of
section 6.2 (S+E).

The table gives the untrimmed and the tuned cutoff of each setting in Hz. The
untrimmed window is 0.75 to 1.25 of the setting and the tuned one 0.95 to 1.05.

===============================  ===============  ===============  ================
Crossing                         4 kHz            10 kHz           20 kHz
===============================  ===============  ===============  ================
ss, 0 C, 1.98 V                  3254 / 4040      8124 / 10104     16193 / 20904
ff, 70 C, 1.62 V                 4642 / 3928      11689 / 9896     23458 / 20272
tt, high passives, 0 C           3034 / 4027      7535 / 10074     14984 / 20675
tt, low passives, 70 C           4967 / 3897      12555 / 9850     25262 / 20131
ss, low passives, 0 C, 1.62 V    5492 / 3905      13519 / 9746     27064 / 19797
tt, low passives, 0 C            5195 / 3886      12745 / 9859     25298 / 20112
ff, high passives, 70 C, 1.98 V  2734 / 4129      6979 / 10147     14119 / 20918
tt, high passives, 70 C          2888 / 4106      7384 / 10142     14956 / 20731
===============================  ===============  ===============  ================

The untrimmed cutoff misses its window at six crossings, because the passives alone span
1.69 to 1 against the window's 1.67 to 1 (section 6.2). The tuned cutoff is within -2.9 to
+4.6 % of each setting at all eight, and no code sits at an end of its range, though the
20 kHz setting's code is 251 of 255 at ss with low passives and its cutoff 0.4 % under its
upper limit at ff with high passives. The wake-up, noise, THD and other rows are not run
in the tuned mode at the crossings.

13. Known limits
----------------

- The untrimmed cutoff leaves its window at six of the eight crossings of transistors
  against passives, where it spans 0.68 to 1.37 of each setting (section 6.2). The
  passives alone span 1.69 to 1 against the window's 1.67 to 1. The tuned mode holds them
  (section 12). At the crossings the untrimmed 20 kHz to 4 kHz ratio leaves 4.9 to 5.1 at
  three of them (4.870 to 5.179).
- The untrimmed cutoff holds its window at the ends of the temperature and supply range
  by 1.7 to 5.8 % (section 6.1), and the 4 kHz setting's 3 sigma cutoff at slow by 0.4 %
  over CI's 16 samples (section 5).
- The untrimmed benches other than supply and power-down leave the tuner out, and run clk
  as a digital source on the digital view of control. THD with the clock running and the
  supply through 10 Ohm was not run. The tuned cutoff over mismatch is run in the 4 kHz
  setting alone.
- The trim was run at its corners once outside CI: steps reach 1.10 % at the sf, ss and fs
  MOS corners in the 4 kHz setting, and over mismatch the step at code 128 can be
  negative. The sequence has no redundant step, so a wrong early decision costs a code or
  two.
- The cutoff sigma is 1.32 to 1.97 % over the locked corners and settings (48 samples),
  above the 1 % target, while the 3 sigma rows are met (section 5). Over 48 samples the
  passband shape exceeds 1.0 dB in two of 144 samples, both at slow, while the row over
  CI's 16 samples is met.
- The OTA's phase lag at w0 corresponds to one pole at 50 to 51 w0 in the 20 kHz setting
  (10 units) and 58 to 61 w0 in the 4 kHz setting (2 units) over the three corners
  (ota_phase at Ceq = 20 pF). 100 w0 is not reached, because the PMOS mirror that would
  reach it widens the gm spread beyond what the 3 sigma cutoff rows allow. The drawn Q of
  each stage takes the lag into account (doc/design.rst, section 3.1.2).
- The top level is not drawn. The stopband rows are for the schematic top level with the
  extracted biquad_high_q, and the drawn top level must keep less than 5 fF from the input
  and from the outputs of biquad_low_q and biquad_mid_q to the output (section 4).
- The model is not quoted for THD, which it gives 2 to 5 dB low at 100 mVpp. Its
  stopband has no feedthrough floor and is 5 to 24 dB more pessimistic at 160 kHz in the
  20 kHz setting. It carries no offset, so it does not follow the output copy fault
  (section 10.4).
- The follower loop gains of the phase-margin row are taken on schematic probe copies of
  the biquads, because the drawn block exposes no node inside its follower loop. The
  phase margin is taken at the three corners only, not over mismatch.
