Drift-Sieve design review
=========================

1. Review of the plan
---------------------

The plan was reviewed by reading and arithmetic on the kit's model files before any
design work, and fixed. The table below keeps each finding with its fix and the test or run
that covers it. Figures are from the schematic. "make review" and "make crossings" record
the block runs in build/review and build/crossings; they are not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - 1
     - An NMOS bias pair in the substrate keeps n in gm R, and the typical cutoff lands
       near 0.71 of each setting.
     - serious
     - Bias pair and every OTA pair are PMOS (pfet_01v8_lvt) in wells tied to their
       sources. A cascode from two lvt diodes holds the bias pair at equal VSD.
     - ota_gm at every corner at 1.62 V and 1.98 V (make review): gm R 1.703 and 1.764
       at typical, 1.698 and 1.758 at slow, 1.551 and 1.659 at fast, so -4.3 % over the
       locked corners at their own supplies. The ac rows are met at slow and fast.
   * - 2
     - The tail current moves with the input common mode by -3.4 % / +4 %.
     - serious
     - Long-channel tails, a vtune master that copies a tail over the pair with its gate at
       vcm, and composite bank units.
     - ota_gm tail current from 1.62 V to 1.98 V: 247.3 to 250.8 nA at typical (+1.4 %),
       205.6 to 208.7 nA at slow (+1.5 %), 286.2 to 299.4 nA at fast (+4.6 %).
   * - 3
     - The noise budget used a noise factor of 2 and left out flicker noise.
     - serious
     - Ceq of 12 pF at first and 20 pF since section 6. The symmetrical OTA of section 8
       has 20 um2 copies, under the 40 um2 of the plan (row 48).
     - noise bench at every corner, 20 kHz setting: 79.8 to 82.5 uVrms against 150; 4 kHz
       setting 81.9 to 104.4 uVrms (row noise_4k).
   * - 4
     - Mirror poles at 50 times w0 move the cutoff by 4 % while a model of gm alone does
       not.
     - serious
     - The model takes each OTA's phase at w0 from a block bench.
     - model bench at every corner in CI: the model's cutoff within 0.15 % of the
       transistors' (rows model_4k, model_10k, model_20k).
   * - 5
     - The inversion level splits the settings, 4 kHz sits 2.3 % high against 20 kHz.
     - serious
     - An inversion coefficient of 0.01 is not reachable with this kit's lvt pair, whose
       gm/ID keeps rising down to 0.1 nA/um. The pair is 12 fingers of 10/0.5 a side with
       B = 1/2, about 0.5 nA/um at 10 units.
     - ac at every corner: 20 kHz to 4 kHz ratio 4.82 to 4.88 (stretch row missed),
       cutoff_4k met at fast (4871 Hz) and cutoff_20k met at slow (15336 Hz).
   * - 6
     - The MIM edge term and the centring left no margin, and no mismatch allowance stood
       behind the 16-sample row.
     - serious
     - MIM units of 21.1 to 25.7 um square, centring by the bias resistor length.
     - ac at the locked corners, all cutoff rows met. cutoff_20k_mismatch, 16 samples at
       typical: 17.83 to 20.70 kHz.
   * - 7
     - Transistors against passives cannot meet the untrimmed window.
     - serious
     - None untrimmed: the remedy is the master-slave tuning loop, which is later work.
       The crossings are run outside CI and each miss is listed.
     - make crossings, after the changes of section 4. The cutoff is met at slow, cold and
       1.98 V and at fast, hot and 1.62 V (20 kHz setting 16829 and 21513 Hz), and at tt
       with high passives at 0 C (16035 Hz). It is missed with low passives at ss, 0 C
       (27812 Hz), at tt, 0 C (27938 Hz) and at tt, 70 C (26168 Hz), and with high passives
       at ff, 70 C (12957 Hz) and at tt, 70 C (14998 Hz); the 4 and 10 kHz settings miss at
       the same crossings. Start-up (49 to 81 us), phase margin (86 to 88 degrees), Q (at
       most 1.043 of design) and the step residue (at most 2.0 %) are met at all eight
       crossings. The shape row is met only at the first two (0.49 and 0.48 dB).
   * - 8
     - The wake bench could not fail on a dead bias.
     - serious
     - The input rests 50 mV above mid-rail, the start-up row covers pd_n after 1 us and
       10 ms of power-down, and reject_db is the ratio of the output's two tones.
     - Planted fault tests/faults/startup_no_rearm.patch, caught by the start-up row at
       every corner in CI. With it the wake bench at slow misses the 4 kHz row (1087 us) and
       meets 10 and 20 kHz (723 and 600 us), run once by make review.
   * - 9
     - A wake 100 us after power-up starts 280 mV low and takes 1.1 to 1.2 ms.
     - minor
     - The datasheet states a minimum power-down time of 0.6 ms after the supply settles.
     - late_wake at slow, 4 kHz setting (make review): vcm at wake 0.803 V, wake-up 592 us.
   * - 10
     - The common-mode buffer drove nothing in run mode.
     - minor
     - In run mode vcm drives the vtune master's replica gates and the sources of the open
       hold switches; the buffer's phase margin is measured with that load.
     - vcm_load at typical (make review): replica gates 249 fF, the buffer's own feedback
       gate 67 fF, twelve hold switches and the bypass gate under 0.1 pA each, buffer output
       device 58 nA. Phase margin row met (75.3 to 78.0 degrees).

