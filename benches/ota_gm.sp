* Drift-Sieve OTA gm bench
* ------------------------------------------------------------------------------
* ota_gm.sp   OTA gm times bias R, and tail current, 20 kHz setting
* ------------------------------------------------------------------------------
* One OTA on the macro's own bias, bank and reference, its output held at vcm
* and its input at mid-rail. gm_r is gm times the bias core resistance, which
* must stay constant over supply and corners for the cutoff to track 1 / (R C).
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

.param sel1=1 sel0=0

* supply and pins
vdd     vdd    0   {vdd}
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
aclk    0      clk   clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1.024meg 1.024meg]
vtune   tuned  0   0
rtune   tuned  tune  1k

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

* copy of vcm for the held output
* The output must not return its current into vcm itself, because the
* operating point then has a second solution with vcm near vdd and the tails off.
ecopy   copy   0    vcm  0  1

* device under test
vin     inp    vcm  dc 0 ac 1
vout    held   copy dc 0
xota    inp vcm held vtune vdd 0  ota

.control
op
let core_a = 32 * @m.xbias.xm2_1.msky130_fd_pr__pfet_01v8_lvt[id]
let r_ohm = (v(vdd) - v(xbias.s2)) / core_a
let tail_na = 2e9 * @m.xota.xtail1.msky130_fd_pr__pfet_01v8[id]
let core_na = core_a * 1e9
let bias_gm_r = 4 * @m.xbias.xm1_1.msky130_fd_pr__pfet_01v8_lvt[gm] * r_ohm
let pair_gm_r = 12 * @m.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[gm] * r_ohm
let vcm_v = v(vcm)
print r_ohm core_na tail_na vcm_v bias_gm_r pair_gm_r
set resistance = "$&r_ohm"
ac lin 1 100 100
let gm_us = mag(i(vout)) * 1e6
let gm_r = mag(i(vout)) * $resistance
print gm_us gm_r
.endc
.end
