* Drift-Sieve noise bench
* ------------------------------------------------------------------------------
* noise.sp   Output noise, 20 Hz to 20 kHz, 20 kHz setting
* ------------------------------------------------------------------------------
.include macro.inc

* supply and pins, code 10
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2} ac 1
rsrc    src    in  10k
vsel1   sel1d  0   {vdd}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
cload   out    0   2p

xdut    vdd 0 in out sel1 sel0 pd_n  drift_sieve

.control
* The default sparse solver is kept, because KLU breaks .noise.
noise v(out) vsrc dec 40 20 20k
setplot noise2
let out_uvrms = onoise_total * 1e6
print out_uvrms
.endc
.end
