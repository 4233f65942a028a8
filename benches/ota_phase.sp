* Drift-Sieve OTA excess phase bench
.include macro.inc
.param sel1=1 sel0=0
vdd     vdd    0   {vdd}
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
xcontrol sel1 sel0 pd_n en3 en2 en1 en0 hold run vdd 0  control
xbias    vbn run vdd 0                                   bias
xbank    vbn vcm en3 en2 en1 en0 vtune vdd 0             bank
xcmref   vcm vbn hold run vdd 0                          cmref
vin     inp    vcm  dc 0 ac 1
vout    held   vcm  dc 0
xota    inp vcm held vtune vdd 0  ota
vin2    inn2   vcm  dc 0 ac -1
vout2   held2  vcm  dc 0
xota2   vcm inn2 held2 vtune vdd 0  ota
.control
foreach code 0 2
if $code eq 0
alterparam sel1=0
end
if $code eq 2
alterparam sel1=1
end
reset
op
let tail_na = 4e9 * @m.xota.xtail1.msky130_fd_pr__pfet_01v8[id]
let copy_na = 1e9 * @m.xota.xmr.msky130_fd_pr__nfet_01v8[id]
let diode_na = 2e9 * @m.xota.xdr1.msky130_fd_pr__nfet_01v8[id]
let pair_gm_us = 12e6 * @m.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[gm]
print tail_na copy_na diode_na pair_gm_us
ac dec 20 100 10meg
let gm = -i(vout)
let gmag = mag(gm)
let ph = cph(gm)*180/pi
let gmn = -i(vout2)
let phn = cph(gmn)*180/pi
meas ac gm0 find gmag at=100
let f0 = gm0/(2*pi*12p)
set fw0 = "$&f0"
meas ac phw0 find ph at=$fw0
meas ac phnw0 find phn at=$fw0
let ratio_p = 1/tan(-phw0*pi/180)
let ratio_n = 1/tan(-phnw0*pi/180)
let gmagn = mag(gmn)
meas ac gm0n find gmagn at=100
let gm_pct = (gm0/gm0n - 1)*100
print gm_pct
print gm0 phw0 phnw0 ratio_p ratio_n
end
.endc
.end
