* Drift-Sieve vcm load bench
* ------------------------------------------------------------------------------
* vcm_load.sp   Operating point of every device on vcm in run mode
* ------------------------------------------------------------------------------
* In run mode vcm drives the gates of the vtune master's replica, the sources of
* the twelve open hold switches and the buffer's own feedback gate. The listing
* gives the replica gate capacitance and each hold switch's leakage.
* The macro is built from its blocks, with biquad_high_q as its schematic probe
* copy and both loops closed, because the drawn block has no hold switch by name.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc
.options klu
.include probes.inc

* supply and pins, code 10
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2}
rsrc    src    in  10k
vsel1   sel1d  0   {vdd}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
aclk    0      clk   clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1.024meg 1.024meg]
vtune   tuned  0   0
rtune   tuned  tune  1k
cload   out    0   2p

* macro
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
xlow     in     stage1 vtune vcm hold run vdd 0          biquad_low_q
xmid     stage1 stage2 vtune vcm hold run vdd 0          biquad_mid_q
xhigh    stage2 out out out vtune vcm hold run vdd 0     biquad_high_q_probe

.control
op
let vcm_v = v(vcm)
print vcm_v

* replica gates in the vtune master
let replica_cgg_ff = 0
foreach finger 1 2
  let replica_cgg_ff = replica_cgg_ff + 1e15 * @m.xbank.xmr{$finger}.msky130_fd_pr__pfet_01v8_lvt[cgg]
end
print replica_cgg_ff

* open hold switches, source at vcm
foreach switch xlow.xh1n xlow.xh2n xmid.xh1n xmid.xh2n xhigh.xh1n xhigh.xh2n
  let leak_pa = 1e12 * @m.{$switch}.msky130_fd_pr__nfet_01v8[id]
  echo "hold switch $switch"
  print leak_pa
end
foreach switch xlow.xh1p xlow.xh2p xmid.xh1p xmid.xh2p xhigh.xh1p xhigh.xh2p
  let leak_pa = 1e12 * @m.{$switch}.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "hold switch $switch"
  print leak_pa
end

* bypass gate, off in run mode
let bypass_n_pa = 1e12 * @m.xcmref.xcore.xbypn.msky130_fd_pr__nfet_01v8[id]
let bypass_p_pa = 1e12 * @m.xcmref.xcore.xbypp.msky130_fd_pr__pfet_01v8_lvt[id]
print bypass_n_pa bypass_p_pa

* buffer output and feedback
let buffer_out_na = 1e9 * @m.xcmref.xcore.xldo.msky130_fd_pr__pfet_01v8[id]
let feedback_cgg_ff = 1e15 * @m.xcmref.xcore.xinn.msky130_fd_pr__nfet_01v8[cgg]
print buffer_out_na feedback_cgg_ff
.endc
.end
