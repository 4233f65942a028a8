* ------------------------------------------------------------------------------
* drift_sieve.sp   Drift-Sieve sixth-order Gm-C low-pass, top level
* ------------------------------------------------------------------------------

.subckt drift_sieve vdd vss in out sel1 sel0 pd_n clk tune ready

* control
xcontrol  sel1 sel0 pd_n tune clk bias_ok comp en3 en2 en1 en0 hold run awake ready tm
+         trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 men rst az1 az2 ca cb
+         pol intg thr3 thr2 thr1 thr0 vdd vss                                     control

* bias, bank, trim, common mode
xbias     vbn awake bias_ok vdd vss                                                 bias
xbank     vbn vcm en3 en2 en1 en0 vtune top half vdd vss                            bank
xtrim     vtune top half tm trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+         vdd vss                                                                   trim
xcmref    vcm vbn hold run vdd vss                                                  cmref

* filter, rising Q
xlow      in     stage1 vtune vcm hold run vdd vss                                  biquad_low_q
xmid      stage1 stage2 vtune vcm hold run vdd vss                                  biquad_mid_q
xhigh     stage2 out    vtune vcm hold run vdd vss                                  biquad_high_q

* tuner
xtuner    vtune vcm vbn men pol intg rst ca cb az1 az2 thr3 thr2 thr1 thr0 comp vdd vss  tuner

.ends drift_sieve
