* ------------------------------------------------------------------------------
* tuner_off.inc   The tuner left out, for the untrimmed benches
* ------------------------------------------------------------------------------
* With tune low the tuner is off: its master, taps, integrator and comparator
* draw no current and reach vtune, vcm and vbn only through open switches and
* gates. Simulated, they still took most of a macro run, so the untrimmed
* benches leave them out. The supply, power-down and tuned benches keep them.

.subckt tuner vtune vcm vbn men pol intg rst ca cb az1 az2 thr3 thr2 thr1 thr0 comp vdd vss
rcomp    comp   vss  1meg
.ends tuner
