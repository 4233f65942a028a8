* Drift-Sieve step bench
* ------------------------------------------------------------------------------
* step.sp   Step residue at every biquad output, every setting
* ------------------------------------------------------------------------------
* The macro wakes from power-down at 10 us with its input at mid-rail, and a
* 20 mV step follows at 1.2 ms. Each stage is judged against its own level
* before the step plus the step, so a pole pair in the right half-plane, or a
* filter that never started, leaves a growing or steady residue.
.include macro.inc

.param sel1=0 sel0=0

* Gear integration, because with a bias that never starts the held nodes float
* and the trapezoidal rule stalls on them.
.options method=gear

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   pwl(0 {vdd/2} 1.2m {vdd/2} 1.20001m {vdd/2 + 0.02})
rsrc    src    in  10k
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   pwl(0 0 10u 0 10.01u {vdd})
rpd     pdd    pd_n  1k
cload   out    0   2p

xdut    vdd 0 in out sel1 sel0 pd_n  drift_sieve

.control
save v(xdut.stage1) v(xdut.stage2) v(out)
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
  reset

  * residue from six to eight cutoff periods after the step
  let late = 1.2m + 6 * $period
  let final = 1.2m + 8 * $period
  set late = "$&late"
  set final = "$&final"
  tran 1u $final 0 1u
  let level1 = v(xdut.stage1)
  let level2 = v(xdut.stage2)
  let level3 = v(out)
  foreach stage 1 2 3
    meas tran before_$code$stage avg level$stage from=1.1m to=1.2m
    let residue = abs(level$stage - before_{$code}$stage - 0.02)
    meas tran worst_$code$stage max residue from=$late to=$final
    let percent = worst_{$code}$stage / 0.02 * 100
    let settle_pct = (percent gt settle_pct) * percent + (percent le settle_pct) * settle_pct
  end

  * carried across plots
  set settle = "$&settle_pct"
  let settle_pct = $settle
end

let settle_pct = $settle
print settle_pct
.endc
.end
