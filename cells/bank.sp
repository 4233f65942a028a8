* ------------------------------------------------------------------------------
* bank.sp   Binary unit-sink bank and vtune master
* ------------------------------------------------------------------------------
* Each unit has 5.6 times the W/L of the bias diode and carries 5.6 I_u (about
* 165 nA at typical). The master is two OTA tails, so its own mismatch is averaged over two, over a
* two-finger lvt pair with its gate at vcm. That pair runs at 24 times the OTA
* pair's density, so it has about 0.1 V more VSD than an OTA pair would, and its
* tails about 0.1 V less than the OTA tails, which their L of 16 um tolerates.

.subckt bank vbn vcm en3 en2 en1 en0 vtune top half vdd vss

* vtune master
* xmt3 and xmt4 take their gate from half, which the trim holds on vtune in the
* untrimmed mode and at vdd in the tuned mode.
xmt1    top    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two OTA tails, 192 um2
xmt2    top    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmt3    top    half   vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmt4    top    half   vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr1    vtune  vcm    top    top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ two fingers, so the pair sits about 0.1 V higher than in the OTAs
xmr2    vtune  vcm    top    top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* idle pull-up
* en1 or en2 is high in every setting, so vtune goes to vdd only with the bank idle.
xup1    upper  en1    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ minimum, only has to hold vtune at vdd
xup2    vtune  en2    upper vdd   sky130_fd_pr__pfet_01v8      w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* group switches
xsw0    vtune  en0    drain0 vss  sky130_fd_pr__nfet_01v8      w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ one unit
xsw1    vtune  en1    drain1 vss  sky130_fd_pr__nfet_01v8      w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsw2    vtune  en2    drain2 vss  sky130_fd_pr__nfet_01v8      w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsw3    vtune  en3    drain3 vss  sky130_fd_pr__nfet_01v8      w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ eight units

* unit sinks, 1 2 4 8
* The 4 and 8 groups are 11.9 % and 25.3 % wider than their count, because the
* OTA pair's gm/ID falls with its current density. The settings then stand at
* 2.5 and 5 times the 4 kHz cutoff at every corner.
* Each unit is a composite pair on vbn: an 8/20 device at the bottom and a 24/2
* top device that holds it near 3.4 UT, so the unit current does not follow
* vtune as vdd moves.
xu0ab   mid0   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/20, 5.6 times the W/L of the bias diode
xu0at   drain0 vbn    mid0  vss   sky130_fd_pr__nfet_01v8      w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ W/L thirty times the bottom
xu1ab   mid1   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu1bb   mid1   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu1at   drain1 vbn    mid1  vss   sky130_fd_pr__nfet_01v8      w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu1bt   drain1 vbn    mid1  vss   sky130_fd_pr__nfet_01v8      w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu2ab   mid2   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.95 l=20 ad=2.595 as=2.595 pd=18.48 ps=18.48
xu2bb   mid2   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.95 l=20 ad=2.595 as=2.595 pd=18.48 ps=18.48
xu2cb   mid2   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.95 l=20 ad=2.595 as=2.595 pd=18.48 ps=18.48
xu2db   mid2   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.95 l=20 ad=2.595 as=2.595 pd=18.48 ps=18.48
xu2at   drain2 vbn    mid2  vss   sky130_fd_pr__nfet_01v8      w=26.85 l=2 ad=7.787 as=7.787 pd=54.28 ps=54.28
xu2bt   drain2 vbn    mid2  vss   sky130_fd_pr__nfet_01v8      w=26.85 l=2 ad=7.787 as=7.787 pd=54.28 ps=54.28
xu2ct   drain2 vbn    mid2  vss   sky130_fd_pr__nfet_01v8      w=26.85 l=2 ad=7.787 as=7.787 pd=54.28 ps=54.28
xu2dt   drain2 vbn    mid2  vss   sky130_fd_pr__nfet_01v8      w=26.85 l=2 ad=7.787 as=7.787 pd=54.28 ps=54.28
xu3ab   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=10.02 l=20 ad=2.906 as=2.906 pd=20.62 ps=20.62
xu3bb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=10.02 l=20 ad=2.906 as=2.906 pd=20.62 ps=20.62
xu3cb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=10.02 l=20 ad=2.906 as=2.906 pd=20.62 ps=20.62
xu3db   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=10.02 l=20 ad=2.906 as=2.906 pd=20.62 ps=20.62
xu3eb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=10.02 l=20 ad=2.906 as=2.906 pd=20.62 ps=20.62
xu3fb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=10.02 l=20 ad=2.906 as=2.906 pd=20.62 ps=20.62
xu3gb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=10.02 l=20 ad=2.906 as=2.906 pd=20.62 ps=20.62
xu3hb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=10.02 l=20 ad=2.906 as=2.906 pd=20.62 ps=20.62
xu3at   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=30.06 l=2 ad=8.717 as=8.717 pd=60.7 ps=60.7
xu3bt   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=30.06 l=2 ad=8.717 as=8.717 pd=60.7 ps=60.7
xu3ct   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=30.06 l=2 ad=8.717 as=8.717 pd=60.7 ps=60.7
xu3dt   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=30.06 l=2 ad=8.717 as=8.717 pd=60.7 ps=60.7
xu3et   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=30.06 l=2 ad=8.717 as=8.717 pd=60.7 ps=60.7
xu3ft   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=30.06 l=2 ad=8.717 as=8.717 pd=60.7 ps=60.7
xu3gt   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=30.06 l=2 ad=8.717 as=8.717 pd=60.7 ps=60.7
xu3ht   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=30.06 l=2 ad=8.717 as=8.717 pd=60.7 ps=60.7

* estimated wire loads
cwtune  vtune  vss  50f  $ estimated wire load, vtune runs to all six OTAs
cwtop   top    vss   5f  $ estimated wire load

.ends bank
