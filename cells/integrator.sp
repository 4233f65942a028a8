* ------------------------------------------------------------------------------
* integrator.sp   Tuning integrator, Miller op-amp and turned-over Cref
* ------------------------------------------------------------------------------

.subckt integrator vg iout vcm vbn men rst ca cb vdd vss

* control inverters
xmeni_n  menb   men    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmeni_p  menb   men    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcai_n   cab    ca     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcai_p   cab    ca     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbi_n   cbb    cb     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbi_p   cbb    cb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsti_n  rstb   rst    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsti_p  rstb   rst    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, two bank units
xtb1     tmid   vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 330 nA, slews the first stage 1.1 V/us into Cm for the turnover step
xtb2     tmid   vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtt1     tsw    vbn    tmid   vss   sky130_fd_pr__nfet_01v8      w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xtt2     tsw    vbn    tmid   vss   sky130_fd_pr__nfet_01v8      w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xten     tail   men    tsw    vss   sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
xinp     first  vcm    tail   vss   sky130_fd_pr__nfet_01v8_lvt  w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt keeps 0.3 V on the tail at 1.62 V, 0 C
xinn     diode  vg     tail   vss   sky130_fd_pr__nfet_01v8_lvt  w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS mirror
xmd      diode  diode  vdd    vdd   sky130_fd_pr__pfet_01v8      w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the output device runs at the same density, so the stage has no systematic offset
xmo      first  diode  vdd    vdd   sky130_fd_pr__pfet_01v8      w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage, four bank units
xout     iout   first  vdd    vdd   sky130_fd_pr__pfet_01v8      w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ four mirror devices, 660 nA at balance
xob1     omid   vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 660 nA sinks the 20 kHz master current and Cc's ramp, 210 nA, with room at slow
xob2     omid   vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xob3     omid   vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xob4     omid   vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xot1     osw    vbn    omid   vss   sky130_fd_pr__nfet_01v8      w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xot2     osw    vbn    omid   vss   sky130_fd_pr__nfet_01v8      w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xot3     osw    vbn    omid   vss   sky130_fd_pr__nfet_01v8      w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xot4     osw    vbn    omid   vss   sky130_fd_pr__nfet_01v8      w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xoen     iout   men    osw    vss   sky130_fd_pr__nfet_01v8      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drain switch, so the bank's vbn line sees no gate kick

* compensation
xcm      first  zero   sky130_fd_pr__cap_mim_m3_1  w=12.1 l=12.1  $ 0.30 pF, 68 deg in a trial and 44 deg with the comparator in auto-zero
xrz1     zero   rz1    vss   sky130_fd_pr__res_high_po    w=0.35 l=150  $ about 300 kOhm for a left-half-plane zero, 400 kOhm left 1.3 mV one period after a 20 kHz threshold step
xrz2     rz1    iout   vss   sky130_fd_pr__res_high_po    w=0.35 l=150

* off state, iout held at vcm
xoffd    diode  men    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofff    first  men    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn    iout   menb   vcm    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffp    iout   men    vcm    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cref, 10 units
* The bottom plates (c1) form plate a, which moves between vg and iout and is
* driven in both places. Plate b moves from iout to vg at the turnover and would
* carry its substrate charge into the count, 0.8 % as a bottom plate.
xcr1     b      a      sky130_fd_pr__cap_mim_m3_1  w=13.75 l=13.75  $ 386.4 fF, 3.864 pF in all for five-period phases, centred by the side on the tuned cutoffs
xcr2     b      a      sky130_fd_pr__cap_mim_m3_1  w=13.75 l=13.75
xcr3     b      a      sky130_fd_pr__cap_mim_m3_1  w=13.75 l=13.75
xcr4     b      a      sky130_fd_pr__cap_mim_m3_1  w=13.75 l=13.75
xcr5     b      a      sky130_fd_pr__cap_mim_m3_1  w=13.75 l=13.75
xcr6     b      a      sky130_fd_pr__cap_mim_m3_1  w=13.75 l=13.75
xcr7     b      a      sky130_fd_pr__cap_mim_m3_1  w=13.75 l=13.75
xcr8     b      a      sky130_fd_pr__cap_mim_m3_1  w=13.75 l=13.75
xcr9     b      a      sky130_fd_pr__cap_mim_m3_1  w=13.75 l=13.75
xcr10    b      a      sky130_fd_pr__cap_mim_m3_1  w=13.75 l=13.75

* plate switches
* All four are equal. The charge that the ca switches leave on plate b and vg when
* they open is taken back by the cb switches when they close, so the turnover adds
* no charge to the count.
xsan     a      ca     vg     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt for 14.5 kOhm at slow, so reset empties Cref through three switches to 1e-6 in four periods
xsap     a      cab    vg     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn     b      ca     iout   vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp     b      cab    iout   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtan     a      cb     iout   vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap     a      cbb    iout   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn     b      cb     vg     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp     b      cbb    vg     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch
xrn      iout   rst    vg     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal to the plate switches
xrp      iout   rstb   vg     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwa      a      vss  110f  $ bottom plates over substrate, about 0.034 fF/um2
cwb      b      vss   20f
cwvg     vg     vss   20f
cwiout   iout   vss   20f

.ends integrator
