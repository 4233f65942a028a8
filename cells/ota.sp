* ------------------------------------------------------------------------------
* ota.sp   Symmetrical OTA, weak-inversion PMOS pair, 1:1/2 mirrors
* ------------------------------------------------------------------------------
* Sizes from the tables of tools/gmid.py (build/gmid). The lvt pair's gm/ID keeps
* rising down to 0.1 nA/um, so the 2-unit and 10-unit settings differ in gm/ID by
* 12 % with 4 fingers a side and by 5 % with 12. The pair therefore has 12 fingers
* a side and B = 1/2, which halves the tail current for the same gm.

.subckt ota inp inn out vtune vdd vss


* tail
xtail1  tail   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2  tail   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3  tail   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4  tail   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xdl1    left   left   vss    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdl2    left   left   vss    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdr1    right  right  vss    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdr2    right  right  vss    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1/2 copies
xml     mirror left   vss    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr     out    right  vss    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS output mirror
xpm     mirror mirror vdd    vdd   sky130_fd_pr__pfet_01v8      w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo     out    mirror vdd    vdd   sky130_fd_pr__pfet_01v8      w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwtail  tail   vss  10f
cwleft  left   vss   5f
cwright right  vss   5f
cwmir   mirror vss   5f

.ends ota
