* ------------------------------------------------------------------------------
* comparator.sp   Auto-zeroed tuning comparator with the threshold array
* ------------------------------------------------------------------------------
* iout rises by 2 I N T / Cref over a trial for a master current I into vg in phase 1
* and out of vg in phase 2. The selected thr groups are high from period 0 and fall
* at period 25, so comp is 1 (gm too high) when that rise exceeds the sum of the
* selected Ct units over Cc, times vdd.

.subckt comparator iout thr3 thr2 thr1 thr0 az1 az2 men vbn comp vdd vss

* control inverters
xmeni_n  menb   men    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmeni_p  menb   men    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz1i_n  az1b   az1    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz1i_p  az1b   az1    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz2i_n  az2b   az2    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz2i_p  az2b   az2    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cc, 50 units
xcc1     x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32  $ 40 fF, the Ct unit, so Ct over Cc is a ratio of counts at every corner
xcc2     x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc3     x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc4     x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc5     x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc6     x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc7     x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc8     x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc9     x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc10    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc11    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc12    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc13    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc14    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc15    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc16    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc17    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc18    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc19    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc20    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc21    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc22    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc23    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc24    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc25    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc26    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc27    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc28    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc29    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc30    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc31    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc32    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc33    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc34    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc35    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc36    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc37    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc38    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc39    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc40    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc41    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc42    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc43    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc44    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc45    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc46    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc47    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc48    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc49    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcc50    x1a    iout   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32

* threshold array, 1 2 4 8 units
xct0_1   x1a    thr0   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct1_1   x1a    thr1   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct1_2   x1a    thr1   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct2_1   x1a    thr2   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct2_2   x1a    thr2   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct2_3   x1a    thr2   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct2_4   x1a    thr2   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct2_5   x1a    thr2   sky130_fd_pr__cap_mim_m3_1  w=2.09 l=2.09  $ a quarter unit, centres the 10 kHz setting
xct3_1   x1a    thr3   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct3_2   x1a    thr3   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct3_3   x1a    thr3   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct3_4   x1a    thr3   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct3_5   x1a    thr3   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct3_6   x1a    thr3   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct3_7   x1a    thr3   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct3_8   x1a    thr3   sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xct3_9   x1a    thr3   sky130_fd_pr__cap_mim_m3_1  w=3.70 l=3.70  $ three quarters of a unit, centres the 20 kHz setting

* reference input, the capacitance of x1a to vss
* Both inputs then take the same charge from their auto-zero switches.
xcr1     x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32  $ 66 units, Cc and Ct with its two part units
xcr2     x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr3     x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr4     x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr5     x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr6     x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr7     x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr8     x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr9     x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr10    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr11    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr12    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr13    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr14    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr15    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr16    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr17    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr18    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr19    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr20    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr21    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr22    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr23    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr24    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr25    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr26    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr27    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr28    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr29    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr30    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr31    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr32    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr33    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr34    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr35    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr36    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr37    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr38    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr39    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr40    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr41    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr42    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr43    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr44    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr45    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr46    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr47    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr48    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr49    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr50    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr51    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr52    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr53    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr54    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr55    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr56    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr57    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr58    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr59    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr60    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr61    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr62    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr63    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr64    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr65    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32
xcr66    x1b    vss    sky130_fd_pr__cap_mim_m3_1  w=4.32 l=4.32

* charge for Cc at the threshold step
* thrb rises as thr falls and gives iout about the charge that Cc draws from it at
* the threshold, so the op-amp is not kicked. The 30 fF units are Ct units scaled by
* Cc over the whole capacitance on x1a.
xthri3_n thrb3  thr3   vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthri3_p thrb3  thr3   vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xthri2_n thrb2  thr2   vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthri2_p thrb2  thr2   vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xthri1_n thrb1  thr1   vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthri1_p thrb1  thr1   vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xthri0_n thrb0  thr0   vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthri0_p thrb0  thr0   vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck0_1   iout   thrb0  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72  $ 30 fF
xck1_1   iout   thrb1  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck1_2   iout   thrb1  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck2_1   iout   thrb2  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck2_2   iout   thrb2  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck2_3   iout   thrb2  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck2_4   iout   thrb2  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck3_1   iout   thrb3  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck3_2   iout   thrb3  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck3_3   iout   thrb3  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck3_4   iout   thrb3  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck3_5   iout   thrb3  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck3_6   iout   thrb3  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck3_7   iout   thrb3  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
xck3_8   iout   thrb3  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72

* gain stages
* Each is an lvt NMOS pair in weak inversion on long PMOS diodes in strong
* inversion, for a gain of about 3. Stages with a current-source load stuck at a rail
* for microseconds after the threshold step, because their way back is driven by the
* diode's share of the current alone. The bare diodes bound the swing either way.