2. Cases from a second review of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - 11
     - No bench checks the cutoff with the drawn biquad extracted. 0.5 pF of layout on the
       6.21 pF C1 of biquad_high_q lowers its w0 and Q by 3.8 %, the cutoff by about 3 %,
       and the slow corner can fall under 0.75 of the setting while the schematic rows and
       the extracted stopband row pass.
     - serious
     - The final ac and stability benches run with the extracted biquad_high_q in place at
       all three locked corners, and the cutoff, stopband and Q rows take their figures
       from those runs (doc/design.rst, section 5).
     - Every macro bench simulates the extracted biquad_high_q. Its w0 came out 1.9 %
       below the other stages and the cutoff 2.5 % lower, so its Ceq and Q factor were
       taken from the stability bench with the extracted block and the cutoff recentred
       (doc/failures.rst, 1.16). signoff run: cutoff 3178 to 23497 Hz over the locked
       corners, stopband at least 112.9 dB, Q over design at most 1.034 (1.034 on the
       extracted block alone in signoff/biquad_high_q.toml).

3. Review of the changed plan
-----------------------------

The changes of the OTA pair, the mirrors and the bias cascode were reviewed against the
specification and the plan alone, with single-device ngspice runs and arithmetic. Each
finding is checked below against the built design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its result
   * - 12
     - At ff and 70 C the bias diode M1 has only about 70 mV of VSG, and the cascode's
       tolerance of 40 mV on M2's VSD spans from no operating point to +5.6 % of gm R.
     - serious
     - Fixed later (S1): the pair is 20/6 for more VSG, and its cascode reference is two
       lvt diodes of about 100 um2. At this landing: cascode M1 and M2 from
       one gate, or size the pair for more VSG. The built bias has a non-zero operating
       point and starts at every locked and crossing corner.
     - ota_gm (make review): bias gm R 1.829 at fast and 1.98 V against 1.943 at typical,
       -5.9 %. Start-up row met at every corner (16.1 to 32.3 us) and at every crossing.
       The ac rows are met at fast.
   * - 13
     - The 5 % gm/ID step between 2 and 10 units and the supply term of gm R leave no
       centring for the 4 kHz setting at fast and the 20 kHz setting at slow, taking the
       plan's corner span of 0.82 to 1.26.
     - serious
     - Does not hold for the built design, whose measured span is narrower. The stretch
       ratio row is missed and stays printed.
     - ac at the locked corners: 4 kHz at fast 4871 Hz (2.6 % inside), 20 kHz at slow
       15336 Hz (2.2 % inside). Ratio 4.82 to 4.88 against 4.9.
   * - 14
     - The NMOS mirror poles sit near 38 times the cutoff, not 100, so the high-Q biquad's
       Q rises about 17 % and the calibration holds only at typical.
     - minor
     - The drawn Q is calibrated at typical, and the Q rows are run at every corner and
       setting.
     - stability at every corner, every setting: Q over design 0.993 to 1.050; 16
       mismatch samples 0.998 to 1.058; eight crossings 0.984 to 1.062.
   * - 15
     - The unit current was stated three ways (29, 25 and 40 nA), so the buffer's tail and
       the current of its phase-margin run were unclear.
     - minor
     - doc/design.rst states I_u = 29 nA at typical and the buffer tail of four units
       (about 120 nA).
     - vcm_load at typical: buffer output device 58 nA, half the tail. The phase-margin row
       runs the buffer on the macro's own bias at every corner (75.3 to 78.0 degrees).

4. Review of the first landing
------------------------------

