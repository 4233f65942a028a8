* ------------------------------------------------------------------------------
* ota.sp   Symmetrical OTA, weak-inversion PMOS pair, 1:1/4 mirrors
* ------------------------------------------------------------------------------
* Sizes from the tables of tools/gmid.py (build/gmid). Each pair device is
* 4 fingers of 20/1 at 100 nA (5 units), about 1.25 nA/um, where gm/ID is 23/V
* at 27 C. The bias pair in bias.sp runs at the same current density.

.subckt ota inp inn out vtune vdd vss

* tail
xtail1  tail  vtune  vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ L=4 keeps VA near 100 V, so the tail holds across the input range
xtail2  tail  vtune  vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ second finger, 80 um2 in all, matches the vtune master

* input pair, wells at the tail
xinn1   left  inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ lvt leaves 0.4 V of tail headroom at ss, 0 C, 1.62 V
xinn2   left  inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 80 um2 of gate per side for flicker noise
xinn3   left  inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xinn4   left  inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xinp1   right inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xinp2   right inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xinp3   right inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xinp4   right inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58

* NMOS loads, 4 units each
xdl1    left  left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ unit of 40 um2 sets the flicker floor of the 1/4 copy
xdl2    left  left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58
xdl3    left  left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58
xdl4    left  left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58
xdr1    right right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58
xdr2    right right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58
xdr3    right right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58
xdr4    right right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58

* 1:4 copies, B = 1/4
xml     mirror left  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ one unit, B = 1/4 lowers gm per amp of tail
xmr     out   right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58

* PMOS output mirror
xpm     mirror mirror vdd  vdd   sky130_fd_pr__pfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 40 um2, L=4 for output resistance
xpo     out   mirror vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58

* estimated wire loads
cwtail  tail   vss  10f  $ estimated wire load
cwleft  left   vss   5f  $ estimated wire load
cwright right  vss   5f  $ estimated wire load
cwmir   mirror vss   5f  $ estimated wire load

.ends ota
