* Drift-Sieve power-down bench
* ------------------------------------------------------------------------------
* powerdown.sp   Power-down current and held capacitor levels
* ------------------------------------------------------------------------------
.include macro.inc
.include ../build/control/control.sp
.include ../cells/tuner.sp
.include ../cells/master.sp
.options klu

* supply and pins, code 10
* The macro runs from its operating point until pd_n falls at 200 us, so the held
* capacitors are pulled to vcm from their running levels.
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2 + 0.05}
rsrc    src    in  10k
vsel1   sel1d  0   {vdd}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
rsel0   sel0d  sel0  1k
vpd     pdd    0   pwl(0 {vdd} 200u {vdd} 200.01u 0)
rpd     pdd    pd_n  1k
cload   out    0   2p

* clock and tuning pins, untrimmed mode
* control is the routed netlist as transistors here, and the clock runs over
* the window that the current is taken from, because with the whole logic
* as transistors every period of a running clock is slow to simulate.
vclk    clkd   0   pulse(0 {vdd} 1.17m 5n 5n 483.3n 976.6n)
rclk    clkd   clk  1k
vtune   tuned  0   0
rtune   tuned  tune  1k
cready  ready  0   50f

xdut    vdd 0 in out sel1 sel0 pd_n clk tune ready  drift_sieve

.control
save i(vdd) v(vdd) v(xdut.xlow.c1) v(xdut.stage1) v(xdut.xmid.c1) v(xdut.stage2) v(xdut.xhigh.c1) v(out)
tran 5u 1.2m 0 5u
* running level before power-down, about 50 mV above mid-rail
meas tran out_running avg v(out) from=100u to=200u
let running_mv = (out_running - v(vdd)[0]/2) * 1000
print running_mv

meas tran ipd_avg avg i(vdd) from=1.18m to=1.2m
let ipd_ua = -ipd_avg * 1e6
print ipd_ua

* largest offset of any integrating capacitor from mid-rail
let worst = abs(v(xdut.xlow.c1) - v(vdd)/2)
foreach node xdut.stage1 xdut.xmid.c1 xdut.stage2 xdut.xhigh.c1 out
  let offset = abs(v($node) - v(vdd)/2)
  let worst = (offset gt worst) * offset + (offset le worst) * worst
end
meas tran hold_v max worst from=1.18m to=1.2m
let hold_mv = hold_v * 1000
print hold_mv
.endc
.end
