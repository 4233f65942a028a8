* ------------------------------------------------------------------------------
* master.sp   Six-OTA gm master with polarity and output switches
* ------------------------------------------------------------------------------
* The six copies of the filter's ota share their inputs, output and tail gate.
* With men low their tails are held at vdd, so the master draws nothing in the
* untrimmed mode and in power-down.

.subckt master vtune vcm tp tn vg men pol intg vdd vss

* control inverters
xmenp   menb   men    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small, drives gates only
xmenn   menb   men    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpolp   polb   pol    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpoln   polb   pol    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintp   intgb  intg   vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xintn   intgb  intg   vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail gate switch
* The PMOS is 1 um long, because with men low it stands at VSG = 0 between vdd
* and vtune and its leakage goes into the filter's vtune.
xtgn    vtune  men    gate   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ gate line only, vtune is 0.4 to 0.7 V so the NMOS carries it
xtgp    vtune  menb   gate   vdd   sky130_fd_pr__pfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58
xpu     gate   men    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds twelve tail gates at vdd, no current

* input switches, tp to inp with pol low
* The inputs are gates only. The PMOS halves are lvt, so they still conduct at
* mid-rail from 1.62 V.
xpan    tp     polb   inp    vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum, the 20 kOhm taps set the settling
xpap    tp     pol    inp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpbn    tn     polb   inn    vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpbp    tn     pol    inn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
xran    tn     pol    inp    vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrap    tn     polb   inp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrbn    tp     pol    inn    vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrbp    tp     polb   inn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58

* output switches, to vg with intg high
* The output current meets the on-resistance, and the master's output conductance
* (gm / 210) turns the drop into a gain error of Ron gm / 210, 0.04 % at the
* 5.6 kOhm of the worst corner.
xign    out    intg   vg     vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ 5.6 kOhm at mid-rail at ss, 0 C, 1.62 V, mostly through the lvt PMOS
xigp    out    intgb  vg     vdd   sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
xicn    out    intgb  vcm    vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xicp    out    intg   vcm    vdd   sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58

* six OTAs
xota1   inp    inn    out    gate   vdd    vss   ota
xota2   inp    inn    out    gate   vdd    vss   ota
xota3   inp    inn    out    gate   vdd    vss   ota
xota4   inp    inn    out    gate   vdd    vss   ota
xota5   inp    inn    out    gate   vdd    vss   ota
xota6   inp    inn    out    gate   vdd    vss   ota

.ends master
