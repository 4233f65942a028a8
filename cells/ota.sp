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
* Every NMOS unit is a composite pair on one gate: a 10/4 bottom device and a
* 20/1 top device. The top device holds the bottom one near 3 UT, so the
* 1/4 copies keep their ratio while their drains move with vdd and vcm.
xdl1b   lmid   left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 40 um2 bottom sets the flicker floor
xdl2b   lmid   left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xdl3b   lmid   left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xdl4b   lmid   left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xdl1t   left   left   lmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58  $ W/L eight times the bottom, little gate area
xdl2t   left   left   lmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xdl3t   left   left   lmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xdl4t   left   left   lmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xdr1b   rmid   right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xdr2b   rmid   right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xdr3b   rmid   right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xdr4b   rmid   right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xdr1t   right  right  rmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xdr2t   right  right  rmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xdr3t   right  right  rmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xdr4t   right  right  rmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58

* 1/4 copies
xmlb    mlmid  left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ one unit, B = 1/4 lowers gm per amp of tail
xmlt    mirror left   mlmid vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xmrb    mrmid  right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xmrt    out    right  mrmid vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58

* PMOS output mirror
xpm     mirror mirror vdd  vdd   sky130_fd_pr__pfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 40 um2, L=4 for output resistance
xpo     out   mirror vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58

* estimated wire loads
cwtail  tail   vss  10f  $ estimated wire load
cwleft  left   vss   5f  $ estimated wire load
cwright right  vss   5f  $ estimated wire load
cwmir   mirror vss   5f  $ estimated wire load

.ends ota
