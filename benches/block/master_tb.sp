* Drift-Sieve gm master block testbench
* ------------------------------------------------------------------------------
* master_tb.sp   Master gm on the taps, off current, vtune settling after a code step
* ------------------------------------------------------------------------------
* The master runs on the bank and trim at code 100, on the real bias, beside the
* six filter OTAs that load vtune. vcm is a fixed source at vdd / 2. Master and
* taps have their own supply source, so their current is measured alone.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.sp
.include ../../cells/bank.sp
.include ../../cells/ota.sp
.include ../../cells/trim.sp
.include ../../cells/master.sp
.include ../../cells/taps.sp
.temp 27

.param vsup=1.8

* supplies, bias, vcm
vdd     vdd    0    {vsup}
vddm    vddm   0    {vsup}
vrun    run    0    {vsup}
vcm     vcm    0    {vsup/2}
xbias   vbn    run  vdd  0  bias

* settings, 20 kHz first
ven3    en3    0    {vsup}
ven2    en2    0    0
ven1    en1    0    {vsup}
ven0    en0    0    0

* trim at code 100, 01100100
* Each bit is a DC level plus a step source, which is zero in the operating
* points and carries the code steps of the settling run.
vtm     tm     0    {vsup}
vb7     b7     0    {vsup}
vb6     b6     0    0
vb5     b5     0    0
vb4     b4     0    {vsup}
vb3     b3     0    {vsup}
vb2     b2     0    0
vb1     b1     0    {vsup}
vb0     b0     0    {vsup}
vs7     trimb7 b7   pwl(0 0)
vs6     trimb6 b6   pwl(0 0)
vs5     trimb5 b5   pwl(0 0)
vs4     trimb4 b4   pwl(0 0)
vs3     trimb3 b3   pwl(0 0)
vs2     trimb2 b2   pwl(0 0)
vs1     trimb1 b1   pwl(0 0)
vs0     trimb0 b0   pwl(0 0)

* bank, trim, filter load
xbank   vbn vcm en3 en2 en1 en0 vtune top half vdd 0  bank
xtrim   vtune top half tm trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd 0  trim
xf1     vcm vcm vcm vtune vdd 0  ota
xf2     vcm vcm vcm vtune vdd 0  ota
xf3     vcm vcm vcm vtune vdd 0  ota
xf4     vcm vcm vcm vtune vdd 0  ota
xf5     vcm vcm vcm vtune vdd 0  ota
xf6     vcm vcm vcm vtune vdd 0  ota

* master and taps, vg held at vcm
vmen    men    0    pwl(0 {vsup})
vpol    pol    0    0
vintg   intg   0    {vsup}
vvg     vg     vcm  0
xtaps   tp tn men vddm 0  taps
xmaster vtune vcm tp tn vg men pol intg vddm 0  master

* one filter OTA on the same vtune and the same taps, both ways round
etp     rtp    0    tp   0  1
etn     rtn    0    tn   0  1
vref1   vcm    out1 0
vref2   vcm    out2 0
xref1   rtp rtn out1 vtune vdd 0  ota
xref2   rtn rtp out2 vtune vdd 0  ota

.save v(tp) v(tn) i(vvg) i(vddm) i(vref1) i(vref2)
.save @m.xmaster.xota1.xtail1.msky130_fd_pr__pfet_01v8[id]
.save @m.xmaster.xota1.xtail2.msky130_fd_pr__pfet_01v8[id]

.control
* Each op and tran is a plot of its own, so figures are carried across them as
* variables. A check passes only where its test evaluates true, so a figure that
* is missing counts as a failure.
set failures = 0

foreach setting 20k 4k
  if $setting eq 4k
    alter ven3 dc = 0
  end

  * master output current in both polarities
  alter vpol dc = 0
  op
  let dv = v(tp) - v(tn)
  let mean = (v(tp) + v(tn)) / 2
  let i_pol0 = i(vvg)
  let gm_one = (i(vref2) - i(vref1)) / (2 * dv)
  set dv = "$&dv"
  set mean = "$&mean"
  set i_pol0 = "$&i_pol0"
  set gm_one = "$&gm_one"
  alter vpol dc = 1.8
  op
  let i_pol1 = i(vvg)
  let gm_m = ($i_pol0 - i_pol1) / (2 * $dv)
  let ratio = gm_m / (6 * $gm_one)

  let gm_m_us = gm_m * 1e6
  let gm_one_us = $gm_one * 1e6
  let i_pol0_na = $i_pol0 * 1e9
  let i_pol1_na = i_pol1 * 1e9
  let dv_mv = $dv * 1e3
  let beta_err_pct = 100 * ($dv * 180 / 1.8 - 1)
  let mean_err_mv = 1e3 * ($mean - 0.9)
  echo "i_pol0_{$setting}_na = $&i_pol0_na"
  echo "i_pol1_{$setting}_na = $&i_pol1_na"
  echo "gm_m_{$setting}_us = $&gm_m_us"
  echo "gm_ota_{$setting}_us = $&gm_one_us"
  echo "gm_m_over_six_{$setting} = $&ratio"
  echo "dv_{$setting}_mv = $&dv_mv"
  echo "beta_err_{$setting}_pct = $&beta_err_pct"
  echo "mean_err_{$setting}_mv = $&mean_err_mv"

  set passed = 0
  if abs(ratio - 1) le 0.01 and gm_one_us ge 0.1
    set passed = 1
  end
  if $passed eq 0
    echo "fail: the master gm is not six OTAs ($setting)"
    let next = $failures + 1
    set failures = "$&next"
  end
  set passed = 0
  if abs(beta_err_pct) le 0.2 and abs(mean_err_mv) le 1
    set passed = 1
  end
  if $passed eq 0
    echo "fail: the taps are not at vdd (1 +- 1/180) / 2 ($setting)"
    let next = $failures + 1
    set failures = "$&next"
  end
