* Drift-Sieve tail trim block testbench
* ------------------------------------------------------------------------------
* trim_tb.sp   OTA tail current against trim code, and the untrimmed path
* ------------------------------------------------------------------------------
* The untrimmed bank is the committed bank.sp before the trim, which make blocks
* writes as bank_untrimmed into the run folder.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.sp
.include ../../cells/bank.sp
.include ../../cells/ota.sp
.include ../../cells/trim.sp
.include ../../build/work/blocks/bank_untrimmed.sp
.temp 27

.param vsup=1.8

* supply, bias, vcm
vdd     vdd    0    {vsup}
vrun    run    0    {vsup}
vcm     vcm    0    {vsup/2}
xbias   vbn    run  vdd  0  bias

* settings, 20 kHz first
ven3    en3    0    {vsup}
ven2    en2    0    0
ven1    en1    0    {vsup}
ven0    en0    0    0

* trim code, untrimmed first
vtm     tm     0    0
vb7     trimb7 0    {vsup}
vb6     trimb6 0    {vsup}
vb5     trimb5 0    {vsup}
vb4     trimb4 0    {vsup}
vb3     trimb3 0    {vsup}
vb2     trimb2 0    {vsup}
vb1     trimb1 0    {vsup}
vb0     trimb0 0    {vsup}

* trimmed bank with one OTA
xbank   vbn vcm en3 en2 en1 en0 vtune top half vdd 0  bank
xtrim   vtune top half tm trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd 0  trim
xota    vcm vcm vcm vtune vdd 0  ota

* untrimmed bank with one OTA
xorig   vbn vcm en3 en2 en1 en0 vtune0 vdd 0  bank_untrimmed
xota0   vcm vcm vcm vtune0 vdd 0  ota

.control
* A check passes only where its test evaluates true, so a figure that is missing
* counts as a failure.
set failures = 0
setplot new
set results = $curplot
let ratio_20k = vector(256) * 0
let ratio_4k = vector(256) * 0

foreach setting 20k 4k
  if $setting eq 4k
    alter ven3 dc = 0
  end

  * untrimmed mode against the untrimmed bank
  alter vtm dc = 0
  foreach bit 7 6 5 4 3 2 1 0
    alter vb{$bit} dc = 1.8
  end
  op
  let itail0 = @m.xota0.xtail1.msky130_fd_pr__pfet_01v8[id] + @m.xota0.xtail2.msky130_fd_pr__pfet_01v8[id]
  let itail = @m.xota.xtail1.msky130_fd_pr__pfet_01v8[id] + @m.xota.xtail2.msky130_fd_pr__pfet_01v8[id]
  let itail0_na = itail0 * 1e9
  let tm_low_err = itail / itail0 - 1
  echo "itail0_{$setting}_na = $&itail0_na"
  echo "tm_low_err_{$setting} = $&tm_low_err"
  set passed = 0
  if abs(tm_low_err) le 1e-4 and itail0 gt 1e-8
    set passed = 1
  end
  if $passed eq 0
    echo "fail: tm low does not give the untrimmed tail current ($setting)"
    let next = $failures + 1
    set failures = "$&next"
  end
  set reference = "$&itail0"

  * tm high, every code
  * Each op is a plot of its own, so the ratios are kept in the results plot. An
  * op that fails leaves the previous plot current, which reads as a zero step.
  alter vtm dc = 1.8
  set code = 0
  repeat 256
    let c = $code
    alter vb0 dc = 1.8 * (1 - (floor(c / 1) - 2 * floor(c / 2)))
    alter vb1 dc = 1.8 * (1 - (floor(c / 2) - 2 * floor(c / 4)))
    alter vb2 dc = 1.8 * (1 - (floor(c / 4) - 2 * floor(c / 8)))
    alter vb3 dc = 1.8 * (1 - (floor(c / 8) - 2 * floor(c / 16)))
    alter vb4 dc = 1.8 * (1 - (floor(c / 16) - 2 * floor(c / 32)))
    alter vb5 dc = 1.8 * (1 - (floor(c / 32) - 2 * floor(c / 64)))
    alter vb6 dc = 1.8 * (1 - (floor(c / 64) - 2 * floor(c / 128)))
    alter vb7 dc = 1.8 * (1 - (floor(c / 128) - 2 * floor(c / 256)))
    op
    let {$results}.ratio_{$setting}[$code] = (@m.xota.xtail1.msky130_fd_pr__pfet_01v8[id] + @m.xota.xtail2.msky130_fd_pr__pfet_01v8[id]) / $reference
    let next = $code + 1
    set code = "$&next"
  end

  * steps, each relative to the current of the code before it
  setplot $results
  let ratio = ratio_{$setting}
  let before = ratio[0,254]
  let after = ratio[1,255]
  let step_pct = 100 * (before - after) / before
  let inside = ((before ge 0.62) * (before le 1.75) + (after ge 0.62) * (after le 1.75)) gt 0
  let largest = vecmax(step_pct * inside)
  let smallest = vecmin(step_pct)
  let largest_code = 0
  let smallest_code = 0
  let c = 0
  while c lt 255
    if step_pct[c] * inside[c] eq largest
      let largest_code = c + 1
    end
    if step_pct[c] eq smallest
      let smallest_code = c + 1
    end
    let c = c + 1
  end

  foreach c 0 1 99 100 101 127 128 254 255
    let value = ratio[$c]
    echo "ratio_{$setting}_code_$c = $&value"
  end
  foreach c 16 32 64 128
    let value = step_pct[$c - 1]
    echo "step_{$setting}_code_{$c}_pct = $&value"
  end
  echo "largest_step_{$setting}_pct = $&largest"
  echo "largest_step_{$setting}_code = $&largest_code"
  echo "smallest_step_{$setting}_pct = $&smallest"
  echo "smallest_step_{$setting}_code = $&smallest_code"
  let range_high = ratio[0]
  let range_low = ratio[255]
  echo "range_{$setting}_high = $&range_high"
  echo "range_{$setting}_low = $&range_low"

  set passed = 0
  if range_high ge 1.75 and range_low le 0.62
    set passed = 1
  end
  if $passed eq 0
    echo "fail: codes 0 to 255 do not span 0.62 to 1.75 ($setting)"
    let next = $failures + 1
    set failures = "$&next"
  end
  set passed = 0
  if largest le 1
    set passed = 1
  end
  if $passed eq 0
    echo "fail: a step inside 0.62 to 1.75 exceeds 1 % ($setting)"
    let next = $failures + 1
    set failures = "$&next"
  end
  set passed = 0
  if smallest gt 0
    set passed = 1
  end
  if $passed eq 0
    echo "fail: the current does not fall at every code ($setting)"
    let next = $failures + 1
    set failures = "$&next"
  end
end

echo "failures = $failures"
.endc
.end
