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
jab_match     rfin rf vss                                             L 70 nH, R 26.8 ohm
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

The inductor is a plain 70 nH element with 26.8 ohm in series (Q of 15 at 915 MHz), because the
PDK has no inductor model. It tunes out about 430 fF at 915 MHz. The extracted array, limiter
and rail hold about 400 fF at tt and more at ss_cold, so there is no on-chip shunt (section 3.6),
and the tank sits above the band at tt and inside it at the slow corner (section 3.7). Until the
core was simulated from its layout, a cap_cmim of 9.6 x 9.6 um (about 140 fF) topped up the
260 fF of the schematic's array with its estimated wiring. The first cut's 102 nH gave the
highest voltage at -10 dBm, but in an 8x1 start-up the array's resistance falls to a few kohm
and a third of the power was reflected (section 3.1). 75 nH and 60 nH were compared on the
start-up case (section 3.4), and 75 nH was cut to 70 nH when the slow corner moved to 928 MHz
(section 3.7).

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
XCb          cap_cmim 57 x 57 um (4.9 pF)          first charge of a toggle, vboost to Vout
============ ===================================== ===========================================

Two pump stages, as first planned, open too far above Vout. A trial with two 20 fF stages and
a bound of two stacked diodes (rect_boost_two, run by hand with plain ngspice and the corners'
model sections, 22 December 2026) took 2.4, 2.5 and 3.8 uW at a 1.1 V peak with Vout at 1.55 V
(ss_cold, tt, ff_hot), and let vboost reach 3.62, 3.53 and 3.42 V at a 1.6 V peak with Vout at
2.4 V. One stage was kept. Its bound diode then carries a few hundred nanoamperes at -10 dBm.

A shifter toggle takes more charge than the rail's reservoir holds, most of it the gate charge of
the four series gates of class 1357. The floor diode takes the rest of that charge from Vout.
Its well is on vboost, which is the higher side in normal running. The reservoir is returned to
Vout, not to vss, so that it rides up with Vout in a start-up and the pump only has to lift it
by the boost itself (section 3.4).

3. Results
==========

3.1 Power flow
--------------

The power-flow benches (rect_power_*) build the harvest path block by block, with a zero-volt
probe in every branch, and average each branch over 915 whole rf periods. The steady cases pre-
charge Vout and vboost for 1.5 us and are averaged from 2.5 to 3.5 us. The start-up case starts
from zero and is averaged from 2 to 3 us. The shares of the available power at tt are given in
the next table, first cut against second stage, both on the schematic with each stage and
switch network probed and the core's wiring estimated. The bench now runs on the extracted core
with the match as it now is, where the switch networks count with the channels (section 3.6).

===================================== ======= ======= ======= ======= ======= ======= ======= =======
Share of available power (%)          -10 dBm -10 dBm -5 dBm  -5 dBm  0 dBm   0 dBm   start   start
                                      first   second  first   second  first   second  first   second
===================================== ======= ======= ======= ======= ======= ======= ======= =======
Reflected at the source               6.2     2.5     25.2    6.6     49.2    32.2    35.8    22.0
Inductor series resistance            45.4    75.2    20.8    36.7    9.4     14.9    15.4    22.5
Limiter                               8.8     0.1     3.8     0.2     1.5     0.1     2.3     0.0
Boosted rail, net                     24.8    0.3     16.1    0.4     6.7     0.0     4.2     0.3
Core                                  11.9    17.7    24.9    35.6    28.1    39.4    40.5    51.4
Core, rectifier channels              3.4     3.9     18.2    25.2    18.1    28.0    36.0    44.4
Core, substrate PNPs                  8.0     12.2    6.2     9.3     9.2     10.3    4.2     4.9
Core, switch networks                 0.5     1.7     0.4     1.1     0.8     1.1     0.3     2.1
Core output into Vout                 2.9     4.0     9.5     20.4    5.2     13.4    2.0     3.8
Load with divider                     2.7     3.7     9.1     20.4    5.2     13.6    1.2     2.5
Vout (V)                              1.57    1.84    1.16    1.74    0.72    1.16    0.62    0.89
vboost (V)                            2.23    2.43    1.87    2.35    1.45    1.85    1.24    1.06
rf peak (V)                           0.95    1.00    1.06    1.18    1.10    1.19    0.86    0.88
===================================== ======= ======= ======= ======= ======= ======= ======= =======