end

* vtune settling after a code step of 64, 4 kHz setting
* Levels and code steps come from operating points at the final codes. The
* measurement starts 6.8 us after the code changes.
alter vpol dc = 0
foreach bit 5 4 3 2 1 0
  alter vb{$bit} dc = 1.8
end
alter vb7 dc = 1.8
alter vb6 dc = 0
op
let itail = 2 * @m.xmaster.xota1.xtail1.msky130_fd_pr__pfet_01v8[id]
set level_64 = "$&itail"
alter vb0 dc = 0
op
let itail = 2 * @m.xmaster.xota1.xtail1.msky130_fd_pr__pfet_01v8[id]
set next_64 = "$&itail"
alter vb7 dc = 0
alter vb6 dc = 0
alter vb0 dc = 1.8
op
let itail = 2 * @m.xmaster.xota1.xtail1.msky130_fd_pr__pfet_01v8[id]
set level_192 = "$&itail"
alter vb0 dc = 0
op
let itail = 2 * @m.xmaster.xota1.xtail1.msky130_fd_pr__pfet_01v8[id]
set next_192 = "$&itail"

* code 128 until 10 us, 64 until 40 us, 128 until 70 us, then 192
alter vb7 dc = 0
alter vb6 dc = 1.8
alter vb0 dc = 1.8
alter @vs7[pwl] = [ 0 0 10u 0 10.01u 1.8 40u 1.8 40.01u 0 ]
alter @vs6[pwl] = [ 0 0 10u 0 10.01u -1.8 40u -1.8 40.01u 0 70u 0 70.01u -1.8 ]
tran 10n 100u
let itail = 2 * @m.xmaster.xota1.xtail1.msky130_fd_pr__pfet_01v8[id]
let at_64 = -1
meas tran at_64 find itail at=16.81u
let at_192 = -1
meas tran at_192 find itail at=76.81u
let residue_down = abs(at_64 - $level_64) / abs($level_64 - $next_64)
let residue_up = abs(at_192 - $level_192) / abs($level_192 - $next_192)
let itail_64_na = $level_64 * 1e9
let itail_192_na = $level_192 * 1e9
let step_64_pct = 100 * ($level_64 - $next_64) / $level_64
let step_192_pct = 100 * ($level_192 - $next_192) / $level_192
echo "itail_code_64_4k_na = $&itail_64_na"
echo "itail_code_192_4k_na = $&itail_192_na"
echo "step_code_65_4k_pct = $&step_64_pct"
echo "step_code_193_4k_pct = $&step_192_pct"
echo "residue_128_to_64_codes = $&residue_down"
echo "residue_128_to_192_codes = $&residue_up"

* time from each code change to a residue of 0.3 of a step
let error_down = abs(itail - $level_64) / abs($level_64 - $next_64)
let error_up = abs(itail - $level_192) / abs($level_192 - $next_192)
let t_down = 40u
meas tran t_down when error_down=0.3 cross=last from=10u to=40u
let t_up = 100u
meas tran t_up when error_up=0.3 cross=last from=70u to=100u
let settle_down_us = (t_down - 10u) * 1e6
let settle_up_us = (t_up - 70u) * 1e6
echo "settle_128_to_64_us = $&settle_down_us"
echo "settle_128_to_192_us = $&settle_up_us"
set passed = 0
if at_64 gt 0 and at_192 gt 0 and residue_down lt 0.3 and residue_up lt 0.3
  set passed = 1
end
if $passed eq 0
  echo "fail: vtune has not settled to 0.3 of a code step 6.8 us after a step of 64"
  let next = $failures + 1
  set failures = "$&next"
end

* men low from a running master, current of master and taps
* The mirror nodes of the six OTAs charge towards vdd on subthreshold current
* that falls as 1 / t, so the current is taken 0.8 to 1 ms after men falls.
alter @vmen[pwl] = [ 0 1.8 20u 1.8 20.01u 0 ]
tran 1u 1.02m
let imaster = -i(vddm)
let itail = @m.xmaster.xota1.xtail1.msky130_fd_pr__pfet_01v8[id] + @m.xmaster.xota1.xtail2.msky130_fd_pr__pfet_01v8[id]
let i_on = -1
meas tran i_on avg imaster from=2u to=9u
let i_off = -1
meas tran i_off avg imaster from=820u to=1.02m
let tail_off = -1
meas tran tail_off avg itail from=820u to=1.02m
let i_on_ua = i_on * 1e6
let i_off_na = i_off * 1e9
let tail_off_pa = tail_off * 1e12
echo "i_master_taps_on_ua = $&i_on_ua"
echo "i_master_taps_off_na = $&i_off_na"
echo "tail_off_pa = $&tail_off_pa"
set passed = 0
if i_on gt 1e-6 and i_off gt -1e-9 and i_off lt 1e-9 and tail_off gt -1e-11 and tail_off lt 1e-11
  set passed = 1
end
if $passed eq 0
  echo "fail: master and taps do not switch off with men low"
  let next = $failures + 1
  set failures = "$&next"
end

echo "failures = $failures"
.endc
.end
