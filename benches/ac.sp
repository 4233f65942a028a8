* ac: cutoff of every setting and the 160 kHz stopband
* ------------------------------------------------------------------------------
* ac.sp   Cutoff of every setting, 160 kHz stopband
* ------------------------------------------------------------------------------
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

* The settings are changed by alter on the select sources, so the netlist is
* parsed once and every setting runs on the same mismatch draw.
.csparam supply={vdd}

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2} ac 1
rsrc    src    in  10k
vsel1   sel1d  0   dc 0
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
set wr_singlescale
save v(out)

* code 00, 4 kHz
ac dec 100 100 1meg
meas ac g0_4k find vdb(out) at=100
let gain = vdb(out) - g0_4k
meas ac f3db_4k_hz when gain=-3.0103 fall=1
let ideal = -10 * log10(1 + (real(frequency) / f3db_4k_hz)^12)
let error = abs(gain - ideal)
let low = 0.1 * f3db_4k_hz
let high = 1.5 * f3db_4k_hz
meas ac shape_4k max error from=$&low to=$&high
set shape_4k = "$&shape_4k"
set f3db_4k = "$&f3db_4k_hz"

* code 01, 10 kHz
alter vsel0 dc = supply
ac dec 100 100 1meg
meas ac g0_10k find vdb(out) at=100
let gain = vdb(out) - g0_10k
meas ac f3db_10k_hz when gain=-3.0103 fall=1
let ideal = -10 * log10(1 + (real(frequency) / f3db_10k_hz)^12)
let error = abs(gain - ideal)
let low = 0.1 * f3db_10k_hz
let high = 1.5 * f3db_10k_hz
meas ac shape_10k max error from=$&low to=$&high
set shape_10k = "$&shape_10k"

* code 10, 20 kHz
alter vsel1 dc = supply
alter vsel0 dc = 0
ac dec 100 100 1meg
meas ac g0_20k find vdb(out) at=100
let gain = vdb(out) - g0_20k
meas ac f3db_20k_hz when gain=-3.0103 fall=1
let ideal = -10 * log10(1 + (real(frequency) / f3db_20k_hz)^12)
let error = abs(gain - ideal)
let low = 0.1 * f3db_20k_hz
let high = 1.5 * f3db_20k_hz
meas ac shape_20k max error from=$&low to=$&high
set shape_20k = "$&shape_20k"
set f3db_20k = "$&f3db_20k_hz"
meas ac g160k find vdb(out) at=160k
let atten_160k_db = g0_20k - g160k
print atten_160k_db

* code 11, 20 kHz
alter vsel0 dc = supply
ac dec 100 100 1meg
meas ac g0_code3 find vdb(out) at=100
let gain = vdb(out) - g0_code3
meas ac f3db_code3_hz when gain=-3.0103 fall=1

* Measures live in their own plots, so the two cutoffs are carried as variables.
let ratio_20k_4k = $f3db_20k / $f3db_4k
print ratio_20k_4k
let shapes = vector(3)
let shapes[0] = $shape_4k
let shapes[1] = $shape_10k
let shapes[2] = $shape_20k
let shape_db = vecmax(shapes)
print shape_db
.endc
.end
