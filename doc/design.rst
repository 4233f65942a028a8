Drift-Sieve design
==================

1. Design
---------

Drift-Sieve is a sixth-order Butterworth Gm-C low-pass filter on SKY130, a cascade of
three biquads in rising Q (0.518, 0.707, 1.932). Each biquad is two equal symmetrical
OTAs: OTA1 compares the stage input with the stage output and drives C1, and OTA2 follows
the C1 node into C2 at the stage output, so that w0 = gm / sqrt(C1 C2) and
Q = sqrt(C2 / C1).
All six OTAs share one tail gate voltage (vtune), so the cutoff follows gm / Ceq with
Ceq = 20 pF in every biquad.

The tuning current comes from a PMOS beta multiplier on res_high_po and a binary bank of
1, 2, 4 and 8 unit sinks (2, 5 and 10 units for the three settings) into a vtune master.
The OTA input pairs and the bias pair are pfet_01v8_lvt devices with their wells on their
sources, so gm R is set by ln K and the cutoff tracks 1 / (R C) over temperature and supply.
A res_high_po divider with a unity buffer gives the mid-rail reference vcm. In power-down
every capacitor node is held at vcm through a transmission gate and only the divider draws
current.

The control logic is SystemVerilog mapped to sky130_fd_sc_hd cells and placed and routed
by the stock OpenROAD flow. Its SPICE view is written from the flow's final netlist by
tools/control_spice.py, so the simulated and the routed logic are one design. A Verilog-A
model of the OTA, with the biquads and the cascade built from it, takes its parameters
from block benches at each corner and carries the stopband records that are too long for
the transistors.

2. Blocks
---------

Each block is one SPICE subcircuit in cells/. The leaf blocks below are simulated from
these files in every bench.

=================  ============================================  ==============================================
Block              Function                                      Ports
=================  ============================================  ==============================================
ota                Symmetrical OTA, self-cascoded 1:1/4 copies   inp inn out vtune vdd vss
biquad_low_q,      Two OTAs, MIM unit arrays, hold switches      in out vtune vcm hold run vdd vss
biquad_mid_q,
biquad_high_q
bias               Beta multiplier, re-arming start-up           vbn run vdd vss
bank               Unit sinks 1, 2, 4, 8 and vtune master        vbn vcm en3 en2 en1 en0 vtune top half vdd vss
cmref              Mid-rail reference (wraps cmref_core)         vcm vbn hold run vdd vss
cmref_core         Divider, buffer, bypass; feedback gate fb     vcm fb vbn hold run vdd vss
control            Decoder and power-down gating                 sel1 sel0 pd_n en3 en2 en1 en0 hold run
drift_sieve        Top level                                     vdd vss in out sel1 sel0 pd_n
=================  ============================================  ==============================================

The setting code maps to the bank as follows.

=========  ======  =====  =====================
sel1 sel0  Cutoff  Units  Enables en3 en2 en1 en0
=========  ======  =====  =====================
00         4 kHz   2      0 0 1 0
01         10 kHz  5      0 1 0 1
10         20 kHz  10     1 0 1 0
11         20 kHz  10     1 0 1 0
=========  ======  =====  =====================

3. Circuit choices
------------------

3.1 OTA
~~~~~~~

The OTA is the symmetrical OTA. The input pair is pfet_01v8_lvt, 12 fingers of 10/1 a
side, in weak inversion with its wells on the tail. Each pair drain runs into an NMOS diode
load of four nfet_01v8 units of 1.25/16. One more unit beside each load copies its current
1:1/4 (B = 1/4), under a 4/2 self-cascode whose gate is on the copy's gate. The right copy
sinks from the output, and the left copy drives a PMOS mirror of two 5/4 pfet_01v8 fingers
a side, which sources the same current into the output.
With a differential input v the output current is B (i_left - i_right) = B gm_d v, so the
OTA's gm is gm_d / 4 = (gm/ID)_pair I_tail / 8, as with the single-ended OTA before it, and
the tail, the bias and the bank's unit current are unchanged. Whatever moves both drains
alike (the tail current, the supply) reaches both copies and cancels at the output. The tail
is two pfet_01v8 of 3/16. The OTA draws about 1.23 times its tail current, about 1.31 uA
at 10 units at typical, and the whole macro 11.09 uA in the 20 kHz setting against the
12 uA target (supply bench).

The copies are single load units beside four load units, so the ratio is set by unit
count alone. A first cut copied two load units through two units in series, the same ratio
beside two load units. That copy carried 5.3 % over a quarter of its load at 2 units and
3.6 % under at 10 units (ota_phase, typical), which moved the 20 kHz to 4 kHz ratio from
5.06 to 4.69. With one load unit under its self-cascode, each copy carries 4.6 to 8.1 %
under its quarter over the settings and corners, more at 10 units than at 2, and the bank's
group widths of section 3.2 hold the 20 kHz to 4 kHz ratio at 4.98 to 5.07 at the locked
corners (ac).

Both copies are self-cascoded. The PMOS mirror diode needs a VSG of 0.94 to 1.04 V at slow
(1.62 V, 0 C), which puts the flip node, the left copy's drain, at 0.58 to 0.68 V, at or
under the loads' VGS, so a cascode at the loads' VDS has no room there. A 4/2 device over
each copy, with its gate on the copy's gate, has 26 times the copy's W/L and holds the
copy's drain at 91 to 142 mV (about 4 to 5 UT) over the settings and corners, whatever the
flip node and the output do. The plan biased the copies' cascodes from a replica of the
flipped branch; the self-cascode needs no bias line to the six filter OTAs and the
master's six, and keeps the OTA's ports, which is why it was taken (doc/design_review.rst,
row 64). Plain copies followed vdd with about 4 %/V of output
conductance at L = 16, which took 1.9 to 2.5 % of gm from 1.62 to 1.98 V (doc/failures.rst,
1.37). Both copies stand at one VDS, so their common ratio error does not move the output,
which sits within -0.61 and +0.37 mV of its input over the three settings and corners
(offset bench). The DC gain is 1660 to 2720 by the operating point (ota_phase), against
337 to 521 on a copy with the cascode gates on vdd, and the stage Q no longer carries a
finite-gain term worth counting.

