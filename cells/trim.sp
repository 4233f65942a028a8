* ------------------------------------------------------------------------------
* trim.sp   Tail trim of the vtune master, 8-bit PMOS array
* ------------------------------------------------------------------------------
* With tm high the master keeps xmt1 and xmt2 and gains c LSBs of array, so each
* OTA tail carries 2 / (1 + c d) of its untrimmed current. Every bit is built from
* one 0.48/20 unit, in parallel above bit 4 and in series below it, so the bits
* stay binary whatever the unit carries.
* The unit sits in the kit's narrow-width bin, which carries 1.9 times its W/L
* share of a 3/16 tail unit at the 20 kHz setting's density and 3.3 times at the
* 4 kHz setting's. d is therefore 0.0074 OTA tails at 20 kHz and 0.014 at 4 kHz.
* L = 20 is the longest of the bin, where code 255 just reaches 0.62 at 20 kHz and
* the 4 kHz setting's steps near 1.75 are just under 1 %.
* With tm low and every trimb high the array is cut off at its switches and half
* follows vtune, so the master is the untrimmed one.

.subckt trim vtune top half tm trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd vss

* tm inverter
xinvp   tmb    tm     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small, drives gates only
xinvn   tmb    tm     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate switch of xmt3 and xmt4
* The PMOS is 1 um long, because with tm high it stands at VSG = 0 between vdd and
* vtune and its leakage goes into vtune.
xtgn    vtune  tmb    half   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ gate line only, vtune is 0.4 to 0.7 V so the NMOS carries it
xtgp    vtune  tm     half   vdd   sky130_fd_pr__pfet_01v8      w=1    l=1   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpu     half   tmb    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds two gates at vdd, no current

* bits 7 to 4, 8 4 2 1 units of 0.48/20
xb7_1   bit7   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54  $ one unit, bit 4
xb7_2   bit7   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb7_3   bit7   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb7_4   bit7   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb7_5   bit7   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb7_6   bit7   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb7_7   bit7   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb7_8   bit7   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb6_1   bit6   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb6_2   bit6   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb6_3   bit6   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb6_4   bit6   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb5_1   bit5   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb5_2   bit5   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb4_1   bit4   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=20  ad=0.1392 as=0.1392 pd=1.54 ps=1.54

* bits 3 to 0, stacks of 2 4 8 16
* A stack carries 3 to 6 % less than its share of a unit, because the single unit
* has the whole VSD and its DIBL, so the stacked devices are shorter by as much.
xb3_1   s3_1   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=19.3 ad=0.1392 as=0.1392 pd=1.54 ps=1.54  $ 3.5 % short
xb3_2   bit3   vtune  s3_1   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=19.3 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb2_1   s2_1   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=19   ad=0.1392 as=0.1392 pd=1.54 ps=1.54  $ 4.6 % short
xb2_2   s2_2   vtune  s2_1   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=19   ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb2_3   s2_3   vtune  s2_2   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=19   ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb2_4   bit2   vtune  s2_3   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=19   ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb1_1   s1_1   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54  $ 5.2 % short
xb1_2   s1_2   vtune  s1_1   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb1_3   s1_3   vtune  s1_2   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb1_4   s1_4   vtune  s1_3   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb1_5   s1_5   vtune  s1_4   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb1_6   s1_6   vtune  s1_5   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb1_7   s1_7   vtune  s1_6   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb1_8   bit1   vtune  s1_7   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_1   s0_1   vtune  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54  $ 5.2 % short
xb0_2   s0_2   vtune  s0_1   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_3   s0_3   vtune  s0_2   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_4   s0_4   vtune  s0_3   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_5   s0_5   vtune  s0_4   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_6   s0_6   vtune  s0_5   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_7   s0_7   vtune  s0_6   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_8   s0_8   vtune  s0_7   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_9   s0_9   vtune  s0_8   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_10  s0_10  vtune  s0_9   vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_11  s0_11  vtune  s0_10  vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_12  s0_12  vtune  s0_11  vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_13  s0_13  vtune  s0_12  vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_14  s0_14  vtune  s0_13  vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_15  s0_15  vtune  s0_14  vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xb0_16  bit0   vtune  s0_15  vdd   sky130_fd_pr__pfet_01v8      w=0.48 l=18.9 ad=0.1392 as=0.1392 pd=1.54 ps=1.54

* bit switches, active low
* The switch widths follow the bit currents down to bit 4, so every bit drops the
* same few mV and keeps its weight.
xs7     top    trimb7 bit7   vdd   sky130_fd_pr__pfet_01v8      w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3  ps=7.3   $ 0.42 a unit, about 10 mV at 0.8 uA
xs6     top    trimb6 bit6   vdd   sky130_fd_pr__pfet_01v8      w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs5     top    trimb5 bit5   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs4     top    trimb4 bit4   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3     top    trimb3 bit3   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2     top    trimb2 bit2   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1     top    trimb1 bit1   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0     top    trimb0 bit0   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim
