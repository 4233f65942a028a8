* Drift-Sieve supply bench
* ------------------------------------------------------------------------------
* supply.sp   Supply current in the 20 kHz setting
* ------------------------------------------------------------------------------
.include macro.inc
.include ../build/control/control.sp
.include ../cells/tuner.sp
.include ../cells/master.sp
.options klu

* supply and pins, code 10
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2}
rsrc    src    in  10k
vsel1   sel1d  0   {vdd}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
rsel0   sel0d  sel0  1k
vpd     pdd    0   pulse(0 {vdd} 20u 10n 10n 1 2)
rpd     pdd    pd_n  1k
cload   out    0   2p

* clock and tuning pins, untrimmed mode
* control is the routed netlist as transistors here, and the clock runs over
* the window that the current is taken from, because with the whole logic
* as transistors every period of a running clock is slow to simulate.
vclk    clkd   0   pulse(0 {vdd} 0.77m 5n 5n 483.3n 976.6n)
rclk    clkd   clk  1k
vtune   tuned  0   0
rtune   tuned  tune  1k
cready  ready  0   50f

xdut    vdd 0 in out sel1 sel0 pd_n clk tune ready  drift_sieve

.control
* The current is taken from a transient after a wake, not from .op.
save i(vdd) v(out)
tran 2u 800u 0 2u
meas tran idd_avg avg i(vdd) from=780u to=800u
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