3.1.1 Matching
^^^^^^^^^^^^^^

A current copy has a mismatch of (gm/ID) sigma(dVT). The kit's mismatch model gives each
device sigma(VT) = A / sqrt(WL), with A = 3.36 mV um for nfet_01v8 (times 1.16 at a width
of 1.25 um) and 5.86 mV um for pfet_01v8. The output current is
B gm_d v (1 + (e_left + e_right) / 2), with e_left the left copy's error plus the PMOS
mirror's and e_right the right copy's, so the OTA's gm carries half the root sum of the
three. The table gives the arithmetic at typical, with gm/ID from the operating point
(ota_phase).

=========================================  ==========  ==========
Term                                       10 units    2 units
=========================================  ==========  ==========
NMOS copy, 20 against 80 um2, 0.97 mV,     1.37 %      2.01 %
gm/ID 14.1 and 20.7
PMOS mirror, 40 against 40 um2, 1.31 mV,   2.27 %      2.27 %
gm/ID 17.3
gm, half the root sum of the three         1.49 %      1.82 %
Tail's own draw                            0.43 %      0.78 %
One OTA's gm                               1.55 %      1.98 %
Offset from the copies, over the pair's    1.45 mV     1.53 mV
gm/ID of 20.6 and 23.8
=========================================  ==========  ==========

The NMOS devices sit in moderate inversion, where the current error is a little under
(gm/ID) sigma(VT). The OTA-to-OTA gm spread measured over 16 samples (ota_phase, typical)
is 2.45 % in the 20 kHz setting and 3.40 % in the 4 kHz setting for the ratio of two OTAs,
1.73 and 2.40 % for one, above the arithmetic. The previous OTA, with a 0.5 um pair and
plain copies, read 1.65 and 2.57 % for the ratio on its own draw of 16 samples; the
self-cascodes' own mismatch is under 0.2 % by arithmetic, and a copy of the present OTA
without them read 2.26 and 3.13 %, so most of the rise comes with the 1 um pair or the
new draw, which 16 samples cannot tell apart. The offset is a random offset of the copies,
about 2.5 mV an OTA with the pair's own VT mismatch. The cutoff moves with a third
of each OTA1's gm and, to first order, not with OTA2's, so the OTAs' own part of the cutoff
sigma is about 0.8 % in the 20 kHz setting and 1.1 % in the 4 kHz setting. The shared draw
of the bias and bank adds to it (section 3.2).

3.1.2 Mirror poles and the stage Q
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each mirror node adds phase lag at w0 = gm / Ceq. The NMOS load nodes carry the whole
signal and the PMOS node half of it, so the lag is w0 / p_n + w0 / (2 p_p), with

    p_n / w0 = 4 (gm/ID)_load / (gm/ID)_pair x Ceq / C_n,
    p_p / w0 = (gm/ID)_mirror / (gm/ID)_pair x Ceq / C_p.

The NMOS node holds five 20 um2 units and the PMOS node 80 um2 of pfet gate. At Ceq = 20 pF
the lag corresponds to one pole at 50, 51 and 50 w0 at 10 units (typical, slow, fast) and
at 59, 58 and 61 w0 at 2 units (ota_phase). The 0.5 um pair and plain copies gave 51 to 54
and 63 to 69 w0. Units of 2.5/16 put it at 40
to 48 w0, with 60 % of the lag on the NMOS node. A PMOS mirror of 20 um2 a side would raise
it to 82 w0 at typical, but it widens the gm spread by 28 %, and the 3 sigma cutoff rows at
slow and fast leave no room for that. The plan's rule of 100 w0 is therefore not met, and
the passband shape row stands in for it.

To first order the lag raises the Q of biquad_high_q by 3.5 % (slow, 2 units) to 6.2 %
(fast, 10 units) and that of biquad_mid_q by 0.8 to 1.4 %, and leaves biquad_low_q within
0.2 %. The lag scales with w0 / p and so with 1 / Cmim, and the MIM corner alone moves the
shape by 0.35 dB between high and low capacitance. The drawn Q and Ceq therefore come from
a minimax of the ac bench's shape figure over the settings and the three corners, with
biquad_high_q extracted, using the response's first-order sensitivity to each stage's unit
counts and to the Ceq of biquad_mid_q and biquad_high_q. The drawn Q is 0.947, 1.009 and
0.923 of the Butterworth Q for the three stages, with Ceq of 19.86, 19.24 and 19.81 pF. The
self-cascoded copies took away the finite-gain term that had lowered each Q, so the counts
and Ceq were found again (doc/failures.rst, 1.37). The shape is 0.12, 0.34 and 0.44 dB at
typical, slow and fast. The first set of counts read 0.12 dB at slow and 0.68 dB at fast,
mostly the MIM corner's lag, so the minimax leaves slow and fast near 0.4 dB.

3.1.3 Range, common mode and distortion
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A copy and a mirror output each saturate about 0.15 V from their rail, so the output range
is set by the followers' input stage. At slow the follower's gm stays within 5 % from
-0.25 to +0.27 V about mid-rail, and its tail current falls by 3.3 % at +0.25 V, because the
tail has 0.46 V of VSD at mid-rail. At fast the gm falls by 5.2 % at -0.20 V and 8.4 % at
-0.25 V, where the pair's VSD drops towards 0.12 V (common-mode sweep of one OTA with the
0.5 um pair in the review, not repeated with the 1 um pair, whose VSG is higher).

