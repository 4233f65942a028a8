* Drift-Sieve wake trace bench
* ------------------------------------------------------------------------------
* wake_trace.sp   Output after a wake from power-down, every setting
* ------------------------------------------------------------------------------
* The fixture is that of wake.sp. The input rests 50 mV above mid-rail and pd_n
* rises at 100 us. Each trace is written as the output against mid-rail in mV.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

.param sel1=0 sel0=0
.param wake=100u

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2 + 0.05}
rsrc    src    in  10k
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   pwl(0 0 {wake} 0 {wake + 10n} {vdd})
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
save v(out) v(vdd)

foreach code 0 1 2
  if $code eq 0
    alterparam sel1=0
    alterparam sel0=0
  end
  if $code eq 1
    alterparam sel1=0
    alterparam sel0=1
  end
  if $code eq 2
    alterparam sel1=1
    alterparam sel0=0
  end
  reset
  tran 2u 2.6m 0 2u
  let out_mv = (v(out) - v(vdd) / 2) * 1e3
  wrdata wake_{$code}.txt out_mv

  * level at the end of the run
  let end_mv = out_mv[length(out_mv) - 1]
  if $code eq 0
    let end_mv_4k = end_mv
    print end_mv_4k
  end
  if $code eq 1
    let end_mv_10k = end_mv
    print end_mv_10k
  end
  if $code eq 2
    let end_mv_20k = end_mv
    print end_mv_20k
  end
end
.endc
.end
