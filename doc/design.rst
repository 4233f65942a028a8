Drift-Sieve design
==================

1. Design
---------

Drift-Sieve is a sixth-order Butterworth Gm-C low-pass filter on SKY130, a cascade of
three biquads in rising Q (0.518, 0.707, 1.932). Each biquad is two equal OTAs: OTA1
compares the stage input with the stage output and drives C1, and OTA2 follows the C1
node into C2 at the stage output, so that w0 = gm / sqrt(C1 C2) and Q = sqrt(C2 / C1).
All six OTAs share one tail gate voltage (vtune), so the cutoff follows gm / Ceq with
Ceq = 12 pF in every biquad.

The tuning current comes from a PMOS beta multiplier on res_high_po and a binary bank of
1, 2, 4 and 8 unit sinks (2, 5 and 10 units for the three settings) into a vtune master.
The OTA input pairs and the bias pair are pfet_01v8_lvt devices with their wells on their
sources, so gm R is set by ln K and the cutoff tracks 1 / (R C) over temperature and supply.
A res_high_po divider with a unity buffer gives the mid-rail reference vcm. In power-down
every capacitor node is held at vcm through a transmission gate and only the divider draws
current.

The control logic is SystemVerilog synthesised to sky130_fd_sc_hd cells. Its SPICE view is
written from the gate netlist by tools/control_spice.py, so the simulated and the
synthesised logic are one design.

2. Blocks
---------

Each block is one SPICE subcircuit in cells/. The leaf blocks below are simulated from
these files in every bench.

=================  ============================================  ========================================
Block              Function                                      Ports
=================  ============================================  ========================================
ota                Symmetrical OTA, 1:1/2 output mirrors         inp inn out vtune vdd vss
biquad_low_q,      Two OTAs, MIM unit arrays, hold switches      in out vtune vcm hold run vdd vss
biquad_mid_q,
biquad_high_q
bias               Beta multiplier, re-arming start-up           vbn run vdd vss
bank               Unit sinks 1, 2, 4, 8 and vtune master        vbn vcm en3 en2 en1 en0 vtune vdd vss
cmref              Mid-rail reference (wraps cmref_core)         vcm vbn hold run vdd vss
cmref_core         Divider, buffer, bypass; feedback gate fb     vcm fb vbn hold run vdd vss
control            Decoder and power-down gating                 sel1 sel0 pd_n en3 en2 en1 en0 hold run
drift_sieve        Top level                                     vdd vss in out sel1 sel0 pd_n
=================  ============================================  ========================================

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

The input pair is pfet_01v8_lvt, 12 fingers of 10/0.5 a side. With pfet_01v8 (|VT| near
1 V) the tail has about 10 mV of headroom at ss, 0 C and 1.62 V with the input at mid-rail.
The lvt pair's gm/ID keeps rising down to 0.1 nA/um, so no practical size reaches an
inversion coefficient of 0.01. The gm/ID step between 2 and 10 units is the largest error
between the settings, so the pair is made wide (low density), and B = 1/2 halves the
current for a given gm. Short 0.5 um fingers keep the gate-to-well capacitance small.
That capacitance couples the tail's jump at wake-up into every capacitor node, and with
1 um fingers it added up to 100 mV and stretched the 4 kHz wake-up past 1 ms at the slow
corner.

Every NMOS in the loads and 1/2 copies is a composite pair, a 10/4 bottom device (40 um2,
for flicker noise) under a 20/1 top device on the same gate, so that the copies keep their
ratio while their drains move with vdd and vcm. The tail is two pfet_01v8 of 10/4.

3.2 Bias and bank
~~~~~~~~~~~~~~~~~

The beta multiplier has K = 8 (M1 four fingers of 20/1, M2 32 fingers) and R = eight
res_high_po segments of 0.35 by 142 um, about 1.2 MOhm. The lvt pair has strong DIBL, so
M2 must see the same drain voltage as the diode M1. A cascode whose gate sits two lvt VSG
below vdd holds M2 within about 40 mV of M1's VSD. Without it gm R moved from -5 % to
+10 % over the corners. The unit current I_u is 2/5 of the core current through cascoded
mirrors. The start-up kicks the NMOS mirror through a MIM-held node that is pulled to vss
whenever run is low, so every wake starts the bias afresh.

The bank's unit sinks are composite pairs on vbn (the bias diode's 2/10 device under a 2/1
top device), so the bank current does not follow vtune as vdd moves. The vtune master is a
copy of an OTA tail over both halves of an OTA pair (24 fingers of 10/0.5) with their gate at vcm, so the
master tail sees the same drain voltage as the OTA tails. Two series PMOS gated by en1 and
en2 release vtune to vdd when the bank is idle.

3.3 Reference
~~~~~~~~~~~~~

The divider is 2 x 16 res_high_po segments, 4.8 MOhm nominal. The buffer is a five-transistor
follower with an NMOS pair and a tail of four unit sinks (about 120 nA at typical), loaded by a
1 pF MIM capacitor for phase margin. In power-down the bypass gate connects the tap to vcm,
the mirror gate is pulled to vdd and the divider alone drives vcm.

3.4 Biquads
~~~~~~~~~~~

C1 and C2 are arrays of equal MIM units of at least 20 um square, written by
tools/biquads.py. The drawn Q of each biquad sits below the Butterworth Q by the factor
that the stability bench measured at typical in the 10 kHz setting, which the OTA mirror
poles and the input-pair gate capacitance on each node add. The 2 pF load is part of C2 of
biquad_high_q.

4. Budgets at typical
---------------------

The figures below come from the schematic, at tt, 1.8 V and 27 C, in the 20 kHz setting
(ota_gm, supply and vcm_load benches).

=======================================  ===========
Item                                     Value
=======================================  ===========
Bias core current, each branch           73 nA
Unit current I_u (2/5 of the core)       29 nA
OTA tail current, 10 units               250 nA
OTA gm                                   1.5 uS
gm R (OTA gm times the bias resistor)    1.70 to 1.77 from 1.62 V to 1.98 V
Supply current, whole macro              3.2 uA
Divider current                          0.37 uA
=======================================  ===========

5. Verification
---------------

Every row of the specification is a bench of the whole macro on transistors: the input is
driven through 10 kOhm, the setting and power-down pins through 1 kOhm with 10 ns edges,
and the output carries the 2 pF load. The benches are plain ngspice decks in benches/, and
signoff supplies the corners, the mismatch samples and the leaf cells. The stability bench
uses copies of the biquads whose follower loop is open at one node (benches/probes.inc,
written by tools/biquads.py), and cmref_core with its feedback gate as a port.

The final ac and stability benches will run with the extracted biquad_high_q in place at all
three locked corners, and the cutoff, stopband and Q rows will take their figures from those
runs. Until the layout exists those rows are met on the schematic only.
