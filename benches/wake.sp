* Drift-Sieve wake bench
* ------------------------------------------------------------------------------
* wake.sp   Wake-up from power-down in every setting
* ------------------------------------------------------------------------------
* The input rests 50 mV above mid-rail. The settled level of each setting is
* taken from a run of its own that starts from the running operating point, and
* must lie within 20 mV of the input pin. The wake run is judged against that
* level, so an output that stays at the held vcm never counts as settled.
.include macro.inc

.param sel1=0 sel0=0
.param asleep=1 wake=100u

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2 + 0.05}
rsrc    src    in  10k
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   pwl(0 {asleep ? 0 : vdd} {wake} {asleep ? 0 : vdd} {wake + 10n} {vdd})
rpd     pdd    pd_n  1k
cload   out    0   2p

xdut    vdd 0 in out sel1 sel0 pd_n  drift_sieve

.control
save v(out) v(in)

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

  * running level, from the running operating point
  alterparam asleep=0
  reset
  tran 2u 200u 0 2u
  meas tran running avg v(out) from=100u to=200u
  meas tran input avg v(in) from=100u to=200u
  set running = "$&running"
  set input = "$&input"

  * wake from power-down
  alterparam asleep=1
  reset
  tran 2u 2.6m 0 2u
  let late = (abs(v(out) - $running) gt 2m) * time
  meas tran last max late from=100u to=2.6m
  let t_us = (last - 100u) * 1e6
  let alive = abs($running - $input) lt 20m
  if alive eq 0
    let t_us = 9999
  end
  if $code eq 0
    let t_4k_us = t_us
    print t_4k_us
  end
  if $code eq 1
    let t_10k_us = t_us
    print t_10k_us
  end
  if $code eq 2
    let t_20k_us = t_us
    print t_20k_us
  end
end
.endc
.end