The -10 and -5 dBm cases are in 2x4 into 1 Mohm and 47 kohm, the 0 dBm case in 2x4 into
10 kohm, and the start-up in 8x1 at -5 dBm into 20 pF with 100 kohm. The first-cut runs were
pre-charged to the first cut's settled Vout (1.57 and 1.165 V), the second-stage runs to the new
one (1.82 and 1.736 V), as the committed decks now hold. Both 0 dBm runs start from 1.6 V, which
is not their settled level, so those two columns show a Vout still moving.

The core is split into its rectifier channels (with the stage capacitors), the substrate PNPs
and the switch networks. The boosted rail's share is its draw from rf less what it returns to
Vout. The load share includes the divider.

The rail and the limiter now take under 0.5% in every case, and the load share at -5 dBm rose
from 9.1% to 20.4%. The inductor's share at -10 dBm rose to 75%, because the 75 nH match was set
for the low array resistance of a start-up, while at -10 dBm the array is light, so the budget's
40% is missed there. The substrate PNPs take 9 to 12% in the steady cases, the largest single
loss inside the core.

3.2 Boosted rail
----------------

rect_boost holds Vout with a source and drives the rail from an ideal rf source. All six shifters
run from vboost, as after the three-line rework, each driving the switch-network gates it has in
the core. Class 1357 splits at 1 us (ser, then par 200 ns later) and joins at 3 us. The figures
are from the schematic with the shifters' 0.5 pF default caps (``make rect-boost``, 22 December
2026). The results at tt are given in the next table.

================================================= ========== ========== ==========
Figure (tt)                                       -10 dBm    -5 dBm     0 dBm
================================================= ========== ========== ==========
rf peak, Vout held (V)                            1.10       1.30       1.60
                                                  1.55       1.20       2.40
Draw from rf before the split (uW)                1.33       3.18       12.6
vboost above Vout before the split (V)            0.537      0.606      0.707
Charge from the rail in 200 ns after the split    3.90       3.22       7.77
(pC)
Lowest vboost above Vout after the split (V)      -0.235     0.029      -0.424
vboost above Vout 200 ns after the split (V)      -0.058     0.185      -0.010
ser 1357 line 200 ns after the split (V)          1.489      1.380      2.381
serb 1357 line 400 ns after the join (V)          1.589      1.529      2.720
vboost above Vout at 4.5 to 5 us (V)              0.367      0.610      0.710
================================================= ========== ========== ==========

The same bench at the other two corners gives the figures in the next table.

================================================= ========== ========== ==========
Figure                                            ss_cold    tt         ff_hot
================================================= ========== ========== ==========
Draw from rf before the split, -10 dBm (uW)       1.11       1.33       2.04
Draw from rf before the split, -5 dBm (uW)        2.71       3.18       4.59
vboost at 0 dBm, Vout at 2.4 V (V)                3.159      3.107      3.040
Lowest vboost above Vout after the split,         -0.254     -0.235     -0.242
-10 dBm (V)
ser 1357 line 200 ns after the split, -10 dBm (V) 1.466      1.489      1.476
serb 1357 line 400 ns after the join, -10 dBm (V) 1.512      1.589      1.664
================================================= ========== ========== ==========

With 0.5 pF default caps a split at -10 dBm takes 3.9 pC from the rail in 200 ns, against
8.0 pC with the former 3 pF caps. vboost now dips 0.24 V below Vout instead of 0.68 V, and the
ser line reaches 1.49 V of the 1.55 V Vout in 200 ns at tt instead of 0.83 V. The join leaves
serb within 2 mV of vboost after 400 ns. Of the split's charge the reservoir still gives only its
4.9 pF times the 0.54 V boost (2.6 pC), and the floor diode takes the rest from Vout. vboost
stays under the 3.2 V bound at 0 dBm at every corner.

The draw is 1.3% and 1.0% of the available power at -10 and -5 dBm at tt. At ff_hot it is 2.04%
at -10 dBm, just over the 2% target. The bench drives a 1.1 V peak at every corner, while the
array at -10 dBm at ff_hot gives about 0.96 V (section 3.3), so the figure is an upper bound.
The 0 dBm case of the first tt run printed its figures with the suffix _0, because ngspice read
the tag 0dbm as a number. The tag is now dbm0.

3.3 Limiter
-----------

rect_limsize drives the limiter alone from an ideal source. Its draw against the rf peak is
given in the next table for the first cut's 40 um stacks and the new 1 um ones.

================= ========== ========== ========== ==========
rf peak (V)       40 um      1 um       40 um      1 um
                  ss_cold    ss_cold    ff_hot     ff_hot
