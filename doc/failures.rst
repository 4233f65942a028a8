Drift-Sieve design failures
===========================

Each failure below was met while the macro was built, and is kept with its cause and fix.
Figures are from the schematic unless a line says otherwise.

1. Circuit
----------

1.1 No tail headroom with pfet_01v8 pairs
   The first sizing put the OTA input pairs on pfet_01v8, whose threshold magnitude is near 1 V. At ss,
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
   within 0.7 %. The cascode of M2 first took its gate from two small lvt diodes, which left
   M2 with 43 mV of VSD at fast (failure 1.20). It now takes its gate from two lvt diodes of
   about 100 um2 at the pair's and the cascode's densities, and M2's VSD follows M1's within
   15 to 35 mV at every corner.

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

1.13 Mirrors in strong inversion cost the settings' ratio
   With the OTA's loads, copies and PMOS mirror at 1/12 the mirror poles rose from 18 to
   43 to 57 times w0, but the loads' gm then grew more slowly than the lvt pair's output
   conductance, which shunts the signal current. The OTA gm rose only 4.61 times from 2 to
   10 units, and the 20 kHz to 4 kHz ratio fell to 4.70. The mirrors are 4/4 and 4/8 in
   weak and moderate inversion, and the bank's 4- and 8-unit groups are widened by 4.7 %
   and 8.4 %, which brings the ratio to 5.01.

1.14 Shared copies slowed the bias start-up
   Four times the gate area on the bias pair and mirrors brought the shared part of the
   tail current from 4.9 % to 1.3 % sigma, but the start-up at typical took 105 us, because
   the nA currents settle the larger gates slowly. The vbn diode carries 4 I_u in four
   composites of one unit's W/L, and the start-up is 59 us.

1.15 MIM unit counts set Q only to a few percent
   With equal units per array, one unit of 7 moves the high-Q biquad's Q by 7 %. The unit
   side is now solved from Ceq and the counts are chosen for Q, within about 1 %. Separate
   unit sides for C1 and C2 were tried first and given up, because the drawn arrays then
   lose their common unit.

1.16 Extracted wiring lowers biquad_high_q's w0
   With its extracted layout in the chain, biquad_high_q's w0 was 1.9 % below the other
   stages, and the macro's cutoff 2.5 % lower. Its Ceq and Q factor are taken from the
   stability bench with the extracted block in place, and the cutoff was recentred.

1.17 Passband shape at the corners
   A change of 1.5 % in every stage's Q moves the gain at 1.5 fc by about 0.57 dB against
   the Butterworth curve, because the response falls 36 dB an octave there. The stage Q
   moves by 1 to 2.5 % between the slow and the fast corner and by up to 2 % between
   settings, so no single calibration holds the shape within 0.5 dB everywhere. The three
   attempts and their figures are kept in doc/design_review.rst (R2).

1.18 Overstated MIM wiring capacitance
   Magic counts met4 over capm as capacitance to the met3 bottom plate, which the top
   plate shields in silicon. With a full met4 plate over every unit and one shared met3
   plate, out had 968 fF and c1 457 fF of wiring to vss. Each unit now has its own met3
   plate joined by bridges in the gaps, and met4 is a cross of via3 rows, which gives 245
   fF and 138 fF.

1.19 Floating dummy top plates
   met4 over capm does not contact the top plate without via3 inside capm, and the first
   LVS run found 26 floating dummies. Every dummy has its via3 cross.

1.20 Bias pair on a cliff at fast
   With a 20/4 pair the diode's VSG at ff and 70 C was 132 mV and M2's VSD 43 mV (1.46 UT),
   so K carried a factor of about 0.77 there and the shared tail current had 3.1 % of
   sigma at fast against 1.3 % at typical. The pair is 20/6, which lifts the diode's VSG to
   5.7 UT, and the cascode reference is two lvt diodes of about 100 um2. The smaller of the
   two pair VSDs is now at least 5.1 UT at every locked and crossing corner, and the
   shared sigma at fast fell to 0.89 %. gm R then rises 12 % at fast against typical, which
   the recentring of failure 1.25 takes up.