The tail current moves by at most 0.5 % over +/-125 mV of common mode, and the copies
cancel it. What moves is the pair's gm: the pair's VSD follows the input, and a short lvt
channel's slope factor follows its VSD. A 10/0.5 pair's gm rose 1.4 % per +100 mV at
typical, which moved each integrator's w0 with the signal, and its second harmonic set the
THD at -57.3, -55.7 and -58.5 dBc (doc/failures.rst, 1.27). The same slope factor made the
gm follow vdd / 2, one of the supply terms of the cutoff (doc/failures.rst, 1.37), so the
pair is 10/1. THD at 100 mVpp and 1 kHz in the 10 kHz setting is now -66.0, -63.4 and
-69.5 dBc at typical, slow and fast, with the second harmonic at -67.5, -66.1 and
-70.9 dBc and the third at -72.1, -66.9 and -78.2 dBc (thd bench). The third harmonic, from
the pair's tanh, reaches -40 dBc near 432 mVpp at slow (make thd-sweep,
doc/datasheet.rst).

3.1.4 Noise
^^^^^^^^^^^

In one OTA closed as a follower into 20 pF in the 20 kHz setting (ota_noise, typical), the
copies carry 54 % of the output noise power from 20 Hz to 20 kHz (22 % of the total as
flicker), the PMOS mirror 24 %, the loads 17 % and the pair 5 %, and the self-cascodes,
which ota_noise does not list, about 1 %, so the plan's factor 2 n (1 + B), which
assumes the pair dominates, does not apply. The copies have 20 um2 of gate each, under the
40 um2 of the plan, and 40 um2 copies would save about 7 % of the noise at the price of
160 um2 loads and a lower NMOS pole. The noise bench gives 77.6, 76.5 and 72.4 uVrms in
the 20 kHz setting and 88.8, 80.4 and 101.5 uVrms in the 4 kHz setting (typical, slow,
fast), against the 150 uVrms row.

3.2 Bias and bank
~~~~~~~~~~~~~~~~~