================= ========== ========== ========== ==========
1.00              10.8 uW    0.13 uW    18.5 uW    0.57 uW
1.15              14.4 uW    0.19 uW    49.6 uW    2.19 uW
1.30              26.3 uW    0.94 uW    125 uW     5.97 uW
1.50              104 uW     5.66 uW    324 uW     15.8 uW
1.65              245 uW     13.4 uW    559 uW     27.4 uW
================= ========== ========== ========== ==========

No stack size holds the swing at 0 dBm by itself and stays under 2 uW at -10 dBm at ff_hot, as
the first cut found. At 0 dBm the power goes into the array, which works into the Vout clamp,
so rect_limiter now carries the reservoir and the clamp. The results are given in the next table.

=================================================== ========== ==========
Figure (rect_limiter)                               ss_cold    ff_hot
=================================================== ========== ==========
Limiter draw at -10 dBm, 2x4 into 1 Mohm (uW)       0.10       0.29
rf peak at -10 dBm (V)                              0.92       0.96
rf peak at 0 dBm, 1x8 from 2.6 V, 10 Mohm (V)       2.14       1.80
rf negative peak at 0 dBm (V)                       -2.00      -1.67
Vout at 0 dBm (V)                                   2.42       1.98
Limiter draw at 0 dBm (uW)                          62.5       33.1
=================================================== ========== ==========

The draw at -10 dBm at ff_hot is 0.29% of the available power, so that target is met. At 0 dBm
the array and the clamp bound rf at 2.14 V at ss_cold, above the 1.65 V at which a floating
group of one stage keeps its diodes within 3.3 V (two rf peaks across a diode). That target is
not met (section 5). The limiter node swings 4.1 V peak to peak at ss_cold, about 1 V a device
in each stack of two, within the 3.3 V rating.

The table predates the clamp's gain stage. Rerun on the present circuits at ss_cold (``signoff sim
benches/design/rect.toml rect_limiter --corner ss_cold``, 22 December 2026, schematic), the 0 dBm
case gives an rf peak of 1.48 V and a Vout of 1.06 V, with the limiter drawing 3.7 uW. The clamp
pulls Vout from the bench's 2.6 V start down to about 1.05 V within 20 ns and then holds its
gate near vss, so that case no longer shows the limiter's bound (doc/crossings.rst, section 4.3).
The -10 dBm case gives a limiter draw of 0.10 uW, as before.

3.4 Stage width and match
-------------------------

rect_width compares a bottom stage with 5, 10 and 15 um diodes against an ideal rf source. The
results at tt are given in the next table.

============================================== ========== ========== ==========
Figure (tt, bottom stage)                      5 um       10 um      15 um
============================================== ========== ========== ==========
Output at 0.95 V peak, 1 uA (V)                0.755      0.786      0.782
Output at 1.05 V peak, 12 uA (V)               0.539      0.620      0.639
Output at 0.80 V peak, 10 uA (V)               0.127      0.208      0.233
Output at 1.10 V peak, 0.3 uA (V)              1.169      1.176      1.157
Substrate current at 1.05 V, 12 uA (uA)        -7.67      -6.61      -6.03
rf-side capacitance at 0.95 V (fF)             17.9       28.2       38.2
============================================== ========== ========== ==========

A wider diode drops less at the same current, so its stage gives more output, but each step of
5 um adds about 10 fF on rf. 10 um takes most of the gain. Note that this is a bottom stage, whose
lower PNP conducts beside its channel (DR-21), so the PNP current here is not a loss to the
substrate. The raised stages' PNP loss is in the power-flow split of section 3.1.

The match was chosen on the start-up, which the first cut's 102 nH could not meet once the rail
was fixed. The runs are given in the next table, all at the stated corner with the new core and
limiter. Every line but the last had the rail's reservoir on vss.

============================================ ========== ========================================
Match and rail                               Corner     Result
============================================ ========== ========================================
102 nH, 24 fF shunt                          tt         startup: 0.949 V at 6 us, not reached
75 nH, 139 fF shunt                          tt         rect_power_start: Vout 0.80 V (2 to 3 us)
60 nH, 240 fF shunt                          tt         rect_power_start: Vout 0.83 V (2 to 3 us)
60 nH                                        tt         startup: 3.69 us
60 nH                                        ss_cold    sens: 1.17 V at 9 us and falling
75 nH                                        tt         startup: 4.16 us
75 nH                                        ss_cold    startup: 0.981 V at 6 us, not reached
75 nH                                        ss_cold    sens: 1.445 V at 9 us and rising
75 nH, reservoir on Vout                     ss_cold    startup: 4.52 us
============================================ ========== ========================================

