* Drift-Sieve OTA noise bench
* ------------------------------------------------------------------------------
* ota_noise.sp   Noise shares of one OTA follower, 20 kHz setting
* ------------------------------------------------------------------------------
* One OTA closed as a follower into 20 pF (Ceq), on the macro's own bias.
* Each group's share is its part of the output noise power, 20 Hz to 20 kHz.
.include macro.inc
.include ../build/control/control_xspice.sp
.include tuner_off.inc

* supply and pins, code 10
vdd     vdd    0   {vdd}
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

* follower under test
vin     inp    0    dc {vdd/2} ac 1
xota    inp out out vtune vdd 0  ota
xload   out 0  sky130_fd_pr__cap_mim_m3_1  w=99.8 l=99.8

.control
noise v(out) vin dec 40 20 20k 1
setplot noise2
let total_uvrms = onoise_total * 1e6
print total_uvrms

* input pair
let power = 0
foreach device xinp1 xinp2 xinp3 xinp4 xinp5 xinp6 xinp7 xinp8 xinp9 xinp10 xinp11 xinp12 xinn1 xinn2 xinn3 xinn4 xinn5 xinn6 xinn7 xinn8 xinn9 xinn10 xinn11 xinn12
  let power = power + onoise_total.m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt^2
end
let pair_pct = 100 * power / onoise_total^2
print pair_pct

* NMOS loads
let power = 0
foreach device xdl1 xdl2 xdl3 xdl4 xdr1 xdr2 xdr3 xdr4
  let power = power + onoise_total.m.xota.{$device}.msky130_fd_pr__nfet_01v8^2
end
let loads_pct = 100 * power / onoise_total^2
print loads_pct

* 1/4 copies
let power = onoise_total.m.xota.xcl1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xota.xcr1.msky130_fd_pr__nfet_01v8^2
let copies_pct = 100 * power / onoise_total^2
print copies_pct

* flicker part of the copies
let power = onoise_total.m.xota.xcl1.msky130_fd_pr__nfet_01v8.1overf^2 + onoise_total.m.xota.xcr1.msky130_fd_pr__nfet_01v8.1overf^2
let copies_flicker_pct = 100 * power / onoise_total^2
print copies_flicker_pct

* PMOS mirror
let power = 0
foreach device xmd1 xmd2 xmo1 xmo2
  let power = power + onoise_total.m.xota.{$device}.msky130_fd_pr__pfet_01v8^2
end
let mirror_pct = 100 * power / onoise_total^2
print mirror_pct

* tail
let power = 0
foreach device xtail1 xtail2
  let power = power + onoise_total.m.xota.{$device}.msky130_fd_pr__pfet_01v8^2
end
let tail_pct = 100 * power / onoise_total^2
print tail_pct

* flicker part of the pair
let power = 0
foreach device xinp1 xinp2 xinp3 xinp4 xinp5 xinp6 xinp7 xinp8 xinp9 xinp10 xinp11 xinp12 xinn1 xinn2 xinn3 xinn4 xinn5 xinn6 xinn7 xinn8 xinn9 xinn10 xinn11 xinn12
  let power = power + onoise_total.m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt.1overf^2
end
let pair_flicker_pct = 100 * power / onoise_total^2
print pair_flicker_pct

* share that the groups above explain, near 100 unless a device is missing
let ota_pct = pair_pct + loads_pct + copies_pct + mirror_pct + tail_pct
print ota_pct
.endc
.end
