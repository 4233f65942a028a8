* Drift-Sieve power-down bench
* ------------------------------------------------------------------------------
* powerdown.sp   Power-down current and held capacitor levels
* ------------------------------------------------------------------------------
.include macro.inc

* supply and pins, code 10, pd_n low
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2 + 0.05}
rsrc    src    in  10k
vsel1   sel1d  0   {vdd}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
rsel0   sel0d  sel0  1k
vpd     pdd    0   0
rpd     pdd    pd_n  1k
cload   out    0   2p

xdut    vdd 0 in out sel1 sel0 pd_n  drift_sieve

.control
save i(vdd) v(vdd) v(xdut.xlow.c1) v(xdut.stage1) v(xdut.xmid.c1) v(xdut.stage2) v(xdut.xhigh.c1) v(out)
tran 5u 1m 0 5u
meas tran ipd_avg avg i(vdd) from=800u to=1m
let ipd_ua = -ipd_avg * 1e6
print ipd_ua

* largest offset of any integrating capacitor from mid-rail
let worst = abs(v(xdut.xlow.c1) - v(vdd)/2)
foreach node xdut.stage1 xdut.xmid.c1 xdut.stage2 xdut.xhigh.c1 out
  let offset = abs(v($node) - v(vdd)/2)
  let worst = (offset gt worst) * offset + (offset le worst) * worst
end
meas tran hold_v max worst from=800u to=1m
let hold_mv = hold_v * 1000
print hold_mv
.endc
.end
