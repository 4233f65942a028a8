* Drift-Sieve step bench
* ------------------------------------------------------------------------------
* step.sp   Step residue at every biquad output, every setting
* ------------------------------------------------------------------------------
* The macro wakes from power-down at 10 us with its input 50 mV above mid-rail,
* and a 20 mV step up follows at 1.2 ms. The run is repeated 50 mV below
* mid-rail with a 20 mV step down. Each stage is judged against its own level
* before the step plus the signed step, so a pole pair in the right half-plane,
* or a filter that never started, leaves a growing or steady residue.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc

* Settings and input are changed by alter, so the netlist is parsed once.
.csparam supply={vdd}

* Gear integration, because with a bias that never starts the held nodes float
* and the trapezoidal rule stalls on them.
.options method=gear klu

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   pwl(0 {vdd/2 + 0.05} 1.2m {vdd/2 + 0.05} 1.20001m {vdd/2 + 0.07})
rsrc    src    in  10k
vsel1   sel1d  0   dc 0
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   dc 0
rsel0   sel0d  sel0  1k
vpd     pdd    0   pwl(0 0 10u 0 10.01u {vdd})
rpd     pdd    pd_n  1k
cload   out    0   2p

* clock and tuning pins, untrimmed mode
* control is its routed netlist as XSPICE digital models here, so the clock is
* a digital 1.024 MHz source on the clock gate.
aclk    0      clk   clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1.024meg 1.024meg]
vtune   tuned  0   0
rtune   tuned  tune  1k
cready  ready  0   50f

xdut    vdd 0 in out sel1 sel0 pd_n clk tune ready  drift_sieve

.control
save v(xdut.stage1) v(xdut.stage2) v(out)
set settle = 0

foreach code 0 1 2
  if $code eq 0
    alter vsel1 dc = 0
    alter vsel0 dc = 0
    set period = 250u
  end
  if $code eq 1
    alter vsel1 dc = 0
    alter vsel0 dc = supply
    set period = 100u
  end
  if $code eq 2
    alter vsel1 dc = supply
    alter vsel0 dc = 0
    set period = 50u
  end

  * residue from six to eight cutoff periods after the step
  let late = 1.2m + 6 * $period
  let final = 1.2m + 8 * $period
  set late = "$&late"
  set final = "$&final"

  foreach side 1 2
    if $side eq 1
      let rest = supply / 2 + 0.05
      let step = 0.02
    end
    if $side eq 2
      let rest = supply / 2 - 0.05
      let step = -0.02
    end
    let stepped = rest + step
    set step = "$&step"
    alter @vsrc[pwl] = [ 0 $&rest 1.2m $&rest 1.20001m $&stepped ]

    tran 1u $final 0 1u
    let shift = $step
    let level1 = v(xdut.stage1)
    let level2 = v(xdut.stage2)
    let level3 = v(out)
    foreach stage 1 2 3
      meas tran before_$code$side$stage avg level$stage from=1.1m to=1.2m
      let residue = abs(level$stage - before_{$code}{$side}$stage - shift)
      meas tran worst_$code$side$stage max residue from=$late to=$final
      let percent = worst_{$code}{$side}$stage / 0.02 * 100
      if percent gt $settle
        set settle = "$&percent"
      end
    end
  end
end

let settle_pct = $settle
print settle_pct
.endc
.end