The landed macro was run on a clean clone at its three corners, with its mismatch
samples and with a copy whose start-up kick was disabled. Each finding is kept below with
its fix and the run that covers it. Figures are from the schematic with biquad_high_q
extracted in place, from ``signoff sim`` runs of the benches named, and from ``make
review`` (build/review).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its result
   * - R1
     - Over 16 samples at typical the cutoff sigma was 5.1 %, 5.2 % and 4.8 % in the three
       settings, while the slow and fast corners left 2.2 % and 2.6 % to the window. The
       copies that all six OTAs share were single small draws.
     - serious
     - Shared copies resized for area and low gm/ID, the vbn diode carries 4 I_u, the
       vtune master is two OTA tails, the OTA tail is 4 x 1/16. The bank's 4- and 8-unit
       groups are widened so that the settings stand at 2.5 and 5 times the 4 kHz cutoff,
       and the cutoff is recentred, which leaves about 5.6 % to the window at both ends.
       Still open: the project rows of mean and 3 sigma at slow and fast are missed, after
       three recorded attempts (below), and stand in signoff/pending.
     - shared_mismatch, 16 samples (make review): the shared part of the tail current fell
       from 4.9, 4.9, 4.5 % to 1.3, 1.2, 1.3 % at typical. ac, 16 samples: cutoff sigma at
       typical 1.9, 1.5, 1.6 %; at slow 2.1, 1.7, 1.7 %; at fast 3.0, 2.9, 2.9 %. The rows
       cutoff_*_mismatch_corners reach 2982 Hz (4 kHz, slow) and 5100, 12769 and 25476 Hz
       (fast). One OTA's own gm sigma (ota_phase, 16 samples) is 2.4 % at 2 units and
       1.9 % at 10 units.
   * - R2
     - The passband was not Butterworth (-0.78 dB at fc / 2, -1.34 dB at 0.8 fc), because
       the mirror poles sat near 17 w0 and the three stages' w0 differed by 3 %.
     - serious
     - OTA mirrors in weak and moderate inversion with poles at 37 to 43 w0 at every
       corner, Q and Ceq of each stage calibrated on the stability bench (biquad_high_q
       extracted), w0 aligned within 0.3 %. The project row shape (0.5 dB from 0.1 to 1.5 fc,
       every setting and corner) is still missed and stands in signoff/pending. A 1.5 %
       change of every stage's Q moves the gain at 1.5 fc by 0.57 dB, and the stage Q moves
       by 1 to 2.5 % between the slow and fast corners.
     - ac at every corner. Attempt 1, mirrors of 1/12 in strong inversion: 0.17 to 0.74 dB
       (poles 43 to 57 w0, ratio of the settings 4.70). Attempt 2, mirrors 4/4 and 4/8
       calibrated at typical: 0.35 dB at typical, 0.73 dB at slow. Attempt 3, with
       biquad_high_q extracted and its MIM counts chosen between the corners: 0.31 dB at
       typical, 0.55 dB at slow, 0.58 dB at fast.
   * - R3
     - The wake rows passed a filter that never starts, because the settled level came from
       the end of the same run.
     - serious
     - The level comes from a run of its own that starts at the running operating point
       and must lie within 20 mV of the input pin.
     - make review, tests/faults/kick_disabled.patch: wake misses all three rows at typical,
       slow and fast (2500 us each). Unfaulted with the present design: 564, 243 and 132 us
       at typical.
   * - R4
     - The start-up ramp case passed a dead bias.
     - serious
     - The ramp case is judged against vbn at the running operating point, and a running
       level under 0.2 V fails the row.
     - make review, kick_disabled.patch: bias_us 390 us at every corner (row 200 us).
       Unfaulted: 59 us at typical.
   * - R5
     - The follower loop gain was taken with the integrator loop closed, and the phase wrap
       could hide a late follower. q_ratio from .ac cannot tell a left from a right
       half-plane pole pair.
     - serious (method)
     - The integrator is held through 1 TOhm against 1 F while a loop gain is taken, and
       the margin is 180 degrees plus the phase at crossover. A 20 mV step 1.2 ms after a
       wake must die to 5 % at every biquad output within six cutoff periods (project row
       step_decay).
     - stability at every corner: margin 86 to 88 degrees, step residue 1.5 to 1.6 %.
       make review, kick_disabled.patch: step residue 99.97 % at every corner.
   * - R6
     - The vtune master pair sat in triode at fast.
     - minor
     - Fixed later (S7): the master pair is two fingers at 24 times the OTA pair's density.
     - Row master_headroom: at least 5.9 UT at every corner and setting. Before, one
       operating point at fast read 1.5, 14.5 and 65 mV in the three settings.
   * - R7
     - The logic bench printed each figure twice, once per netlist.
     - minor
     - tools/logic_bench.sh prints one sum of each figure over the RTL and the gate netlist,
       and fails unless each log has exactly one line of each.
     - logic bench: failures = 0, unknowns = 0.
   * - R8
     - A test was skipped when the kit's cell file was missing.
     - minor
     - The test asserts that the file is there.
     - pytest.
   * - R9
     - make ci failed on a machine without pytest.
     - minor
     - make test installs pytest when it is missing.
     - make ci on a clean clone.
   * - R10
     - The power-down bench never entered power-down from a running state.
     - minor
     - The macro runs until pd_n falls at 200 us, and the bench prints the output's running
       level before it.
     - powerdown: running level 47 mV above mid-rail, hold 0.06 mV at typical, 0.46 uA at
       fast. make review, tests/faults/hold_open.patch (first C1 hold switch never
       closes): hold 46.0 mV at typical, missed.

The bias finding of the changed plan (row 12) had one recorded attempt. Cascoding both pair
devices from one gate made bias gm R flat (1.94, 1.92 and 1.97 at typical, slow and fast)
and cut the shared sigma at fast from 3.1 % to 0.9 %. The 4 kHz cutoff at fast then rose
to 5277 Hz, outside the window, because the old 9 % drop of gm R at fast had been taking up
part of the passive spread, and the locked corners then span the whole window. The attempt
was not kept. The bias was later fixed by a longer pair and a larger cascode reference
(S1), and the centring was redone for the wider spread that followed.

5. Review of the second changed plan
------------------------------------

The changed OTA, bias, bank and biquads were reviewed against the specification and the
plan alone, with single-device ngspice runs and arithmetic. Each finding is checked below
against the built design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its result
   * - 16
     - Each OTA's own 4/4 and 4/8 mirrors give about 2.4 % of gm sigma, so 1.4 % of cutoff
       sigma, over the 1.2 % goal before any shared term. Larger mirrors lower the mirror
       poles.
     - serious
     - Holds. The mismatch rows at slow and fast and the shape row pull the mirror size in
       opposite directions, and both are listed in signoff/pending.
     - ota_phase, 16 samples at typical: one OTA's gm sigma 2.4 % at 2 units, 1.9 % at
       10 units. ac, 16 samples: cutoff sigma 1.5 to 1.9 % at typical.
   * - 17
     - The plan's passive factors and the supply slope of gm R leave no centring that
       holds the window at the slow and fast corners with 3 sigma of mismatch.
     - serious
     - The nominal part does not hold for the built design: its spread is 0.79 to 1.18 of
       each setting, about 5.6 % inside the window at both ends. The 3 sigma part holds,
       and the rows stand in signoff/pending (R1).
     - ac at the locked corners: 3178 Hz (4 kHz, slow) to 11784 Hz (10 kHz, fast).
   * - 18
     - The follower margins cannot fail on a biquad that oscillates: a model with one pole
       per OTA goes unstable at 3.6 w0 with 82 degrees still on the follower.
     - serious (method)
     - The step_decay row judges every biquad by a step after a wake, and the shape row
       catches a lowered mirror pole. A planted biquad with poles in the right half-plane
       was not run.
     - make review, tests/faults/mirror_width.patch (PMOS mirror 40/8 for 4/8): shape 1.65
       dB, missed; margin 78.6 degrees, q_ratio 1.18 and step residue 2.4 %, all met.
   * - 19
     - The vtune master pair is in deep triode at fast, so the stated reason for the tail's
       length was wrong.
     - minor
     - doc/design.rst corrected; the copy holds within about 0.2 %.
     - As R6.
   * - 20
     - The budget table did not reconcile: B = 1/2 from equal devices, 250 nA of tail, 3.2
       uA of supply.
     - minor
     - B = 1/2 holds: each side's load is two 4/4 devices and its copy one. The table is
       renewed from one run.
     - ota_gm and supply at typical (doc/design.rst, section 4).

