* Drift-Sieve coupling bench
* ------------------------------------------------------------------------------
* coupling.sp   160 kHz stopband with coupling onto the output
* ------------------------------------------------------------------------------
* The macro is built from its blocks so that the coupling capacitors can reach
* the biquad outputs. Each one runs from the macro input, from stage1 or from
* stage2 to the macro output, the budget for wiring near the output pin.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

.param couple=5f

* supply and pins, code 10
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2} ac 1
rsrc    src    in  10k
vsel1   sel1d  0   {vdd}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
aclk    0      clk   clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1.024meg 1.024meg]
vtune   tuned  0   0
rtune   tuned  tune  1k
cload   out    0   2p

* macro
xcontrol sel1 sel0 pd_n tune clk bias_ok comp en3 en2 en1 en0 hold run awake ready tm
+        trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 men rst az1 az2 ca cb
+        pol intg thr3 thr2 thr1 thr0 vdd 0  control
xbias    vbn awake bias_ok vdd 0                         bias
xbank    vbn vcm en3 en2 en1 en0 vtune top half vdd 0    bank
xtrim    vtune top half tm trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+        vdd 0  trim
xtuner   vtune vcm vbn men pol intg rst ca cb az1 az2 thr3 thr2 thr1 thr0 comp vdd 0
+        tuner
xcmref   vcm vbn hold run vdd 0                          cmref
xlow     in     stage1 vtune vcm hold run vdd 0          biquad_low_q
xmid     stage1 stage2 vtune vcm hold run vdd 0          biquad_mid_q
xhigh    stage2 out    vtune vcm hold run vdd 0          biquad_high_q

* coupling onto the output
cin      in     out  {couple}
cstage1  stage1 out  {couple}
cstage2  stage2 out  {couple}

.control
save v(out)
ac dec 100 100 1meg
meas ac g100 find vdb(out) at=100
meas ac g160k find vdb(out) at=160k
let atten_160k_db = g100 - g160k
print atten_160k_db
.endc
.end