60 nH left sens_2x4 short of its 20% margin at ss_cold, so 75 nH was kept. Moving the rail's
reservoir from vss to Vout then brought the ss_cold start-up inside 5 us, because the pump no
longer has to charge 4.9 pF as Vout rises, and vboost stays far enough above Vout to drive the
series NMOS of the middle junctions.

3.5 Rows
--------

The rows that the power path serves were run one corner at a time with ``signoff sim``
(reduced top, forced grouping, schematic) on 22 December 2026 with the final netlist, except
that the sens and eff runs at tt had the rail's reservoir on vss. Both are steady-state runs,
where the reservoir's return does not set the level. The results are given in the next table.

==================================== ================ ================ ================ =========
Row                                  ss_cold          tt               ff_hot           Limit
==================================== ================ ================ ================ =========
sens_2x4, Vout (V)                   1.484            1.817            1.731            1.0, aim
                                                                                        1.2
eff_m5, best grouping (%)            16.64 (2x4)      20.28 (2x4)      20.39 (2x4)      10, aim 20
startup_8x1 (us)                     4.52             3.21             2.60             5, aim 3
cold_start (us)                      4.41             3.08             2.51             5, aim 3
==================================== ================ ================ ================ =========

The settled Vout of each grouping in the eff runs is given in the next table. It is also the
starting value in benches/eff.sp.

================ ========== ========== ==========
Grouping         ss_cold    tt         ff_hot
================ ========== ========== ==========
8x1              0.607      0.680      0.734
4x2              1.120      1.242      1.337
2x4              1.573      1.736      1.741
1x8              1.405      1.564      1.682
================ ========== ========== ==========

sens_2x4 keeps 48% margin at ss_cold, against the 20% asked. The first cut's Vout at -10 dBm
was 1.50 V (ss_cold) to 1.58 V (ff_hot) in the CI run of commit 94b9d40, so the wider diodes and the smaller match gave back a
little of what the rail and the limiter had taken. benches/sens15.sp keeps its first-cut
starting values, since no sens15 run was made on the new path.

3.6 The match on the drawn core
-------------------------------

Since 23 December 2026 every configuration simulates jab_core from its extracted layout
(doc/layout.rst, section 6a). The power-flow bench was rerun on the extracted core at tt, first
with the match as it was (75 nH with the 140 fF MIM shunt), then with the shunt swept and
removed (``signoff sim`` by hand on scratch copies of rect_power, 23 December 2026). The results
are given in the next table.

====================================== =============== =============== =====================
Match, extracted core, tt              -10 dBm,        start-up,       Result
                                       reflected       reflected
====================================== =============== =============== =====================
75 nH, 140 fF shunt (as before)        69.2%           69.2%           start-up Vout 0.22 V
75 nH, shunt of 4 x 4 um               8.5%            21.7%           start-up Vout 0.79 V
75 nH, shunt of 5.4 x 5.4 um           23.1%           27.7%
75 nH, shunt of 6.6 x 6.6 um           40.2%           37.8%
75 nH, no shunt                        1.7%            17.4%           start-up Vout 0.87 V
70 nH, no shunt                        14.7%           12.7%
65 nH, no shunt                        37.0%           11.9%
====================================== =============== =============== =====================

The start-up column is averaged from 2 to 3 us, the -10 dBm column from 2.5 to 3.5 us after a
pre-charge. 75 nH with no shunt was kept: it reflects the least at -10 dBm, where sens_2x4 needs
the match's gain, and less in start-up than the schematic did (20.4%). It was later cut to 70 nH for the
slow corner at 928 MHz (section 3.7). The drawn core's array
fills the 400 fF tank by itself, so jab_match is now the off-chip inductor alone. rect_match
(-10 dBm in 2x4, ``make rect-match``, tt, 23 December 2026) gives 395 fF at rf for the extracted
array with the limiter and the rail, against 259 fF on the schematic with its estimated wiring,
and a detune (source susceptance over conductance) of 0.11. Its Vout is now pre-charged through
a switch: the ``.ic`` it had was lost in the extracted core's operating point.

With it, the power flow on the extracted core at tt is given in the next table (``make
rect-power``, 23 December 2026). The switch networks are inside the extraction and cannot be
probed apart, so their share is counted with the rectifier channels. A stage-level copy of the
bench with the extraction's main capacitances lumped on its nets (rf and each mid to vss, each
hi to the next lo, hi and lo to vss and to the lines) was tried first and disagreed: 48.5%
reflected at -10 dBm against 1.7%, and 0.90 V in start-up against 0.87 V (tt, scratch copy, not
kept). It lacked the extracted diodes' junctions and the smaller couplings, so the bench now
simulates the extraction itself.

