* Drift-Sieve response bench
* ------------------------------------------------------------------------------
* response.sp   Magnitude response of every setting to 1 MHz, for the plot
* ------------------------------------------------------------------------------
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

.param sel1=0 sel0=0

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2} ac 1
rsrc    src    in  10k
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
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
  ac dec 40 100 1meg
  let gain_db = vdb(out)
  wrdata response_{$code}.txt gain_db
  meas ac gain_at_1meg_$code find gain_db at=1meg
end
.endc
.end
