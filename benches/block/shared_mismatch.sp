* Drift-Sieve shared tail current mismatch bench
* ------------------------------------------------------------------------------
* shared_mismatch.sp   Tail current shared by all OTAs, per setting
* ------------------------------------------------------------------------------
.include ../macro.inc
.include ../../build/control/control_xspice.sp
.include ../tuner_off.inc
.options klu

* supply and pins
vdd     vdd    0   {vdd}
vsel1   sel1   0   0
vsel0   sel0   0   0
vpd     pd_n   0   {vdd}
aclk    0      clk   clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1.024meg 1.024meg]
vtune   tune   0   0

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

* reference OTA for the tail voltage
* Its output is held by a copy of vcm, because current returned into vcm itself
* lets the operating point settle in a false state of the buffer.
ecopy   copy   0    vcm  0  1
vout    copy   held dc 0
xota    vcm vcm held vtune vdd 0  ota

* 16 OTA tails
* Their drains follow the reference OTA's tail, so each copy sees its own VSD while
* the mean of 16 takes their own mismatch down by 4.
etail   tails  0  xota.tail 0  1
xl1_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl1_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl3_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl3_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl4_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl4_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl5_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl5_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl6_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl6_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl7_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl7_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl8_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl8_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl9_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl9_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl10_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl10_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl11_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl11_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl12_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl12_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl13_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl13_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl14_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl14_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl15_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl15_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl16_1   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl16_2   tails  vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control

alter vsel1 dc = 0
alter vsel0 dc = 0
op
let i_4k_na = 1e9 * i(etail)
set i_4k = "$&i_4k_na"

alter vsel0 dc = $&vdd
op
let i_10k_na = 1e9 * i(etail)
set i_10k = "$&i_10k_na"

alter vsel1 dc = $&vdd
alter vsel0 dc = 0
op
let i_20k_na = 1e9 * i(etail)
set i_20k = "$&i_20k_na"

echo "i_4k_na = $i_4k"
echo "i_10k_na = $i_10k"
echo "i_20k_na = $i_20k"
.endc
.end
