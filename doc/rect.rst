.. ------------------------------------------------------------------------------
.. rect.rst  rectifier path, first-cut design record
.. ------------------------------------------------------------------------------

======================================
Jabrect rectifier path, first cut
======================================

1. Design
=========

The rectifier path holds the L-match, the RF limiter and the core of eight Dickson stages with
seven junction switch networks. Every figure below comes from the schematic (no layout exists
yet), simulated with ``signoff sim`` and the locked corners. The commands are in section 6, and
``make rect`` runs them all.

The blocks and their ports are listed in the next table.

============= ======================================================= =============================
Block         Ports                                                   Contents
============= ======================================================= =============================
jab_dickson   rf lo hi vss                                            pump and hold cap_cmim, two
                                                                      diode-connected sg13_hv_pmos,
                                                                      two substrate pnpMPA
jab_swnet     hi lo vout vss ser serb par parb                        series transmission gate,
                                                                      parallel PMOS and NMOS
jab_core      rf vout vss ser4 serb4 ser26 serb26 ser1357 serb1357    8 jab_dickson, 7 jab_swnet,
              par4 parb4 par26 parb26 par1357 parb1357                wire loads
jab_match     rfin rf vss                                             L 118 nH, R 45.2 ohm, cap_cmim
jab_limiter   rf vss                                                  cap_cmim, two stacks of two
                                                                      sg13_hv_nmos
============= ======================================================= =============================

Note that jab_dickson has a fourth port, vss, for the collectors of its substrate PNPs
(section 2.1). jab_core passes its own vss to every stage.

2. Blocks
=========

2.1 Dickson stage
-----------------

The sizes are given in the next table.

============ ===================================== ===========================================
Device       Size                                  Reason
============ ===================================== ===========================================
XCp (pump)   cap_cmim 20 x 20 um (600 fF)          about 35 times the node-a capacitance
XCh (hold)   cap_cmim 10 x 10 um (150 fF)          2 mV ripple at 0.28 uA, keeps the reservoir
                                                   ratio of DR-7 small
XM1, XM2     sg13_hv_pmos 5 um / 0.45 um, ng 2     0.78 V at 0.95 V peak at ss_cold, with
                                                   18 fF of rf-side capacitance per stage
XQ1, XQ2     pnpMPA, a 1.7 um2, ac 12 um2          p+ source, n-well, substrate of each diode
============ ===================================== ===========================================

The first cut used 10 um diodes with ng 4. They gave 0.87 V at ss_cold but 27 fF per stage once
the n-well was modelled, which put about 300 fF on rf and detuned the match, so the width was
halved.

Each rectifier PMOS has its n-well on its gate and drain. The vertical PNP of each diode is the
kit's pnpMPA with its emitter on the source, its base on the well and its collector on vss. The
emitter area is the kit's source area for the chosen width and the collector area is the n-well
with 0.62 um enclosure. The MOS junctions are given as 1e-18 m2 so that the source junction is
not counted twice (the PNP emitter stands for it, and the drain junction is shorted to the well).
The pnpMPA emitter saturation current per area is about five times the PSP junction's and its
capacitance per area about twice, so the substitution errs on the pessimistic side.

2.2 Junction switch network
---------------------------

The series transmission gate uses an sg13_hv_nmos and an sg13_hv_pmos of 225 um / 0.45 um
(W/L of 500, ng 20), with the PMOS well on hi. The parallel switches are 10 um / 0.45 um, the
PMOS with its well on vout. In 2x4 at ss_cold the gate has only one stage voltage of drive, and
at W/L of 500 it passes 85 nA at 20 mV against the 0.28 uA that is needed (section 3.3). The
series gate is therefore left at the W/L ceiling for the decision on the boosted series-line
rail, and no wider gate was tried.

2.3 Core
--------

The core wires stage 1's lo and stage 8's hi straight to vss and vout. Junction k joins hi of
stage k to lo of stage k+1, with junctions 1, 3, 5 and 7 on the 1357 lines, 2 and 6 on the 26
lines and 4 on the 4 lines. Estimated wire loads are 40 fF on rf and 4 fF on every junction node.

2.4 Match
---------

The inductor is a plain 118 nH element with 45.2 ohm in series (Q of 15 at 915 MHz), because the
PDK has no inductor model. The shunt cap_cmim is 4 x 4 um (24 fF). The array, its wire load and
the limiter supply the rest of the tank capacitance (217 to 232 fF). The first cut (130 nH and
37 fF) assumed 0.23 pF in all and resonated well below the band once the array's 300 fF was
attached, which gave a 0.39 V rf peak at tt.

