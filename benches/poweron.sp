* Drift-Sieve power-on bench
* ------------------------------------------------------------------------------
* poweron.sp   Settling after a supply ramp with pd_n high, every setting
* ------------------------------------------------------------------------------
* pd_n and the setting pins follow the supply. Each figure is the later of a
* 10 us and a 10 ms ramp, from the end of the ramp until the output stays within
* 2 mV of its running level, which comes from a run of its own at the running
* operating point and must lie within 20 mV of the input pin.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc

.options method=gear klu
.csparam supply={vdd}

* supply and pins, pd_n high
vdd     vdd    0   pwl(0 0 10u {vdd})
vsrc    src    0   dc {vdd/2 + 0.05}
rsrc    src    in  10k
esel1   sel1d  0   vdd 0 0
rsel1   sel1d  sel1  1k
esel0   sel0d  0   vdd 0 0
rsel0   sel0d  sel0  1k
epd     pdd    0   vdd 0 1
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
    alter esel1 gain = 0
    alter esel0 gain = 0
  end
  if $code eq 1
    alter esel1 gain = 0
    alter esel0 gain = 1
  end
  if $code eq 2
    alter esel1 gain = 1
    alter esel0 gain = 0
  end

  * running level, from the running operating point
  alter @vdd[pwl] = [ 0 $&supply 10u $&supply ]
  tran 2u 200u 0 2u
  meas tran running_$code avg v(out) from=100u to=200u
  meas tran input_$code avg v(in) from=100u to=200u
  let running = running_$code
  let input = input_$code
  set running = "$&running"
  set input = "$&input"

  set latest = -1e9
  foreach ramp 10u 10m
    alter @vdd[pwl] = [ 0 0 $ramp $&supply ]
    let stop = $ramp + 1.5m
    set stop = "$&stop"
    tran 5u $stop 0 5u uic
    let late = (abs(v(out) - $running) gt 2m) * time
    meas tran last_$code max late from=$ramp to=$stop
    let t_us = (last_$code - $ramp) * 1e6
    let alive = abs($running - $input) lt 20m
    if alive eq 0
      let t_us = 9999
    end
    if t_us gt $latest
      set latest = "$&t_us"
    end
  end

  if $code eq 0
    let poweron_4k_us = $latest
    print poweron_4k_us
  end
  if $code eq 1
    let poweron_10k_us = $latest
    print poweron_10k_us
  end
  if $code eq 2
    let poweron_20k_us = $latest
    print poweron_20k_us
  end
end
.endc
.end