* stage 1, two bank units, released by az1
xt1b1    t1mid  vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 330 nA settles the 2.7 pF inputs within four periods of auto-zero
xt1b2    t1mid  vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1t1    t1sw   vbn    t1mid  vss   sky130_fd_pr__nfet_01v8      w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1t2    t1sw   vbn    t1mid  vss   sky130_fd_pr__nfet_01v8      w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1en    t1     men    t1sw   vss   sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1a     o1a    x1a    t1     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, weak inversion, 0.3 V on the tail at 1.62 V, 0 C
xp1b     o1b    x1b    t1     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1a      o1a    o1a    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ strong inversion, gain of about 3 over the weak-inversion pair
xd1b      o1b    o1b    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz1an    x1a    az1    o1a    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz1ap    x1a    az1b   o1a    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz1bn    x1b    az1    o1b    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz1bp    x1b    az1b   o1b    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc12a    x2a    o1a    sky130_fd_pr__cap_mim_m3_1  w=10 l=10  $ 206 fF, the second stage's release charge reaches x1 divided by the first stage's gain
xc12b    x2b    o1b    sky130_fd_pr__cap_mim_m3_1  w=10 l=10

* stage 2, three quarters of a bank unit, released by az2 with the stages after it
xt2b1    t2mid  vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 124 nA, six stages leave overdrive within about 1 us
xt2t1    t2sw   vbn    t2mid  vss   sky130_fd_pr__nfet_01v8      w=6 l=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt2en    t2     men    t2sw   vss   sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2a     o2a    x2a    t2     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2b     o2b    x2b    t2     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2a      o2a    o2a    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ longer than the first stage's diode for the same gain at half the current
xd2b      o2b    o2b    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz2an    x2a    az2    o2a    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz2ap    x2a    az2b   o2a    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz2bn    x2b    az2    o2b    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz2bp    x2b    az2b   o2b    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc23a    x3a    o2a    sky130_fd_pr__cap_mim_m3_1  w=7 l=7  $ 102 fF
xc23b    x3b    o2b    sky130_fd_pr__cap_mim_m3_1  w=7 l=7

* stage 3, three quarters of a bank unit
xt3b1    t3mid  vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3t1    t3sw   vbn    t3mid  vss   sky130_fd_pr__nfet_01v8      w=6 l=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3en    t3     men    t3sw   vss   sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3a     o3a    x3a    t3     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3b     o3b    x3b    t3     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3a      o3a    o3a    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3b      o3b    o3b    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz3an    x3a    az2    o3a    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz3ap    x3a    az2b   o3a    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz3bn    x3b    az2    o3b    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz3bp    x3b    az2b   o3b    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc34a    x4a    o3a    sky130_fd_pr__cap_mim_m3_1  w=7 l=7
xc34b    x4b    o3b    sky130_fd_pr__cap_mim_m3_1  w=7 l=7

* stage 4, three quarters of a bank unit
xt4b1    t4mid  vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt4t1    t4sw   vbn    t4mid  vss   sky130_fd_pr__nfet_01v8      w=6 l=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt4en    t4     men    t4sw   vss   sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4a     o4a    x4a    t4     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4b     o4b    x4b    t4     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4a      o4a    o4a    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4b      o4b    o4b    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz4an    x4a    az2    o4a    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz4ap    x4a    az2b   o4a    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz4bn    x4b    az2    o4b    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz4bp    x4b    az2b   o4b    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc45a    x5a    o4a    sky130_fd_pr__cap_mim_m3_1  w=7 l=7
xc45b    x5b    o4b    sky130_fd_pr__cap_mim_m3_1  w=7 l=7

* stage 5, three quarters of a bank unit
xt5b1    t5mid  vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt5t1    t5sw   vbn    t5mid  vss   sky130_fd_pr__nfet_01v8      w=6 l=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt5en    t5     men    t5sw   vss   sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5a     o5a    x5a    t5     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5b     o5b    x5b    t5     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5a      o5a    o5a    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5b      o5b    o5b    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz5an    x5a    az2    o5a    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz5ap    x5a    az2b   o5a    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz5bn    x5b    az2    o5b    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz5bp    x5b    az2b   o5b    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc56a    x6a    o5a    sky130_fd_pr__cap_mim_m3_1  w=7 l=7
xc56b    x6b    o5b    sky130_fd_pr__cap_mim_m3_1  w=7 l=7

* stage 6, three quarters of a bank unit
xt6b1    t6mid  vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt6t1    t6sw   vbn    t6mid  vss   sky130_fd_pr__nfet_01v8      w=6 l=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt6en    t6     men    t6sw   vss   sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6a     o6a    x6a    t6     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6b     o6b    x6b    t6     vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6a      o6a    o6a    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6b      o6b    o6b    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz6an    x6a    az2    o6a    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz6ap    x6a    az2b   o6a    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz6bn    x6b    az2    o6b    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz6bp    x6b    az2b   o6b    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage, full swing
xt7b     t7mid  vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 165 nA, the output leaves its rail within 0.5 us
xt7t     t7sw   vbn    t7mid  vss   sky130_fd_pr__nfet_01v8      w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xt7en    t7     men    t7sw   vss   sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7a     m7     o6b    t7     vss   sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7b     o7     o6a    t7     vss   sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7d     m7     m7     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7o     o7     m7     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
xoutn    comp   o7     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, little current while o7 passes mid-rail
xoutp    comp   o7     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off state, comp low
xoff7    o7     men    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cwx1a    x1a    vss   20f
cwx1b    x1b    vss   20f
cwx2a    x2a    vss    5f
cwx2b    x2b    vss    5f
cwx3a    x3a    vss    5f
cwx3b    x3b    vss    5f
cwx4a    x4a    vss    5f
cwx4b    x4b    vss    5f
cwx5a    x5a    vss    5f
cwx5b    x5b    vss    5f
cwx6a    x6a    vss    5f
cwx6b    x6b    vss    5f

.ends comparator