2.5 Limiter
-----------

Two anti-parallel stacks of two diode-connected sg13_hv_nmos (40 um / 0.45 um, ng 8) sit on a
node of their own, coupled to rf through a 1 pF cap_cmim (26 x 26 um). The coupling is the fix of
review case 4 (section 4). The limiter misses both of its targets (section 3.4) and is still open.

3. Results
==========

3.1 One stage against rf peak
-----------------------------

One stage with lo on ground is driven from a 50 ohm source and loaded with 0.28 uA. The next
table gives the mean output over the last 0.5 us of a 3 us run (drift under 0.04 mV per 0.5 us).
The reference is the same stage without the PNPs and with the kit's own MOS junctions.

============================== ========= ========= =========
Figure                         ss_cold   tt        ff_hot
============================== ========= ========= =========
Output at 0.75 V peak (V)      0.403     0.518     0.697
Output at 0.85 V peak (V)      0.591     0.705     0.883
Output at 0.95 V peak (V)      0.779     0.893     1.070
Output at 1.10 V peak (V)      1.063     1.175     1.351
Reference at 0.95 V peak (V)   0.818     0.934     1.107
Substrate current at 0.95 (nA) -9.8      -11.7     -56.5
Input power at 0.95 (uW)       1.75      1.67      1.59
rf-side capacitance (fF)       17.7      17.4      17.1
============================== ========= ========= =========

The target of 0.5 V (design value 0.55 V) at ss_cold is reached near a 0.82 V peak.

3.2 Match Thevenin at rf
------------------------

The match drives the core in 2x4 with 1 Mohm and 2 pF on vout, and the limiter, at -10 dBm.
Two runs, open and with 20 kohm added on rf, give the fundamental phasors of the rf voltage and
of the current into the load. The match's Thevenin source follows from them. The open-circuit
peak is given with the load's susceptance moved into the source, and the detuning is the ratio
of the remaining susceptance to the source conductance.

==================================== ========= ========= =========
Figure                               ss_cold   tt        ff_hot
==================================== ========= ========= =========
rf peak, loaded (V)                  1.127     1.137     1.072
rf negative peak, loaded (V)         -1.019    -1.029    -0.980
Open-circuit rf peak (V)             1.419     1.439     1.456
Source resistance (kohm)             4.84      4.99      5.18
Load resistance, array + limiter     14.7      15.7      12.7
(kohm)
Load capacitance (fF)                232       223       217
Detuning                             0.065     0.072     0.133
==================================== ========= ========= =========

The rf peak holds above 0.95 V at every corner, including the band edges with the capacitor
corners. Note that the load resistance is low, mostly because of the n-well loss of the stages
(section 2.1) and the limiter.

3.3 Series junction in 2x4
--------------------------

jab_swnet is held at the 2x4 point of DR-2 at ss_cold: hi at 0.5 V, lo below it, vout one stage
above lo, ser and par low, serb and parb at vout, every node fed through 1 kohm or 10 kohm. The
results are given in the next table.

====================================================== =========
Figure (ss_cold)                                       Value
====================================================== =========
Current at 20 mV across the gate (nA)                  85.4
Current at 50 mV (nA)                                  130
Current at 100 mV (nA)                                 149
Current at 200 mV (nA)                                 167
W/L for 0.28 uA at 20 mV, scaled linearly              1640
serb above vout for 0.28 uA at 20 mV (V)               0.129
====================================================== =========

The gate saturates below 0.28 uA, so at W/L of 500 no drop passes the group current at ss_cold,
and the W/L needed is over three times the ceiling. The PMOS carries nearly all of it (83 nA of
the 86 nA). With serb lifted 0.13 V above vout the same gate passes 0.28 uA within 20 mV.

3.4 Limiter
-----------

The limiter is simulated with the match and the core. At 0 dBm the core is in 1x8 from a vout
charged to 2.6 V with 10 Mohm, so that the array takes little and the limiter carries the rest.
At -10 dBm the core is in 2x4 with 1 Mohm. The next table compares the limiter tied to rf
(20 um devices, 122 nH and 58 fF match) with the coupled one (40 um, 1 pF, final match).

================================================ ========== ========== ========== ==========
Figure                                           tied       tied       coupled    coupled
                                                 ss_cold    ff_hot     ss_cold    ff_hot
