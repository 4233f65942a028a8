* ------------------------------------------------------------------------------
* cmref_tb.sp   Block testbench for the mid-rail reference
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/cmref.sp
.include ../../cells/cmref_core.sp

.param vsupply = 1.8
.temp 27
.option method=gear

* vcm load, replica gate and 14 open gates
* The replica source is fed from a current source, so its gate-source capacitance
* is bootstrapped and the buffer sees the lighter load. The gates copy the biquad
* hold switches.
.subckt cmref_load vcm hold run cap aux vss

* master tail, 10 units
irep    aux     src     400n

* replica, 8 fingers
xrep1   vss     vcm     src     src     sky130_fd_pr__pfet_01v8_lvt  w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
xrep2   vss     vcm     src     src     sky130_fd_pr__pfet_01v8_lvt  w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
xrep3   vss     vcm     src     src     sky130_fd_pr__pfet_01v8_lvt  w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
xrep4   vss     vcm     src     src     sky130_fd_pr__pfet_01v8_lvt  w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
xrep5   vss     vcm     src     src     sky130_fd_pr__pfet_01v8_lvt  w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
xrep6   vss     vcm     src     src     sky130_fd_pr__pfet_01v8_lvt  w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
xrep7   vss     vcm     src     src     sky130_fd_pr__pfet_01v8_lvt  w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
xrep8   vss     vcm     src     src     sky130_fd_pr__pfet_01v8_lvt  w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58

* open hold switches
xgn1    cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp1    cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn2    cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp2    cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn3    cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp3    cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn4    cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp4    cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn5    cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp5    cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn6    cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp6    cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn7    cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp7    cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn8    cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp8    cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn9    cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp9    cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn10   cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp10   cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn11   cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp11   cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn12   cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp12   cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn13   cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp13   cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgn14   cap     hold    vcm     vss     sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xgp14   cap     run     vcm     aux     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
.ends cmref_load

* supplies
vdd     vdd     0       {vsupply}
vddl    vddl    0       {vsupply}
vaux    aux     0       {vsupply}
vhalf   half    0       {vsupply/2}

* held capacitor nodes, floating in power-down
ccap    cap     0       10p
shalf   cap     half    run     0       swpd

* mode, power-down from 400 us to 800 us
vrun    run     0       pwl(0 {vsupply} 400u {vsupply} 401u 0 800u 0 801u {vsupply})
vhold   hold    0       pwl(0 0 400u 0 401u {vsupply} 800u {vsupply} 801u 0)

* vbn from a unit diode
ibias   aux     vbn     pwl(0 40n 400u 40n 401u 0 800u 0 801u 40n)
xdiode  vbn     vbn     0       0       sky130_fd_pr__nfet_01v8      w=2    l=10   ad=0.58 as=0.58 pd=4.58  ps=4.58
spd     vbn     0       hold    0       swpd
.model swpd sw vt={vsupply/2} vh=0.1 ron=1k roff=1e12

* block under test
xdut    vcm     vbn     hold    run     vdd     0       cmref
xload   vcm     hold    run     cap     aux     0       cmref_load

* loop-gain copy, broken at the feedback gate
xopen   vcml    fbl     vbn     hold    run     vddl    0       cmref_core
xloadl  vcml    hold    run     cap     aux     0       cmref_load
lbreak  vcml    fbl     1e9
cinj    fbl     inj     1
vinj    inj     0       dc 0 ac 1

.control
save v(vcm) v(vdd) i(vdd) @r.xdut.xcore.xrtop1.rbody[i] v(vcml) v(fbl)
tran 1u 1200u

* run mode, at 390 us
let vcm_run = 1e9
meas tran vcm_run find v(vcm) at=390u
let idd_run = 1e9
meas tran idd_run find i(vdd) at=390u
let idiv_run = 1e9
meas tran idiv_run find @r.xdut.xcore.xrtop1.rbody[i] at=390u

* power-down, at 790 us
let vcm_pd = 1e9
meas tran vcm_pd find v(vcm) at=790u
let idd_pd = 1e9
meas tran idd_pd find i(vdd) at=790u
let idiv_pd = 1e9
meas tran idiv_pd find @r.xdut.xcore.xrtop1.rbody[i] at=790u

* wake-up from 800 us, settled to 0.1 mV of the value at 1190 us
* t_wake stays at 800 us, so t_wake_us reads 0, if vcm never leaves that band.
let vcm_end = 1e9
meas tran vcm_end find v(vcm) at=1190u
let dvcm = abs(v(vcm) - vcm_end)
let wake_dev = 1e9
meas tran wake_dev max dvcm from=800u to=1200u
let t_wake = 800u
meas tran t_wake when dvcm=1e-4 cross=last from=800u to=1200u

if vcm_run > 1e8 or idd_run > 1e8 or idiv_run > 1e8 or vcm_pd > 1e8 or idd_pd > 1e8 or idiv_pd > 1e8 or vcm_end > 1e8 or wake_dev > 1e8
  echo "error: a transient measure failed"
end

let vcm_err_mv = (vcm_run - v(vdd)[0]/2)*1e3
let idiv_ua    = abs(idiv_run)*1e6
let ibuf_ua    = -idd_run*1e6 - idiv_ua
let ipd_ua     = -idd_pd*1e6
let ipd_rest_na = (-idd_pd - abs(idiv_pd))*1e9
let vcm_pd_err_mv = (vcm_pd - v(vdd)[0]/2)*1e3
let wake_dev_mv = wake_dev*1e3
let t_wake_us = (t_wake - 800u)*1e6
echo "vcm_err_mv = $&vcm_err_mv"
echo "ibuf_ua = $&ibuf_ua"
echo "idiv_ua = $&idiv_ua"
echo "ipd_ua = $&ipd_ua"
echo "ipd_rest_na = $&ipd_rest_na"
echo "vcm_pd_err_mv = $&vcm_pd_err_mv"
echo "wake_dev_mv = $&wake_dev_mv"
echo "t_wake_us = $&t_wake_us"

* loop gain
ac dec 50 1 100meg
let tloop = -v(vcml)/v(fbl)
let tmag  = db(tloop)
let tph   = 180/pi*cph(tloop)
let ugf_hz = -1
meas ac ugf_hz when tmag=0
let dc_gain_db = tmag[0]
let tph_ugf = 1e9
meas ac tph_ugf find tph when tmag=0
let pm_deg = 180 + tph_ugf
if ugf_hz < 0 or tph_ugf > 1e8
  echo "error: loop-gain measure failed"
end

let ugf_khz = ugf_hz/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
