* ------------------------------------------------------------------------------
* drift_sieve.sp   Drift-Sieve sixth-order Gm-C low-pass, top level
* ------------------------------------------------------------------------------

.subckt drift_sieve vdd vss in out sel1 sel0 pd_n

* control
xcontrol  sel1 sel0 pd_n en3 en2 en1 en0 hold run vdd vss  control

* bias, bank, common mode
xbias     vbn run vdd vss                                  bias
xbank     vbn vcm en3 en2 en1 en0 vtune vdd vss            bank
xcmref    vcm vbn hold run vdd vss                         cmref

* filter, rising Q
xlow      in     stage1 vtune vcm hold run vdd vss         biquad_low_q
xmid      stage1 stage2 vtune vcm hold run vdd vss         biquad_mid_q
xhigh     stage2 out    vtune vcm hold run vdd vss         biquad_high_q

.ends drift_sieve
