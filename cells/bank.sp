* ------------------------------------------------------------------------------
* bank.sp   Binary unit-sink bank and vtune master
* ------------------------------------------------------------------------------
* Each unit has twice the W/L of the bias diode and carries 2 I_u (60 nA at
* typical). The master is two OTA tails over both halves of two OTA pairs with
* their gate at vcm, so each tail sees the same drain voltage as in the OTAs and
* carries the OTA tail current, while its own mismatch is averaged over two.

.subckt bank vbn vcm en3 en2 en1 en0 vtune vdd vss

* vtune master
xmt1    top    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two OTA tails
xmt2    top    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3    top    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4    top    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5    top    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt6    top    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt7    top    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt8    top    vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ two OTA pairs, both halves
xmr2    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr3    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr4    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr5    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr6    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr7    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr8    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr9    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr10   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr11   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr12   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr13   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr14   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr15   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr16   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr17   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr18   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr19   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr20   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr21   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr22   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr23   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr24   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr25   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr26   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr27   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr28   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr29   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr30   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr31   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr32   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr33   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr34   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr35   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr36   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr37   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr38   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr39   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr40   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr41   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr42   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr43   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr44   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr45   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr46   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr47   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr48   vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58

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
* The 4 and 8 groups are 4.7 % and 8.4 % wider than their count, because the
* OTA pair's gm/ID falls with its current density. The settings then stand at
* 2.5 and 5 times the 4 kHz cutoff at every corner.
* Each unit is a composite pair on vbn: an 8/20 device at the bottom and an 8/2
* top device that holds it near 3 UT, so the unit current does
* not follow vtune as vdd moves.
xu0ab   mid0   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/20, twice the W/L of the 8/40 bias diode
xu0at   drain0 vbn    mid0  vss   sky130_fd_pr__nfet_01v8      w=8  l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L ten times the bottom
xu1ab   mid1   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32 as=2.32 pd=16.58 ps=16.58
xu1bb   mid1   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32 as=2.32 pd=16.58 ps=16.58
xu1at   drain1 vbn    mid1  vss   sky130_fd_pr__nfet_01v8      w=8  l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
xu1bt   drain1 vbn    mid1  vss   sky130_fd_pr__nfet_01v8      w=8  l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
xu2ab   mid2   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.38 l=20 ad=2.4302 as=2.4302 pd=17.34 ps=17.34
xu2bb   mid2   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.38 l=20 ad=2.4302 as=2.4302 pd=17.34 ps=17.34
xu2cb   mid2   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.38 l=20 ad=2.4302 as=2.4302 pd=17.34 ps=17.34
xu2db   mid2   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.38 l=20 ad=2.4302 as=2.4302 pd=17.34 ps=17.34
xu2at   drain2 vbn    mid2  vss   sky130_fd_pr__nfet_01v8      w=8.38 l=2  ad=2.4302 as=2.4302 pd=17.34 ps=17.34
xu2bt   drain2 vbn    mid2  vss   sky130_fd_pr__nfet_01v8      w=8.38 l=2  ad=2.4302 as=2.4302 pd=17.34 ps=17.34
xu2ct   drain2 vbn    mid2  vss   sky130_fd_pr__nfet_01v8      w=8.38 l=2  ad=2.4302 as=2.4302 pd=17.34 ps=17.34
xu2dt   drain2 vbn    mid2  vss   sky130_fd_pr__nfet_01v8      w=8.38 l=2  ad=2.4302 as=2.4302 pd=17.34 ps=17.34
xu3ab   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.67 l=20 ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3bb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.67 l=20 ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3cb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.67 l=20 ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3db   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.67 l=20 ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3eb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.67 l=20 ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3fb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.67 l=20 ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3gb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.67 l=20 ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3hb   mid3   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=8.67 l=20 ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3at   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=8.67 l=2  ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3bt   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=8.67 l=2  ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3ct   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=8.67 l=2  ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3dt   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=8.67 l=2  ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3et   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=8.67 l=2  ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3ft   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=8.67 l=2  ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3gt   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=8.67 l=2  ad=2.5143 as=2.5143 pd=17.92 ps=17.92
xu3ht   drain3 vbn    mid3  vss   sky130_fd_pr__nfet_01v8      w=8.67 l=2  ad=2.5143 as=2.5143 pd=17.92 ps=17.92

* estimated wire loads
cwtune  vtune  vss  50f  $ estimated wire load, vtune runs to all six OTAs
cwtop   top    vss   5f  $ estimated wire load

.ends bank
