* Drift-Sieve noise density bench
* ------------------------------------------------------------------------------
* noise_density.sp   Output noise density of every setting, for the plot
* ------------------------------------------------------------------------------
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc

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
* The default sparse solver is kept, because KLU breaks .noise.
set wr_singlescale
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
  noise v(out) vsrc dec 40 20 20k

  * integrated, 20 Hz to 20 kHz
  if $code eq 0
    let out_uvrms_4k = onoise_total * 1e6
    print out_uvrms_4k
  end
  if $code eq 1
    let out_uvrms_10k = onoise_total * 1e6
    print out_uvrms_10k
  end
  if $code eq 2
    let out_uvrms_20k = onoise_total * 1e6
    print out_uvrms_20k
  end

  * density, from the spectrum plot made just before the integrated one
  setplot previous
  let density_nv = onoise_spectrum * 1e9
  wrdata noise_density_{$code}.txt density_nv
end
.endc
.end
