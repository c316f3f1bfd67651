.. ------------------------------------------------------------------------------
.. rect.rst  rectifier path, second-stage design record
.. ------------------------------------------------------------------------------

=======================================
Jabrect rectifier path, second stage
=======================================

1. Design
=========

The rectifier path holds the L-match, the RF limiter, the boosted series-line rail and the core of
eight Dickson stages with seven junction switch networks. The second stage moves the power that
the first cut lost in the boosted rail and the limiter into the core, widens the rectifier diodes
for current at -5 and 0 dBm, and retunes the match for the low array resistance of a start-up.
Every figure below comes from the schematic (no layout exists yet), simulated with
``signoff sim`` and the locked corners on 22 December 2026. The commands are in section 7, and
``make rect`` runs the design benches.

The blocks and their ports are listed in the next table.

============= ======================================================= =============================
Block         Ports                                                   Contents
============= ======================================================= =============================
jab_dickson   rf lo mid hi                                            pump and hold cap_cmim, two
                                                                      diode-connected sg13_hv_pmos
jab_substrate lo mid hi vss                                           the two substrate pnpMPA of a
                                                                      stage
jab_swnet     hi lo vout vss ser serb parhb parl                      series transmission gate,
                                                                      parallel PMOS and NMOS
jab_match     rfin rf vss                                             L 60 nH, R 23 ohm, cap_cmim
jab_limiter   rf vss                                                  cap_cmim, two stacks of two
                                                                      sg13_hv_nmos
jab_boost     rf vout vboost vss                                      one pump stage on Vout, bound
                                                                      diode, floor diode, clamp,
                                                                      reservoir
============= ======================================================= =============================

2. Blocks
=========

2.1 Dickson stage
-----------------

The sizes are given in the next table.

============ ===================================== ===========================================
Device       Size                                  Reason
============ ===================================== ===========================================
XCp (pump)   cap_cmim 20 x 20 um (600 fF)          unchanged, one table value for the drawn core
XCh (hold)   cap_cmim 10 x 10 um (150 fF)          ripple only, keeps the reservoir ratio small
XM1, XM2     sg13_hv_pmos 10 um / 0.45 um, ng 4    current at -5 dBm and in start-up (3.5)
XQ1, XQ2     pnpMPA, a 2.92 um2, ac 18.2 um2       source area of the 10 um diode, n-well with
                                                   0.62 um enclosure (in jab_substrate)
============ ===================================== ===========================================

The first cut used 5 um diodes (ng 2), chosen to keep the rf capacitance low for the -10 dBm
match. The PNP emitter area was scaled from the first cut's 1.7 um2 by the kit's source-area
formula for ng 4, and the collector area grows with the longer n-well. The MOS junctions stay at
1e-18 m2, so that the source junction is counted once, as the PNP emitter.

2.2 Junction switch network and core
------------------------------------

jab_swnet and jab_core are unchanged here. The series gates are 225 um / 0.45 um (ng 20). The core
wires stage 1's lo to vss and stage 8's hi to vout, with 40 fF of wire load on rf and 4 fF on every
junction node.

2.3 Match
---------

The inductor is a plain 60 nH element with 23.0 ohm in series (Q of 15 at 915 MHz), because the
PDK has no inductor model. The shunt cap_cmim is 12.6 x 12.6 um (about 240 fF) beside the 260 fF
of the array, limiter and rail. The first cut's 102 nH gave the highest voltage at -10 dBm, but
in an 8x1 start-up the array's resistance falls to a few kohm and a third of the power was
reflected (section 3.1). 75 nH and 60 nH were compared on the start-up case (section 3.4).

2.4 Limiter
-----------

Two anti-parallel stacks of two diode-connected sg13_hv_nmos (1 um / 0.45 um) sit on their own
node, coupled to rf through a 1 pF cap_cmim (26 x 26 um). The first cut's 40 um devices took
8.8% of the available power at -10 dBm at tt and 21.6 uW at ff_hot. At 0 dBm the swing is now
bounded by the array working into the Vout clamp, and the stacks only trim its peaks (section 3.3).

2.5 Boosted series-line rail
----------------------------

jab_boost is one Dickson stage on Vout with a 20 fF pump, a thirtieth of a core stage. The sizes
are given in the next table.

============ ===================================== ===========================================
Device       Size                                  Reason
============ ===================================== ===========================================
XCp          cap_cmim 3.7 x 3.7 um (20 fF)         draw under 2% at -10 dBm at every corner
XM1, XM2     sg13_hv_pmos 1 um / 0.45 um           pump diodes, wider ones only add well
                                                   capacitance on the pump node
