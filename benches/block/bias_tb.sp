* ------------------------------------------------------------------------------
* bias_tb.sp   Bias block testbench for start-up, supply and power-down
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.sp
.temp 27

.param vsup=1.8

* vbn load
.subckt load22 vbn dl vss
xl1    dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 22 mirror gates of the bank and buffer
xl2    dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3    dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4    dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5    dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6    dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl7    dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl8    dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl9    dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl10   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl11   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl12   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl13   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl14   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl15   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl16   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl17   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl18   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl19   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl20   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl21   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl22   dl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load22

* supply ramp with run tied high
vramp  vdd_r 0 pwl(0 0 10u {vsup})
xramp  vbn_r vdd_r ok_r vdd_r 0 bias
xlr    vbn_r dl 0 load22

* run edges after 1 us and after 10 ms of power-down
vedge  vdd_e 0 {vsup}
vrune  run_e 0 pwl(0 0 2u 0 2.01u {vsup} 150u {vsup} 150.01u 0 151u 0 151.01u {vsup}
+                  300u {vsup} 300.01u 0 10.3m 0 10.30001m {vsup})
xedge  vbn_e run_e ok_e vdd_e 0 bias
xle    vbn_e dl 0 load22

* supply steps
vstep  vdd_s 0 pwl(0 {vsup} 100u {vsup} 101u 1.62 200u 1.62 201u 1.98)
vruns  run_s 0 pwl(0 0 2u 0 2.01u {vsup} 100u {vsup} 101u 1.62 200u 1.62 201u 1.98)
xstep  vbn_s run_s ok_s vdd_s 0 bias
xls    vbn_s dl 0 load22

vload  dl 0 1

.save v(vbn_r) v(vbn_e) i(vedge) i(vstep)
.save @m.xramp.xnd.msky130_fd_pr__nfet_01v8[id]
.save @m.xedge.xnd.msky130_fd_pr__nfet_01v8[id]
.save @m.xstep.xnd.msky130_fd_pr__nfet_01v8[id]

.control
tran 20n 10.45m 0 0.5u
let iu_r = @m.xramp.xnd.msky130_fd_pr__nfet_01v8[id]
let iu_e = @m.xedge.xnd.msky130_fd_pr__nfet_01v8[id]
let iu_s = @m.xstep.xnd.msky130_fd_pr__nfet_01v8[id]

* unit current and supply shift
meas tran iu_nom avg iu_s from=90u to=100u
meas tran iu_low avg iu_s from=190u to=200u
meas tran iu_high avg iu_s from=290u to=300u
meas tran idd_run avg i(vstep) from=90u to=100u
let i_u_na = iu_nom*1e9
let i_u_shift_pct = 100*(iu_high-iu_low)/iu_nom
let i_run_na = -idd_run*1e9

* power-down current
meas tran idd_pd avg i(vedge) from=9.3m to=10.3m
let ipd_na = -idd_pd*1e9

* start-up, last exit from the 1 % band of the final vbn
* The ramp case counts from the start of the supply ramp.
let edge_r = 0
let edge_s = 151.01u
let edge_l = 10.30001m
meas tran vf_r find v(vbn_r) at=290u
meas tran vf_s find v(vbn_e) at=295u
meas tran vf_l find v(vbn_e) at=10.445m
let lo_r = 0.99*vf_r
let hi_r = 1.01*vf_r
let lo_s = 0.99*vf_s
let hi_s = 1.01*vf_s
let lo_l = 0.99*vf_l
let hi_l = 1.01*vf_l

* A failed measure keeps its old value, so every result is preset to the edge.
let tlo_r = edge_r
let thi_r = edge_r
meas tran tlo_r when v(vbn_r)=$&lo_r cross=last from=0 to=290u
meas tran thi_r when v(vbn_r)=$&hi_r cross=last from=0 to=290u
let t_ramp_us = (max(tlo_r, thi_r) - edge_r)*1e6
let tlo_s = edge_s
let thi_s = edge_s
meas tran tlo_s when v(vbn_e)=$&lo_s cross=last from=$&edge_s to=295u
meas tran thi_s when v(vbn_e)=$&hi_s cross=last from=$&edge_s to=295u
let t_short_us = (max(tlo_s, thi_s) - edge_s)*1e6
let tlo_l = edge_l
let thi_l = edge_l
meas tran tlo_l when v(vbn_e)=$&lo_l cross=last from=$&edge_l to=10.445m
meas tran thi_l when v(vbn_e)=$&hi_l cross=last from=$&edge_l to=10.445m
let t_long_us = (max(tlo_l, thi_l) - edge_l)*1e6

* the same for the unit current
meas tran if_r find iu_r at=290u
meas tran if_s find iu_e at=295u
meas tran if_l find iu_e at=10.445m
let ilo_r = 0.99*if_r
let ihi_r = 1.01*if_r
let ilo_s = 0.99*if_s
let ihi_s = 1.01*if_s
let ilo_l = 0.99*if_l
let ihi_l = 1.01*if_l
let ulo_r = edge_r
let uhi_r = edge_r
meas tran ulo_r when iu_r=$&ilo_r cross=last from=0 to=290u
meas tran uhi_r when iu_r=$&ihi_r cross=last from=0 to=290u
let t_ramp_iu_us = (max(ulo_r, uhi_r) - edge_r)*1e6
let ulo_s = edge_s
let uhi_s = edge_s
meas tran ulo_s when iu_e=$&ilo_s cross=last from=$&edge_s to=295u
meas tran uhi_s when iu_e=$&ihi_s cross=last from=$&edge_s to=295u
let t_short_iu_us = (max(ulo_s, uhi_s) - edge_s)*1e6
let ulo_l = edge_l
let uhi_l = edge_l
meas tran ulo_l when iu_e=$&ilo_l cross=last from=$&edge_l to=10.445m
meas tran uhi_l when iu_e=$&ihi_l cross=last from=$&edge_l to=10.445m
let t_long_iu_us = (max(ulo_l, uhi_l) - edge_l)*1e6

echo "i_u_na = $&i_u_na"
echo "i_u_shift_pct = $&i_u_shift_pct"
echo "i_run_na = $&i_run_na"
echo "ipd_na = $&ipd_na"
echo "t_ramp_us = $&t_ramp_us"
echo "t_short_us = $&t_short_us"
echo "t_long_us = $&t_long_us"
echo "t_ramp_iu_us = $&t_ramp_iu_us"
echo "t_short_iu_us = $&t_short_iu_us"
echo "t_long_iu_us = $&t_long_iu_us"
.endc

.end
