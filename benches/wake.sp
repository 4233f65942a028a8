* Drift-Sieve wake bench
* ------------------------------------------------------------------------------
* wake.sp   Wake-up from power-down in every setting
* ------------------------------------------------------------------------------
* The input rests 50 mV above mid-rail, then 50 mV below, and each figure is the
* later of the two wakes. The settled level of each setting and input is taken
* from a run of its own that starts from the running operating point, and must
* lie within 20 mV of the input pin. The wake run is judged against that level,
* so an output that stays at the held vcm never counts as settled.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

* Settings, input and pd_n are changed by alter, so the netlist is parsed once.
.csparam supply={vdd}

* supply and pins
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2 + 0.05}
rsrc    src    in  10k
vsel1   sel1d  0   dc 0
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   dc 0
rsel0   sel0d  sel0  1k
vpd     pdd    0   pwl(0 0 100u 0 100.01u {vdd})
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

foreach code 0 1 2
  if $code eq 0
    alter vsel1 dc = 0
    alter vsel0 dc = 0
  end
  if $code eq 1
    alter vsel1 dc = 0
    alter vsel0 dc = supply
  end
  if $code eq 2
    alter vsel1 dc = supply
    alter vsel0 dc = 0
  end

  set latest = -1e9
  foreach side 1 2
    if $side eq 1
      alter vsrc dc = supply / 2 + 0.05
    end
    if $side eq 2
      alter vsrc dc = supply / 2 - 0.05
    end

    * running level, from the running operating point
    alter @vpd[pwl] = [ 0 $&supply 100u $&supply 100.01u $&supply ]
    tran 2u 200u 0 2u
    meas tran running_$code$side avg v(out) from=100u to=200u
    meas tran input_$code$side avg v(in) from=100u to=200u
    let running = running_{$code}$side
    let input = input_{$code}$side
    set running = "$&running"
    set input = "$&input"

    * wake from power-down, pd_n rising at 100 us
    alter @vpd[pwl] = [ 0 0 100u 0 100.01u $&supply ]
    tran 2u 2.6m 0 2u
    let late = (abs(v(out) - $running) gt 2m) * time
    meas tran last_$code$side max late from=100u to=2.6m
    let t_us = (last_{$code}$side - 100u) * 1e6
    let alive = abs($running - $input) lt 20m
    if alive eq 0
      let t_us = 9999
    end
    if t_us gt $latest
      set latest = "$&t_us"
    end
  end

  if $code eq 0
    let t_4k_us = $latest
    print t_4k_us
  end
  if $code eq 1
    let t_10k_us = $latest
    print t_10k_us
  end
  if $code eq 2
    let t_20k_us = $latest
    print t_20k_us
  end
end
.endc
.end
