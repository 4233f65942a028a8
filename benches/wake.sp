* Drift-Sieve wake bench
* ------------------------------------------------------------------------------
* wake.sp   Wake-up from power-down in every setting
* ------------------------------------------------------------------------------
* The input rests 50 mV above mid-rail through power-down and wake, so a bias
* that never restarts leaves the output 50 mV short and the time runs out.
.include macro.inc

.param sel1=0 sel0=0
.param wake=100u

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2 + 0.05}
rsrc    src    in  10k
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   pulse(0 {vdd} {wake} 10n 10n 1 2)
rpd     pdd    pd_n  1k
cload   out    0   2p

xdut    vdd 0 in out sel1 sel0 pd_n  drift_sieve

.control
save v(out)

* code 00, 4 kHz
alterparam sel1=0
alterparam sel0=0
reset
tran 2u 2.6m 0 2u
meas tran settled_4k avg v(out) from=2.4m to=2.6m
let late = (abs(v(out) - settled_4k) gt 2m) * time
meas tran last_4k max late from=100u to=2.6m
let t_4k_us = (last_4k - 100u) * 1e6
print t_4k_us

* code 01, 10 kHz
alterparam sel1=0
alterparam sel0=1
reset
tran 2u 2.6m 0 2u
meas tran settled_10k avg v(out) from=2.4m to=2.6m
let late = (abs(v(out) - settled_10k) gt 2m) * time
meas tran last_10k max late from=100u to=2.6m
let t_10k_us = (last_10k - 100u) * 1e6
print t_10k_us

* code 10, 20 kHz
alterparam sel1=1
alterparam sel0=0
reset
tran 2u 2.6m 0 2u
meas tran settled_20k avg v(out) from=2.4m to=2.6m
let late = (abs(v(out) - settled_20k) gt 2m) * time
meas tran last_20k max late from=100u to=2.6m
let t_20k_us = (last_20k - 100u) * 1e6
print t_20k_us
.endc
.end
