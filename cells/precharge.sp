* ------------------------------------------------------------------------------
* precharge.sp   Fast vcm precharge while the bias starts
* ------------------------------------------------------------------------------
* With pd_n high and the bias not yet running (awake high, hold high) a 40 kOhm
* divider pulls vcm and every held capacitor to mid-rail within a few us. After a
* supply ramp the capacitors start at 0 V, and the 4.8 MOhm reference divider
* alone takes about 0.5 ms to charge them. In power-down awake is low and the
* divider is off.

.subckt precharge vcm hold awake vdd vss

* enable, awake and hold
xnandp1  enb    awake  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, drives gates only
xnandp2  enb    hold   vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn1  enb    awake  mid    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn2  mid    hold   vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp    en     enb    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn    en     enb    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider, two 20 kOhm units
xrtop    upper  vtop   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5  $ one taps unit, 45 uA at 1.8 V while on
xrbot    vbot   lower  vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5

* switches
* The top is a PMOS and the bottom an NMOS, each about 2 kOhm at 1.62 V, so the
* divider's midpoint sits within about 2 % of vdd of mid-rail. The reference buffer
* takes vcm the rest of the way once the bias runs.
xswp     upper  enb    vdd    vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn     lower  en     vss    vss   sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtgn1    vtop   en     vcm    vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp1    vtop   enb    vcm    vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgn2    vbot   en     vcm    vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp2    vbot   enb    vcm    vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends precharge
