* Drift-Sieve late wake bench
* ------------------------------------------------------------------------------
* late_wake.sp   Wake 0.6 ms after a supply ramp in power-down, 4 kHz
* ------------------------------------------------------------------------------
* The supply ramps from zero with pd_n low, so vcm charges the held capacitors
* through the divider alone. pd_n rises 0.6 ms after the supply has settled,
* the shortest power-down time that the datasheet states.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

* supply and pins, code 00
vdd     vdd    0   pwl(0 0 10u {vdd})
vsrc    src    0   pwl(0 0.05 10u {vdd/2 + 0.05})
rsrc    src    in  10k
vsel1   sel1d  0   0
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
rsel0   sel0d  sel0  1k
vpd     pdd    0   pwl(0 0 610u 0 610.01u {vdd})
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
save v(out) v(xdut.vcm)
tran 2u 3.4m 0 2u uic
meas tran vcm_at_wake find v(xdut.vcm) at=610u
meas tran settled avg v(out) from=3.2m to=3.4m
let late = (abs(v(out) - settled) gt 2m) * time
meas tran last max late from=610u to=3.4m
let t_us = (last - 610.01u) * 1e6
print t_us
.endc
.end
