* ------------------------------------------------------------------------------
* bank.sp   Binary unit-sink bank and vtune master
* ------------------------------------------------------------------------------
* Each unit is the bias diode's own device, so one unit carries I_u (40 nA
* nominal). The master is one OTA tail over two input devices' worth of pair
* with its gate at vcm, so the tail sees the same drain voltage as in the OTAs.

.subckt bank vbn vcm en3 en2 en1 en0 vtune vdd vss

* vtune master
xmt1    top    vtune  vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ exact copy of an OTA tail
xmt2    top    vtune  vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=4  ad=2.9  as=2.9  pd=20.58 ps=20.58
xmr1    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ both pair halves, so the density equals an OTA input device
xmr2    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmr3    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmr4    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmr5    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmr6    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmr7    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmr8    vtune  vcm    top   top   sky130_fd_pr__pfet_01v8_lvt  w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58

* idle pull-up
* en1 or en2 is high in every setting, so vtune goes to vdd only with the bank idle.
xup1    upper  en1    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ minimum, only has to hold vtune at vdd
xup2    vtune  en2    upper vdd   sky130_fd_pr__pfet_01v8      w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* group switches
xsw0    vtune  en0    drain0 vss  sky130_fd_pr__nfet_01v8      w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ drop under 1 mV at 40 nA
xsw1    vtune  en1    drain1 vss  sky130_fd_pr__nfet_01v8      w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsw2    vtune  en2    drain2 vss  sky130_fd_pr__nfet_01v8      w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsw3    vtune  en3    drain3 vss  sky130_fd_pr__nfet_01v8      w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ drop under 3 mV at 320 nA

* unit sinks, 1 2 4 8
xu0a    drain0 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ the bias diode's device, L=10 for matching and output resistance
xu1a    drain1 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu1b    drain1 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu2a    drain2 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu2b    drain2 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu2c    drain2 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu2d    drain2 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu3a    drain3 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu3b    drain3 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu3c    drain3 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu3d    drain3 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu3e    drain3 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu3f    drain3 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu3g    drain3 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
xu3h    drain3 vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=2  l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58

* estimated wire loads
cwtune  vtune  vss  50f  $ estimated wire load, vtune runs to all six OTAs
cwtop   top    vss   5f  $ estimated wire load

.ends bank
