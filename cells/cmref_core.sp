* ------------------------------------------------------------------------------
* cmref_core.sp   Divider, unity buffer and bypass of the mid-rail reference
* ------------------------------------------------------------------------------
* The buffer's feedback gate is the port fb, so that a testbench can open the
* loop. The macro instantiates cmref, which ties fb to vcm.

.subckt cmref_core vcm fb vbn hold run vdd vss

* divider, upper half
xrtop1  vdd     top1    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop2  top1    top2    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop3  top2    top3    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop4  top3    top4    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop5  top4    top5    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop6  top5    top6    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop7  top6    top7    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop8  top7    top8    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop9  top8    top9    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop10 top9    top10   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop11 top10   top11   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop12 top11   top12   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop13 top12   top13   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop14 top13   top14   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop15 top14   top15   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C
xrtop16 top15   tap     vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ 150 kOhm, 4.8 MOhm in all for 0.46 uA at ff 70 C

* divider, lower half
xrbot1  tap     bot1    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot2  bot1    bot2    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot3  bot2    bot3    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot4  bot3    bot4    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot5  bot4    bot5    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot6  bot5    bot6    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot7  bot6    bot7    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot8  bot7    bot8    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot9  bot8    bot9    vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot10 bot9    bot10   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot11 bot10   bot11   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot12 bot11   bot12   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot13 bot12   bot13   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot14 bot13   bot14   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot15 bot14   bot15   vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half
xrbot16 bot15   vss     vss     sky130_fd_pr__res_high_po    w=0.35 l=150  $ same segment as the upper half

* tail, unit sinks
xtail1  tail    vbn     vss     vss     sky130_fd_pr__nfet_01v8      w=2    l=10   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit sink, four give about 120 nA at typical
xtail2  tail    vbn     vss     vss     sky130_fd_pr__nfet_01v8      w=2    l=10   ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3  tail    vbn     vss     vss     sky130_fd_pr__nfet_01v8      w=2    l=10   ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4  tail    vbn     vss     vss     sky130_fd_pr__nfet_01v8      w=2    l=10   ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
xinp    mir     tap     tail    vss     sky130_fd_pr__nfet_01v8      w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um2 keeps random offset to a few mV
xinn    vcm     fb      tail    vss     sky130_fd_pr__nfet_01v8      w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um2 keeps random offset to a few mV

* load mirror
xldd    mir     mir     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VSG near vdd/2 matches the output VSD
xldo    vcm     mir     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VSG near vdd/2 matches the output VSD

* power-down clamp
* The mirror gate is pulled to vdd so that the output device is fully off and
* cannot pull vcm while the tail has no current.
xclamp  mir     run     vdd     vdd     sky130_fd_pr__pfet_01v8      w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, only leaks in run mode

* bypass gate
xbypn   tap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, the 1.2 MOhm divider sets the source resistance
xbypp   tap     run     vcm     vdd     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt still conducts at mid-rail from 1.62 V

* output capacitor
* Without it the loop has about 25 degrees of phase margin at tt, because the
* replica gate is bootstrapped by its own source and adds little load. About 1 pF
* keeps the unity-gain frequency well below the mirror pole (300 kHz with the
* 40 nA unit of the block bench).
xcout   vcm     vss     sky130_fd_pr__cap_mim_m3_1   w=22   l=22   $ 1 pF on 22.15 um x 22.15 um

.ends cmref_core
