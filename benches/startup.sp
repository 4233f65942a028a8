* Drift-Sieve startup bench
* ------------------------------------------------------------------------------
* startup.sp   Bias start-up after a supply ramp and after power-down
* ------------------------------------------------------------------------------
* The bias counts as started once vbn stays within 0.5 mV of its running level,
* about 1.2 % of the unit current. That level is taken from the operating point
* with pd_n high, never from a later part of the same transient.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc

* Gear integration, because with a start-up that fails the held nodes float and
* the trapezoidal rule stalls on them for minutes.
.options method=gear klu

.param ramp=1 sleep=1u

* supply and pins, code 10
vdd     vdd    0   pwl(0 {ramp ? 0 : vdd} 10u {vdd})
vsrc    src    0   dc {vdd/2}
rsrc    src    in  10k
vsel1   sel1d  0   pwl(0 {ramp ? 0 : vdd} 10u {vdd})
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
rsel0   sel0d  sel0  1k
vpd     pdd    0   pwl(0 {ramp ? 0 : vdd} 10u {vdd} 20u {vdd} 20.01u {ramp ? vdd : 0} {20u + sleep} {ramp ? vdd : 0} {20.01u + sleep} {vdd})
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
save v(xdut.vbn)

* running level, from the running operating point before a short power-down
alterparam ramp=0
alterparam sleep=1u
reset
tran 0.5u 400u 0 0.5u
meas tran vbn_running avg v(xdut.vbn) from=0 to=15u
set running = "$&vbn_running"

* pd_n rising after 1 us of power-down
let late = (abs(v(xdut.vbn) - $running) gt 0.5m) * time
meas tran last_short max late from=21u to=400u
let short_us = (last_short - 21.01u) * 1e6
print short_us
set short_time = "$&short_us"

* supply ramp with pd_n high, from zero, judged against the running level
alterparam ramp=1
reset
tran 0.5u 400u 0 0.5u uic
let late = (abs(v(xdut.vbn) - $running) gt 0.5m) * time
meas tran last_ramp max late from=10u to=400u
let ramp_us = (last_ramp - 10u) * 1e6
print ramp_us
set ramp_time = "$&ramp_us"

* pd_n rising after 10 ms of power-down
alterparam ramp=0
alterparam sleep=10m
reset
tran 5u 10.4m 0 5u
let late = (abs(v(xdut.vbn) - $running) gt 0.5m) * time
meas tran last_long max late from=10.02m to=10.4m
let long_us = (last_long - 10.02001m) * 1e6
print long_us
set long_time = "$&long_us"

* Each transient has its plot of its own, so the times are carried as variables.
* A running level under 0.2 V is no running bias, and fails the row.
let times = vector(3)
let times[0] = $ramp_time
let times[1] = $short_time
let times[2] = $long_time
let bias_us = vecmax(times)
if $running lt 0.2
  let bias_us = 9999
end
print bias_us
.endc
.end