1.21 Series-stacked copies slow the OTA
   A first symmetrical OTA with B = 1/8 drew each 1/8 copy as four 2.3/8.8 units in series
   to keep the unit matching. Its node poles sat at 150 to 220 w0, but the effective pole
   from its phase at w0 was 40 w0, because the stack's internal nodes form a distributed RC
   with the copy's own gate capacitance. The OTA became single-ended with one 40 um2 copy
   unit, whose effective pole is 83 to 112 w0 (ota_phase).

1.22 Cascode diodes in the pair drains left no headroom
   The copy's cascode was first biased from lvt diodes between the pair drains and the NMOS
   loads. With their body effect the diodes had 0.58 V of VGS, which left the pair 7 mV of
   VSD at typical and put the follower's output 428 mV off at 10 units. The cascode gate now
   comes from a branch of its own (an eighth of the tail through a half-unit load and an lvt
   diode), and the pair keeps about 0.2 V of VSD at slow.

1.23 Half-tail master out of ratio
   A vtune master of half a tail, as two stacks of two tail units over six pair fingers,
   delivered 1.0, 1.31 and 1.74 times the OTA tail's half in the three settings, because its
   pair sat in triode (37 mV at 2 units) and the stacks do not behave as single long
   devices. Four stacks of two 6/16 units moved every cutoff by 15 to 27 % for the same
   reason. The master is single 3/16 units like the OTA tails, four tails of them, over a
   four-finger pair that runs 0.1 V higher than an OTA pair, and it holds the OTA tail within
   0.4 % at every corner and setting.

1.24 Bank gate load stalled the start-up
   With Ceq at 20 pF the bank must deliver about 3.3 times the current. Widening every
   bank unit 3.3 and then 6.6 times put about 140 pF on vbn, which the 4 I_u of the vbn diode
   could not charge in time: the start-up row read 390 us at typical and slow, and 270 us
   with the 3.3 times units, against 200 us, and the 4 kHz wake-up reached 982 us at slow.
   The units keep their 8/20 bottom devices and the vbn diode is narrowed to 2.85/40 instead,
   so each unit carries 5.6 times the diode's density, and the start-up row reads 66 to 121
   us.

1.25 Recentring after the bias and OTA changes
   The new OTA narrowed the cutoff's corner spread from 1.47 to 1.38, and the bias fix of
   failure 1.20 widened it again to about 1.45 in the 4 kHz setting. rseg, the vbn diode
   width and the bank's 4 and 8 groups (6.4 % and 14.8 % over their count) were set so that
   the slow and fast corners stand about 7 % inside the window in every setting.

1.26 Extracted wiring of the redrawn biquad_high_q
   The redrawn block has 1.5 pF of wiring, and its w0 came out 2.2 % below the other two
   stages, which took the shape row at fast to 0.49 dB. Its Ceq is 19.56 pF in
   tools/biquads.py, and the shape row reads 0.16 to 0.39 dB with the extracted block.

1.27 Second harmonic of the short input pair
   The symmetrical OTA gave the same THD as the single-ended one, -57.3, -55.7 and -58.5 dBc
   at 100 mVpp (typical, slow, fast), with the second harmonic on top. Neither the hold
   switches, the MIM model nor an ideal tail current moved it. The pair's VSD follows the
   input common mode, and the 0.5 um lvt channel's slope factor follows its VSD, so each
   integrator's gm, and with it the stage's s C1 / gm1 term, moves with the signal. Three
   pair lengths were tried, each with the THD at slow and the price. 10/1: -60.5 dBc, but
   the pair's gm/ID falls with its IC and the 20 kHz to 4 kHz ratio drops to 4.77. 10/1.5:
   -62.9 dBc, gm 11 % down and the ratio at 4.81. 20/1, the same W/L, with the bank's 4 and
   8 groups widened by 1.3 and 1.4 %, the Q recentred and rseg shortened to 150: -60.7 dBc and a
   shape of 0.48 dB, but gm R no longer falls from slow to fast (3.133 to 3.159 against
   3.235 to 3.092 with the short pair), the cutoff spread between slow and fast grows from
   1.47 to 1.55, and the 3 sigma cutoff rows miss at fast (5015, 12507 and 25171 Hz). 15/0.75
   gave -58.5 dBc with a drift of -1.0 %. The pair stays at 10/0.5 and thd_low stands
   pending with its best figure.