The beta multiplier has K = 8 (M1 four fingers of lvt 20/6, M2 32 fingers) and R = eight
res_high_po segments of 0.35 um width, about 1.3 MOhm; the segment length rseg is the one
centring knob. The lvt pair has strong DIBL, so M2 must see the drain voltage of the diode
M1. Its cascode takes its gate from two lvt diodes of about 100 um2 stacked from vdd, the
first at K times the pair density and the second at the cascode's, so the gate sits
VSG1 + IR + VSGc below vdd and M2's VSD follows M1's within 15 to 35 mV at every corner.
The 6 um pair length lifts the diode's VSG to 5.7 UT at ff and 70 C, so both pair devices
stay at least 5 UT into saturation at every locked and crossing corner
(bias_headroom prints M2's own VSD in UT, 6.8 to 20.6 at the locked corners). The cascode reference carries the whole
core current, because with a fifth of it the larger gates on its node settled too slowly
after a supply ramp.

Every copy that all six OTAs share is one draw of mismatch, so it is sized for matching.
The pair's VT mismatch moves the current by sigma(VT) / (I R), 0.53 mV over the 88 mV
across R at 0 C or 0.60 %, the largest term. The core mirror (4/20 units), the output copy, the PMOS
mirror (8/16) and the vbn diode add about 0.25 to 0.47 % each. The PMOS mirror's diode xp5
sits under a cascode xpc5 at the density of xp6's cascode, so xp5 and xp6 see one VSD and
the 8:5 copy reads 1.600 to 1.603 at the locked corners and at both ends of the
temperature range. Without it xp6 sat at a lower VSD than its diode, and the copy read 1.537
to 1.587, rising with the temperature. The start-up kicks the
NMOS mirror through a MIM-held node that is pulled to vss whenever run is low, so every
wake starts the bias afresh.

The bank's unit sinks are composite pairs on vbn (an 8/20 bottom under a 24/2 top), so the
bank current does not follow vtune as vdd moves. The top holds the bottom's drain at about
3.4 UT, and the unit current rises by about 0.3 % from 1.62 to 1.98 V, against 1 % with an
8/2 top. Each unit has 5.6 times the W/L of the
vbn diode, whose four composites are 2.85/40, and carries about 165 nA at typical. The
units keep their 160 um2 each, because the vbn node must settle within the start-up row
with the whole bank on it, and the diode is narrowed instead. The groups of 4 and 8 units
are 11.9 % and 25.3 % wider than their count, because the pair's gm/ID falls with its
current density, and the 1 um pair's faster than the 0.5 um one's. The 10 kHz and 20 kHz
cutoffs then stand at 2.49 to 2.52 and 4.98 to 5.07 times the 4 kHz cutoff at the locked
corners.

The vtune master is two OTA tails (four 3/16 units, 192 um2) over a two-finger lvt pair
with its gates at vcm. That pair runs at 24 times the OTA pair's density, so it sits about
0.1 V higher than an OTA pair and keeps at least 6.2 UT of VSD at ff, 70 C and 4.9 UT at
ff with high passives, against a Vdsat of about 56 mV, where a replica of the OTA pair
would be in triode (bias_headroom). The master tails then see about 0.1 V less VSD than the OTA tails, which their L of
16 um turns into at most 0.5 % of current at the locked corners (slow, 20 kHz setting) and
0.8 % at ss with low passives. Two series PMOS gated by en1 and en2 release vtune to
vdd when the bank is idle.

3.2.1 Temperature and supply
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The cutoff follows gm / C, and gm = (gm/ID)_pair I_tail / 8. The bias pair sits in moderate
inversion, so its I R grows more slowly than UT, while the OTA pair's gm/ID falls almost as
1 / UT, and the resistor's own coefficient (+0.05 %/K) adds to the fall. The pair's gm/ID
falls faster at the low density of the 4 kHz setting than at 10 units, so the settings
drift differently. The supply reaches the gm only through small terms: the pair's VSD
follows vdd / 2, and the bank units' drains and the self-cascoded copies' drains move
little. The table gives the drift of the untrimmed cutoff from the ac bench at the locked
corners, at ss, 70 C, 1.62 V and ff, 0 C, 1.98 V (signoff/extremes.toml) and at ss, 0 C,
1.98 V (signoff/crossings.toml), S+E.

==========================================  =========  =========  =========
Figure                                      4 kHz      10 kHz     20 kHz
==========================================  =========  =========  =========
ss, 0 to 70 C at 1.62 V                     -4.9 %     -2.2 %     -0.5 %
ff, 0 to 70 C at 1.98 V                     -4.2 %     -1.2 %     +0.2 %
ss, 1.62 to 1.98 V at 0 C                   +1.4 %     +1.7 %     +1.5 %
==========================================  =========  =========  =========

The untrimmed cutoff then ends its window at slow silicon hot at 1.62 V and fast silicon
cold at 1.98 V, 3052 and 4908 Hz in the 4 kHz setting, where the 0.5 um pair and plain
copies gave 2932 and 5195 Hz (doc/failures.rst, 1.37).

3.3 Reference
~~~~~~~~~~~~~

The divider is 2 x 16 res_high_po segments, 4.8 MOhm nominal. The buffer is a five-transistor
follower with an NMOS pair and a tail of four unit sinks (about 120 nA at typical), loaded by a
1 pF MIM capacitor for phase margin. In power-down the bypass gate connects the tap to vcm,
the mirror gate is pulled to vdd and the divider alone drives vcm.

3.4 Biquads
~~~~~~~~~~~

C1 and C2 are arrays of one equal MIM unit of at least 20 um square, written by
tools/biquads.py. Ceq is about 20 pF, so the MIM units are 25.81 to 36.5 um square (30 and
7, 10 and 5, 7 and 21 units). The unit side is solved from Ceq, so the counts set Q to
within about 1 %. The counts and each stage's Ceq (19.86, 19.24 and 19.81 pF) come from
the minimax of the passband shape of section 3.1.2, which takes in the OTA's mirror phase.
The 2 pF load is part of C2 of biquad_high_q.

3.5 Layout of biquad_high_q
~~~~~~~~~~~~~~~~~~~~~~~~~~~

biquad_high_q is drawn by tools/layout/biquad_high_q.py with gdstk. The OTA is one
function of the script and is placed twice, each time as one row of devices under its own
met2 channel, and its own nets (tail, left, right, flip, cmidl, cmidr) take the OTA's
number. Each side of
the input pair is six two-finger units that share their drain, over two strips ordered
ABBABA and BAABAB, with an off dummy at both ends of each strip, so both sides share one
centroid and each has two units beside a dummy. The pair sits in an lvtn well tied to the
tail. The tail is one strip of two 3/16 fingers.

The eight loads and the two copies are 1.25/16 units in one NMOS row, ordered L R L R C D
L R L R between two off dummies, where L and R are the left and right loads, C is the left
copy xcl1 and D the right copy xcr1. The right half of the row is the left half mirrored
with the sides swapped, and each copy stands exactly at the centroid of its own four loads,
so a linear gradient leaves both copy ratios at 1/4. The PMOS mirror is one strip of four
5/4 fingers ordered D O O D (D the diode xmd, O the output xmo), which share their sources
and drains, with an off dummy of the same size at each end. The copies' two 4/2
self-cascodes stand side by side in a strip of their own after the loads, between off
dummies.

The hold switches stand first in the second row, so the hold and run lines are a few um
long and never run beside c1 or the MIM array, and vss tracks separate c1 from out in both
rows. The 28 MIM units (7 of C1, 21 of C2) sit in a 3 by 11 grid inside a ring of dummy
units with both plates on vss. C1 takes the centre unit and three point-symmetric pairs,
and the five spare positions are dummies chosen with a zero first moment about the centre,
so C1 and C2 share one centroid. A vss met4 strap runs between the C1 and C2 top-plate
straps in every gap. The top plates are joined by a cross of via3 under a narrow met4
strap, because Magic counts met4 over capm as capacitance to the bottom plate, which the
top plate shields in silicon. Every port is labelled on met3, and vss on met1 over a p-tap.

The block's bounding box is 394.4 by 209.0 um (82431 um2). It passes the KLayout and
Magic DRC and matches its schematic in LVS, and the planted fault that joins one C1 unit
to the out strap is caught by LVS. The extracted block (capacitance only) gives the Q below
over its design value of 1.932, the worst of the three settings at each corner
(``signoff run signoff/biquad_high_q.toml``).

=========  ==============
Corner     Q over design
=========  ==============
Typical    0.980
Slow       0.969
Fast       0.988
=========  ==============

3.6 Behavioural model
~~~~~~~~~~~~~~~~~~~~~

model/ota_model.va is the OTA as a weak-inversion pair, I = copy itail tanh(vd / (2 n UT)),
through one pole for the mirrors' excess phase, with its output conductance and pin
capacitances. The tail current rolls off as the inputs near vdd and the output copies as
the output nears a rail, both as logistic curves whose knee and width are fitted from
operating points of the OTA. model/drift_sieve_model.sp builds each biquad from two of
them and C1 and C2, which are the node totals of the biquad's netlist at the corner (MIM
units and wiring, the extracted netlist for biquad_high_q).

tools/model_bench.py is the model bench. It simulates the OTA with the control, bias,
bank and reference of each setting, measures the kit's MIM units at the corner, writes the
model's parameters, and runs the model's .ac and the transistors' .ac of the macro. It
prints the cutoff error of each setting. The large-signal knees are taken in the 10 kHz
setting and used in all three, which keeps the bench under a minute a corner.

3.7 Control logic flow
~~~~~~~~~~~~~~~~~~~~~~

tools/control_flow.sh runs the stock OpenROAD flow on rtl/control.sv with the settings in
flow/control/. The project's own mapping (flow/control/synth.tcl) is the flow's synthesis
step, so each output keeps its own buffer and no mux or xor cell is used, because pd_n
does not force those while a setting pin is unknown. Port buffers are off, since the
outputs are already buffered and more cells would only add power-down leakage. The flow
repairs at the slow and fast Liberty with a 5 % derate, and tools/flow_bench.sh times the
routed block at each of them alone and counts the routing violations.