===================================== ======= ======= ======= =======
Share of available power (%),         -10 dBm -5 dBm  0 dBm   start
extracted core, no shunt
===================================== ======= ======= ======= =======
Reflected at the source               1.7     4.6     29.2    17.4
Inductor series resistance            72.3    37.0    15.3    24.2
Limiter                               0.1     0.3     0.1     0.0
Boosted rail, net                     0.3     0.6     0.2     0.5
Core                                  22.7    38.4    41.5    54.3
Core, channels with switch networks   11.3    28.9    30.9    49.1
Core, substrate PNPs                  11.4    9.5     10.6    5.1
Core output into Vout                 2.7     19.1    13.6    3.8
Load with divider                     3.4     19.1    13.6    2.4
Vout (V)                              1.76    1.68    1.17    0.87
vboost (V)                            2.35    2.30    1.81    1.03
rf peak (V)                           1.00    1.22    1.25    0.95
===================================== ======= ======= ======= =======

Against the schematic's second stage (section 3.1), the load share fell from 20.4% to 19.1% at
-5 dBm and from 3.7% to 3.4% at -10 dBm: the mid nodes' wiring divides each pump's swing. The
start-up's output share stayed at 3.8% with less reflected.

3.7 Start-up at the slow corner
-------------------------------

When the lock moved ss_cold to 928 MHz (design review, DR-24), startup_8x1 there took 5.14 us
against its 5 us limit with the 75 nH match. The start-up's power flow at that corner was then
measured with ``make rect-power-slow``: rect_power_start, and rect_power_start_cold with the
logic rail held at 0 V as in cold_start, both at -5 dBm in 8x1 into 20 pF with 100 kohm and
averaged from 2 to 3 us. Both runs probe the shifters' draw from the boosted rail and from the
logic rail. The shares of the available power are given in the next table, from the extracted
core (every configuration simulates jab_core from build/extracted/jab_core_merged.spice) with
every other block from its schematic (``signoff sim benches/design/rect.toml rect_power_start
--corner ss_cold``, and the same with rect_power_start_cold, 23 December 2026).

===================================== ============ ============ ============
Share of available power (%),         75 nH,       75 nH,       70 nH,
ss_cold, 928 MHz, start-up            logic rail   logic rail   logic rail
                                      up           at 0 V       up
===================================== ============ ============ ============
Reflected at the source               16.1         17.6         9.2
Inductor series resistance            30.7         28.3         28.6
Limiter                               0.03         0.02         0.03
Boosted rail, net                     0.57         0.49         0.57
Core                                  50.1         50.4         58.2
Core, channels with switch networks   43.9         44.7         51.9
Core, substrate PNPs                  6.1          5.7          6.4
Core output into Vout                 2.6          3.4          3.5
Load with divider                     1.9          2.6          2.4
Clamp                                 0.02         0.10         0.10
Shifters, from vboost                 0.10         0.22         0.13
Shifters, from the logic rail         -0.04        0            -0.04
Vout (V)                              0.775        0.897        0.872
vboost (V)                            1.006        1.189        1.104
rf peak (V)                           1.067        1.139        1.058
===================================== ============ ============ ============

With the logic rail up, Vout at 2 to 3 us was 0.12 V lower than with the rail held at 0 V, and
vboost 0.18 V lower. The shifters take 0.10% of the available power from vboost and give a
little back to the logic rail, against 0.22% from vboost with no rail, so their own draw is not
what the logic rail costs. The core takes half of the power in both runs, but with the rail up
less of it reaches Vout (2.6 against 3.4%), the rf peak is 72 mV lower and the inductor loses
2.4 points more. The switch networks sit inside the extraction and cannot be probed apart, so
the loss was not traced further inside the core. The larger loss is the match itself: a sixth of
the power is reflected and nearly a third lost in the inductor.

The inductor was therefore moved against the corners' spread of the array's capacitance. Two
attempts were recorded, each on the extracted core with ``signoff sim signoff/jabrect.toml
startup --corner ss_cold`` (23 December 2026) on a copy of the project with the match changed.
The series resistance follows the inductor at a Q of 15.

============ ============ =================== ==========================================
Attempt      Match        startup_8x1,        Result
                          ss_cold, 928 MHz
