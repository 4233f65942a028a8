* ------------------------------------------------------------------------------
* drift_sieve_model.sp   Behavioural biquads and cascade on ota_model
* ------------------------------------------------------------------------------
* Each biquad is the transistor one: OTA1 integrates in - out onto C1, and OTA2
* follows C1 onto C2. C1 and C2 are the node totals at the corner (MIM units and
* wiring, from the schematic or the extracted netlist), without the OTA pins,
* which ota_model carries. cx is the coupling between C1 and the output, and cin
* the wiring on the stage input.

.model ota_va ota_model

.subckt biquad_model in out ref
+ c1=10p c2=10p cx=0 cin=0
+ itail=10n copy=0.5 n=1.3 knee=1 width=0.05 top=1 bottom=1 rounding=0.05 gout=0 tau=0 cinp=0 cinn=0 cout=0

* integrator and follower
n1   in   out  c1   ref  ota_va  itail={itail} copy={copy} n={n} knee={knee} width={width} top={top} bottom={bottom} rounding={rounding} gout={gout} tau={tau} cinp={cinp} cinn={cinn} cout={cout}
n2   c1   out  out  ref  ota_va  itail={itail} copy={copy} n={n} knee={knee} width={width} top={top} bottom={bottom} rounding={rounding} gout={gout} tau={tau} cinp={cinp} cinn={cinn} cout={cout}

* node capacitance
cc1  c1   ref  {c1}
cc2  out  ref  {c2}
ccx  c1   out  {cx}
ccin in   ref  {cin}

.ends biquad_model

* The three stages share one OTA setting. The node values come as .params of
* the corner: c1_low, c2_low, cx_low, cin_low, and the same for mid and high.
* trim is the tail current at the trim code over the untrimmed one, as the trim
* block bench prints it for each code and setting. 1 is the untrimmed mode.
.subckt drift_sieve_model in out ref
+ itail=10n copy=0.5 n=1.3 knee=1 width=0.05 top=1 bottom=1 rounding=0.05 gout=0 tau=0 cinp=0 cinn=0 cout=0
+ trim=1
.param trimmed = {itail * trim}

xlow   in      stage1  ref  biquad_model  c1={c1_low}  c2={c2_low}  cx={cx_low}  cin={cin_low}
+ itail={trimmed} copy={copy} n={n} knee={knee} width={width} top={top} bottom={bottom} rounding={rounding} gout={gout} tau={tau} cinp={cinp} cinn={cinn} cout={cout}
xmid   stage1  stage2  ref  biquad_model  c1={c1_mid}  c2={c2_mid}  cx={cx_mid}  cin={cin_mid}
+ itail={trimmed} copy={copy} n={n} knee={knee} width={width} top={top} bottom={bottom} rounding={rounding} gout={gout} tau={tau} cinp={cinp} cinn={cinn} cout={cout}
xhigh  stage2  out     ref  biquad_model  c1={c1_high} c2={c2_high} cx={cx_high} cin={cin_high}
+ itail={trimmed} copy={copy} n={n} knee={knee} width={width} top={top} bottom={bottom} rounding={rounding} gout={gout} tau={tau} cinp={cinp} cinn={cinn} cout={cout}

.ends drift_sieve_model