XQ1, XQ2     pnpMPA, a 0.34 um2, ac 6 um2          substrate PNPs of the pump diodes
XMbd         sg13_hv_pmos 4 um / 0.45 um           bound to Vout, carries the 0 dBm pump current
XMfl         sg13_hv_pmos 20 um / 0.45 um, ng 4    floor at Vout, gives a toggle's charge
XMk1 to 3    sg13_hv_nmos 0.5 um / 1 um, stacked   clamp to vss, leaks little at -10 dBm
XCb          cap_cmim 57 x 57 um (4.9 pF)          first charge of a toggle
============ ===================================== ===========================================

Two pump stages, as first planned, open near Vout + 1.6 V at -10 dBm. That is past the bound, so
their whole current runs through it. The rect_boost_two exploration (section 3.2) gave 2.4 to
3.8 uW at -10 dBm and up to 3.6 V at 0 dBm, so one stage was kept. The bound diode then conducts
only a fraction of a microampere at -10 dBm.

A shifter toggle takes more charge than the rail's reservoir holds, because each shifter carries
two 3 pF power-up default capacitors. The floor diode takes the rest of that charge from Vout.
Its well is on vboost, which is the higher side in normal running.

3. Results
==========

3.1 Power flow
--------------

The power-flow benches (rect_power_*) build the harvest path block by block, with a zero-volt
probe in every branch, and average each branch over 915 whole rf periods. The steady cases pre-
charge Vout and vboost for 1.5 us and are averaged from 2.5 to 3.5 us. The start-up case starts
from zero and is averaged from 2 to 3 us. The shares of the available power at tt are given in
the next table, first cut against second stage.

POWERTABLE

The core is split into its rectifier channels (with the stage capacitors), the substrate PNPs
and the switch networks. The boosted rail's share is its draw from rf less what it returns to
Vout. The load share includes the divider.

3.2 Boosted rail
----------------

rect_boost holds Vout with a source and drives the rail from an ideal rf source. All six shifters
run from vboost, as after the three-line rework, each driving the switch-network gates it has in
the core. Class 1357 splits at 1 us (ser, then par 200 ns later) and joins at 3 us. The results
are given in the next table.

BOOSTTABLE

3.3 Limiter
-----------

LIMITERTEXT

3.4 Stage width and match
-------------------------

WIDTHTEXT

3.5 Rows
--------

ROWSTABLE

4. Review cases
===============

REVIEWTEXT

5. Design failures met
======================

The following failures were met on the way, each with its cause and fix.

* Shares of the PNPs printed as zero. In the first version of rect_power_meas.spice the probe
  names were written ``xq$k.l``, which ngspice reads as a variable named ``k.l``, so every term
  failed and the sum kept its starting zero. The names are now written ``xq{$k}.l``, every power
  starts at a 1e99 sentinel, and a power still one value long fails the run, because meas
  averages a one-value vector to zero without an error.
* Every case of rect_boost gave the same figures. The case names were compared as strings in an
  ngspice ``if``, which never matched, so all three ran at the deck's defaults. The cases are
  now numbered.
* vboost fell 0.87 V below Vout on a split, and the ser line had reached only 0.44 V 200 ns
  after the edge (rect_boost at tt with a 2.4 pF reservoir and no floor diode). The outb
  power-up capacitor of the switching shifter shares its charge with the rail at once. A floor
  diode from Vout and a 4.9 pF reservoir were added, which still leaves the rail below Vout for
  a few hundred nanoseconds (section 3.2).
* Start-up at tt ended at 0.949 V at 6 us with the first cut's 102 nH match and the new rail
  (startup, tt). The 8x1 array's resistance is a few kohm during a start-up, so a third of the
  power was reflected. The match was retuned to 75 nH with a larger shunt capacitor.
* sens_2x4 at ss_cold fell to 1.17 V and was still falling at 9 us with a 60 nH match (sens,
  ss_cold), below the 1.2 V margin. 75 nH was taken instead.
* The small pump gives little boost while Vout rises. In the 8x1 start-up at tt vboost sat only
  0.05 V above Vout, so the series NMOS of the middle junctions had little drive and the switch
  networks took 6.5% of the available power (rect_power_start). A second pump stage would give
  more, but it overruns the 3.2 V bound at 0 dBm and the 2% draw at -10 dBm (section 2.5). This
  is left open.

6. Measurement tests
====================

rect_power_meas.spice is tested by tests/tools/test_power.py (run by ``make tool-tests``) on a
resistor network with known branch powers (tests/cases/power_toy.spice). The tests check every
share against the hand calculation at two loads, and check that a missing limiter probe, a
missing PNP probe, a missing load value and a window past the end of the run each print an error
and no share.

7. Commands and CPU time
========================

COMMANDS