1.28 Stacked copies out of ratio over the settings
   The first cut copied two 2.5/16 load units through two units in series. That copy
   carried 5.3 % over a quarter of its load at 2 units and 3.6 % under at 10 units, so the
   20 kHz to 4 kHz ratio fell from 5.06 to 4.69. Single-unit copies beside four load units
   keep the ratio to unit count, and the ratio is 4.99 to 5.00.

1.29 Passband shape over the MIM corner
   With the PMOS mirror in the signal path the OTA's lag at w0 rose to 1.2 to 1.4 degrees,
   and the stage Q that it adds scales with 1 / Cmim. The first recentred response read
   0.46 to 1.03 dB of shape over the corners, 1.29 dB with high and 0.58 dB with low MIM
   capacitance at typical transistors. The NMOS units went from 2.5/16 to 1.25/16, which
   cut the lag by a fifth for 3 % more gm spread, and the drawn Q and Ceq became the minimax
   of the shape over the settings and corners, with the response's sensitivity to each
   stage's Q and w0 taken from runs with 2 % steps. Steps of up to 8 % taken from those
   sensitivities overshot, and half steps converged. The shape is 0.23, 0.39 and
   0.36 dB on the extracted chain.

1.30 The -40 dBc point at slow
   At slow the third harmonic of the pair's tanh sets the THD above 300 mVpp, and -40 dBc is
   reached near 350 mVpp against the 380 mVpp target, with 64 dB or more of dynamic range
   at every corner (make thd-sweep). More linear range costs tail current in proportion, and
   none was spent.

1.31 Trim bits out of ratio in the narrow-width bin
   The first trim array sized its bits by W/L, 0.48 to 7.68 um wide at L = 16 with series
   stacks below. The kit's 0.48 um devices lie in a narrow-width bin that carries 1.9 to 3.3
   times their W/L share, so the weights were not binary and the code law not monotonic
   (a review run gave a step of -32.6 % at code 127 to 128 in the 4 kHz setting). Every bit
   is now a count of one 0.48/20 unit, in parallel or in series.

1.32 Tuning started before the bias settled
   The first sequence waited 16 periods after the bias's kick node rose. The bank current
   reaches 1 % of its level 131 us after pd_n at ss, 0 C, so the first trials judged the
   wrong gm and a run of the sequence on those gains ended up to 19 % off. The wait is now
   160 periods.

1.33 Master current into vcm moved the comparator's reference
   Between phases the master's output goes to vcm, which the reference buffer holds
   through about 0.5 MOhm, so vcm and the integrator's virtual ground moved by 6 to 16 mV
   between the auto-zero and the decision, where the polarity was reversed. Every code ran
   to 0 in the 4 kHz setting at typical. The polarity now returns to the first one for the
   decision, so the master's current into vcm is the one of the auto-zero, and the
   virtual ground returns to within 1 mV.

1.34 Cref left at its eight-period size
   The trials were shortened to five-period phases after the review, and Cref kept the
   6.55 pF of eight-period phases, so the swing was 5/8 of the threshold at the target and
   every code ran to 0. Cref is ten units of about 400 fF, 4.0 pF.

1.35 Threshold plates stepped the wrong way
   control raised the threshold plates for the step, while the comparator expects them
   high from the auto-zero and falling at the step. The plates are now high while the
   tuner runs and fall at period 28.

1.36 Capacitors from 0 V at power-on
   The power-on reset held the capacitors at vcm, but after a supply ramp vcm comes from
   the 4.8 MOhm divider alone and reached 0.17 V by the time the bias ran. The power-on
   bench gave 1500, 1240 and 640 us at typical. A 40 kOhm precharge divider on vcm while
   pd_n was high and the bias not running brought them to 742, 338 and 208 us, but it
   also acted for the 12 to 20 us of every wake, pulled the held capacitors to its own
   midpoint, within about 2 % of vdd of vcm, and took the 4 kHz wake at slow to 1087 us
   against the 1 ms row. It was taken out, and power-on stays open.