4. Budgets at typical
---------------------

The figures below come from the schematic with biquad_high_q extracted, at tt and 27 C in
the 20 kHz setting (ota_gm at 1.62 and 1.98 V, supply and powerdown at 1.8 V).

=======================================  ==============================
Item                                     Value
=======================================  ==============================
Bias core current, each branch           72 nA
OTA tail current, 10 units               1062 to 1066 nA
OTA gm                                   2.39 to 2.42 uS
gm R (OTA gm times the bias resistor)    3.12 to 3.17 from 1.62 V to 1.98 V
Supply current, whole macro              11.09 uA
Power-down current                       0.38 uA
=======================================  ==============================

5. Verification
---------------

Every row of the specification is a bench of the whole macro on transistors: the input is
driven through 10 kOhm, the setting and power-down pins through 1 kOhm with 10 ns edges,
and the output carries the 2 pF load. The benches are plain ngspice decks in benches/, and
signoff supplies the corners, the mismatch samples and the leaf cells. biquad_high_q is a
listed cell with its layout, so every bench of the macro simulates its extracted netlist
(capacitance only), and its estimated wire loads are gone from the schematic.

A bench judges the circuit against a level that does not come from the same transient. The
wake rows compare the output with its level in a run of its own that starts from the
running operating point, which must lie within 20 mV of the input pin. The start-up rows
compare vbn with its level at the running operating point. The power-down bench enters
power-down from a running state.

The stability bench takes Q on the macro itself, with the extracted biquad_high_q, and
prints both the largest and the smallest stage Q over design, so a rising and a collapsed
Q each fail a row. The drawn block exposes no node inside its follower loop, so the loop
gains are taken on a second macro built from the schematic probe copies of the biquads
(benches/probes.inc, written by tools/biquads.py), whose loops open at fb and fbi. OTA1's
input fbi then reaches the stage output through 1 TOhm against 1 F, which holds the
integrator, so each follower loop starts near 0 degrees. Below about 100 Hz the held loop
is not an integrator, and at ss with low passives the unwrap started a turn high, so the
phase at crossover is folded into (-360, 0] degrees before the margin is taken. The
settings, the drive, the injection and the held integrators are switched by alter, so the
netlist is parsed once a run and every setting of a mismatch sample sees the same draw.
Under the kit's mismatch switch the bench takes Q alone, because no row judges the loop
gains over mismatch and they would take three quarters of the run: the phase margin is
judged at the three corners only.

The step bench (benches/step.sp) wakes the macro from power-down and applies a 20 mV
input step 1.2 ms later. Each stage is judged against its own level before the step plus
the step, six cutoff periods on, so a filter that never starts, or a pole pair in the
right half-plane, leaves a residue. The planted fault tests/faults/rhp_biquad.patch wires
both OTAs of biquad_mid_q with their inputs swapped, which turns its damping negative while
its DC gain stays +1, and CI checks that it fails step_decay (419 to 9134 % over the three
corners in CI, against 0.28 to 1.33 % clean).

The coupling bench (benches/coupling.sp) builds the macro from its blocks and adds 5 fF from
the input and from the outputs of biquad_low_q and biquad_mid_q to the output, the budget
that the drawn top level must keep. A copy with a dead bias reads 0.02 dB there.

The model bench compares the model's cutoff with the transistors' in the same corner and
run, so a model that drifts from the circuit fails it. It was run once on a model whose
tanh had lost its factor 2, and read 112 % against the 3 % row. The planted fault
tests/faults/output_copy.patch draws the OTA's right copy as two load units in the
schematic and the layout, a copy ratio of 1:1/2 on the right against 1:1/4 on the left.
CI checks that it fails the 4 kHz cutoff row (4311 to 6333 Hz over the corners). The
model's own cutoff moves with it, by +47 % against the transistors' +34 % at slow, because
the patched OTA settles with its pair off balance and the model has no offset, so the
model rows fail too (9.7 % at slow; doc/datasheet.rst, section 10.4). The same copy
leaves the output 79 to 107 mV under the input, so offset_low fails on it.

The offset bench judges the output's DC level against the input pin's in every setting, by
an operating point of the running macro. It prints signed figures, which signoff is told
to take as printed. The flow bench was run
once with a 10 ns virtual clock and read -30.8 ns of setup slack.

The two benches behind the datasheet's curves were each run once on a broken copy.
wake_trace, with the start-up kick disabled (tests/faults/kick_disabled.patch), ended 0.1 mV
above mid-rail in every setting against the 50 mV input. noise_density, with the OTA's PMOS
output device deleted so that the schematic stages stick at a rail, read 159, 194 and
225 uVrms in the three settings against 127, 132 and 119 uVrms.

The benches changed with the cascode-bias split and the reset-free switching were run on
broken copies as well (signoff sim on a patched copy, schematic with the extracted
biquad_high_q, typical unless named). The ac bench fails the 4 kHz cutoff row under
tests/faults/output_copy.patch in CI and the shape row under tests/faults/mirror_width.patch
(0.85 dB at typical on the symmetrical OTA). The stability bench, with 20 pF on the right load node of every schematic
OTA, read a phase margin of 58.8 deg, q_ratio 1.81 and 1.78 to 1.79 over two mismatch
samples, against 83.5 deg and 1.011, so phase_margin, q_ratio and q_ratio_mismatch fail;
5 pF moved them to 79.4 deg and 1.19 and failed none. bias_headroom, with the vtune
master pair twelve times wider, read master_vsd_ut 2.32 at fast against 5.87. ota_noise
prints ota_pct, the share of the output noise that its groups explain: 99.997 % clean on
the symmetrical OTA and 42.1 % with 10 MOhm in series with the left copy's gate, a device
it does not list. ota_phase, which reads the symmetrical OTA's devices, gave a pole of 52
to 65 w0 clean and 24 to 27 w0 under tests/faults/mirror_width.patch (typical, schematic,
0.5 um pair). Its DC gain, which takes the self-cascode into the copy's output resistance,
reads 1682 to 2596 at typical and 337 to 521 on a copy whose cascode gates are on vdd.