6. Review of the second and third landings
------------------------------------------

The landed macro was run on a clean clone at its three corners, with 16 mismatch samples of
another seed, operating points of the bias, a coupling capacitor from input to output and
held-out decks. Each finding is kept below with its fix and the test or run that covers it.
Figures are from the schematic with biquad_high_q extracted in place (signoff run
signoff/drift_sieve.toml) unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - S1
     - The bias pair sat on a cliff at fast: the resistor-side device had 43 mV of VSD
       (1.46 UT), K carried a factor of about 0.77 there, and the shared tail current had
       3.1 % of sigma at fast against 1.3 % at typical.
     - serious
     - Pair of lvt 20/6, so the diode's VSG is 5.7 UT at ff and 70 C, and a cascode
       reference of two lvt diodes of about 100 um2 at the pair's and the cascode's
       densities (doc/design.rst, section 3.2; doc/failures.rst, 1.20).
     - Row bias_headroom (pair_vsd_ut at least 4): 12.7, 19.6 and 5.6 at typical, slow and
       fast; 5.1 to 20.2 at the eight crossings (bias_headroom, signoff sim
       tools/crossings.toml). shared_mismatch, 16 samples, 20 kHz setting, with the OTA and
       bank of that landing: 1.27, 1.37, 3.17 % before, 1.02, 1.11, 0.89 % after at typical,
       slow and fast. With the final OTA and bank (schematic): 1.00, 1.10 and 0.87 % in the
       20 kHz setting and 1.13, 1.24 and 0.98 % in the 4 kHz setting, so the target of
       0.7 % at fast is not met and stands in signoff/pending. Broken copy, the old bias at
       fast: pair_vsd_ut 1.46.
   * - S2
     - The OTA's 1/2 copies were 4/4 (16 um2) in weak inversion, about 2 % of gm sigma an
       OTA, and single samples left the window at fast.
     - serious
     - Single-ended OTA with every mirror device at 40 um2 or more in moderate inversion and
       one mirror pole, Ceq 20 pF for that pole at 100 w0 or more, a cascoded copy, a vtune
       master of four tails (doc/design.rst, section 3.1, with the Pelgrom and pole
       arithmetic). Supply 10.1 uA at typical in the 20 kHz setting. The cascode branch's
       NMOS diode, first half a load unit (20 um2), is two load units in series (80 um2)
       with the same W/L; the cutoffs at typical (make bench, schematic) and q_high at the
       three corners (extracted block) moved by less than 0.1 %.
     - Rows cutoff_*_mismatch_corners, now gating with no out_of_reach: mean less 3 sigma
       at slow 3054, 7753 and 15695 Hz, mean plus 3 sigma at fast 4844, 12086 and 24272 Hz
       (CI, 16 samples), against 2982 Hz and 5100, 12769 and 25476 Hz before. Cutoff sigma
       over 48 samples (signoff sim ac --samples 48, schematic with the extracted block):
       1.67, 1.46 and 1.22 % at typical, 1.85, 1.61 and 1.34 % at slow, 1.45, 1.27 and
       1.06 % at fast in the 4, 10 and 20 kHz settings, against 1.6 to 3.0 % over 16
       samples before; over the 48 samples the 3 sigma ends are 3034 to 4851, 7666 to
       12134 and 15564 to 24309 Hz, inside the windows. The 1 % target is missed at every
       corner and stands in signoff/pending. An earlier draw of 16 samples, before the
       cascode-bias diode was split and the draws reshuffled (doc/failures.rst, 2.21),
       read 0.77 to 1.28 %; the three 16-sample groups of this draw read 1.55 to 1.75 %
       (4 kHz, typical), so that figure was a low draw. With the shared draw at about 1.0
       to 1.2 % (S1), the OTAs' own part is about 1.0 to 1.3 % at 2 units and 0.6 to 0.7 %
       at 10 units, more than the Pelgrom table of doc/design.rst gives, because the stage
       Q errors that gm mismatch causes also move the cutoff.
       ota_phase (make review): effective mirror pole 112 w0 at 2 units and 83 w0 at 10
       units at typical.
   * - S3
     - The passband shape missed at slow and fast (0.55 and 0.58 dB) and reached 1.56 dB
       over mismatch.
     - serious
     - As S2, with the drawn Q and the per-stage Ceq taken from the stability bench with the
       extracted block, and biquad_high_q's w0 set 1 % under the other two stages as the
       best compromise between slow (stage Q low) and fast (stage Q high).
     - Row shape (0.5 dB, no out_of_reach): 0.22, 0.23 and 0.45 dB at typical, slow and
       fast. New row shape_mismatch (every sample at slow and fast within 1.0 dB): worst
       sample 0.91 dB at slow and 0.57 dB at fast (CI, 16 samples), 0.91 and 0.67 dB over
       48 samples, against 1.56 dB before. New row q_min (at least 0.9): 0.983 to 0.993.
       make review, tests/faults/mirror_width.patch (right loads and copy at 25/16): shape
       1.17 dB, missed; q_ratio 1.14, met.
   * - S4
     - The stopband depends on coupling at the top level, which is not drawn: 5 fF from
       input to output leaves 72.5 dB.
     - serious
     - A coupling budget of 5 fF from the input and from the outputs of biquad_low_q and
       biquad_mid_q to the output, stated in the datasheet and README; the figures of the
       stopband row are for the schematic top level with the extracted biquad_high_q.
     - Row coupling_160k (at least 60 dB, benches/coupling.sp, all three capacitors):
       77.4, 78.4 and 76.6 dB at typical, slow and fast. make review records it at the
       three corners; with 20 fF each (run once on a copy), 65.4 dB at typical.
   * - S5
     - The datasheet said the settings hold from 0 to 70 C without trimming, which the
       crossings do not show.
     - serious
     - The datasheet and README state the untrimmed range at the crossings and the
       passives' span, and that the tuned mode is the remedy.
     - make crossings (schematic with biquad_high_q extracted): the untrimmed
       cutoff spans 0.68 to 1.38 of each setting, 13892 to 27502 Hz in the 20 kHz setting.
       It is met at ss, 0 C, 1.98 V, at ff, 70 C, 1.62 V, at tt, 0 C with high passives and
       at tt, 70 C with low passives, and missed at the other four. Listed in
       signoff/pending.
   * - S6
     - The input pair was one ABBA row with no dummies, the copies sat off the loads'
       centroid, and run and hold coupled about 14 fF into C1 and vcm.
     - minor
     - biquad_high_q redrawn: each side's six two-finger units over two strips (ABBABA,
       BAABAB) with an off dummy at both ends, the copy between the right loads and the left
       loads around them, hold switches first in their row with their lines off c1, vss
       straps between the C1 and C2 top-plate straps, 7:23 MIM units on one centroid in a
       ring of dummies.
     - signoff run signoff/biquad_high_q.toml: SIGNOFF PASS, q_high 0.998 to 1.012.
       Extracted coupling into c1 0.20 fF from hold and 0.31 fF from run, into vcm 0.35 and
       0.59 fF; c1 to out 11 fF. The planted layout fault is caught by LVS.
   * - S7
     - The vtune master was near triode at fast; the Q row caught only a rising Q;
       vcm_load probed a node the extracted block lacks; a test skipped without matplotlib;
       no planted biquad with right-half-plane poles; out_of_reach entries that signoff reads
       as record files.
     - minor
     - Master pair of four fingers that sits 0.1 V above an OTA pair; q_min row; vcm_load
       built from the blocks with the schematic probe copy; the test fails without
       matplotlib and .ci/run installs it; tests/faults/rhp_biquad.patch; every out_of_reach
       removed; review note R6 and failure 1.3 renewed.
     - Row master_headroom (master pair VSD at least 4 UT in every setting): 18.4, 31.5 and
       5.9 at typical, slow and fast, VSD 152 mV against a Vdsat of 56 mV at ff, 70 C in
       the 4 kHz setting (operating point, schematic); the old bank at fast reads 1.06.
       Fault rhp_biquad.patch caught by step_decay in CI; make review reads settle_pct
       100, 100 and 3286 % at typical, slow and fast (schematic, against 0.2 to 0.4 %
       clean).

