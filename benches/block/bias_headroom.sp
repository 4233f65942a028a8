* Drift-Sieve bias pair headroom bench
* ------------------------------------------------------------------------------
* bias_headroom.sp   Saturation headroom of the bias and master pairs
* ------------------------------------------------------------------------------
.include ../macro.inc
.include ../../build/control/control_xspice.sp
.include ../tuner_off.inc
.options klu

* supply and pins, 20 kHz setting first
.csparam supply={vdd}
vdd     vdd    0   {vdd}
vsel1   sel1   0   {vdd}
vsel0   sel0   0   0
vpd     pd_n   0   {vdd}
aclk    0      clk   clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1.024meg 1.024meg]
vtune   tune   0   0

xcontrol sel1 sel0 pd_n tune clk bias_ok comp en3 en2 en1 en0 hold run awake ready tm
+        trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 men rst az1 az2 ca cb
+        pol intg thr3 thr2 thr1 thr0 vdd 0  control
xbias    vbn awake bias_ok vdd 0                         bias
xbank    vbn vcm en3 en2 en1 en0 vtune top half vdd 0    bank
xtrim    vtune top half tm trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+        vdd 0  trim
xtuner   vtune vcm vbn men pol intg rst ca cb az1 az2 thr3 thr2 thr1 thr0 comp vdd 0
+        tuner
xcmref   vcm vbn hold run vdd 0                          cmref

* absolute temperature as a node
* The behavioural source reads the simulation temperature, which the .control
* block cannot see.
btemp   kelvin 0   v = temper + 273.15
rtemp   kelvin 0   1meg

.control
op
let ut = 8.617e-5 * v(kelvin)

* resistor-side pair device
* Only xm2 can leave saturation, because its drain is set by the cascode
* reference. The diode xm1 always has its own VSG across it.
let vsd_pair = v(xbias.s2) - v(xbias.d2)
let vsd_pair_mv = 1000 * vsd_pair
let vsg_diode_mv = 1000 * (v(vdd) - v(xbias.gp))
let pair_vsd_ut = vsd_pair / ut

echo "vsg_diode_mv = $&vsg_diode_mv"
echo "vsd_pair_mv = $&vsd_pair_mv"
echo "pair_vsd_ut = $&pair_vsd_ut"

* vtune master pair, smallest VSD over the three settings
* Each op has a plot of its own, so the running smallest is carried as a variable.
let master_vsd_ut = (v(top) - v(vtune)) / ut
set smallest = "$&master_vsd_ut"
alter vsel1 dc = 0
foreach sel0 0 1
  alter vsel0 dc = $sel0 * supply
  op
  let master = (v(top) - v(vtune)) / (8.617e-5 * v(kelvin))
  if master lt $smallest
    set smallest = "$&master"
  end
end
echo "master_vsd_ut = $smallest"
.endc
.end