signoff/extremes.toml runs the ac bench at ss, 70 C, 1.62 V and at ff, 0 C, 1.98 V. It was
run on the macro with the 0.5 um pair and plain copies before the repair of
doc/failures.rst, 1.37, and every row missed there (2932 to 5195 Hz in the 4 kHz setting).

The bias_headroom bench judges the resistor-side pair device xm2 alone, by its own VSD in
UT. The diode xm1 always has its VSG across it, and only the drain of xm2 is set by the
cascode reference. A copy whose cascode gate sits 150 mV above its reference
(tests/faults/cascode_reference.patch) leaves xm2 with 8.1 and 14.3 UT at typical and slow,
and at fast the bias loses its running point (0.002 UT, and the startup bench reads
9999 us there), so the row fails at fast. With a shift of 100 mV the bias still runs at fast
and the bench reads 3.5 UT.

The wake bench wakes the macro with its input 50 mV above mid-rail and again 50 mV below,
and each setting's figure is the later of the two wakes. In the step bench the input rests
50 mV above mid-rail with a 20 mV step up, then 50 mV below with a 20 mV step down, and
every stage is judged against its own level before the step plus the signed step. Both
benches switch the settings, the input and pd_n by alter, so the netlist is parsed once.
The input above mid-rail gives the later wake at typical and slow, by up to 30 us, and the
input below it at fast, by up to 56 us. With the start-up kick disabled
(tests/faults/kick_disabled.patch) both benches fail in every setting.

The noise bench takes the 4 kHz setting after the 20 kHz setting in the same run, switched
by alter. The noise_density bench, which switches by alterparam and a reset, reads the same
88.8 uVrms in the 4 kHz setting at typical. The thd bench prints the second and third
harmonics beside the THD. With the 0.5 um pair the second harmonic set the THD at 100 mVpp
and grew over the cascade (about -64 dBc after biquad_low_q, -59 dBc after biquad_mid_q
and -58 dBc at the output at typical, from a run that saved the stage outputs); with the
1 um pair the project row thd_low is met at every corner (section 3.1.3). The noise bench
was run on a copy whose biquad_low_q reaches its first OTA
through 1 GOhm, as a nearly open via would, and the thd bench on a copy whose OTA output
mirror is drawn 1:2, which puts the pair off balance.

The thd_sweep bench repeats the thd bench's measurement at 100 to 500 mVpp, and at 600 and
700 mVpp while THD stays under -40 dBc, with the amplitude switched by alter.
tools/thd_sweep.py (`make thd-sweep`, outside CI) runs it and the noise bench at the three
corners and writes the records in build/records, from which tools/plot_datasheet.py draws
doc/thd_amplitude.png. The amplitude at -40 dBc is interpolated linearly between points,
and the dynamic range is that amplitude in rms over the 20 kHz setting's output noise at the
same corner. At slow the third harmonic limits the swing (-41.6 dBc at 400 mVpp against
-56.3 dBc for the second), and the -40 dBc point is 432 mVpp against the 380 mVpp target.

The figures of these benches are listed below, from ``signoff run
signoff/drift_sieve.toml`` and ``make thd-sweep`` (S+E). The broken copies were run at
typical unless named, on the schematic with the first cut of the symmetrical OTA (2.5/16
units in series copies), and were not run again on the present OTA.

========================  =======  =======  =========  ===================================  ===========
Figure                    Typical  Slow     Fast       Broken copy                          Broken
========================  =======  =======  =========  ===================================  ===========
pair_vsd_ut               13.8     20.6     6.8        cascode gate 150 mV high, at fast    0.002
t_4k_us                   639      788      540        start-up kick disabled               2500
t_10k_us                  275      358      220        start-up kick disabled               2500
t_20k_us                  151      211      116        start-up kick disabled               2500
settle_pct                0.63     1.33     0.28       start-up kick disabled               101
out_uvrms                 77.6     76.5     72.4       1 GOhm into biquad_low_q             484
out_4k_uvrms              88.8     80.4     101.5      1 GOhm into biquad_low_q             295
thd_dbc, 100 mVpp         -66.0    -63.4    -69.5      output mirror 1:2                    -49.1
h2_dbc, 100 mVpp          -67.5    -66.1    -70.9      output mirror 1:2                    -49.1
h3_dbc, 100 mVpp          -72.1    -66.9    -78.2      output mirror 1:2                    -75.8
-40 dBc point, mVpp       566      432      over 700   output mirror 1:2                    275
Dynamic range, dB         68.2     66.0     over 70.7
========================  =======  =======  =========  ===================================  ===========

6. Tuned mode
-------------

6.1 Method
~~~~~~~~~~

With tune high the macro holds each setting's cutoff to the 1.024 MHz clock. A master of
six copies of the filter's OTA, on the filter's vtune, integrates a small input into a
reference capacitor through an active integrator, and a successive approximation over an
8-bit code scales the OTA tail current until the integrated swing over a fixed number of
clock periods equals a threshold. The code is found at every wake with tune high, then
frozen, and the master, integrator and comparator are switched off.

The trim scales the tail current of every OTA through the vtune master. The master's four
3/16 tail units set vtune so that two OTA tails carry the bank current. In the tuned mode
the gates of two of the four units are switched from vtune to vdd, and an 8-bit binary
array of PMOS units on vtune is switched into the master node, so the master holds a tail
of 1 + c d OTA tails and each OTA tail carries 2 / (1 + c d) of its untrimmed current.
With tune low the array is off and the two units' gates are on vtune, so the current path
is the untrimmed one exactly, with only a switch added on a gate line. The trim acts on
vtune and not on vbn, because vbn carries the gates of the whole bank and settles with a
time constant of 8.2 us at typical (a 5 % current step), against 0.32 us for vtune in the
20 kHz setting and 0.77 us in the 4 kHz setting. A successive approximation over vbn
would spend about 24 time constants, 200 us, on settling alone.

