* ------------------------------------------------------------------------------
* macro.inc   Drift-Sieve netlists and bench fixture
* ------------------------------------------------------------------------------
* The leaf cells are listed in signoff/drift_sieve.toml, which supplies them in
* place of these copies. Each deck includes a view of control and the tuner,
* or its stand-in for the untrimmed mode, after this file.
* Pins reach the macro through 1 kOhm, the input through 10 kOhm, and the
* output carries the static 2 pF load.

.include ../cells/drift_sieve.sp
.include ../cells/biquad_low_q.sp
.include ../cells/biquad_mid_q.sp
.include ../cells/biquad_high_q.sp
.include ../cells/ota.sp
.include ../cells/bank.sp
.include ../cells/trim.sp
.include ../cells/bias.sp
.include ../cells/cmref.sp
.include ../cells/cmref_core.sp
.include ../cells/taps.sp
.include ../cells/integrator.sp
.include ../cells/comparator.sp

.param vdd=1.8