Three changes were tried for S2 and S3 and not kept. A symmetrical OTA with 1/8 copies of
four series units had node poles at 150 to 220 w0 but an effective pole of 40 w0 (failure
1.21). A vtune master of stacked tail units moved the cutoffs by 15 to 27 % (failure 1.23).
A bias chain at two to four times its area (pair 4 x 40/12, stacked mirrors and vbn diode)
was simulated in a scratch tree on a bank that had not yet been fixed for its start-up, and
its 16-sample shared sigma did not fall measurably there, so it is not in the design.

7. Review of the third changed plan
-----------------------------------

The single-ended OTA, the larger Ceq, the bias pair and the bank of section 6 were reviewed
against the specification and the plan alone, with ngspice runs at the locked and crossing
corners and arithmetic. Each finding is kept below with its fix or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its result
   * - 21
     - The untrimmed cutoff misses the 25 % window at the crossings of transistors against
       passives (4 kHz setting 5551 Hz at ss, 0 C with low passives and 2710 Hz at ff, 70 C
       with high passives), a spread of 2.05 to 1 against 1.67.
     - serious
     - None untrimmed, because the passives alone span 1.70 to 1. The crossings stand in
       signoff/pending, and the tuned mode against the ADC clock is the remedy.
     - make crossings, as S5.
   * - 22
     - The plan described the vtune master as four tails over four fingers while the
       netlist has two tails (192 um2) over two fingers, and the netlist said twelve times
       the density for 24.
     - moderate
     - The plan and the comment follow the netlist (two tails, 24 times).
     - Row master_headroom; shared_mismatch at typical (make review).
   * - 23
     - Sections 1, 2 and 4 of doc/design.rst still gave Ceq = 12 pF, the symmetrical OTA
       and the old budgets.
     - moderate
     - Renewed from ota_gm and supply at typical.
     - ota_gm at 1.62 and 1.98 V: tail 885 to 895 nA, gm 2.38 to 2.46 uS, gm R 3.08 to
       3.19; supply 10.12 uA.
   * - 24
     - The OTA departs from the specification's symmetrical OTA, and its output source and
       copy leave a systematic offset of 3 to 4 mV an OTA in the 20 kHz setting, so the DC
       output moves about 14 mV between the settings.
     - moderate
     - Kept and stated in doc/design.rst, section 3.1: with 40 um2 devices a symmetrical
       OTA's PMOS mirror at the copy current puts a pole near 35 w0 at Ceq = 20 pF and adds
       the PMOS A_VT to the gm mismatch. No row covers DC offset, and wake-up is judged
       against the settled output. A cascoded output source would cut the offset and was
       not built.
     - Operating point of the macro at the three corners (review run).
   * - 25
     - The node-pole arithmetic took 0.45 pF, while the operating point gives about 0.67 pF,
       and the OTA's phase at w0 corresponds to 82 to 83 w0 at 10 units, not 100.
     - minor
     - Not met: an effective pole of 100 w0 at 10 units needs Ceq of about 24 to 26 pF and
       more than the 12 uA of supply allowed. The arithmetic is corrected and the figure
       stands in signoff/pending. No row fails on it.
     - ota_phase at the three corners: 82.2 to 83.0 w0 at 10 units, 109 to 114 w0 at
       2 units. Phase margin 82 to 84 degrees, Q over design 0.982 to 1.015.
   * - 26
     - The cascode bias diode is the cascode's size at half its current, so the copy sits
       about 25 mV under the load's VDS, not at it.
     - minor
     - Kept for the 25 mV of output swing it leaves, and the comments say so. The copy
       error is about 0.1 %.
     - Operating point at slow, 20 kHz setting: copy VDS 0.632 V against 0.656 V.
   * - 27
     - The stability bench read 0 degrees at ss, 0 C with low passives, because the held
       loop's unwrap started a turn high (+268.8 degrees for -91.2).
     - minor
     - The crossover phase is folded into (-360, 0] degrees.
     - stability at that crossing: 82.5 degrees, q_min 0.997.
   * - 28
     - The 20 kHz to 4 kHz ratio (stretch) misses at the hot crossings with high passives
       (5.141 and 5.147).
     - minor
     - None: a stretch row at a crossing. Listed with the crossings.
     - make crossings.
   * - 29
     - The bias pair term was overstated: 0.53 mV over 88 mV is 0.60 %, not 0.83 %.
     - minor
     - Corrected in doc/design.rst, section 3.2.
     - ota_gm at slow: R 1.409 MOhm, core current 62.7 nA.
   * - 30
     - The master tails' error against the OTA tails reaches 0.80 % at ss with low
       passives, where their VSD is 69 mV above Vdsat.
     - minor
     - Stated in doc/design.rst, section 3.2; the crossings are listed.
     - Operating point at slow and at ss with low passives.

