* Drift-Sieve vcm load bench
* ------------------------------------------------------------------------------
* vcm_load.sp   Operating point of every device on vcm in run mode
* ------------------------------------------------------------------------------
* In run mode vcm drives the gates of the vtune master's replica, the sources of
* the twelve open hold switches and the buffer's own feedback gate. The listing
* gives the replica gate capacitance and each hold switch's leakage.
.include macro.inc

* supply and pins, code 10
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2}
rsrc    src    in  10k
vsel1   sel1d  0   {vdd}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   0
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
cload   out    0   2p

xdut    vdd 0 in out sel1 sel0 pd_n  drift_sieve

.control
op
let vcm_v = v(xdut.vcm)
print vcm_v

* replica gates in the vtune master
let replica_cgg_ff = 0
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48
  let replica_cgg_ff = replica_cgg_ff + 1e15 * @m.xdut.xbank.xmr{$finger}.msky130_fd_pr__pfet_01v8_lvt[cgg]
end
print replica_cgg_ff

* open hold switches, source at vcm
foreach switch xlow.xh1n xlow.xh2n xmid.xh1n xmid.xh2n xhigh.xh1n xhigh.xh2n
  let leak_pa = 1e12 * @m.xdut.{$switch}.msky130_fd_pr__nfet_01v8[id]
  echo "hold switch $switch"
  print leak_pa
end
foreach switch xlow.xh1p xlow.xh2p xmid.xh1p xmid.xh2p xhigh.xh1p xhigh.xh2p
  let leak_pa = 1e12 * @m.xdut.{$switch}.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "hold switch $switch"
  print leak_pa
end

* bypass gate, off in run mode
let bypass_n_pa = 1e12 * @m.xdut.xcmref.xcore.xbypn.msky130_fd_pr__nfet_01v8[id]
let bypass_p_pa = 1e12 * @m.xdut.xcmref.xcore.xbypp.msky130_fd_pr__pfet_01v8_lvt[id]
print bypass_n_pa bypass_p_pa

* buffer output and feedback
let buffer_out_na = 1e9 * @m.xdut.xcmref.xcore.xldo.msky130_fd_pr__pfet_01v8[id]
let feedback_cgg_ff = 1e15 * @m.xdut.xcmref.xcore.xinn.msky130_fd_pr__nfet_01v8[cgg]
print buffer_out_na feedback_cgg_ff
.endc
.end
