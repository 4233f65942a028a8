* ------------------------------------------------------------------------------
* tuned_tb.sp   Block testbench for the tuning integrator and comparator
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/integrator.sp
.include ../../cells/comparator.sp
.temp 27
.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7

* vbn is the bias block's running level at tt, 27 C and 1.8 V.
.param vsupply = 1.8
.param vbias   = 0.5625
.param period  = 976.5625n
.param trial   = {27*period}
.param edge    = 2n
.param gap     = 3n
.param start   = 2u

* trial settings, changed by alterparam
.param ith     = 30n
.param ioff    = 0
.param iprev   = 45n
.param sel3    = 0
.param sel1    = 1
.param enable  = 1

* supplies and references
vddi    vddi    0       {vsupply}
vddc    vddc    0       {vsupply}
vcm     vcm     0       {vsupply/2}
vbn     vbn     0       {vbias}

* control, one trial every 27 periods from start
* The edges pass through 1 kOhm. ca rises a gap after cb falls, so the two are never high together.
vmen    mend    0       pwl(0 0 0.5u 0 {0.5u+edge} {enable*vsupply})
vrst    rstd    0       pulse(0 {enable*vsupply} {start}            {edge} {edge} {4*period-edge}      {trial})
vca     cad     0       pulse(0 {enable*vsupply} {start+gap}        {edge} {edge} {15*period-edge-gap} {trial})
vcb     cbd     0       pulse(0 {enable*vsupply} {start+16*period}  {edge} {edge} {11*period-edge-gap} {trial})
vaz1    az1d    0       pulse(0 {enable*vsupply} {start}            {edge} {edge} {5*period-edge}      {trial})
vaz2    az2d    0       pulse(0 {enable*vsupply} {start}            {edge} {edge} {6*period-edge}      {trial})
vthr3   thr3d   0       pulse(0 {sel3*enable*vsupply} {start}       {edge} {edge} {25*period-edge}     {trial})
vthr1   thr1d   0       pulse(0 {sel1*enable*vsupply} {start}       {edge} {edge} {25*period-edge}     {trial})
rmen    mend    men     1k
rrst    rstd    rst     1k
rca     cad     ca      1k
rcb     cbd     cb      1k
raz1    az1d    az1     1k
raz2    az2d    az2     1k
rthr3   thr3d   thr3    1k
rthr1   thr1d   thr1    1k
rthr2   thr2    0       1k
rthr0   thr0    0       1k

* master stand-in, +I in phase 1 and -I in phase 2, Ioff in both
* The first trial runs at iprev, so the judged second trial starts from a state
* left by another current, as in the search.
iph1    0       vg      pulse(0 {ith+ioff}  {start+7*period}  {edge} {edge} {8*period-edge} {trial})
iph2    0       vg      pulse(0 {-ith+ioff} {start+17*period} {edge} {edge} {8*period-edge} {trial})
ipre1   0       vg      pulse(0 {iprev-ith} {start+7*period}  {edge} {edge} {8*period-edge} {4*trial})
ipre2   0       vg      pulse(0 {ith-iprev} {start+17*period} {edge} {edge} {8*period-edge} {4*trial})

* blocks under test
xint    vg      iout    vcm     vbn     men     rst     ca      cb      vddi    0       integrator
xcmp    iout    thr3    thr2    thr1    thr0    az1     az2     men     vbn     comp    vddc    0   comparator

.control
save v(comp) v(iout) v(vg) i(vddi) i(vddc)

* Results are kept in set variables, because vectors made by let belong to the plot
* of the last run and go with it at destroy.
set vs = 1.8
let tp = 976.5625n
let t0 = 2u
let tstop = t0 + 54*tp
let t2 = t0 + 27*tp
let t_sample = tstop - 5n
let t_step = t2 + 25*tp
let t_ref = t2 + 6.5*tp
let t_turn = t2 + 17*tp - 5n
let t_one = t_step + tp
set tp = "$&tp"
set tstop = "$&tstop"
set t2 = "$&t2"
set t_sample = "$&t_sample"
set t_step = "$&t_step"
set t_ref = "$&t_ref"
set t_turn = "$&t_turn"
set t_one = "$&t_one"
set failures = 0

* expected thresholds, gamma vdd Cref / (2 N T)
* Cref is 16 MIM units of 14.16 um, and Ct over Cc is 2/50 or 10/50 units.
let cref = 16 * 2e-15 * (14.16 + 0.15)^2
let ith4k = (2/50) * $vs * cref / (2*8*$tp)
let ith20k = (10/50) * $vs * cref / (2*8*$tp)
set ith4k = "$&ith4k"
set ith20k = "$&ith20k"