Each trial runs in two phases of N = 5 clock periods. The master's inputs take the taps
t+ and t- of a divider (t+ - t- = dV = vdd / 180, 10 mV at 1.8 V) in one polarity and
then in the other, and the integrator's capacitor Cref is turned over between the phases,
so the charge of both phases adds and the master's offset, the integrator's offset and
every switch charge that repeats in both phases cancel. The master's output goes to the
integrator only during the N periods and to vcm in between, so the polarity change
settles before its current is counted. The polarity is back at the first one for the
decision, so the master's current into vcm, and with it vcm, is the one of the
auto-zero. The integrated swing is 2 gm_m dV N T / Cref. A differential comparator
auto-zeroes at the end of the integrator's reset, and at the end of the second phase a
step of vdd on the selected threshold units Ct against the input capacitor Cc sets the
threshold gamma vdd with gamma = Ct / Cc. The tuned gm is then

    gm_m = gamma Cref f_clk / (2 beta N),   beta = dV / vdd

so vdd cancels, and the cutoff follows f_clk times ratios of MIM capacitance and of
res_high_po.

Each setting is tuned on its own units. The master sits on the selected setting's vtune,
and Ct is an array of 1, 2, 4 and 8 units whose plates are driven by the bank enables, so
gamma is 2, 5 or 10 units of Ct as the bank is 2, 5 or 10 units.

6.2 Blocks
~~~~~~~~~~

The tuned mode adds these blocks. Every one of them is off with tune low and in
power-down, and draws no current there.

============  ===================================================================  =====================================================
Block         Function                                                             Ports
============  ===================================================================  =====================================================
trim          Gate switch of the master's second tail, 8-bit PMOS array on vtune   vtune top half tm trimb7 .. trimb0 vdd vss
master        Six ota copies, input polarity, vtune and output switches            vtune vcm tp tn vg men pol intg vdd vss
taps          res_high_po divider of 20 kOhm units, t+ and t- about vdd / 2        tp tn men vdd vss
integrator    Two-stage op-amp on vbn, Cref with reset and turn-over switches      vg iout vcm vbn men rst ca cb vdd vss
comparator    Six auto-zeroed differential stages, Cc and the Ct array             iout thr3 .. thr0 az1 az2 men vbn comp vdd vss
tuner         The four blocks above                                                vtune vcm vbn men pol intg rst ca cb az1 az2 thr3 .. thr0 comp vdd vss
control       Setting decode, tuning sequence, code register, clock gate           section 6.7
============  ===================================================================  =====================================================

6.3 Trim range and step
~~~~~~~~~~~~~~~~~~~~~~~

The crossings need 0.716 to 1.543 of the unit current and mismatch adds its 3 sigma, so the
range is 0.62 to 1.75 at least. Every bit is built from one 0.48/20 unit, in parallel for
bits 4 to 7 (1, 2, 4 and 8 units) and in series for bits 3 to 0 (2, 4, 8 and 16 units), so
the bits stay binary whatever the unit carries. The unit lies in the kit's narrow-width
bin, which carries 1.9 times its W/L share of a 3/16 tail unit at the 20 kHz setting's
density and 3.3 times at the 4 kHz setting's, so d is 0.0074 OTA tails in the 20 kHz
setting and 0.014 in the 4 kHz setting. The trim block bench (benches/block/trim_tb.sp,
typical) gives the ranges and steps below.

=========================================  ===============  ===============
Figure                                     20 kHz setting   4 kHz setting
=========================================  ===============  ===============
Current at code 0, over the untrimmed      1.994            1.997
Current at code 100                        1.150            0.834
Current at code 255                        0.618            0.355
Largest step within 0.62 to 1.75           0.63 %           0.99 %
=========================================  ===============  ===============

The successive approximation keeps a trial bit when the integrated swing still exceeds
the threshold (gm too high, more code). A code of 0 or 255 means the range was not
enough, and the tuned row fails.

6.4 Sizes
~~~~~~~~~

The master bench (benches/block/master_tb.sp, typical) gave gm_m = 16.47 uS in the 20 kHz
setting and 2.466 uS in the 4 kHz setting at code 100, within 1e-4 of six times one OTA on
the same vtune, with the 0.5 um pair; it was not run again with the 1 um pair. Cref is ten
MIM units of 386.4 fF (3.864 pF), and Cc is 50 units of one 40 fF unit. Ct is 1, 2, 4 and
8 such units, with a quarter unit more in the 4-unit group and three quarters of a unit
more in the 8-unit group, so gamma is 0.04, 0.105 and 0.215 in the three settings and the
threshold swing 72, 189 and 387 mV at 1.8 V. The taps are 20 kOhm units, arms of 89.5 and
a middle of one built of 16, so beta = 1/180. In the macro at typical the integrated swing
was 35 mV a phase in the 4 kHz setting at the untrimmed current with the 0.5 um pair, as
the arithmetic gives, so the balance sat at about 1.04 of the untrimmed current.

Cref and the part units of Ct are the centring knobs. With the 1 um pair and the
self-cascoded copies the tuned 4 kHz cutoff came out 4.8 % above a fifth of the 20 kHz
one, against 3.8 % before, and the three settings could no longer share one centre inside
the crossings' 5 % (doc/failures.rst, 1.38). Cref is 3.1 % under the 3.988 pF that centred
the 0.5 um pair, which lowers every tuned cutoff, and the part units raise the 10 and 20
kHz settings' thresholds by 5 and 7.5 % against the 4 kHz one. The static relation of the
master's gm to the filter's cutoff differs by only 0.5 % between the settings (model
bench), so the part units trim an error of the tuning transient whose cause was not found.

