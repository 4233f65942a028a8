* ------------------------------------------------------------------------------
* model_biquad.sp   Biquad with known node capacitances, for the model bench
* ------------------------------------------------------------------------------
* Two units of 10 x 10 on c1 and three of 20 x 20 on out, one dummy on vss,
* and wiring in both number formats. Totals with 0.2 pF and 0.8 pF units:
* c1 0.4 pF + 20 fF + 5 fF, out 2.4 pF + 1 pF, cx 30 fF, cin 7 fF.

.subckt biquad_case in out vtune vcm hold run vdd vss
xota1  in   out  c1   vtune vdd vss  ota
xota2  c1   out  out  vtune vdd vss  ota
xc1_1  c1   vss  sky130_fd_pr__cap_mim_m3_1  w=10 l=10
xc1_2  c1   vss  sky130_fd_pr__cap_mim_m3_1  w=10 l=10
X7     out  vss  sky130_fd_pr__cap_mim_m3_1  l=20 w=20
X8     out  vss  sky130_fd_pr__cap_mim_m3_1  l=20
+ w=20
X9     out  vss  sky130_fd_pr__cap_mim_m3_1  l=20 w=20
X10    vss  vss  sky130_fd_pr__cap_mim_m3_1  l=20 w=20
cwc1   c1   vss  20f  $ estimated wire load
Cw1    c1   xota2_tail  5e-15
Cw2    c1   out  3e-14
Cw3    out  vdd  1p
Cw4    in   vss  7f
Cw5    hold run  9f
.ends biquad_case