* threshold search
* Cases: 4 kHz, 4 kHz with Ioff, 20 kHz, 20 kHz with Ioff. Bisection over six
* steps from 1 % either side of the expected threshold, on the comparator's side of
* vdd/2 at the last edge of the second trial. The full logic level is judged at
* 0.1 % from the threshold below.
foreach case 0 1 2 3
  if $case < 2
    set iexp = $ith4k
    alterparam sel3 = 0
  else
    set iexp = $ith20k
    alterparam sel3 = 1
  end
  if $case = 1 or $case = 3
    let ioffv = 0.1 * $iexp
  else
    let ioffv = 0
  end
  alterparam ioff = $&ioffv
  let lo = 0.99 * $iexp
  let hi = 1.01 * $iexp
  set lo = "$&lo"
  set hi = "$&hi"
  set ok = 1
  foreach k -2 -1 0 1 2 3 4 5
    if $k = -2
      set itry = $lo
    end
    if $k = -1
      set itry = $hi
    end
    if $k > -1
      let mid = ($lo + $hi)/2
      set itry = "$&mid"
    end
    let iprv = 1.5 * $itry
    alterparam ith = $itry
    alterparam iprev = $&iprv
    reset
    tran 1n $tstop 0 2n
    let vcomp = 1e9
    meas tran vcomp find v(comp) at=$t_sample
    if vcomp > 1e8
      echo "error: comparator sample failed"
      set ok = 0
    end
    set high = 0
    if vcomp > 0.5*$vs
      set high = 1
    end
    if $k = -2 and $high = 1
      echo "fail: comparator high at -1 %, case $case"
      set ok = 0
    end
    if $k = -1 and $high = 0
      echo "fail: comparator low at +1 %, case $case"
      set ok = 0
    end
    if $k > -1
      if $high = 1
        set hi = $itry
      else
        set lo = $itry
      end
    end
    destroy all
  end
  let found = ($lo + $hi)/2
  if $ok = 0
    let found = $iexp
    let nf = $failures + 1
    set failures = "$&nf"
  end
  set found$case = "$&found"
end

let ith_4k_na = $found0*1e9
let ith_4k_err_pct = 100*($found0 - $ith4k)/$ith4k
let ith_20k_na = $found2*1e9
let ith_20k_err_pct = 100*($found2 - $ith20k)/$ith20k
let ioff_4k_shift_pct = 100*($found1 - $found0)/$found0
let ioff_20k_shift_pct = 100*($found3 - $found2)/$found2
let ith_4k_expected_na = $ith4k*1e9
let ith_20k_expected_na = $ith20k*1e9
set ith_4k_expected_na = "$&ith_4k_expected_na"
set ith_4k_na = "$&ith_4k_na"
set ith_4k_err_pct = "$&ith_4k_err_pct"
set ith_20k_expected_na = "$&ith_20k_expected_na"
set ith_20k_na = "$&ith_20k_na"
set ith_20k_err_pct = "$&ith_20k_err_pct"
set ioff_4k_shift_pct = "$&ioff_4k_shift_pct"
set ioff_20k_shift_pct = "$&ioff_20k_shift_pct"
if abs(ith_4k_err_pct) > 0.5 or abs(ith_20k_err_pct) > 0.5
  echo "fail: threshold more than 0.5 % from gamma vdd Cref / (2 N T)"
  let nf = $failures + 1
  set failures = "$&nf"
end
if abs(ioff_4k_shift_pct) > 0.2 or abs(ioff_20k_shift_pct) > 0.2
  echo "fail: threshold moves more than 0.2 % with Ioff"
  let nf = $failures + 1
  set failures = "$&nf"
end

* decision at 0.1 % either side of the 4 kHz threshold
* The decision time runs from the threshold step to the last crossing of vdd/2.
alterparam sel3 = 0
alterparam ioff = 0
foreach side 1 0
  if $side = 1
    let itry = 1.001 * $found0
  else
    let itry = 0.999 * $found0
  end
  let iprv = 1.5 * itry
  alterparam ith = $&itry
  alterparam iprev = $&iprv
  reset
  tran 1n $tstop 0 2n
  let vcomp = 1e9
  meas tran vcomp find v(comp) at=$t_sample
  let tcross = $t_step
  meas tran tcross when v(comp)=0.9 cross=last from=$t_step to=$t_sample
  let decide = (tcross - $t_step)*1e6
  let bad = 0
  if vcomp > 1e8
    echo "error: comparator sample failed"
    let bad = 1
  end
  if $side = 1 and vcomp < 0.9*$vs
    echo "fail: comparator not high at +0.1 %"
    let bad = 1
  end
  if $side = 0 and vcomp > 0.1*$vs
    echo "fail: comparator not low at -0.1 %"
    let bad = 1
  end
  if decide > 1.953
    echo "fail: decision later than two periods"
    let bad = 1
  end
  let nf = $failures + bad
  set failures = "$&nf"
  set comp_$side = "$&vcomp"
  set decide_$side = "$&decide"
  destroy all
end