1.37 Untrimmed cutoff out of its window on slow silicon hot and fast silicon cold
   The untrimmed cutoff fell about 0.12 %/K on slow silicon and rose 3.6 to 5.6 % from
   1.62 to 1.98 V, so at ss, 70 C, 1.62 V it read 2932, 7387 and 14973 Hz and at ff, 0 C,
   1.98 V 5195, 12750 and 25207 Hz, a spread of 1.77 to 1 in the 4 kHz setting against
   the window's 1.67. The locked corners put slow silicon at 0 C and fast at 70 C, where
   the drift pulled the cutoff back towards the centre, so no bench had run the two ends.
   Three causes were found. The bias pair is in moderate inversion, so its I R grew by
   14.6 % from 0 to 70 C at ss against 25.6 % for UT, while the OTA pair's gm/ID fell
   almost as 1 / UT. The supply reached the gm
   through the 1/4 copies, whose drains follow vdd (about 4 %/V of output conductance at
   L = 16), through the 0.5 um pair, whose slope factor follows its VSD, and through the
   bank units' drains on vtune. The output mirror of the bias copied 1.537 to 1.587 for
   1.6, because xp6 sat at a lower VSD than its diode xp5, and the error moved with
   temperature. Three attempts were made. First, the bias pair was shortened from 6 to 3
   and 1.5 um, which brought the core current nearer PTAT and halved the temperature
   drift, but the supply term stayed at 4 to 5 % and the 4 kHz setting still spanned about
   1.68 to 1, and at 1 um the pair lost its headroom at fast. Second, the 0.5 um pair was
   kept and both copies were self-cascoded with the bank units' top devices widened; the
   supply term stayed at 2 to 4 %, because the short pair still followed its VSD. Third,
   the pair became 12 fingers of 10/1, both copies are self-cascoded by a 4/2 device, the
   bank units' top devices are three times wider, and xp5 has a cascode at xpc6's density.
   A bias pair of 8 um was also tried with it and took the bias start-up at slow to 234 us
   against the 200 us row. The supply term is now 1.4 to 1.8 % and the temperature drift
   about -0.07 %/K in the 4 kHz setting and under -0.01 %/K in the 20 kHz setting.
   The higher OTA gain moved the stage Q, so the unit counts and stage Ceq were found
   again by a minimax of the shape, and rseg and the bank's 4 and 8 groups recentred the
   settings. THD at 100 mVpp fell to -63.4 dBc at slow with the longer pair.

1.38 Tuned settings apart after the OTA change
   With the OTA of failure 1.37 the tuned 4 kHz cutoff came out 4.8 % above a fifth of the
   20 kHz one at typical, against 3.8 % before, while the 10 and 20 kHz settings stayed
   where they were. Over the crossings the 4 kHz setting read 4011 to 4238 Hz, over the
   4.2 kHz limit at two of them, and the 20 kHz code reached 255 at ss with low passives.
   The model bench puts the static relation of gm to cutoff within 0.5 % between the
   settings, and a tap divider of a quarter of the impedance moved the 4 kHz figure by
   under 1 %, so the rest lies in the tuning transient, and its cause was not found. Cref
   was made 3.1 % smaller, and a quarter unit joined the 4-unit Ct group and three quarters
   of a unit the 8-unit group, which brought the three settings to one centre. A first
   trim with half a unit in the 8-unit group left the 20 kHz code at 255 at ss with low
   passives. The tuned cutoffs now lie within 3886 to 4129, 9746 to 10147 and 19797 to
   20918 Hz over the locked corners and the crossings, and the 4 kHz setting's 3 sigma
   over mismatch within 3768 to 4254 Hz.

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

2.8 Wake rows passed on a filter that never starts
   The settled level was the average of 2.4 to 2.6 ms of the same run, so an output stuck
   at the held vcm counted as settled, and a copy with the start-up kick disabled met all
   three rows. The level now comes from a run that starts at the running operating point,
   and must lie within 20 mV of the input pin.

2.9 Start-up ramp case passed a dead bias
   vbn was judged against its own average from 350 to 400 us of the same run. It is judged
   against the running operating point of the pd_n case.

2.10 Follower margin taken with the integrator closed
   With OTA1's loop closed the follower's open loop held a resonant pole pair, and the
   0 to 360 degree wrap could report a late follower as early. OTA1's feedback now reaches
   the output through 1 TOhm against 1 F, and the margin is 180 degrees plus the phase at
   crossover.

2.11 Step after a supply ramp
   A step 400 us after a supply ramp from zero left residues of 0.8 V, because with pd_n
   high during the ramp the capacitors start at 0 V and the 4 kHz setting slews for about
   2 ms. The step now follows a wake from power-down, as in use.

