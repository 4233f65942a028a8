* Drift-Sieve stability bench
* ------------------------------------------------------------------------------
* stability.sp   Follower loop gains and biquad Q in every setting
* ------------------------------------------------------------------------------
* The fixture is the macro built from the probe copies of the biquads, whose
* follower loops open at fb. A zero-volt source closes each loop for DC and
* injects the test signal in series with the OTA input, so the loop gain of
* follower k is -v(outk) / v(fbk). With the integrator closed around it, that
* loop gain has a zero at the origin, so its phase at crossover is brought into
* -180 to 180 degrees before the margin is taken.
.include macro.inc
.include probes.inc

.param sel1=0 sel0=0
.param drive=1 inject1=0 inject2=0 inject3=0 inject4=0

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2} ac {drive}
rsrc    src    in  10k
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
cload   out3   0   2p

* macro with opened followers
xcontrol sel1 sel0 pd_n en3 en2 en1 en0 hold run vdd 0  control
xbias    vbn run vdd 0                                   bias
xbank    vbn vcm en3 en2 en1 en0 vtune vdd 0             bank
xcmref   vcm fb4 vbn hold run vdd 0                      cmref_core
xlow     in   out1 fb1 vtune vcm hold run vdd 0          biquad_low_q_probe
xmid     out1 out2 fb2 vtune vcm hold run vdd 0          biquad_mid_q_probe
xhigh    out2 out3 fb3 vtune vcm hold run vdd 0          biquad_high_q_probe
vinj1    fb1  out1  dc 0 ac {inject1}
vinj2    fb2  out2  dc 0 ac {inject2}
vinj3    fb3  out3  dc 0 ac {inject3}
vinj4    fb4  vcm   dc 0 ac {inject4}

.control
save v(in) v(out1) v(out2) v(out3) v(fb1) v(fb2) v(fb3) v(vcm) v(fb4)
let pm_deg = 180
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

  * biquad Q: the gain where the phase passes -90 degrees
  alterparam drive=1
  alterparam inject1=0
  alterparam inject2=0
  alterparam inject3=0
  alterparam inject4=0
  reset
  ac dec 40 100 1meg
  let stage1 = v(out1) / v(in)
  let stage2 = v(out2) / v(out1)
  let stage3 = v(out3) / v(out2)
  foreach stage 1 2 3
    let phase = cph(stage$stage)
    let size = mag(stage$stage)
    meas ac f90_$code$stage when phase=-1.5707963
    meas ac q_$code$stage find size at=f90_$code$stage
  end
  let ratio = q_{$code}1 / 0.518
  let q_ratio = (ratio gt q_ratio) * ratio + (ratio le q_ratio) * q_ratio
  let ratio = q_{$code}2 / 0.707
  let q_ratio = (ratio gt q_ratio) * ratio + (ratio le q_ratio) * q_ratio
  let ratio = q_{$code}3 / 1.932
  let q_ratio = (ratio gt q_ratio) * ratio + (ratio le q_ratio) * q_ratio

  * follower loop gains
  foreach stage 1 2 3
    alterparam drive=0
    alterparam inject1=0
    alterparam inject2=0
    alterparam inject3=0
    alterparam inject4=0
    alterparam inject$stage=1
    reset
    ac dec 40 100 10meg
    let loop = -v(out$stage) / v(fb$stage)
    let loop_db = db(loop)
    let loop_phase = cph(loop) * 180 / pi
    meas ac fc_$code$stage when loop_db=0 fall=1
    meas ac ph_$code$stage find loop_phase at=fc_$code$stage
    let margin = 180 + ph_{$code}$stage - 360 * floor((ph_{$code}$stage + 180) / 360)
    let pm_deg = (margin lt pm_deg) * margin + (margin ge pm_deg) * pm_deg
  end
end

* common-mode buffer with its run-mode load
alterparam drive=0
alterparam inject1=0
alterparam inject2=0
alterparam inject3=0
alterparam inject4=1
reset
ac dec 40 100 100meg
let loop = -v(vcm) / v(fb4)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac fc_buffer when loop_db=0 fall=1
meas ac ph_buffer find loop_phase at=fc_buffer
let margin = 180 + ph_buffer - 360 * floor((ph_buffer + 180) / 360)
let pm_deg = (margin lt pm_deg) * margin + (margin ge pm_deg) * pm_deg
print q_ratio
print pm_deg
.endc
.end
