* Drift-Sieve chain bench
* ------------------------------------------------------------------------------
* chain.sp   Wake, then equal 1 kHz and 50 kHz tones, 20 kHz setting
* ------------------------------------------------------------------------------
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

* supply and pins, code 10, pd_n rising at 20 us
vdd     vdd    0   {vdd}
vlow    tone   0   dc {vdd/2} sin({vdd/2} 25m 1k 0 0 0)
vhigh   src    tone  sin(0 25m 50k 0 0 0)
rsrc    src    in  10k
vsel1   sel1d  0   {vdd}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
rsel0   sel0d  sel0  1k
vpd     pdd    0   pulse(0 {vdd} 20u 10n 10n 1 2)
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
save v(out) v(in)
tran 0.25u 3m 0 0.25u
linearize v(out) v(in)

* tone amplitudes over two periods of 1 kHz, after the wake
let phase = 2 * pi * 1k * time
let product = v(out) * sin(phase)
meas tran out1_i integ product from=1m to=3m
let product = v(out) * cos(phase)
meas tran out1_q integ product from=1m to=3m
let product = v(in) * sin(phase)
meas tran in1_i integ product from=1m to=3m
let product = v(in) * cos(phase)
meas tran in1_q integ product from=1m to=3m
let product = v(out) * sin(50 * phase)
meas tran out50_i integ product from=1m to=3m
let product = v(out) * cos(50 * phase)
meas tran out50_q integ product from=1m to=3m

let out1 = sqrt(out1_i^2 + out1_q^2)
let in1 = sqrt(in1_i^2 + in1_q^2)
let out50 = sqrt(out50_i^2 + out50_q^2)
let pass_db = 20 * log10(out1 / in1)
let reject_db = 20 * log10(out1 / out50)
print pass_db
print reject_db
.endc
.end