6.5 Error budget
~~~~~~~~~~~~~~~~

The terms below add to the tuned cutoff's error. Figures are from arithmetic unless a
bench is named.

=========================================  ===============  =========================================================
Term                                       Budget           Figure
=========================================  ===============  =========================================================
Code step, rounded                         1 % a step       0.34 to 0.99 % a step at typical (trim bench); up to
                                                            1.10 % at the sf, ss and fs MOS corners (one run each)
Clock                                      +-1 %            +-1 %, straight into gm
Settings' ratio                            +-1 %            Ct units 2 : 5.25 : 10.75 against a tuning error of 4.8 %
                                                            between 2 and 10 units (section 6.4); 0.074 % sigma for
                                                            two units; the OTA mirror lag at w0, about 0.3 %
Master against filter, 3 sigma             2 %              2.12 % at 10 units (1.73 % an OTA, measured, over six
                                                            copies), 2.94 % at 2 units (2.40 % an OTA)
Linearity                                                   tanh of the master pair at dV = 10 mV, 0.68 % at typical
                                                            and 0.45 to 1.08 % over temperature, n and vdd, so -0.23
                                                            to +0.40 % about the centred value
Residual offsets                                            master: Vos^2 / (2 n UT)^2 = 0.03 % at 1.1 mV; integrator
                                                            and comparator: cancelled
Master noise                                                0.3 % sigma a decision in the 4 kHz setting
Cref against the filter's units                             +-0.7 % over the MIM corners (14 um against 25 to 35 um)
Mirror lag                                                  +-0.5 % over corners and crossings
Leakage                                                     0.2 pA into vg at ff, 70 C (master bench)
Tuned cutoff, nominal                      +-5 %            tuned bench, section 6.10
Tuned cutoff, 3 sigma                      +-7.5 %          tuned bench over 16 samples, 4 kHz setting
=========================================  ===============  =========================================================

6.6 Master and filter mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The OTA's gm has a sigma of 1.55 % at 10 units and 1.98 % at 2 units by arithmetic, and
1.73 and 2.40 % measured (section 3.1.1). Six copies give 0.71 % and 0.98 % for the
master's mean from the measured figures. Six copies keep the tuned bench's mean supply from
bias_ok to ready in the 20 kHz setting at 19.8 uA at typical, under the project's 20 uA
limit on it. By arithmetic the plan's nine would take it over.
The untrimmed cutoff has a sigma of 1.32 to 1.97 %, of which the shared draw of bias and
bank takes most. Tuning removes the shared draw and adds the master's.

6.7 Sequence and timing
~~~~~~~~~~~~~~~~~~~~~~~

tune passes a latch while the macro is not running (in power-down and during the power-on
reset) and is held once it runs, so a supply ramp with pd_n high takes tune as well. With
tm high the gated clock starts once the bias runs (its start-up node kick high), and
control waits 160 periods for the bias and bank to settle, which took 131 us to 1 % at
ss, 0 C. Each trial is 30 periods.

======  ==================================================================
Period  Action
======  ==================================================================
0       trial bit set, integrator reset, comparator auto-zero, master to vcm
10      integrator reset released
11, 12  first and second comparator stages released
12-16   phase 1, master into the integrator
17      master to vcm, input polarity reversed, Cref disconnected
18      Cref reconnected turned over
23-27   phase 2, master into the integrator
28      master to vcm, polarity back, threshold step on the selected Ct units
29      comparator settles, its output is taken at the next edge
======  ==================================================================

The code changes at period 0 and phase 1 starts 11.7 us later. Tuning takes 8 x 30
periods, 234 us (237 us with the clock 1 % slow), from the end of the wait. Then ready
rises, the master and its blocks are switched off and the clock gate closes. The filter
runs during tuning.

6.8 Supply and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~

While tuning in the 20 kHz setting the master adds 6 x 1.3 uA, the taps 0.5 uA, the
integrator 0.96 uA and the comparator 1.09 uA. The clock gate is one
sky130_fd_sc_hd__dlclkp cell and the only load on clk. In power-down and after tuning its
enable is low, and only its clock input and latch toggle.

6.9 Power-on
~~~~~~~~~~~~

A power-on reset comes from the bias's start-up: its kick node is low until the core runs
and in power-down, and two inverters make it bias_ok. Until it is high the capacitors are
held at vcm, the code register holds unity and the sequence is reset. After a supply ramp
the capacitors start at 0 V, and the 4.8 MOhm reference divider alone takes about 0.5 ms
to charge them, so the power-on settling misses 1 ms in the 4 kHz and 10 kHz settings
(power-on bench). A 40 kOhm precharge divider on vcm while pd_n was high and the bias not
yet running met it at typical, but it also acted at every wake and took the locked wake
row to 1087 us at slow, so it was taken out (doc/failures.rst, 1.36).

6.10 Views of the logic in the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routed control is 151 cells and about 1500 transistors, and as transistors it took
85 % of a macro run (the wake bench went from 2 to 25 minutes at one corner). The benches
therefore include the routed netlist as XSPICE digital models (build/control/control_xspice.sp,
written by tools/control_spice.py from the same netlist, each cell a d_lut of its Liberty
function, the flops d_dff and the latches d_dlatch, with bridges at vdd on the ports), and
clk is a digital node there, driven by a 1.024 MHz digital source, because its only load
is the clock gate. The supply and power-down benches include the routed netlist as
transistors and run the clock through 1 kOhm with 5 ns edges over the window that the
current is taken from. The bench tuned_gates (outside CI, because it takes longer than
the whole tuned bench) runs the 20 kHz tuning at typical with the transistors and the
analog clock, and its code must equal that of the digital models. It does not yet: the
transistor run raised ready 7 us after the bias ran and left code 16 against 127, and the
cause was not found (signoff/pending).
