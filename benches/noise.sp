* Drift-Sieve noise bench
* ------------------------------------------------------------------------------
* noise.sp   Output noise, 20 Hz to 20 kHz, 20 kHz and 4 kHz settings
* ------------------------------------------------------------------------------
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc

* supply and pins, code 10 first
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2} ac 1
rsrc    src    in  10k
vsel1   sel1d  0   dc {vdd}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   dc 0
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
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
* The default sparse solver is kept, because KLU breaks .noise. Each noise
* analysis leaves its integrated plot current.
noise v(out) vsrc dec 40 20 20k
let out_uvrms = onoise_total * 1e6
print out_uvrms

* code 00
alter vsel1 dc = 0
noise v(out) vsrc dec 40 20 20k
let out_4k_uvrms = onoise_total * 1e6
print out_4k_uvrms
.endc
.end