================================================ ========== ========== ========== ==========
rf peak-to-peak at 0 dBm (V), target under 2.6   2.93       2.67       3.56       3.14
Limiter power at 0 dBm (uW)                      384        375        474        455
rf peak-to-peak at -10 dBm (V)                   1.76       1.70       2.13       2.05
rf negative peak at -10 dBm (V)                  -0.85      -0.82      -1.01      -0.98
Limiter power at -10 dBm (uW), target under 3    5.0        29.2       11.7       21.6
================================================ ========== ========== ========== ==========

Neither version meets either target. The limiter power rises about 40 times between the
-10 dBm and the 0 dBm swing, while the two corners shift its threshold the other way, so one
passive size cannot hold 2.6 V at ss_cold and take under 3 uW at ff_hot. This mirrors DR-3 and
is left open for the architecture.

4. Review cases
===============

**Case 3, substrate PNPs of the rectifier wells.** The PNPs are now part of jab_dickson in every
bench (section 2.1). The shortest run that shows the effect is the stage bench, which senses the
stage's vss port. The claimed loss does not appear. At a 0.95 V peak and 0.28 uA the substrate
current of the bottom stage flows out of the substrate (-9.8 nA at ss_cold, -56.5 nA at ff_hot),
because node a, the well of XM1, dips below vss while XM1 conducts. That current runs in parallel
with XM1 and is not taken from the output. The stage output is 39 mV lower than the reference
at ss_cold, from the added well capacitance and the loss in the PNP's base and collector
resistance. The stage target still holds. Stages whose lo sits above vss were not simulated on
their own.

**Case 4, limiter diffusions on rf.** The limiter bench with the limiter tied to rf shows the
negative half-wave held to -0.85 V at -10 dBm at ss_cold, and 29 uW (29% of the available power)
taken at ff_hot. Coupling the limiter through 1 pF lets rf swing about evenly (+1.12 V and -1.01 V at
ss_cold, +1.07 V and -0.98 V at ff_hot), so the clip is removed at its cause. The power targets
are still open. With the retuned match the rf swing is larger than in the tied runs, and the
coupled limiter still takes 21.6 uW at ff_hot and lets 3.56 V peak-to-peak through at 0 dBm at
ss_cold (section 3.4). The two versions were not run on the same match.

5. Design failures met
======================

The following failures were met on the way, each with its cause and fix.

* rf peak of 0.39 V at tt at -10 dBm. The stages with modelled n-wells gave about 300 fF on rf,
  against the 0.23 pF for which the match had been set. The diodes were halved and the match was
  retuned to 118 nH and 24 fF.
* Limiter drawing 29% of -10 dBm at ff_hot. Its n+ diffusions on rf clipped the negative
  half-wave. It is now coupled through cap_cmim, which still leaves it open.
* Series gate short of 0.28 uA in 2x4 at ss_cold. This is DR-2, and it stays for the series rail
  decision.

6. Commands and CPU time
========================

Every figure above was made by one of the commands below, from the project root, one corner a
run (the decks have no logic rail, and a corner list is refused on a deck without {vdd}).

================= ==================================================================================
Bench             Command
================= ==================================================================================
rect_stage        ``signoff sim benches/design/rect.toml rect_stage --corner C --out build/signoff/rect.stage.C``
rect_match        ``signoff sim benches/design/rect.toml rect_match --corner C --out build/signoff/rect.match.C``
rect_junction     ``signoff sim benches/design/rect.toml rect_junction --corner ss_cold --out build/signoff/rect.junction.ss_cold``
rect_limiter      ``signoff sim benches/design/rect.toml rect_limiter --corner C --out build/signoff/rect.limiter.C``
================= ==================================================================================

The tied-limiter figures of section 3.4 come from the same rect_limiter deck on the earlier
jab_limiter (no coupling cap, 20 um devices) and the earlier match (122 nH, 58 fF).

The CPU time of one ngspice thread is given in the next table.

========================================================== ============
Run                                                        CPU seconds
========================================================== ============
rect_stage, ss_cold (four 3 us runs of two stages)         61
rect_match, one corner (two 2.5 us runs of the core)       about 280
rect_junction                                              under 2
rect_limiter, 0 dBm, 2 us, ss_cold                         143
rect_limiter, -10 dBm, 2 us, ss_cold                       91
rect_limiter, both runs at tt (the longest bench run)      293
Core with match and limiter, 2 us at -10 dBm, tt           104
Core with match and limiter, 2 us at 0 dBm, tt             189
========================================================== ============