============ ============ =================== ==========================================
(before)     75 nH        5.14 us             missed
1            72 nH        3.99 us             met, not kept (less margin than 70 nH)
2            70 nH        3.60 us             met, kept
============ ============ =================== ==========================================

With 70 nH the tank tunes about 430 fF at 915 MHz. The start-up at ss_cold then reflects 9.2%
of the power instead of 16.1% (table above), and Vout at 2 to 3 us rises from 0.775 to 0.872 V.

After the change sens, startup, coldstart and eff were rerun at the three corners and stress at
ff_hot, where device_stress had the least margin (93.0% with 75 nH). Every run was ``signoff sim
signoff/jabrect.toml BENCH --corner C -j 1`` on 23 December 2026, three runs at once, on the
extracted core with every other block from its schematic. The figures are given in the next
table. The 75 nH column takes ss_cold's sens, startup and cold start from the runs of this
section at 928 MHz, and the rest from doc/top.rst, section 4.8, where ss_cold ran at 902 MHz.

======================== ============ ============ ============ ============================
Row                      tt           ss_cold      ff_hot       75 nH (tt, ss_cold, ff_hot)
======================== ============ ============ ============ ============================
sens_2x4                 1.582 V      1.417 V      1.855 V      1.681, 1.253, 1.909 V
eff_m5                   19.4%        17.2%        22.7%        18.9, not run, 21.2%
startup_8x1              3.18 us      3.60 us      3.38 us      3.59, 5.14, 3.77 us
cold_start               2.81 us      2.88 us      3.09 us      3.09, 3.76, 3.42 us
cold_start_8x1           0.043 V      0.041 V      0.045 V      0.041, 0.039, 0.043 V
sens_m15 (stretch)       0.456 V      0.120 V      no figure    no figure at any corner
vout_max                 not run      not run      2.085 V      2.252, 2.159, 2.078 V
device_stress            not run      not run      93.4%        92.2, 90.9, 93.0%
clamp_stability                       69.8 deg                  69.7, 69.8, 72.8 deg
lshift_hold                           0.85 V                    0.75, 0.85, 0.60 V
======================== ============ ============ ============ ============================

The best eff_m5 grouping is 2x4 at every corner. eff_m5 at ss_cold ran from starts estimated
from the 75 nH runs, and its settled values are now the deck's starts. Stress was not rerun at tt
or ss_cold. At ss_cold the 70 nH match delivers about what 75 nH did at 902 MHz, where
device_stress was 90.9%, and at tt the tank now sits above the band.

sens15 needs each of its four groupings to settle within 1% over 2 us, and at -15 dBm into
1 Mohm Vout settles with a time constant of 8 to 18 us. Its cap was raised from 6 to 9 us, and
its starts were taken from 9 us runs of a copy of the bench that prints, for every grouping
still moving, the means of the thirds of its last 1.8 us and the level of the exponential
through them (now printed by the settling measurement itself as vlast and vproj). Where the
bench's vboost start lies above the rail's own level, Vout rises by 10 to 25 mV on release
(ff_hot, and 1x8 at tt and ss_cold), so those starts sit below their level. The settled values
by grouping are given in the next table (the final runs of the bench at tt and ss_cold, and
at ff_hot the run with 1x8 started at 0.41 V).

======================== ============ ============ ============
Grouping                 tt           ss_cold      ff_hot
======================== ============ ============ ============
8x1                      0.410 V      0.103 V      0.858 V
4x2                      0.456 V      0.120 V      0.949 V
2x4                      0.346 V      0.097 V      0.702 V
1x8                      0.206 V      0.078 V      0.442 V
======================== ============ ============ ============

sens15 now prints its figure at tt (0.456 V) and ss_cold (0.120 V), both in 4x2 and both far
below the 1.0 V stretch bar. At ff_hot it printed none: 1x8 rose from its 0.41 V start to about
0.434 V and still moved by 1.84% over its last 2 us at the 9 us cap, and a run of 1x8 alone from
0.39 V moved by 1.50% (projected level 0.420 V in both). The best grouping there, 4x2, settled at
0.949 V. At the 9 us cap a corner's run took 10.7 to 13.2 minutes.

1x8 at ff_hot rises by about 55 mV after its release and then falls toward 0.420 V with a time
constant near 4 us. Scratch runs of 1x8 alone (a copy of the bench with one grouping, ``signoff
sim`` at ff_hot with ``--at vinit``, 23 December 2026, extracted core, other blocks from their
schematics) from 0.415, 0.422 and 0.43 V still moved
by 1.93, 2.06 and 2.21% at 9 us; from 0.365 and 0.374 V they settled at 5.0 and 4.5 us at 0.442
and 0.446 V, on the crest of that rise, about 5% above the projected level. The deck now starts
1x8 at ff_hot from 0.365 V, and the bench prints its figure at ff_hot: 0.949 V in 4x2 (``signoff
sim signoff/jabrect.toml sens15 --corner ff_hot``, 9.8 minutes). 1x8's value is the crest, not
its final level, and it is less than half of 4x2's, so the best grouping does not depend on it.

