* Drift-Sieve drawn biquad_high_q bench
* ------------------------------------------------------------------------------
* biquad.sp   Q of the extracted biquad_high_q in every setting
* ------------------------------------------------------------------------------
* The block runs on the schematic control, bias, bank and reference, its input
* through 10 kOhm from mid-rail and its output into the 2 pF macro load. Q is
* the gain where the phase of out/in passes -90 degrees, as in stability.sp.
.include ../cells/bias.sp
.include ../cells/bank.sp
.include ../cells/trim.sp
.include ../cells/cmref.sp
.include ../cells/cmref_core.sp
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

.param vdd=1.8
.param sel1=0 sel0=0

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2} ac 1
rsrc    src    in  10k
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
aclk    0      clk   clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1.024meg 1.024meg]
vtune   tune   0   0
cload   out    0   2p

* block under test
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
xhigh    in out vtune vcm hold run vdd 0                 biquad_high_q

.control
save v(in) v(out)
let q_ratio = 0

foreach code 0 1 2
  if $code eq 0
    alterparam sel1=0
    alterparam sel0=0
  end
  if $code eq 1
    alterparam sel1=0
    alterparam sel0=1
  end
  if $code eq 2
    alterparam sel1=1
    alterparam sel0=0
  end
  reset
  ac dec 40 100 1meg
  let gain = v(out) / v(in)
  let phase = cph(gain)
  let size = mag(gain)
  meas ac f90_$code when phase=-1.5707963
  meas ac q_$code find size at=f90_$code
  let ratio = q_$code / 1.932
  let q_ratio = (ratio gt q_ratio) * ratio + (ratio le q_ratio) * q_ratio
end

print q_ratio
.endc
.end
