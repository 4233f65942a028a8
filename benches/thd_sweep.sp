* Drift-Sieve THD sweep bench
* ------------------------------------------------------------------------------
* thd_sweep.sp   THD against amplitude at 1 kHz, 10 kHz setting
* ------------------------------------------------------------------------------
* Each amplitude has a run of its own from the running operating point, with
* the thd bench's window and harmonics. 600 and 700 mVpp follow only while THD
* stays under -40 dBc at 500 mVpp and above.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 klu

* The amplitude is changed by alter, so the netlist is parsed once.
.csparam supply={vdd}

* supply and pins, code 01
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2} sin({vdd/2} 50m 1k)
rsrc    src    in  10k
vsel1   sel1d  0   0
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd}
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
save v(out)
let middle = supply / 2

foreach amplitude 100 200 300 400 500 600 700
  let peak = $amplitude / 2000
  alter @vsrc[sin] = [ $&middle $&peak 1k ]
  tran 2u 5m 0 2u
  linearize v(out)

  * harmonics over the last two periods
  let phase = 2 * pi * 1k * time
  foreach k 1 2 3 4 5
    let in_phase = v(out) * sin($k * phase)
    let quadrature = v(out) * cos($k * phase)
    meas tran si$k integ in_phase from=3m to=5m
    meas tran sq$k integ quadrature from=3m to=5m
  end
  let h1 = sqrt(si1^2 + sq1^2)
  let rest = sqrt(si2^2 + sq2^2 + si3^2 + sq3^2 + si4^2 + sq4^2 + si5^2 + sq5^2)
  let fundamental_{$amplitude}_mv = h1 * 1e6
  let thd_{$amplitude}_dbc = 20 * log10(rest / h1)
  let h2_{$amplitude}_dbc = 20 * log10(sqrt(si2^2 + sq2^2) / h1)
  let h3_{$amplitude}_dbc = 20 * log10(sqrt(si3^2 + sq3^2) / h1)
  print fundamental_{$amplitude}_mv
  print thd_{$amplitude}_dbc
  print h2_{$amplitude}_dbc
  print h3_{$amplitude}_dbc

  let reached = (thd_{$amplitude}_dbc ge -40) * ($amplitude ge 500)
  if reached eq 1
    break
  end
end
.endc
.end
