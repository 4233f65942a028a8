* Drift-Sieve stability bench
* ------------------------------------------------------------------------------
* stability.sp   Follower loop gains and biquad Q, every setting
* ------------------------------------------------------------------------------
* Q is taken on the macro itself, with biquad_high_q as whatever
* the configuration supplies (its extracted layout). The drawn block exposes no
* node inside its follower loop, so the loop gains are taken on a second macro
* built from the schematic probe copies of the biquads. There a zero-volt source
* closes each follower loop at fb for DC and injects the test signal in series,
* so the loop gain of follower k is -v(outk) / v(fbk). While a
* loop gain is taken, OTA1's feedback input fbi reaches the stage output only
* through 1 TOhm against 1 F to ground, so the integrator holds its DC point and
* is still for the signal. The loop then starts at 0 degrees, falls to -90 past
* its output pole, and its phase at crossover gives the margin with no wrap.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.include probes.inc

* Settings, drive, injection and the held integrators are changed by alter,
* so the netlist is parsed once and every run sees the same mismatch draw.
* Under the kit's mismatch switch the run takes Q alone: no row judges the
* loop gains over mismatch, and they would triple the run.
.csparam supply={vdd}
.csparam mismatch_on={MC_MM_SWITCH}

* Gear integration, because with a bias that never starts the held nodes float
* and the trapezoidal rule stalls on them.
.options method=gear klu

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2} ac 1
rsrc    src    in  10k
rsrcq   src    inq 10k
vsel1   sel1d  0   dc 0
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   dc 0
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
aclk    0      clk   clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1.024meg 1.024meg]
vtune   tuned  0   0
rtune   tuned  tune  1k
cload   out3   0   2p
cloadq  outq   0   2p

* macro for Q
xdut     vdd 0 inq outq sel1 sel0 pd_n clk tune readyq  drift_sieve

* macro with opened loops
xcontrol sel1 sel0 pd_n tune clk bias_ok comp en3 en2 en1 en0 hold run awake ready tm
+        trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 men rst az1 az2 ca cb
+        pol intg thr3 thr2 thr1 thr0 vdd 0  control
xbias    vbn awake bias_ok vdd 0                         bias
xbank    vbn vcm en3 en2 en1 en0 vtune top half vdd 0    bank
xtrim    vtune top half tm trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+        vdd 0  trim
xtuner   vtune vcm vbn men pol intg rst ca cb az1 az2 thr3 thr2 thr1 thr0 comp vdd 0
+        tuner
xcmref   vcm fb4 vbn hold run vdd 0                      cmref_core
xlow     in   out1 fb1 fbi1 vtune vcm hold run vdd 0     biquad_low_q_probe
xmid     out1 out2 fb2 fbi2 vtune vcm hold run vdd 0     biquad_mid_q_probe
xhigh    out2 out3 fb3 fbi3 vtune vcm hold run vdd 0     biquad_high_q_probe
vinj1    fb1  out1  dc 0 ac 0
vinj2    fb2  out2  dc 0 ac 0
vinj3    fb3  out3  dc 0 ac 0
vinj4    fb4  vcm   dc 0 ac 0

* integrator feedback, closed; held by alter while a loop gain is taken
rfbi1    out1 fbi1  1e-3
rfbi2    out2 fbi2  1e-3
rfbi3    out3 fbi3  1e-3
cfbi1    fbi1 0     1e-18
cfbi2    fbi2 0     1e-18
cfbi3    fbi3 0     1e-18

.control
save v(in) v(out1) v(out2) v(out3) v(fb1) v(fb2) v(fb3) v(vcm) v(fb4) v(inq) v(xdut.stage1) v(xdut.stage2) v(outq)
let pm_deg = 180
let q_ratio = 0
let q_min = 1e9

