* Drift-Sieve stability bench
* ------------------------------------------------------------------------------
* stability.sp   Follower loop gains, biquad Q and step decay, every setting
* ------------------------------------------------------------------------------
* Q and the step are taken on the macro itself, with biquad_high_q as whatever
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
.include probes.inc

.param sel1=0 sel0=0
.param drive=1 inject1=0 inject2=0 inject3=0 inject4=0
.param held=0 step=0 asleep=0

* Gear integration, because with a bias that never starts the held nodes float
* and the trapezoidal rule stalls on them.
.options method=gear

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   pwl(0 {vdd/2} 1.2m {vdd/2} 1.20001m {vdd/2 + step}) ac {drive}
rsrc    src    in  10k
rsrcq   src    inq 10k
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   pwl(0 {asleep ? 0 : vdd} 10u {asleep ? 0 : vdd} 10.01u {vdd})
rpd     pdd    pd_n  1k
cload   out3   0   2p
cloadq  outq   0   2p

* macro for Q and the step
xdut     vdd 0 inq outq sel1 sel0 pd_n  drift_sieve

* macro with opened loops
xcontrol sel1 sel0 pd_n en3 en2 en1 en0 hold run vdd 0  control
xbias    vbn run vdd 0                                   bias
xbank    vbn vcm en3 en2 en1 en0 vtune vdd 0             bank
xcmref   vcm fb4 vbn hold run vdd 0                      cmref_core
xlow     in   out1 fb1 fbi1 vtune vcm hold run vdd 0     biquad_low_q_probe
xmid     out1 out2 fb2 fbi2 vtune vcm hold run vdd 0     biquad_mid_q_probe
xhigh    out2 out3 fb3 fbi3 vtune vcm hold run vdd 0     biquad_high_q_probe
vinj1    fb1  out1  dc 0 ac {inject1}
vinj2    fb2  out2  dc 0 ac {inject2}
vinj3    fb3  out3  dc 0 ac {inject3}
vinj4    fb4  vcm   dc 0 ac {inject4}

* integrator feedback, closed or held
rfbi1    out1 fbi1  {held ? 1e12 : 1e-3}
rfbi2    out2 fbi2  {held ? 1e12 : 1e-3}
rfbi3    out3 fbi3  {held ? 1e12 : 1e-3}
cfbi1    fbi1 0     {held ? 1 : 1e-18}
cfbi2    fbi2 0     {held ? 1 : 1e-18}
cfbi3    fbi3 0     {held ? 1 : 1e-18}

.control
save v(in) v(out1) v(out2) v(out3) v(fb1) v(fb2) v(fb3) v(vcm) v(fb4) v(inq) v(xdut.stage1) v(xdut.stage2) v(outq)
let pm_deg = 180
let q_ratio = 0
let settle_pct = 0

foreach code 0 1 2
  if $code eq 0
    alterparam sel1=0
    alterparam sel0=0
    set period = 250u
  end
  if $code eq 1
    alterparam sel1=0
    alterparam sel0=1
    set period = 100u
  end
  if $code eq 2
    alterparam sel1=1
    alterparam sel0=0
    set period = 50u
  end

  * biquad Q: the gain where the phase passes -90 degrees
  alterparam drive=1
  alterparam held=0
  alterparam step=0
  alterparam inject1=0
  alterparam inject2=0
  alterparam inject3=0
  alterparam inject4=0
  reset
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
  let ratio = q_{$code}1 / 0.518
  let q_ratio = (ratio gt q_ratio) * ratio + (ratio le q_ratio) * q_ratio
  let ratio = q_{$code}2 / 0.707
  let q_ratio = (ratio gt q_ratio) * ratio + (ratio le q_ratio) * q_ratio
  let ratio = q_{$code}3 / 1.932
  let q_ratio = (ratio gt q_ratio) * ratio + (ratio le q_ratio) * q_ratio

  * follower loop gains, integrator held
  foreach stage 1 2 3
    alterparam drive=0
    alterparam held=1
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
    let crossing = ph_{$code}$stage
    let margin = 180 + crossing
    if crossing gt 0
      let margin = 0
    end
    let pm_deg = (margin lt pm_deg) * margin + (margin ge pm_deg) * pm_deg
  end

  * step of 20 mV at 1.2 ms after a wake from power-down at 10 us: what is left
  * of it after six cutoff periods. Each stage is judged against its own level
  * before the step plus the step, so a pole pair in the right half-plane, or a
  * filter that never started, leaves a growing or steady residue.
  alterparam drive=0
  alterparam held=0
  alterparam step=0.02
  alterparam asleep=1
  alterparam inject1=0
  alterparam inject2=0
  alterparam inject3=0
  alterparam inject4=0
  reset
  let late = 1.2m + 6 * $period
  let final = 1.2m + 8 * $period
  set late = "$&late"
  set final = "$&final"
  tran 1u $final 0 1u
  let level1 = v(xdut.stage1)
  let level2 = v(xdut.stage2)
  let level3 = v(outq)
  foreach stage 1 2 3
    meas tran before_$stage avg level$stage from=1.1m to=1.2m
    let residue = abs(level$stage - before_$stage - 0.02)
    meas tran worst_$stage max residue from=$late to=$final
    let percent = worst_$stage / 0.02 * 100
    let settle_pct = (percent gt settle_pct) * percent + (percent le settle_pct) * settle_pct
  end
  set settle = "$&settle_pct"
  set margin_so_far = "$&pm_deg"
  set q_so_far = "$&q_ratio"
  let settle_pct = $settle
  let pm_deg = $margin_so_far
  let q_ratio = $q_so_far
  alterparam asleep=0
end

* common-mode buffer with its run-mode load
alterparam drive=0
alterparam held=0
alterparam step=0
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
let margin = 180 + ph_buffer
if ph_buffer gt 0
  let margin = 0
end
let pm_deg = $margin_so_far
let pm_deg = (margin lt pm_deg) * margin + (margin ge pm_deg) * pm_deg
let q_ratio = $q_so_far
let settle_pct = $settle
print q_ratio
print pm_deg
print settle_pct
.endc
.end