Held-out checks that passed: wake-up at most 709 us at the crossings, bias start-up at most
168 us (ss, 1.98 V, 0 C), noise 62 to 98 uVrms at the crossings, THD -51.8 dBc at ff, 70 C,
1.62 V, the OTA tail's 0.456 V of VSD at slow against a Vdsat of 0.21 V, and an output
swing of the cascoded copy of about -100 / +300 mV around vcm at 1.62 V and 0 C, which
leaves -46.5 dBc at 400 mVpp at ss with low passives.

8. Review of the margin landing and of the symmetrical OTA
-----------------------------------------------------------

The margin landing was reviewed against the specification, with held-out runs on its
extracted chain (rows 31 to 35), and the targets for the symmetrical OTA were checked by
arithmetic on its figures and the kit's mismatch model (rows 36 to 39). The OTA of
doc/design.rst, section 3.1, with its arithmetic and netlist, was then read against the
specification and the plan alone, with runs of kit devices and of the OTA on a stand-in
vtune master (rows 40 to 50). Figures below are on the macro with biquad_high_q extracted,
at typical, slow and fast, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its result
   * - 31
     - The OTA is not the symmetrical OTA: its output sits 8.8 to 11.1 mV under the input
       in the 20 kHz setting, a setting change steps the output DC by up to 14 mV, and
       THD at 100 mVpp is second-order (-56 dBc at slow).
     - serious
     - The symmetrical OTA: both drains copied 1:1/4, the left copy flipped by a PMOS
       mirror (doc/design.rst, 3.1).
     - offset bench, rows offset_high and offset_low: -1.47 to +1.84 mV over the settings
       and corners. THD: row 38.
   * - 32
     - The cascoded copy leaves the output 90 to 100 mV of range under vcm at slow, and
       -40 dBc is reached near 340 mVpp there.
     - serious
     - Plain copies, each about 0.15 V from its rail. The range is now set by the
       followers' input stage (row 43).
     - make thd-sweep at the three corners (doc/datasheet.rst, section 6).
   * - 33
     - bias_headroom reports the diode's VSG whenever it is the smaller figure.
     - moderate
     - The row judges the resistor-side device xm2 by its own VSD.
     - bias_headroom: 13.8, 20.6 and 6.8 UT. With its cascode gate 150 mV high
       (tests/faults/cascode_reference.patch) the bias loses its running point at fast and
       the row fails (0.002 UT); with 100 mV it reads 3.5 UT and fails.
   * - 34
     - The wake and step rows use one input polarity; at slow in the 4 kHz setting a wake
       with the input 50 mV under mid-rail is 81 us longer.
     - moderate
     - Both benches run both polarities and judge the worse.
     - wake and step in CI; with the start-up kick disabled both fail in every setting
       (doc/design.rst, section 5).
   * - 35
     - The start-up enable's comment contradicts its gate; rows 3 and 4 of this review
       were stale; the 4 kHz setting's noise had no bench.
     - minor
     - Comment and rows renewed; the noise bench adds the 4 kHz setting.
     - Row noise_4k: 81.9 to 104.4 uVrms against 150.
   * - 36
     - The third harmonic of the pair's tanh stays with a symmetrical OTA, so -40 dBc at
       500 mVpp at slow is out of reach without more current.
     - serious
     - Target -40 dBc at 380 mVpp or more at slow, recorded by make thd-sweep.
     - make thd-sweep: about 350 mVpp at slow, short of 380 (doc/failures.rst, 1.30).
   * - 37
     - 66 dB of dynamic range at slow needs 469 mVpp at -40 dBc.
     - serious
     - Target 64 dB at every corner.
     - make thd-sweep: 64 dB or more at the three corners (doc/datasheet.rst, section 6).
   * - 38
     - A cascode of the flipped copy at the loads' VDS has no room at slow, and a plain
       copy at fast carries 3.8 % over its load.
     - serious
     - Both copies plain. Their errors against the loads have opposite signs and leave
       about 0.45 mV an OTA (row 46).
     - offset bench, rows offset_high and offset_low.
   * - 39
     - A PMOS mirror of pfet_01v8 keeps the 3 sigma rows, an lvt one does not; a long
       narrow mirror lowers the pole to 20 to 36 w0; -60 dBc at 100 mVpp needs the second
       harmonic at -62 dBc.
     - feasible
     - pfet_01v8, 5/4 fingers, 40 um2 a side; the mirror's phase is taken into the drawn Q.
     - ac rows over 16 samples at slow and fast; THD: rows 42 and 50.
   * - 40
     - A stand-in master without the bank's group widths gives a 20 kHz to 4 kHz ratio of
       4.50: the pair's gm/ID falls from 25.5 at 2 units to 23.5 at 10 units, against the
       plan's 0.5 %.
     - serious
     - None needed in the macro: the bank's 4 and 8 groups are 6.4 % and 14.8 % wider than
       their count (doc/design.rst, 3.2), which the review did not have.
     - ac: ratio 4.99 to 5.00 at the three corners.
   * - 41
     - The Pelgrom table took the kit's constants as pair constants, so every term was
       sqrt 2 small, and left out the nfet width factor (1.16 at 1.25 um) and the step to
       the cutoff sigma.
     - moderate
     - Table corrected in doc/design.rst, 3.1.1, with the cutoff's sensitivity of a third
       to each OTA1's gm.
     - 300-mirror Monte Carlo in the review: NMOS copy 1.50 %, PMOS mirror 2.2 to 2.4 %;
       ota_phase over 16 samples: 1.50 % for one OTA's gm.
   * - 42
     - The common-mode paragraph named the tail current; the pair's gm moves +1.4 % /
       -1.7 % per +/-100 mV of common mode, and THD at 100 mVpp is -57.9 to -56.1 dBc.
     - moderate
     - Mechanism stated in doc/design.rst, 3.1.3. A 20/1 pair gives -60.7 dBc at slow but
       takes the cutoff's drift with it (doc/failures.rst, 1.27); the pair stays 10/0.5.
     - thd bench: -57.3, -55.7 and -58.5 dBc with the 10/0.5 pair; the 10/1 pair of row 64
       meets thd_low (-66.0, -63.4 and -69.5 dBc).
   * - 43
     - The output range was given as 0.15 V from each rail; the followers' input stage
       sets it: at slow gm stays within 5 % from -0.25 to +0.27 V, at fast it falls 5.2 %
       at -0.20 V.
     - moderate
     - Range stated from the common-mode sweep (doc/design.rst, 3.1.3).
     - Common-mode sweep of one OTA at slow and fast in the review; make thd-sweep.
   * - 44
     - The mirror poles were quoted at 20 pF: at the corners' own MIM capacitance they are
       58 and 70 w0 at slow and 47 and 59 w0 at fast, about twice the lag that 100 w0
       allows.
     - minor
     - The 100 w0 rule is replaced by the shape row; the Q effect per stage is stated in
       doc/design.rst, 3.1.2.
     - ac: shape 0.23, 0.39 and 0.36 dB; shape_mismatch over 16 samples at slow and fast.
   * - 45
     - The DC gain was quoted from the operating point (341 to 583); measured it is 312 to
       489, and OTA2's 1 / (2A) was left out of the Q loss.
     - minor
     - Both figures and the loss of up to 1.4 % stated in doc/design.rst, 3.1.
     - stability: q_min 0.943 to 0.949, q_ratio 1.089 to 1.101.
   * - 46
     - The reason given for plain copies was wrong: at slow the flip node sits 76 mV under
       the loads' VDS and the output copy 143 mV over it, errors of -0.34 and +0.64 %.
     - minor
     - Reason corrected; a cascode of both copies at a common 0.3 V would fit and is kept
       in reserve.
     - offset bench: -1.47 to +1.84 mV.
   * - 47
     - The plan names one device for the bias pair and every OTA pair so that n cancels;
       both are pfet_01v8_lvt, but at 6 and 0.5 um, and their slope factors differ with
       temperature.
     - moderate
     - Kept: the short pair's gm R falls 4.4 % from slow to fast, which the cutoff window
       uses; a pair of the bias pair's length tracks within 0.8 % but widens the cutoff
       spread (doc/failures.rst, 1.27).
     - ota_gm at the three corners: gm R 3.174, 3.235 and 3.092.
   * - 48
     - The copies have 20 um2 of gate against the plan's 40 um2, and carry 63 % of an
       OTA's noise.
     - minor
     - Kept: 40 um2 copies save about 7 % of the noise for 160 um2 loads and a lower NMOS
       pole. Stated in doc/design.rst, 3.1.4.
     - noise: 82.5, 79.8 and 80.0 uVrms (20 kHz setting).
   * - 49
     - tools/biquads.py called its Q factors measured by the stability bench, while they
       come from the shape minimax; the tail's VSG was given as 1.1 V against 1.15 to
       1.3 V.
     - minor
     - Comments corrected.
     - Read in the sources.
   * - 50
     - The tail node carried 10 fF, with no capacitance for the n-well under 24 lvt
       fingers.
     - minor
     - 300 fF estimated on the tail, for wire and well.
     - ac unchanged to four digits at the three corners.

