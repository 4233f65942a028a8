* ------------------------------------------------------------------------------
* ota.sp   Symmetrical OTA, weak-inversion PMOS pair, 1:1/4 copies
* ------------------------------------------------------------------------------
* Both drain currents are copied 1:1/4, and the left copy is flipped to the
* output by a PMOS mirror, so whatever moves both drains cancels at the output.
* Both copies are self-cascoded, so their drains no longer follow vdd.
* Sizing in doc/design.rst, section 3.1.

.subckt ota inp inn out vtune vdd vss

* tail
xtail1  tail   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two 3/16 units, VSG of 1.15 to 1.3 V keeps the master pair in saturation
xtail2  tail   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, wells at the tail
xinn1   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 1 um, so the slope factor no longer follows the VSD
xinn2   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 12 fingers, about 4.4 nA/um at 10 units
xinn3   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn4   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn5   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn6   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn7   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn8   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn9   left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn10  left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn11  left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn12  left   inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp1   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp2   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp3   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp4   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp5   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp6   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp7   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp8   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp9   right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp10  right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp11  right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp12  right  inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS loads, four 1.25/16 units each
xdl1    left   left   vss    vss   sky130_fd_pr__nfet_01v8      w=1.25 l=16 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ 80 um2 a side, gm/ID 15 at 10 units
xdl2    left   left   vss    vss   sky130_fd_pr__nfet_01v8      w=1.25 l=16 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ narrow units halve the node capacitance of 2.5/16 units
xdl3    left   left   vss    vss   sky130_fd_pr__nfet_01v8      w=1.25 l=16 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xdl4    left   left   vss    vss   sky130_fd_pr__nfet_01v8      w=1.25 l=16 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xdr1    right  right  vss    vss   sky130_fd_pr__nfet_01v8      w=1.25 l=16 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xdr2    right  right  vss    vss   sky130_fd_pr__nfet_01v8      w=1.25 l=16 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xdr3    right  right  vss    vss   sky130_fd_pr__nfet_01v8      w=1.25 l=16 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xdr4    right  right  vss    vss   sky130_fd_pr__nfet_01v8      w=1.25 l=16 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* 1/4 copies, one load unit each under a self-cascode
* Each copy sits 4 to 5 UT under its cascode, against the loads' VGS, and carries
* 5 to 8 % under a quarter. Both copies carry the same error, so the output does
* not move.
xcl1    cmidl  left   vss    vss   sky130_fd_pr__nfet_01v8      w=1.25 l=16 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ one load unit, so the ratio holds over the settings
xcr1    cmidr  right  vss    vss   sky130_fd_pr__nfet_01v8      w=1.25 l=16 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xcl2    flip   left   cmidl  vss   sky130_fd_pr__nfet_01v8      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 26 times the copy's W/L, fits under flip at slow
xcr2    out    right  cmidr  vss   sky130_fd_pr__nfet_01v8      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS mirror, two 5/4 fingers a side
xmd1    flip   flip   vdd    vdd   sky130_fd_pr__pfet_01v8      w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 40 um2 a side, short and wide for its pole
xmd2    flip   flip   vdd    vdd   sky130_fd_pr__pfet_01v8      w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmo1    out    flip   vdd    vdd   sky130_fd_pr__pfet_01v8      w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmo2    out    flip   vdd    vdd   sky130_fd_pr__pfet_01v8      w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads
cwtail  tail   vss  300f  $ wire and the pair's n-well on the tail
cwleft  left   vss   5f
cwright right  vss   5f
cwflip  flip   vss   5f

.ends ota
