.. ------------------------------------------------------------------------------
.. clamp.rst  Vout shunt clamp, second cut
.. ------------------------------------------------------------------------------

==========================
Jabrect Vout shunt clamp
==========================

1. Design
=========

The clamp bounds Vout when the array delivers more than the load takes, at 0 dBm and across the
charge steps of a regrouping. Two long diode-connected sg13_hv PMOS (0.5u/8u) pass a small current
into an rhigh sense resistor of about 18 Mohm. The sense node drives a 1u/1u sg13_hv NMOS against
a 12 Mohm rhigh pull-up from Vout, and that node is the gate of a 40u/0.45u sg13_hv PMOS shunt from
Vout to vss. A 0.15 pF cap_cmim from the sense node to the shunt gate compensates the loop. No
logic rail is used, so the clamp works during a cold start.

The gain stage is what lets one stack meet both targets. Without it the shunt's current follows
the stack's own exponential, so the knee spans several hundred millivolts at each corner, and the
corners move it by 0.6 V more. With it the shunt goes from off to 0.5 mA within about 40 mV, so
the stack can sit high enough to leak little at ff_hot.

The bench breaks the loop at the shunt gate. The sense network (``jab_clamp_sense``) and the shunt
(``jab_clamp_shunt``) are subcircuits of their own in the block's file for that reason, and the
block itself is only the two of them joined.

2. Results
==========

The figures below are from the schematic. The dc figures come from the design bench, which sweeps
Vout through 10 ohm (``make support-clamp``, that is ``signoff sim benches/design/support.toml
support_clamp --corner tt,ss_cold,ff_hot -j 2``, 22 December 2026).

========= ============ ============ ============ ============ ============
Corner    I at 1.2 V   I at 1.6 V   I at 1.8 V   V at 1 uA    V at 0.5 mA
========= ============ ============ ============ ============ ============
tt        1.06 nA      9.35 nA      15.6 nA      2.132 V      2.181 V
ss_cold   0.14 nA      4.39 nA      8.86 nA      2.320 V      2.357 V
ff_hot    6.53 nA      22.4 nA      53.7 nA      1.866 V      1.951 V
========= ============ ============ ============ ============ ============

The targets are 2.4 V at 0.5 mA at ss_cold, and a leakage under 5% of the 1 Mohm load current at
the sens_2x4 Vout at ff_hot. The first is met by 43 mV. sens_2x4 at ff_hot was 1.580 V in the CI
run of b64dbfc, where 5% is 79 nA against 22 nA here, and the leakage stays under 5% up to a
Vout of 1.8 V (3.0%).

The phase margin comes from the clamp bench, ``benches/clamp.sp`` (row clamp_stability, ``signoff
sim signoff/jabrect.toml clamp --corner C``, 22 December 2026). Vout carries the reservoir and the
array with rf grounded, in 8x1 and in 1x8, and the bench feeds 10 uA, 100 uA and 0.5 mA into it.
The worst case is at 10 uA in 1x8 at every corner.

========= ================ ================ ================ ============
Corner    Vout at 10 uA    Crossover        Loop gain (dc)   Margin
========= ================ ================ ================ ============
tt        2.145 V          83.7 kHz         20.3 dB          69.8 deg
ss_cold   2.328 V          77.5 kHz         22.9 dB          69.9 deg
ff_hot    1.889 V          79.9 kHz         15.2 dB          72.9 deg
========= ================ ================ ================ ============

The margin is computed by ``benches/common/loop_pm.spice``, whose tests in
``tests/tools/test_loop_pm.py`` run it on two-pole loops of known margin.

3. Design failures
==================

3.1 Plain stack, two targets apart
----------------------------------

The first cut's clamp (two 1u/4u PMOS diodes over 6 Mohm, driving a 200u/0.5u NMOS shunt) needed
2.53 V for 0.5 mA at ss_cold and leaked 698 nA at 1.6 V at ff_hot (``make support-clamp`` on that
cut, 22 December 2026). A sweep of the same topology by hand (two and three diodes, 1u/1u to
0.5u/10u, 1.5 to 18 Mohm, 200u and 800u shunts, scratch decks at ss_cold and ff_hot that were not
kept) found no sizing with both under 2.4 V and under 80 nA. Where one was met the other missed
by 0.3 V or by two decades. The cause is the soft knee described in section 1. The fix is the gain
stage.

3.2 Margin of the first loop
----------------------------

