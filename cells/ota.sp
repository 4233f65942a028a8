* ------------------------------------------------------------------------------
* ota.sp   Symmetrical OTA, weak-inversion PMOS pair, 1:1/2 mirrors
* ------------------------------------------------------------------------------
* Sizes from the tables of tools/gmid.py (build/gmid). The lvt pair's gm/ID keeps
* rising down to 0.1 nA/um, so the 2-unit and 10-unit settings differ in gm/ID by
* 12 % with 4 fingers a side and by 5 % with 12. The pair therefore has 12 fingers
* a side and B = 1/2, which halves the tail current for the same gm.

.subckt ota inp inn out vtune vdd vss

* tail
xtail1  tail   vtune  vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ L=4 keeps VA near 100 V, so the tail holds across the input range
xtail2  tail   vtune  vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 80 um2 in all, the same pair as the vtune master

* input pair, wells at the tail
xinn1   left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ lvt leaves 0.4 V of tail headroom at ss, 0 C, 1.62 V
xinn2   left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 12 fingers, about 0.5 nA/um at 10 units
xinn3   left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinn4   left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinn5   left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinn6   left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinn7   left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinn8   left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinn9   left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinn10  left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinn11  left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinn12  left   inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp1   right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp2   right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp3   right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp4   right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp5   right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp6   right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp7   right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp8   right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp9   right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp10  right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp11  right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp12  right  inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58

* NMOS loads, 2 units each
* Every NMOS unit is a composite pair on one gate: a 10/4 bottom device and a
* 20/1 top device. The top device holds the bottom one near 3 UT, so the
* 1/2 copies keep their ratio while their drains move with vdd and vcm.
xdl1b   lmid   left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 40 um2 bottom sets the flicker floor
xdl2b   lmid   left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xdl1t   left   left   lmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58  $ W/L eight times the bottom
xdl2t   left   left   lmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xdr1b   rmid   right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xdr2b   rmid   right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xdr1t   right  right  rmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xdr2t   right  right  rmid  vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58

* 1/2 copies
xmlb    mlmid  left   vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ one unit, B = 1/2
xmlt    mirror left   mlmid vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xmrb    mrmid  right  vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
xmrt    out    right  mrmid vss   sky130_fd_pr__nfet_01v8      w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58

* PMOS output mirror
xpm     mirror mirror vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 40 um2, L=4 for output resistance
xpo     out    mirror vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58

* estimated wire loads
cwtail  tail   vss  10f  $ estimated wire load
cwleft  left   vss   5f  $ estimated wire load
cwright right  vss   5f  $ estimated wire load
cwmir   mirror vss   5f  $ estimated wire load

.ends ota