The lower band edge was run at ss_cold and ff_hot on the 70 nH match with ``signoff sim
signoff/jabrect.toml BENCH --corner C --at frf=902e6 -j 1`` (23 December 2026). The figures are
given in the next table.

======================== ============ ============ ============================
Row, 902 MHz             ss_cold      ff_hot       928 MHz (ss_cold, ff_hot)
======================== ============ ============ ============================
startup_8x1              3.33 us      3.26 us      3.60, 3.38 us
cold_start               2.75 us      3.00 us      2.88, 3.09 us
cold_start_8x1           0.042 V      0.045 V      0.041, 0.045 V
sens_2x4                 1.318 V      1.705 V      1.417, 1.855 V
eff_m5                   16.8%        21.5%        17.2, 22.7%
======================== ============ ============ ============================

eff at 902 MHz was run later the same day (``make cross-eff902``); 2x4 is the best grouping at both
corners, as at 928 MHz.

The bench minutes of this section's runs, with three single-threaded ngspice runs at once and
other work on the machine (up to eight at once for the last four lines), are given in the next
table.

====================================== ==================== ====================
Run                                    Corner               Minutes
====================================== ==================== ====================
startup, 75 nH                         ss_cold              3.9
coldstart, 75 nH                       ss_cold              3.1
sens, 75 nH                            ss_cold              2.0
rect_power_start, 75 nH (twice)        ss_cold              2.0, 2.0
rect_power_start_cold, 75 nH           ss_cold              2.1
startup, attempts 1 and 2              ss_cold              3.0, 2.7
rect_power_start, 70 nH                ss_cold              2.0
startup, 70 nH                         tt, ff_hot           2.2, 2.4
coldstart, 70 nH                       tt, ss_cold, ff_hot  2.1, 2.4, 2.7
sens, 70 nH                            tt, ss_cold, ff_hot  2.2, 2.6, 3.2
eff, 70 nH                             tt, ss_cold, ff_hot  12.0, 10.6, 11.7
stress, 70 nH                          ff_hot               11.0
clamp, lshift, 70 nH                   ss_cold              under 0.1, 0.1
sens15, 9 us copy with projections     tt, ss_cold, ff_hot  19.7, 20.2, 17.2
sens15, first starts                   ss_cold, ff_hot      16.2, 12.1 (stopped)
sens15, final starts                   tt, ss_cold, ff_hot  10.7, 13.2, 11.8
sens15, 1x8 alone from 0.39 V          ff_hot               4.6
startup, 902 MHz                       ss_cold, ff_hot      2.5, 2.2
coldstart, 902 MHz                     ss_cold, ff_hot      2.2, 2.5
sens, 902 MHz                          ss_cold, ff_hot      4.1, 2.4
eff, 902 MHz                           ss_cold, ff_hot      11.8, 12.3
sens15, 1x8 alone, five starts         ff_hot               5.4 to 5.6 (to 9 us), 2.5 to 2.9
sens15, 1x8 from 0.365 V               ff_hot               9.8
====================================== ==================== ====================

4. Review cases
===============

**DR-12, boosted rail.** The rail's net share at tt fell from 24.8% to 0.3% at -10 dBm and
from 16.1% to 0.4% at -5 dBm (section 3.1). rect_boost gives its draw from rf at each corner
in section 3.2.

**DR-13, vboost against the 3.2 V bound.** With Vout held at 2.4 V and a 1.6 V rf peak (the
0 dBm case of rect_boost) vboost sat at 3.11 V at tt. The bound diode and the vss clamp share
the pump current there. ss_cold and ff_hot were not run on the final rail, and the stress row,
which has Vout at the clamp, was not run here.

**DR-14, core conversion in an 8x1 start-up.** The core's output share between 2 and 3 us rose
from 2.0% to 3.8% of the available power, and startup_8x1 now crosses 1.0 V at 3.21 us at tt and cold_start at 3.08 us
(section 3.5). The channels still take the largest share, because every stage carries only an
eighth of a low Vout while its pump swings the whole rf peak.

