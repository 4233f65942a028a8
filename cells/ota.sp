* ------------------------------------------------------------------------------
* ota.sp   Single-ended OTA, weak-inversion PMOS pair, 1:1/2 copy
* ------------------------------------------------------------------------------
* The output copy takes the right drain current alone, and a PMOS copy of the
* tail on vtune sources its mean, so no PMOS mirror sits in the signal path. The
* mirror devices run in moderate inversion at 10 units (IC about 1.5), and every
* one of them has at least 40 um2 of gate. Sizing in doc/design.rst, section 3.1.

.subckt ota inp inn out vtune vdd vss

* tail
xtail1  tail   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two 3/16 units, VSG near 1.1 V keeps the master pair in saturation
xtail2  tail   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, wells at the tail
xinn1   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt leaves 0.4 V of tail headroom at ss, 0 C, 1.62 V
xinn2   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 12 fingers, about 3.4 nA/um at 10 units
xinn3   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn4   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn5   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn6   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn7   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn8   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn9   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn10  left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn11  left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn12  left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp1   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp2   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp3   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp4   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp5   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp6   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp7   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp8   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp9   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp10  right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp11  right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp12  right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias
* An eighth of the tail runs through two series load units and an lvt diode of the
* cascode's size, so the copy's VDS follows the load's, about 25 mV under it.
xpb1    pb1    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ four tail units in series
xpb2    pb2    vtune  pb1    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb3    pb3    vtune  pb2    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb4    vcb    vtune  pb3    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcd     vcb    vcb    nb     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the cascode's size, so the copy sits about 25 mV under the load's VDS
xnb1    nb     nb     nbs    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ two load units in series: half a unit's W/L at 80 um2
xnb2    nbs    nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58

* NMOS loads, two 2.5/16 units each
xdl1    left   left   vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ left side only balances the pair
xdl2    left   left   vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdr1    right  right  vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 80 um2, IC about 1.5 at 10 units
xdr2    right  right  vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58

* 1/2 copy
xmr     cas    right  vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ one unit, 40 um2
xcc     out    vcb    cas     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the cascode diode's size at twice its current

* output source, a quarter of the tail
xpo1    out    vtune  po     vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two tail units in series
xpo2    po     vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire loads
cwtail  tail   vss  10f
cwleft  left   vss   5f
cwright right  vss   5f

.ends ota