2.12 Control-language names
   A name built as t_{$name}_us with name set to 4k became t_4000_us, and a measure with
   from={0.1 * f} took no window. Figures are named in each branch, and windows are first
   computed with let and passed as $&vector.

2.13 Planted start-up patch out of date
   After the bias was resized the start-up patch no longer matched its context. The
   patches are made against the current cells and checked with patch --dry-run.

2.14 KLayout's capm rules
   The kit's KLayout deck checks the capm rules against met2 and via2, so only Magic's
   full rules check met3 around capm. Both DRCs must pass.


2.15 Block bench slowed by saved vectors
   The first model bench took 1.7 minutes per setting, because its AC sweep stored every
   node of four OTAs with their bias and bank, and each reset to change the setting
   reloaded the kit. The bench now saves only its sources and holds one fixture per
   setting in one deck, so one corner takes under a minute.

2.16 DC sweeps of the biased OTA
   A DC sweep of the OTA with its bias and bank took several seconds a point, because the
   bias loop needs gmin stepping at every point. The model bench reads its large-signal
   points from separate OTA copies held at fixed levels in one operating point.

2.17 Model with a rail-free tanh
   The first model had only the pair's tanh, so its THD record had no limit near the
   rails. The OTA bench found the tail rolling off about 0.8 V above mid-rail at typical
   and the output copies within 30 mV of a rail, and the model carries both roll-offs.

2.18 Port order of the routed netlist
   The flow writes the module's ports in alphabetical order, while the macro connects
   control by position, so the routed netlist would have been wired wrongly into the
   SPICE view. tools/control_spice.py takes the port order from the synthesis netlist and
   fails when the two port lists differ.

2.19 Stock synthesis of control
   The flow's own synthesis drove en2 from the en0 net through a buf_4 and hold from an
   inverter that also fed internal logic. The project's mapping script runs as the flow's
   synthesis step, so every output keeps its own buffer and no mux or xor cell is used.

2.20 Stopband record started past 160 kHz
   The model record's least attenuation above 160 kHz took only the sweep points above
   160 kHz, so it read 2 dB more than the attenuation at 160 kHz itself. Its test on a
   Butterworth response found it, and the least now includes the value at 160 kHz.


2.21 16-sample sigma moves when devices are added
   The fixed seeds are drawn in device order, so adding the master's devices reshuffled
   every sample. The 4 kHz cutoff's sigma at slow read 1.32 % before and 1.72 % after a
   change that halves one term, and a 3 sigma row moved from 0.8 % inside the window to
   0.2 % outside. Each sigma in the datasheet is therefore a 16-sample figure with about
   18 % of uncertainty, and the design is judged by its Pelgrom arithmetic as well. When
   the OTA's cascode-bias diode was split into two units, the same seeds read 1.06 to
   1.73 % of cutoff sigma where they had read 0.77 to 1.28 %, and 48 samples read 1.06 to
   1.85 %: the earlier draw was low, and the datasheet had called the 1 % target met in
   two settings on it. The sigma is now recorded over 48 samples beside the 16 of CI.

2.22 A parameter named ln
   An exploration deck used .param ln for a load length. ngspice reads ln as its natural
   logarithm, and every instance that used it failed to parse. Parameters are named in
   whole words.

2.23 Schematic runs ignored a patched OTA
   build/lvs/biquad_high_q.sp carries its own copy of the OTA, which ngspice reads before
   cells/ota.sp, so with --schematic a patch to cells/ota.sp was silently ignored until
   make layout had rebuilt that file. The faulted runs of make review simulate the extracted
   block, whose OTAs a patch leaves as drawn, and the planted fault of CI that patches the OTA
   (output_copy.patch) has make layout as its build.

2.24 Block benches settled in a false state
   ota_phase and shared_mismatch held their reference OTA's output at vcm itself, so the
   OTA returned its output current into the buffer's node. Under the signoff start-up
   settings the operating point then settled with vcm near the rail in some runs: ota_phase
   read vcm 1.79 V and an 11 nA tail, and shared_mismatch spread its 16 samples at typical
   from 686 to 2632 nA in the 4 kHz setting. The outputs are held by a copy of vcm, and the
   16 samples lie within 2534 to 2632 nA.