**DR-15, limiter.** The limiter's share at -10 dBm at tt fell from 8.8% to 0.10% (section 3.1),
and its draw at ff_hot is in section 3.3.

**DR-21, bottom and raised stages.** rect_width is a bottom stage only. The power-flow bench
keeps every stage in its place in the array, so its PNP share covers both kinds.

5. Design failures met
======================

The following failures were met on the way, each with its cause and fix.

* The array did not start on the extracted core: startup_8x1 reached 0.15 to 0.23 V in 6 us
  (doc/layout.rst, section 6a). The 140 fF shunt had been sized against the schematic's 40 fF
  estimate of the core's wiring, and the drawn core's own capacitance (wiring on rf and the mid
  nodes, and the diodes' junctions) already filled the tank, so 69% of the power was reflected.
  The shunt was removed (section 3.6), and the estimated wire loads with it.
* ``make rect-power`` stopped with "too few parameters for subcircuit type jab_shift": the
  power-flow bench still wired the shifters with the two-line ports of the first cut after the
  three-line rework, and no run had used it since. Its shifter instance now follows jab_shift's
  ports (ser, parh and parl inputs; parhb and parl outputs).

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
  is left open. Moving the rail's reservoir from vss to Vout brought the ss_cold start-up
  inside 5 us.
* startup_8x1 missed its 5 us at ss_cold once the slow corner ran at 928 MHz: Vout reached
  1.0 V at 5.14 us, against 3.81 us at 902 MHz (extracted core). The 75 nH inductor had been
  set to tune the array's 400 fF at tt, and the array's larger capacitance at the slow corner
  pulled the tank below the band, so 16.1% of the power was reflected and 30.7% lost in the
  inductor's series resistance during the start-up (section 3.7). The inductor was cut to
  70 nH, which tunes the slow corner inside the band, and startup_8x1 there fell to 3.60 us.
* rf peak of 2.14 V at 0 dBm at ss_cold in 1x8 with Vout at the clamp (rect_limiter), above the
  1.65 V that keeps a floating one-stage group within 3.3 V. The limiter was cut to 1 um to meet
  its -10 dBm draw, and no passive stack does both (section 3.3). This is left open for the
  architecture. The first cut gave 1.78 V there, without the clamp in the bench.

6. Measurement tests
====================

rect_power_meas.spice is tested by tests/tools/test_power.py (run by ``make tool-tests``) on a
resistor network with known branch powers (tests/cases/power_toy.spice). The tests check every
share against the hand calculation at two loads, and check that a missing limiter probe, a
missing PNP probe, a missing load value and a window past the end of the run each print an error
and no share.

7. Commands and CPU time
========================

Every figure above was made by one of the commands below, from the project root, one corner a
run (the design decks have no logic rail, and a corner list is refused on a deck without
{vdd}). The rows were run with ``signoff sim signoff/jabrect.toml ROW --corner C -j 1 --out
build/signoff/pw.ROW.C``.

================= ==================================================================================
Bench             Command
================= ==================================================================================
rect_power_*      ``signoff sim benches/design/rect.toml rect_power_m10 --corner tt --out build/signoff/rect.power_m10.tt``
                  (and m5, 0dbm, start), ``make rect-power``
rect_power_start  ``signoff sim benches/design/rect.toml rect_power_start --corner ss_cold --out build/signoff/rect.power_start.ss_cold``
                  (and rect_power_start_cold), ``make rect-power-slow``
rect_boost        ``signoff sim benches/design/rect.toml rect_boost --corner C --out build/signoff/rect.boost.C``
rect_limiter      ``signoff sim benches/design/rect.toml rect_limiter --corner C --out build/signoff/rect.limiter.C``
rect_limsize      ``signoff sim benches/design/rect.toml rect_limsize --corner C --out build/signoff/rect.limsize.C``
rect_width        ``signoff sim benches/design/rect.toml rect_width --corner C --out build/signoff/rect.width.C``
rect_match        ``signoff sim benches/design/rect.toml rect_match --corner C --out build/signoff/rect.match.C``
================= ==================================================================================

The CPU time of one ngspice thread is given in the next table.

=================================================== ============
Run (wall seconds, one thread, two runs at once)     Seconds
=================================================== ============
rect_power_*, one case                               110 to 165
rect_boost, three cases, tt                          542
rect_limiter, one corner                             170 to 180
rect_limsize, one corner                             66 to 82
rect_width, tt                                       36
sens, one corner                                     103 to 314
eff, one corner                                      483 to 719
startup, one corner                                  101 to 242
coldstart, one corner                                99 to 179
=================================================== ============