The first cut's clamp loop had 24.1 deg at tt, 23.2 deg at ss_cold and 26.2 deg at ff_hot at
10 uA (the clamp bench on that cut). The gate node of the 200u shunt behind 6 Mohm and the Vout
node with the reservoir formed two poles near 1 MHz. With the gain stage and no compensation the
margin was near 25 deg again. A capacitor from the shunt gate to Vout or from the sense node to
vss made it worse. The Miller capacitor from the sense node to the shunt gate splits the poles,
and 0.15 pF gives about 70 deg.

3.3 Shunt on during start-up
----------------------------

A trace of the stress run at tt (``doc/top.rst``, section 4.5) found the clamp sinking 131 of the
array's 144 uA at a Vout of 1.9 V while Vout rose at 0.24 V/us, against 15.6 nA at 1.8 V at dc.
The shunt gate hangs on the 12 Mohm pull-up with the shunt's own gate capacitance, the Miller cap
and the pull-up's distributed capacitance, a time constant of a few microseconds, so on a rising
Vout the gate trails by several hundred millivolts and the shunt turns on.

A 0.6 pF cap_cmim from Vout to the gate was tried, with the Miller cap raised to 0.33 pF to keep
the margin (63.3 deg at ss_cold, against 41.3 deg with the 0.15 pF cap). startup_8x1 went from
3.83, 4.996 and 3.74 us (tt, ss_cold, ff_hot, CI run of the second cut) to 3.48, 4.95 and 2.79 us,
and cold_start from 3.24, 3.67 and 3.38 us to 2.21, 3.11 and 1.97 us. But the stress run then
missed device_stress at ss_cold with 102.4% (stage 1's rf diode, drain to source), against 91.9%
before, and the deepest dip grew from 0.37 to 0.68 V at ss_cold (``signoff sim`` by hand, 23
December 2026, schematic). With the shunt no longer drawing during the climb at 0 dBm, the array
runs lighter and the rf swing across the first stage grows, and during a dip the bootstrapped
shunt keeps its drive instead of letting go. The bootstrap was removed. The rf swing at 0 dBm is
the limiter's to bound (limiter_targets in signoff/pending), and the shunt's draw during a climb
is listed as clamp_dynamic_draw.

4. Crossing corners
===================

Both clamp benches were run once at the crossing corners of ``benches/design/cross.toml``
(``make cross-clamp``, 22 December 2026, schematic): slow and hot (ss_hot) and fast and cold
(ff_cold) at the 1.08 V rail, and the passives against the transistors (ss_pbcs: ss at 0 C with
resistors, capacitors and bipolars at bcs; ff_pwcs: ff at 85 C with them at wcs).

========= ============ ============ ============ ============ ============
Corner    I at 1.6 V   I at 1.8 V   V at 1 uA    V at 0.5 mA  Margin
========= ============ ============ ============ ============ ============
ss_hot    9.77 nA      15.7 nA      2.081 V      2.148 V      72.4 deg
ff_cold   12.4 nA      20.4 nA      2.090 V      2.134 V      68.5 deg
ss_pbcs   5.62 nA      12.1 nA      2.441 V      2.483 V      68.4 deg
ff_pwcs   20.4 nA      516 uA       1.722 V      1.799 V      73.7 deg
========= ============ ============ ============ ============ ============

The loop keeps its margin everywhere. The resistor corner moves the knee by about 0.12 V against
the transistor corner, because the stack runs in moderate inversion at the knee current that the
18 Mohm sense resistor sets, so its voltage follows that current's square root. At ss_pbcs the
clamp needs 2.48 V for 0.5 mA, 83 mV over the 2.4 V target, and at ff_pwcs it starts near 1.72 V.
Neither is a row: vout_max allows 3.0 V, and a Vout above 1.72 V at ff_pwcs is far above the
1.0 V of sens_2x4. The stress bench was not run at these corners. A stack in weak inversion would
follow the resistor only logarithmically. In a sweep of wider stacks by hand (two and three
diodes from 0.5u/2u to 4u/1u, scratch decks that were not kept), every such sizing either clamped
below 1.6 V at ff_hot or needed over 2.5 V for 0.5 mA at ss_cold, so the sizing was kept.

5. Not run
==========

No transient of a regrouping step has been run with this clamp yet. The stress bench, which steps
through every grouping at 0 dBm with the divider as the only load, is the run that shows it.
