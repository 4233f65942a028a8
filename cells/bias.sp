* ------------------------------------------------------------------------------
* bias.sp   Beta-multiplier bias with re-arming start-up
* ------------------------------------------------------------------------------

.subckt bias vbn run ok vdd vss

* core resistor
* Trim the cutoff centring here. rseg alone sets R (eight segments, 1.28 MOhm at 159.8).
.param rseg=163.3
xr1      vdd   r1    vss   sky130_fd_pr__res_high_po    w=0.35 l={rseg}
xr2      r1    r2    vss   sky130_fd_pr__res_high_po    w=0.35 l={rseg}
xr3      r2    r3    vss   sky130_fd_pr__res_high_po    w=0.35 l={rseg}
xr4      r3    r4    vss   sky130_fd_pr__res_high_po    w=0.35 l={rseg}
xr5      r4    r5    vss   sky130_fd_pr__res_high_po    w=0.35 l={rseg}
xr6      r5    r6    vss   sky130_fd_pr__res_high_po    w=0.35 l={rseg}
xr7      r6    r7    vss   sky130_fd_pr__res_high_po    w=0.35 l={rseg}
xr8      r7    s2    vss   sky130_fd_pr__res_high_po    w=0.35 l={rseg}

* pair
* L is 6 rather than 8, because 8 raised the core current by 7 % and stretched the
* start-up at ss 0 C to 190 us.
xm1_1    gp    gp    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58               $ 4 x 20/6, VSG over 5 UT at ff 70 C and still in weak inversion
xm1_2    gp    gp    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1_3    gp    gp    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1_4    gp    gp    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_1    d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58               $ K = 8, well on its own source
xm2_2    d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_3    d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_4    d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_5    d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_6    d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_7    d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_8    d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_9    d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_10   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_11   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_12   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_13   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_14   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_15   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_16   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_17   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_18   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_19   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_20   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_21   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_22   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_23   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_24   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_25   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_26   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_27   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_28   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_29   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_30   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_31   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_32   d2    gp    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pair cascode
* The lvt pair has strong DIBL, so xm2 is held at the VSD of the diode xm1. xvg1 runs
* at K times the pair density and xvg2 at the cascode density, so vg sits VSG1 + IR
* + VSGc below vdd and xm2 sees VSG1 at every corner.
* The reference carries the whole core current, because on a fifth of it the large
* gates on vg settled too slowly after a supply ramp at ss 0 C.
xpc2     d2c   vg    d2    d2    sky130_fd_pr__pfet_01v8_lvt  w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58               $ equal to xvg2
xvg1     ga    ga    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58             $ 104 um2, K times the density of xm1
xvg2     vg    vg    ga    ga    sky130_fd_pr__pfet_01v8_lvt  w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58               $ 100 um2, well on its own source
xvgn_1   vg    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ equal to xn3, the whole core current
xvgn_2   vg    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn_3   vg    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn_4   vg    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn_5   vg    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58


* leakage switch
* The switch sits below the cascode. In power-down it stops about 9 nA of lvt leakage
* through xm2 and xpc2 at ff 70 C, and above the cascode its drop would track vdd.
xen      gn    run   d2c   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ few mV at the core current

* core mirror
xnc3     gn    vcn   d3    vss   sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58               $ equal to xnc4 so d3 and d4 track
xn3_1    d3    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ five 4/20 units, long for matching
xn3_2    d3    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3_3    d3    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3_4    d3    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3_5    d3    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc4     gp    vcn   d4    vss   sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58               $ equal to xnc3
xn4_1    d4    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ 1:1 with xn3
xn4_2    d4    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4_3    d4    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4_4    d4    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4_5    d4    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output copy
xnc5     vcp   vcn   d5    vss   sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58               $ same density as xnc3
xn5_1    d5    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ equal to xn3, the whole core current
xn5_2    d5    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5_3    d5    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5_4    d5    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5_5    d5    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp5_1    d5p   vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58                $ regular-vt diode, also biases the lvt cascodes
xp5_2    d5p   vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5_3    d5p   vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5_4    d5p   vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5_5    d5p   vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc5     vcp   vcp   d5p   d5p   sky130_fd_pr__pfet_01v8_lvt  w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58               $ same density as xpc6, so xp5 and xp6 see one VSD

* output mirror
xp6_1    d6    vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58                $ 8:5 with xp5, so xnd takes 4 I_u and vbn settles fast
xp6_2    d6    vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp6_3    d6    vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp6_4    d6    vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp6_5    d6    vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp6_6    d6    vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp6_7    d6    vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp6_8    d6    vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc6     vbn   vcp   d6    d6    sky130_fd_pr__pfet_01v8_lvt  w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58              $ same density as xpc2
xnd      vbn   vbn   ndb   vss   sky130_fd_pr__nfet_01v8      w=2.85 l=20 ad=0.8265 as=0.8265 pd=6.28 ps=6.28               $ each with its xndb a 2.85/40 diode, the bank units carry 5.6 times its density
xnd2     vbn   vbn   ndb   vss   sky130_fd_pr__nfet_01v8      w=2.85 l=20 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xnd3     vbn   vbn   ndb   vss   sky130_fd_pr__nfet_01v8      w=2.85 l=20 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xnd4     vbn   vbn   ndb   vss   sky130_fd_pr__nfet_01v8      w=2.85 l=20 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xndb1    ndb   vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=2.85 l=20 ad=0.8265 as=0.8265 pd=6.28 ps=6.28               $ series pair because the models stop at L=20
xndb2    ndb   vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=2.85 l=20 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xndb3    ndb   vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=2.85 l=20 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xndb4    ndb   vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=2.85 l=20 ad=0.8265 as=0.8265 pd=6.28 ps=6.28

* cascode bias
* Width 0.5 rather than 0.42 because that ss bin returns NaN with the source above vss.
xp7      vcn   vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58                $ one xp5 finger
xnb1     vcn   vcn   nb1   vss   sky130_fd_pr__nfet_01v8      w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58           $ 60 um in series puts about 0.2 V on d3 and d4
xnb2     nb1   vcn   nb2   vss   sky130_fd_pr__nfet_01v8      w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb3     nb2   vcn   vss   vss   sky130_fd_pr__nfet_01v8      w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* run inverter
xinp     runb  run   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ small, drives gates only
xinn     runb  run   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
xcgp     gp    run   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ small, the nodes carry no current when off
xccp     vcp   run   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgn     gn    runb  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccn     vcn   runb  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbn     vbn   runb  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* Only regular-vt devices may pull kick up, because an lvt pull-up leaks enough at
* ff 70 C to hold the start-up off during a slow supply ramp.
xsen     su    runb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ regular vt, closes the kick path in power-down, runb high
xsgn     gn    kick  su    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ long, limits each kick to about 2 uA
xscn     vcn   kick  su    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ the cascode gates need a kick as well
xsup     kick  vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ weak copy of xp5, ends the kick a few us after the core runs
xckick   kick  vss               sky130_fd_pr__cap_mim_m3_1   w=10 l=10                                              $ 0.2 pF holds kick low while the supply ramps
xsrs     kick  runb  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ re-arms the start-up in power-down

* running flag
* kick rises once the core runs and is pulled low whenever run is low, so ok is
* the macro's power-on reset as well. The first inverter is long because kick
* crosses its threshold slowly.
xokp1    okb   kick  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ long, limits the current while kick crosses
xokn1    okb   kick  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokp2    ok    okb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ drives the control input
xokn2    ok    okb   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