* swing, settling, gain and supply at the 20 kHz threshold
alterparam sel3 = 1
let iprv = 1.5 * $found2
alterparam ith = $found2
alterparam iprev = $&iprv
reset
tran 1n $tstop 0 2n
let iout_ref = 1e9
let iout_end = 1e9
let iout_one = 1e9
let vg_ref = 1e9
let vg_end = 1e9
let vg_turn = 1e9
let iout_max = 1e9
let iout_min = 1e9
let ii = 1e9
let ic = 1e9
meas tran iout_ref find v(iout) at=$t_ref
meas tran iout_end find v(iout) at=$t_sample
meas tran iout_one find v(iout) at=$t_one
meas tran vg_ref find v(vg) at=$t_ref
meas tran vg_end find v(vg) at=$t_sample
meas tran vg_turn find v(vg) at=$t_turn
meas tran iout_max max v(iout) from=$t2 to=$tstop
meas tran iout_min min v(iout) from=$t2 to=$tstop
meas tran ii avg i(vddi) from=$t2 to=$tstop
meas tran ic avg i(vddc) from=$t2 to=$tstop
if iout_ref > 1e8 or iout_end > 1e8 or iout_one > 1e8 or vg_ref > 1e8 or vg_end > 1e8 or vg_turn > 1e8 or iout_max > 1e8 or iout_min > 1e8 or ii > 1e8 or ic > 1e8
  echo "error: a transient measure failed"
  let nf = $failures + 1
  set failures = "$&nf"
end
let swing_20k_mv = (iout_end - iout_ref)*1e3
let iout_high_mv = (iout_max - $vs/2)*1e3
let iout_low_mv = (iout_min - $vs/2)*1e3
let settle_step_uv = abs(iout_one - iout_end)*1e6
let settle_turn_uv = abs(vg_turn - vg_end)*1e6
let opamp_gain = (iout_end - iout_ref)/(vg_ref - vg_end)
let integrator_ua = -ii*1e6
let comparator_ua = -ic*1e6
if settle_step_uv > 100
  echo "fail: integrator not within 0.1 mV one period after the threshold step"
  let nf = $failures + 1
  set failures = "$&nf"
end
if opamp_gain < 100
  echo "fail: op-amp gain under 100"
  let nf = $failures + 1
  set failures = "$&nf"
end
if iout_high_mv > 400 or iout_low_mv < -400
  echo "fail: integrator output beyond vcm +- 0.4 V at the 20 kHz threshold"
  let nf = $failures + 1
  set failures = "$&nf"
end
set swing_20k_mv = "$&swing_20k_mv"
set iout_high_mv = "$&iout_high_mv"
set iout_low_mv = "$&iout_low_mv"
set settle_step_uv = "$&settle_step_uv"
set settle_turn_uv = "$&settle_turn_uv"
set opamp_gain = "$&opamp_gain"
set integrator_ua = "$&integrator_ua"
set comparator_ua = "$&comparator_ua"
destroy all

* men low, every control low
alterparam enable = 0
reset
tran 10n $tstop 0 10n
let ii = 1e9
let ic = 1e9
let vcomp = 1e9
meas tran ii avg i(vddi) from=20u to=$tstop
meas tran ic avg i(vddc) from=20u to=$tstop
meas tran vcomp find v(comp) at=$t_sample
if ii > 1e8 or ic > 1e8 or vcomp > 1e8
  echo "error: a transient measure failed"
  let nf = $failures + 1
  set failures = "$&nf"
end
let off_na = -(ii + ic)*1e9
if off_na > 10 or vcomp > 0.1*$vs
  echo "fail: supply or comparator output with men low"
  let nf = $failures + 1
  set failures = "$&nf"
end
set off_na = "$&off_na"
set comp_off_v = "$&vcomp"

echo "ith_4k_expected_na = $ith_4k_expected_na"
echo "ith_4k_na = $ith_4k_na"
echo "ith_4k_err_pct = $ith_4k_err_pct"
echo "ith_20k_expected_na = $ith_20k_expected_na"
echo "ith_20k_na = $ith_20k_na"
echo "ith_20k_err_pct = $ith_20k_err_pct"
echo "ioff_4k_shift_pct = $ioff_4k_shift_pct"
echo "ioff_20k_shift_pct = $ioff_20k_shift_pct"
echo "comp_up_v = $comp_1"
echo "decide_up_us = $decide_1"
echo "comp_down_v = $comp_0"
echo "decide_down_us = $decide_0"
echo "swing_20k_mv = $swing_20k_mv"
echo "iout_high_mv = $iout_high_mv"
echo "iout_low_mv = $iout_low_mv"
echo "settle_step_uv = $settle_step_uv"
echo "settle_turn_uv = $settle_turn_uv"
echo "opamp_gain = $opamp_gain"
echo "integrator_ua = $integrator_ua"
echo "comparator_ua = $comparator_ua"
echo "off_na = $off_na"
echo "comp_off_v = $comp_off_v"
echo "failures = $failures"
if $failures > 0
  quit 1
end
.endc

.end