foreach code 0 1 2
  if $code eq 0
    alter vsel1 dc = 0
    alter vsel0 dc = 0
  end
  if $code eq 1
    alter vsel1 dc = 0
    alter vsel0 dc = supply
  end
  if $code eq 2
    alter vsel1 dc = supply
    alter vsel0 dc = 0
  end

  * biquad Q: the gain where the phase passes -90 degrees
  alter @vsrc[acmag] = 1
  foreach k 1 2 3 4
    alter @vinj{$k}[acmag] = 0
  end
  foreach k 1 2 3
    alter rfbi$k = 1e-3
    alter cfbi$k = 1e-18
  end
  ac dec 40 100 1meg
  let stage1 = v(xdut.stage1) / v(inq)
  let stage2 = v(xdut.stage2) / v(xdut.stage1)
  let stage3 = v(outq) / v(xdut.stage2)
  foreach stage 1 2 3
    let phase = cph(stage$stage)
    let size = mag(stage$stage)
    meas ac f90_$code$stage when phase=-1.5707963
    meas ac q_$code$stage find size at=f90_$code$stage
  end
  let ratios = vector(3)
  let ratios[0] = q_{$code}1 / 0.518
  let ratios[1] = q_{$code}2 / 0.707
  let ratios[2] = q_{$code}3 / 1.932
  let highest = vecmax(ratios)
  let lowest = vecmin(ratios)
  let q_ratio = (highest gt q_ratio) * highest + (highest le q_ratio) * q_ratio
  let q_min = (lowest lt q_min) * lowest + (lowest ge q_min) * q_min

  * follower loop gains, integrator held
  if mismatch_on eq 0
    alter @vsrc[acmag] = 0
    foreach k 1 2 3
      alter rfbi$k = 1e12
      alter cfbi$k = 1
    end
    foreach stage 1 2 3
      foreach k 1 2 3 4
        alter @vinj{$k}[acmag] = 0
      end
      alter @vinj{$stage}[acmag] = 1
      ac dec 40 100 10meg
      let loop = -v(out$stage) / v(fb$stage)
      let loop_db = db(loop)
      let loop_phase = cph(loop) * 180 / pi
      meas ac fc_$code$stage when loop_db=0 fall=1
      meas ac ph_$code$stage find loop_phase at=fc_$code$stage
      * Below about 100 Hz the held loop is not an integrator, so the unwrap can
      * start a turn high. The crossing is folded into (-360, 0] degrees.
      let crossing = ph_{$code}$stage
      let crossing = crossing - 360 * (crossing gt 0)
      let margin = 180 + crossing
      let pm_deg = (margin lt pm_deg) * margin + (margin ge pm_deg) * pm_deg
    end
  end

  * carried across plots
  set margin_so_far = "$&pm_deg"
  set q_so_far = "$&q_ratio"
  set q_min_so_far = "$&q_min"
  let pm_deg = $margin_so_far
  let q_ratio = $q_so_far
  let q_min = $q_min_so_far
end

* common-mode buffer with its run-mode load
if mismatch_on eq 0
  alter @vsrc[acmag] = 0
  foreach k 1 2 3
    alter rfbi$k = 1e-3
    alter cfbi$k = 1e-18
  end
  foreach k 1 2 3
    alter @vinj{$k}[acmag] = 0
  end
  alter @vinj4[acmag] = 1
  ac dec 40 100 100meg
  let loop = -v(vcm) / v(fb4)
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi
  meas ac fc_buffer when loop_db=0 fall=1
  meas ac ph_buffer find loop_phase at=fc_buffer
  let crossing = ph_buffer - 360 * (ph_buffer gt 0)
  let margin = 180 + crossing
  let pm_deg = $margin_so_far
  let pm_deg = (margin lt pm_deg) * margin + (margin ge pm_deg) * pm_deg
  let q_ratio = $q_so_far
  let q_min = $q_min_so_far
end

print q_ratio
print q_min
if mismatch_on eq 0
  print pm_deg
end
.endc
.end