9. Review of the tuned mode arithmetic
--------------------------------------

The arithmetic of doc/design.rst, section 6, was read against the specification and the
plan before the tuned mode's circuits were built, with runs of kit devices and of
stand-in blocks (the trim array, a six-copy master, the tap divider and its switches)
at the locked corners. Its findings are rows 51 to 63.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its result
   * - 51
     - The trim bits sized by W/L are not binary in the kit: 0.48 um devices carry 1.9 to
       3.3 times their share, and code 127 to 128 steps by -32.6 % in the 4 kHz setting.
       Bit 7 against the rest has 1.19 LSB of sigma at ss.
     - serious
     - Every bit a count of one 0.48/20 unit (failure 1.31). No redundancy was added, so a
       missing code over mismatch stays open (signoff/pending, trim_corners).
     - trim bench, typical: monotonic over 256 codes, largest step 0.63 % (20 kHz) and
       0.99 % (4 kHz) within 0.62 to 1.75; at sf, ss and fs up to 1.10 %.
   * - 52
     - Tuning began 16 periods after kick rose, while the bank current reaches 1 % only
       131 us after pd_n at ss, 0 C; a sequence on those gains ended up to 19 % off.
     - serious
     - A wait of 160 periods (failure 1.32). The tuning time is taken from vbn within
       0.5 mV of its running level.
     - tuned bench, tuning_*_us and tuned_* rows.
   * - 53
     - Ct of 40 fF against a 2 pF Cc moves by +-3.6 % with the MIM corner.
     - serious
     - Cc is 50 units of the Ct unit, so gamma is a ratio of counts.
     - comparator block bench: 4 kHz threshold within 0.05 % of its arithmetic at tt,
       ss and ff.
   * - 54
     - Phase 2 began two periods after the polarity reversal; the master's inputs on the
       taps were at 7.63 of 8.81 mV, 2.7 % low at ss.
     - serious
     - Six periods between the reversal and phase 2, in 30-period trials of five-period
       phases, and Cref scaled to ten units.
     - tuned bench: the two phases' charges agree within 1 % at typical in the 4 kHz
       setting (a debug run of the bench's deck).
   * - 55
     - vtune settles with 2.1 us at ss in the 4 kHz setting, and 6.8 us left about 2 % of
       a 64-code step.
     - moderate
     - Phase 1 now starts 11.7 us after the code changes. The trim bench needs 20 to 24
       us for 0.3 code after a 64-code step, so an early decision can still be wrong by a
       code or two; no redundancy was added (signoff/pending, trim_settling).
     - trim bench: 3.0 to 4.3 codes left at 6.8 us.
   * - 56
     - The master's own noise is missing: 0.30 % sigma a decision in the 4 kHz setting.
     - moderate
     - Added to the budget. Transient noise is not simulated, so no bench shows it.
     - Arithmetic only (doc/design.rst, 6.5).
   * - 57
     - A single 20 kOhm middle resistor of the taps has 0.79 % sigma.
     - moderate
     - The middle is 16 units, about 0.2 %.
     - master bench: tp - tn within 0.08 % of vdd / 180.
   * - 58
     - Six copies give 0.81 % at 2 units, not 0.63 %.
     - moderate
     - Kept at six for the supply while tuning; the 4 kHz setting carries the mismatch row.
     - tuned_4k_mismatch, 16 samples at slow and fast.
   * - 59
     - The power-on reset holds the capacitors at a vcm that the divider has charged to
       0.17 V only, so power-on stays over 1 ms.
     - moderate
     - A 40 kOhm precharge divider on vcm while pd_n was high and the bias not running
       met it at typical but took the locked wake row to 1087 us at slow, so it was taken
       out (failure 1.36); power-on stays open in signoff/pending.
     - power-on bench, typical: 742, 338 and 208 us with the precharge, 1500, 1240 and
       640 us without it.
   * - 60
     - The rounding offset has the wrong sign.
     - minor
     - The threshold is not offset; the result rounds down by up to one step, and the
       tuned rows carry it.
     - tuned_* rows.
   * - 61
     - The master does not see the mirror lag: about +-0.5 % of cutoff over corners.
     - minor
     - Added to the budget.
     - Arithmetic only.
   * - 62
     - The supply tally was low, 18.3 uA against 16.7 uA.
     - minor
     - Tally corrected; the row takes the average over the tuning.
     - supply_tuning row.
   * - 63
     - With pd_n tied high tune is never sampled, and kick is slow for a reset.
     - minor
     - tune passes a latch while the macro is not running; kick passes two inverters,
       the first 2 um long.
     - logic bench: supply ramp with pd_n high and tune high tunes after bias_ok.
   * - 64
     - Untrimmed cutoff leaves its window at ss, 70 C, 1.62 V and ff, 0 C, 1.98 V.
     - serious
     - 1 um pair; copies self-cascoded, not replica-biased, sparing a bias line; wider
       bank tops; cascoded bias mirror diode (failure 1.37).
     - signoff/extremes.toml, CI.
