Drift-Sieve design failures
===========================

Each failure below was met while the macro was built, and is kept with its cause and fix.
Figures are from the schematic unless a line says otherwise.

1. Circuit
----------

1.1 No tail headroom with pfet_01v8 pairs
   The first sizing put the OTA input pairs on pfet_01v8, whose |VT| is near 1 V. At ss,
   0 C and 1.62 V with the input at mid-rail the tail was left with about 10 mV. The pairs
   and the bias pair are pfet_01v8_lvt, which leave about 0.4 V.

1.2 OTA gm 21 % below the hand estimate
   The estimate took gm/ID as 1 / (n UT), 29/V. The gm/ID tables of tools/gmid.py give
   22/V at the pair's density, so the first chain had a 15.7 kHz cutoff in the 20 kHz
   setting at typical. The bias resistor was shortened to recentre.

1.3 Cutoff spread of 1.93 over the locked corners
   gm R moved from -9 % at slow to +14 % at fast against the plan's 1 %. The lvt bias pair
   has strong DIBL, and M2 sat at 0.66 V of VSD against 0.23 V for the diode M1, which moved
   I R by up to 10 % with the corner. A run with M2's drain forced to M1's VSD gave gm R
   within 0.7 %. The cascode of M2 now takes its gate from two lvt diodes at its own
   density, and gm R stays within -4.3 % over the corners.

1.4 Bank current followed the supply
   The unit sinks' drains sit at vtune, which moves with vdd while the bias diode does not,
   so the tail current rose 2.6 % from 1.62 V to 1.98 V. The units are composite pairs
   under a 2/1 top device, and the rise is 1.4 %.

1.5 Mirror ratio followed the supply
   The 1/4 copies' drains move with vdd and vcm, and their ratio rose 2.2 % from 1.62 V to
   1.98 V. A composite copy with a 10/0.5 top device changed nothing, because the short top
   device has DIBL of its own. With a 20/1 top device the rise is 1 %.

1.6 Settings out of ratio
   The lvt pair's gm/ID keeps rising down to 0.1 nA/um, so with four fingers a side the 20
   kHz setting had 4.37 to 4.5 times the 4 kHz cutoff. The 4 kHz setting missed at fast
   (5239 Hz) while the 20 kHz setting missed at slow (14259 Hz). With 12 fingers a side and
   B = 1/2 the ratio is 4.82 to 4.88 and both rows are met. The ratio stays under the
   stretch row's 4.9.

1.7 Wake-up kick through the pair's gate-to-well capacitance
   With 12 fingers of 20/1 a side the 4 kHz wake-up at slow took 1067 us. At wake the tail
   rises from about 0.2 V to 1.15 V, and the pair's gates, in accumulation against the well
   while the tail is low, couple about 1 pF per side into each capacitor node. Every node
   jumped by up to 100 mV after the hold switches had opened. A tail precharge switch to
   the input removed the kick, but in power-down the lvt pair then sat at VSG = 0 and drew
   2.5 uA at fast, and the held nodes moved 118 mV, so it was withdrawn. Fingers of 10/0.5
   have a quarter of the gate area, and the wake-up is 630 us.

1.8 Biquad Q above design
   The mirror poles and the pair's gate capacitance on each node raised Q by 6 to 15 % at
   first, and by 3 to 5 % after the pair was changed. The drawn Q of each biquad is set below
   the Butterworth Q by the factor measured on the stability bench (tools/biquads.py).

1.9 Reference buffer phase margin
   Without a load capacitor the buffer had about 25 degrees of phase margin, because the
   replica gate on vcm is bootstrapped by its own source. A 1 pF MIM capacitor on vcm gives
   75 degrees or more.

1.10 Bias start-up on slow supply ramps
   With an lvt pull-up on the kick node the bias failed to start on a 1 ms supply ramp at
   ff and 70 C (block bench). A regular-VT pull-up starts on 1 ms and 50 ms ramps at every
   corner tried. The lvt pair and its cascode leaked 9 nA in power-down at ff, 70 C, which an
   NMOS switch below the cascode stops.

1.11 Floating setting pins in power-down
   With sel1 and sel0 at mid-rail the control cells draw 28 uA at ff and 3.7 uA at tt.
   The pins are static and must be driven to a rail. The datasheet says so.

1.12 vtune master left behind the OTA pair
   When the OTA pair became 12 fingers of 10/0.5 a side, the master in bank.sp kept eight
   fingers of 20/1, so the master's tail no longer saw the OTA tails' drain voltage. The
   master now holds both halves of an OTA pair, 24 fingers of 10/0.5. The cutoffs moved by
   under 0.2 %.

2. Benches and tools
--------------------

2.1 Comparisons taken as redirection
   In ngspice's control language `>` and `<` redirect output, so `(a > b)` broke every
   worst-of computation. The benches use gt, lt, ge and le.

2.2 Measures lost after reset
   A measure lives in the plot of its analysis, so after `reset` and a new analysis the
   ratio and start-up figures could not see the earlier values. They are carried as
   control variables.

2.3 Noise fixture measured the reference
   The first OTA noise fixture drove its input from vcm, so the divider and buffer noise
   appeared as OTA noise and the device shares summed to 44 %. The input is driven from a
   clean source.

2.4 Per-device noise missing
   ngspice lists each device's integrated noise only when the noise command is given a
   points-per-summary argument. The OTA noise bench gives it.

2.5 Phase margin of the followers
   With the integrator closed around it, a follower's loop gain has a zero at the origin,
   and a phase taken against the phase at 100 Hz was 88 degrees off. The phase at crossover
   is brought into -180 to 180 degrees before the margin is taken.

2.6 Start-up bench stalled under the planted fault
   With the start-up fault the held nodes float through the 10 ms power-down, and the
   trapezoidal rule stalled for more than 20 minutes at fast, so the fault was not caught.
   The start-up bench uses Gear integration and the faulted run takes seconds.

2.7 Kit model at ss
   An nfet_01v8 of W 0.42, L 20 with its source above vss returns NaN at ss (block bench
   of the bias). The bias uses W 0.5 there.
