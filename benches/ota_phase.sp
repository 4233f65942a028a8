* Drift-Sieve OTA excess phase bench
* ------------------------------------------------------------------------------
* ota_phase.sp   OTA gm, its phase lag at w0 and its DC gain
* ------------------------------------------------------------------------------
* Two OTAs on the macro's own bias, bank and reference, outputs held at vcm.
* The output current flows out of vout1, so -i(vout1) is +gm. Its phase lag
* at w0 = gm / 20 pF (Ceq) gives the effective mirror pole in units of w0 as
* pole_ratio = 1 / tan(lag). gm_pct is the gm of one OTA over
* the other, so over mismatch samples its spread is sqrt(2) times one OTA's own.
* Each loop prints the 4 kHz setting first and the 20 kHz setting second.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu

.param sel1=0 sel0=0

* supply and pins
vdd     vdd    0   {vdd}
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
aclk    0      clk   clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1.024meg 1.024meg]
vtune   tuned  0   0
rtune   tuned  tune  1k

xcontrol sel1 sel0 pd_n tune clk bias_ok comp en3 en2 en1 en0 hold run awake ready tm
+        trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 men rst az1 az2 ca cb
+        pol intg thr3 thr2 thr1 thr0 vdd 0  control
xbias    vbn awake bias_ok vdd 0                         bias
xbank    vbn vcm en3 en2 en1 en0 vtune top half vdd 0    bank
xtrim    vtune top half tm trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+        vdd 0  trim
xtuner   vtune vcm vbn men pol intg rst ca cb az1 az2 thr3 thr2 thr1 thr0 comp vdd 0
+        tuner
xcmref   vcm vbn hold run vdd 0                          cmref

* copy of vcm for the held outputs
* The outputs must not return their current into vcm itself, because the
* operating point then has a second solution with vcm near vdd and the tails off.
ecopy   copy   0    vcm  0  1

* devices under test, driven on opposite inputs
vin1    inp1   vcm  dc 0 ac 1
vout1   copy   held1  dc 0
xota1   inp1 vcm held1 vtune vdd 0  ota
vin2    inn2   vcm  dc 0 ac -1
vout2   copy   held2  dc 0
xota2   vcm inn2 held2 vtune vdd 0  ota

.control
foreach code 0 2
  if $code eq 0
    alterparam sel1=0
  end
  if $code eq 2
    alterparam sel1=1
  end
  reset

  * operating point
  op
  let tail_na = 2e9 * @m.xota1.xtail1.msky130_fd_pr__pfet_01v8[id]
  let copy_na = 1e9 * @m.xota1.xcr1.msky130_fd_pr__nfet_01v8[id]
  let flip_na = 1e9 * @m.xota1.xcl1.msky130_fd_pr__nfet_01v8[id]
  let diode_na = 4e9 * @m.xota1.xdr1.msky130_fd_pr__nfet_01v8[id]
  let pair_gm_us = 12e6 * @m.xota1.xinp1.msky130_fd_pr__pfet_01v8_lvt[gm]

  * output resistance of the self-cascoded copy and of the mirror output
  let r_copy = 1 / @m.xota1.xcr1.msky130_fd_pr__nfet_01v8[gds]
  let r_cascode = 1 / @m.xota1.xcr2.msky130_fd_pr__nfet_01v8[gds]
  let gm_cascode = @m.xota1.xcr2.msky130_fd_pr__nfet_01v8[gm] + @m.xota1.xcr2.msky130_fd_pr__nfet_01v8[gmbs]
  let r_lower = r_copy + r_cascode + gm_cascode * r_cascode * r_copy
  let r_upper = 2 / (@m.xota1.xmo1.msky130_fd_pr__pfet_01v8[gds] + @m.xota1.xmo2.msky130_fd_pr__pfet_01v8[gds])
  let r_out = r_lower * r_upper / (r_lower + r_upper)

  * Each copy takes a quarter of its side, so the OTA gm is a quarter of the pair's.
  let gain = 0.25 * pair_gm_us * 1e-6 * r_out
  let vsg_mirror = v(vdd) - v(xota1.flip)
  let vgs_load = v(xota1.right)
  let vsd_tail = v(vdd) - v(xota1.tail)
  let gmid_load = @m.xota1.xdr1.msky130_fd_pr__nfet_01v8[gm] / @m.xota1.xdr1.msky130_fd_pr__nfet_01v8[id]
  let gmid_mirror = @m.xota1.xmd1.msky130_fd_pr__pfet_01v8[gm] / @m.xota1.xmd1.msky130_fd_pr__pfet_01v8[id]
  let gmid_pair = @m.xota1.xinp1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xota1.xinp1.msky130_fd_pr__pfet_01v8_lvt[id]
  print tail_na copy_na flip_na diode_na pair_gm_us gain vsg_mirror vsd_tail vgs_load gmid_load gmid_mirror gmid_pair

  * gm and its lag at w0
  ac dec 20 100 10meg
  let gm1 = mag(i(vout1))
  let gm2 = mag(i(vout2))
  let lag1 = -cph(-i(vout1)) * 180 / pi
  meas ac gm_a find gm1 at=100
  meas ac gm_b find gm2 at=100
  let w0_hz = gm_a / (2 * pi * 20p)
  set w0 = "$&w0_hz"
  meas ac lag_deg find lag1 at=$w0
  let pole_ratio = 1 / tan(lag_deg * pi / 180)
  let gm_us = gm_a * 1e6
  let gm_pct = (gm_a / gm_b - 1) * 100
  print gm_us lag_deg pole_ratio gm_pct
end
.endc
.end
