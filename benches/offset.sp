* Drift-Sieve offset bench
* ------------------------------------------------------------------------------
* offset.sp   Output DC minus input DC in every setting
* ------------------------------------------------------------------------------
* The input pin is the reference, so a stage that sticks or follows vcm instead
* of its input shows here as a large offset.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

* supply and pins, code 00 first
.csparam supply={vdd}
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2}
rsrc    src    in  10k
vsel1   sel1d  0   0
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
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
* Each op is a plot of its own, so the extremes are carried as variables.
set high = -1e3
set low = 1e3
foreach code 0 1 2
  alter vsel1 dc = 0
  alter vsel0 dc = 0
  if $code eq 1
    alter vsel0 dc = $&supply
  end
  if $code eq 2
    alter vsel1 dc = $&supply
  end
  op
  let offset = 1000 * (v(out) - v(in))
  echo "offset_$code = $&offset"
  if offset gt $high
    set high = "$&offset"
  end
  if offset lt $low
    set low = "$&offset"
  end
end
echo "offset_high_mv = $high"
echo "offset_low_mv = $low"
.endc
.end