2.25 CI over its time budget
   A clean clone ran .ci/run in about 29 minutes on 8 cores, over the 25 allowed. Every
   alterparam needs a reset, and each reset parses the kit's models again: about 8 s in the
   ac bench and 12 s in the stability bench, whose two macros and probe copies also take 8
   to 10 s an operating point. The stability bench ran 15 of them in 220 to 300 s, 19
   times. The benches now switch settings, drive and injection by alter on the sources and
   elements, which needs no reset, and under the kit's mismatch switch the stability bench
   takes Q alone. The figures at typical agree with the old ones to five digits; an ac run
   takes 26 s for 40 and a stability sample 60 s for 280.

2.26 A loop variable read as a list index
   The stability bench first set its injection as alter @vinj$stage[acmag]. ngspice reads
   $stage[acmag] as an element of the list variable stage, so no injection was set, the
   loop gains divided by zero and the margins were missing from the log. The names are now
   written @vinj{$stage}[acmag], and the bench gave the figures of the old one to five
   digits before it was kept.

2.27 A failed layout build kept the old block
   A biquad_high_q of 34 MIM units did not fit the drawn grid, so make layout stopped before
   it rewrote build/lvs/biquad_high_q.sp, and the schematic runs that followed simulated the
   previous block under the new netlist's name. make layout now writes the LVS netlist
   before it draws, so a drawing that fails leaves the schematic current, and every figure
   of this landing was taken after a make layout that had written the drawn block.

2.28 A noise row alone passes a dead filter
   With the bank's 2-unit group never switched on, the noise bench read 0.12 uVrms in the
   4 kHz setting, which a maximum alone accepts. signoff reports such a figure as not
   measured, and the cutoff rows judge a dead filter.

2.29 The logic as transistors in every bench
   The routed control with its tuning sequence is 151 cells, about 1500 transistors. As
   transistors in every bench it took 85 % of a macro run: an operating point went from
   2.3 to 24 s and the wake bench from 2 to 25 minutes at one corner. The benches now take
   the routed netlist as XSPICE digital models, and only the supply-current benches and one
   tuning at typical take it as transistors.

2.30 d_cosim gives no outputs at the operating point
   The RTL through d_cosim in Icarus drove every output to 0 at .op, so the ac and noise
   benches saw a filter with its bank off. The XSPICE view is written from the gate netlist
   with d_lut, d_dff and d_dlatch models, which take part in the operating point.

2.31 A running clock on an analog node
   A 1.024 MHz pulse source on the clock pin took the supply bench from 2.7 to 76 s,
   because every edge sets a breakpoint. A sine clock ran in 3.5 s only because the time
   step skipped whole periods. In the digital view clk is a digital node driven by a
   digital source, which sets no analog time point.

2.32 An unknown comparator level stopped the code
   The comparator's output bridge had an unknown band between 0.4 and 0.6 vdd, and a
   decision taken while comp crossed it stored an unknown bit, so the trim switches sat at
   vdd / 2. The bridges now switch at vdd / 2, as a flop resolves.

2.33 Operating points timed without the project's init file
   Runs started by hand in a run folder found no .spiceinit, and numparam expanded the
   kit's subcircuits quadratically in their count (1600 devices in 44 s against 3.2 s with
   ngbehavior=hsa). signoff writes the init file for its own runs, so figures of run time
   are taken with it.

2.34 CI over its time budget again
   With the tuned mode the macro has about 400 more devices, the tuned bench runs a
   400-period transient for every setting, corner, crossing and mismatch sample, and one
   tuning at typical ran the logic as transistors with an analog clock. On a clean clone
   the build, tests, biquad_high_q and crossings took 10 minutes and the macro's spec
   check 19 minutes on 8 cores, before the planted faults, against the 25-minute budget
   for the whole run. Leaving the tuner out of the untrimmed benches, KLU in every deck
   without a noise analysis and the transistor tuning as a bench outside CI were taken;
   the budget is not met.

2.35 Model bench short of roll-off points at slow
   With the 1 um pair the tail current at slow had already fallen under 5 % of its rest
   value at the bench's first input level (0.6 of vdd / 2 over mid-rail), so one level lay
   on the roll-off and the model bench stopped. The levels now start at 0.3, and the bench
   fits the knee from four or more points at every locked corner.
