* ------------------------------------------------------------------------------
* tuner.sp   Cutoff measurement against the reference clock
* ------------------------------------------------------------------------------

.subckt tuner vtune vcm vbn men pol intg rst ca cb az1 az2 thr3 thr2 thr1 thr0 comp vdd vss

xtaps        tp tn men vdd vss                                    taps
xmaster      vtune vcm tp tn vg men pol intg vdd vss              master
xintegrator  vg iout vcm vbn men rst ca cb vdd vss                integrator
xcomparator  iout thr3 thr2 thr1 thr0 az1 az2 men vbn comp vdd vss  comparator

.ends tuner
