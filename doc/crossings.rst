.. ------------------------------------------------------------------------------
.. crossings.rst  row benches at the crossing corners
.. ------------------------------------------------------------------------------

================================
Jabrect crossing corners
================================

1. Corners
==========

The rows are judged at tt, ss_cold and ff_hot. ss_cold pairs the slow transistors with the cold end
and wcs passives, and ff_hot pairs the fast ones with the hot end and bcs passives. The
specification's ranges also allow the pairings in the next table. They are defined in
``benches/design/cross.toml`` and run once, outside CI.

========= ======== ====== ========== ================ ========
Corner    Process  Temp   Logic rail res, cap, hbt    frf
========= ======== ====== ========== ================ ========
ss_hot    ss       85 C   1.08 V     wcs              902 MHz
ff_cold   ff       0 C    1.08 V     bcs              928 MHz
ss_pbcs   ss       0 C    1.08 V     bcs              902 MHz
ff_pwcs   ff       85 C   1.32 V     wcs              928 MHz
========= ======== ====== ========== ================ ========

2. Benches
==========

Each block was run on its shortest bench, through the make targets of ``mk/cross.mk`` listed in
the next table. Every target calls ``signoff sim benches/design/cross.toml BENCH --corner ...
--out build/signoff/cross.NAME -j 2``.

=================== ============================ ==============================================
Block               Bench                        Make target
=================== ============================ ==============================================
Vout clamp          clamp, support_clamp         ``make cross-clamp`` (doc/clamp.rst)
Harvest path        sens                         ``make cross-sens``
Start-up            startup, coldstart           ``make cross-start``
Level shifter       lshift                       ``make cross-lshift``
Comparators         trip_pg, trip_up             ``make cross-trip`` (30 fixed seeds a corner)
Boosted rail        rect_boost                   ``make cross-boost``
Limiter             rect_limiter                 ``make cross-limiter`` (one corner a run)
Harvest path        cross_eff, a copy of eff     ``make cross-eff``
=================== ============================ ==============================================

The rf decks choose their starting Vout from the logic rail, which tells the three normal corners
apart but not the crossing ones. sens at ff_pwcs started from ff_hot's 1.73 V and was still
falling by 1.3% over the last 2 us at the 9 us cap, so it gave no figure. It was run again from
ss_cold's start (``--at cix=0``), since ff_pwcs shares its passives, and settled in 4 us. eff is
started in the same way, from ss_cold's values at the wcs corners and from ff_hot's at the bcs
ones. It runs as ``benches/design/cross_eff.sp``, a copy with its starting values on single lines,
because signoff looks for a parameter's use in single-line expressions only and refuses
``--at cix`` on eff itself.

3. Results
==========

Every figure below was run on 22 and 23 December 2026 by the make target of its block. The
sens_2x4 and start-up rows are from the extracted core with the match as it now is (no on-chip
shunt, doc/rect.rst, section 3.6), rerun on 23 December 2026 (``make cross-sens`` and ``make
cross-start``); every other figure is from the schematic with the
estimated wiring and the 140 fF shunt that preceded it. The next table gives each block's figures at the four corners beside the row's limit, or
the design target where the block has no row.

============================= ============= ============== ============== ============== ===============
Block, figure                 Limit         ss_hot         ff_cold        ss_pbcs        ff_pwcs
============================= ============= ============== ============== ============== ===============
Clamp, phase margin           min 45 deg    72.4 deg       68.5 deg       68.4 deg       73.7 deg
Clamp, V at 0.5 mA            2.4 V target  2.148 V        2.134 V        2.483 V        1.799 V
sens_2x4, Vout at -10 dBm     min 1.0 V     1.664 V        1.755 V        1.435 V        1.759 V
eff_m5, efficiency at -5 dBm  min 10%       no figure      21.8%          19.4%          no figure
startup_8x1, time to 1.0 V    max 5 us      5.19 us        3.16 us        3.18 us        none by 6 us
cold_start, time to 1.0 V     max 5 us      4.67 us        2.75 us        2.23 us        5.72 us
lshift_hold, lowest supply    max 1.0 V     0.75 V         0.70 V         0.85 V         0.60 V
trip_pgood, 3 sigma band      -30 to 30 mV  -2.2 to 10.4   -2.7 to 9.7    -2.0 to 9.1    -2.5 to 11.4
trip_climb, 3 sigma band      -12 to 12 mV  -0.9 to 9.3    -1.1 to 10.2   0.4 to 9.7     -5.3 to 8.3
Boosted rail, draw at -10 dBm 2 uW target   1.43 uW        1.41 uW        0.84 uW        2.55 uW
Boosted rail, draw at -5 dBm  6.3 uW target 3.47 uW        3.46 uW        2.08 uW        5.80 uW
Boosted rail, vboost at 0 dBm max 3.2 V     3.164 V        3.058 V        3.129 V        3.076 V
Boosted rail, ser at 200 ns                 1.507 V        1.461 V        1.422 V        1.526 V
Limiter, draw at -10 dBm      2 uW target   0.12 uW        0.12 uW        0.09 uW        0.11 uW
Limiter, rf peak at 0 dBm     1.65 V target 1.33 V         1.39 V         1.60 V         1.23 V
============================= ============= ============== ============== ============== ===============

The start-up rows miss at the two hot corners with wcs passives (section 4.1). The boosted rail
draws 2.55% of the available power at -10 dBm at ff_pwcs, over its 2% target (section 4.2). The
limiter's 0 dBm figures do not show its bound, because the clamp holds Vout near 1 V in that
case (section 4.3). eff gives no figure at ss_hot and ff_pwcs, because 8x1 has not settled within
its 5 us cap (section 4.4). Every other figure is within its limit.

The clamp figures are those of doc/clamp.rst, section 4. sens settled within 1% over its last 2 us
at 7.0, 7.0, 5.5 and 7.5 us on the extracted core. The trip figures are the mean -/+ 3 sigma of 30 samples in mV, on the
sensing path of doc/support.rst, section 2.5, from ``signoff sim benches/design/cross.toml trip_pg
trip_up --corner ss_hot,ff_cold,ss_pbcs,ff_pwcs -j 5`` (23 December 2026). On the second cut's
sensing path, with input caps, the bands were 4.5 to 20.8, 1.8 to 16.5, 2.3 to 16.4 and 4.4 to
20.3 mV for trip_pgood and 0.6 to 10.3, -1.1 to 8.6, -0.8 to 8.4 and -0.9 to 10.3 mV for
trip_climb. The boosted
rail's figures are taken at a fixed rf peak and Vout for each power (1.1 V and 1.55 V at -10 dBm,
1.3 V and 1.2 V at -5 dBm, 1.6 V and 2.4 V at 0 dBm), as in doc/rect.rst, section 3.2. ser is the
class 1357 series line 200 ns after a split at -10 dBm. Before the split vboost sits 0.51 to 0.54 V
above Vout, and after it vboost dips 0.20 to 0.29 V below Vout.

The stress bench was run at four conditions that no corner of either configuration pairs,
through ``signoff sim signoff/jabrect.toml stress`` with ``--at`` (``make cross-stress``, 23
December 2026, extracted core with the other blocks from their schematics). The first two move
the normal corners to 902 MHz. The last two are fast and cold with bcs passives at 928 MHz, where
the array is strongest and the clamp's knee highest, at both logic rails. The figures are given in
the next table.

============================== ========== ============ ============== ======================= =======
Condition                      Logic rail vout_max     device_stress  Worst device            Minutes
============================== ========== ============ ============== ======================= =======
ss_cold at 902 MHz             1.08 V     2.159 V      90.9%          stage 1 lower diode d-s 11.3
ff_hot at 902 MHz              1.32 V     2.081 V      93.2%          stage 1 lower diode d-s 10.4
ff, 0 C, bcs, 928 MHz          1.32 V     2.295 V      97.2%          stage 7 lower diode d-g 11.4
ff, 0 C, bcs, 928 MHz          1.08 V     2.295 V      96.9%          stage 1 lower diode d-s 11.0
============================== ========== ============ ============== ======================= =======

Every figure is within its limit (3.0 V and 100%). The commands were ``--corner ss_cold,ff_hot
--at frf=902e6`` and ``--corner ff_hot --at temp=0 --at vdd=1.32,1.08``, two runs at once. At
902 MHz the figures are within 0.3 percentage points of those at 928 MHz (90.9% and 93.0% in the
clean-clone CI run), so the band edge does not move the stress. Fast and cold is the worst
condition met so far, with 2.8 points of margin at the higher rail. It gives the same figures as
the earlier runs cited in DR-28 of the design review (97.2% and 96.9%). The worst devices are x27 and x61 of the merged netlist. The
deepest Vout dip is on the join from 1x8 to 2x4 in every run (0.377, 0.459, 0.397 and 0.414 V).

sens15 and overhead were run at the crossing corners on 23 December 2026 (extracted core, the
other blocks from their schematics) as given in the next table. sens15 ran as
``benches/design/cross_sens15.sp``, a copy on 4x2 alone with a 9 us cap (``signoff sim
benches/design/cross.toml cross_sens15 --corner ss_hot --at cix=0 -j 1``). overhead ran from a
start at each corner's own level (``make cross-overhead``, one corner a run), after the runs from
ss_cold's level at ss_hot and ff_pwcs (``--at cix=0``) gave no figure, because Vout fell to 0.72
and 0.61 V in the static window.

=========================== ========== ============ ============ ============ ============
Row                         Limit      ss_hot       ff_cold      ss_pbcs      ff_pwcs
=========================== ========== ============ ============ ============ ============
sens_m15, 4x2 (stretch)     min 1.0 V  0.324 V      not run      not run      not run
overhead_analog             max 8 uW   1.12 uW      no figure    1.41 uW      no figure
Start (Vout, vboost)                   2.10, 2.55   2.12, 2.54   2.455, 2.92  1.75, 2.15
Minutes                                2.5, 4.2     4.2          4.5          3.9
=========================== ========== ============ ============ ============ ============

sens_m15 misses its 1.0 V stretch bar at ss_hot: 4x2 settled at 4.5 us at 0.324 V. It was not run
at the other three corners before the deadline. overhead gives no figure at ff_cold, where Vout
averaged 1.946 V against its 2.12 V start, outside the 0.15 V band, and at ff_pwcs, where the
measurement refuses any Vout under 1.8 V and the clamp's knee is 1.72 V, so no start can give a
figure there without a change to the measurement. The minutes of the sens15 and overhead runs
are given in the last line, with up to two runs at once.

4. Misses
=========

4.1 Start-up at the hot wcs corners
-----------------------------------

On the extracted core (``make cross-start``, 23 December 2026), startup (-5 dBm, 8x1
commanded, 20 pF with 100 kohm, logic rail up) crosses 1.0 V at 5.19 us at ss_hot and ends the
6 us run at 0.992 V at ff_pwcs. In coldstart (logic rail held at 0 V) Vout crosses 1.0 V at
4.67 us at ss_hot, within the limit, and at 5.72 us at ff_pwcs. Both rows hold at the cold and
bcs crossings. On the schematic with the estimated wiring and the 140 fF shunt, startup ended at
0.971 and 0.925 V and coldstart at 5.82 us and 0.952 V (ss_hot, ff_pwcs), when ss_cold, which
shares the wcs passives at 0 C, was at 4.996 us; on the extracted core ss_cold gives 3.81 us. The heat
with the wcs passives is therefore what costs the margin, in either transistor corner. The cause
has not been traced further.

4.2 Boosted rail draw at ff_pwcs
--------------------------------

rect_boost draws 2.55 uW from rf at -10 dBm at ff_pwcs, 2.55% of the available power against the
2% target, and 2.04 uW at ff_hot (doc/rect.rst, section 3.2). The bench holds the rf peak at
1.1 V and Vout at 1.55 V at every corner, so the figure is the draw at that operating point, not
in a settled -10 dBm run. The miss is of a design target, not of a row.

4.3 Clamp overdrive in the limiter bench
----------------------------------------

rect_limiter starts its 0 dBm case in 1x8 with Vout at 2.6 V, above the clamp's knee. At every
crossing corner Vout then averages 0.87 to 1.23 V from 1.5 to 2 us, and the rf peak stays
between 1.23 and 1.60 V. The same bench at ss_cold on the present circuits gives 1.06 V and
1.48 V (``signoff sim benches/design/rect.toml rect_limiter --corner ss_cold``), against the
2.42 V and 2.14 V of doc/rect.rst, section 3.3, which were taken before the clamp had its gain
stage. The crossing corners therefore add nothing here, and the case belongs to the clamp.

A scratch copy of the ss_cold run, with Vout and the shunt gate traced (plain ngspice on the deck
that signoff wrote, not kept), showed the mechanism. From 2.6 V the shunt pulls Vout to 1.02 V
within 20 ns, and its gate then stays within 7 mV of vss from 0.1 to 2 us while Vout sits at 1.05
to 1.07 V. Started from 2.0 V instead, Vout overshoots to 3.12 V at 0.3 us before the clamp catches
it, and is still at 2.46 V, with an rf peak of 2.29 V, at 2 us. The clamp's small-signal loop is
stable (doc/clamp.rst), but its large-signal recovery takes microseconds in both directions. The
stress bench, which reaches 0 dBm from a start-up, gives a vout_max of 2.25 V at tt and shows no
such overshoot. Whether the clamp's recovery is behind the untraced dips of that run is not known.

4.4 Efficiency runs that do not settle
--------------------------------------

cross_eff runs each grouping at -5 dBm into 47 kohm until Vout moves by less than 1% over its
last 2 us, or to 5 us, and prints the row's figure only when all four have settled. The groupings
at each corner are given in the next table as Vout and efficiency, or as the drift at the cap.

========= ================ ================ ================ ================
Corner    8x1              4x2              2x4              1x8
========= ================ ================ ================ ================
ss_hot    2.67% drift      1.069 V, 7.7%    1.605 V, 17.3%   1.490 V, 14.9%
ff_cold   0.732 V, 3.6%    1.309 V, 11.5%   1.802 V, 21.8%   1.621 V, 17.7%
ss_pbcs   0.699 V, 3.3%    1.251 V, 10.5%   1.696 V, 19.4%   1.515 V, 15.4%
ff_pwcs   1.36% drift      1.18% drift      1.480 V, 14.7%   1.275 V, 10.9%
========= ================ ================ ================ ================

2x4 is the best grouping at every crossing corner, and it clears the 10% limit at each. The row
still has no figure at ss_hot and ff_pwcs, because 8x1 (and 4x2 at ff_pwcs) still drifts at the
5 us cap, so eff_m5 is not measured at those two corners.

5. Run time
===========

The next table gives the minutes of each run, from its run folder's files, with two ngspice runs
at once on a shared machine. The start-up runs are those on the extracted core, beside a
six-run ``signoff run`` of the main configuration.

=================== ========== ========== ========== ==========
Bench               ss_hot     ff_cold    ss_pbcs    ff_pwcs
=================== ========== ========== ========== ==========
sens                4.2        4.5        3.7        5.0
startup             4.0        2.5        2.5        3.9
coldstart           3.7        2.4        2.1        4.1
lshift              0.2        0.2        0.2        0.2
trip_pg, 30 runs    1.9        2.0        2.4        2.7
trip_up, 30 runs    2.7        2.9        2.4        2.5
rect_boost          9.8        8.9        9.1        10.4
rect_limiter        3.1        3.3        3.4        3.6
eff                 11.8       12.6       12.7       12.5
=================== ========== ========== ========== ==========

The sens and start-up runs are those on the extracted core. On the schematic, the sens figure at
ff_pwcs came from a second run, after the first, from ff_hot's start, took 7.0 minutes and gave
no figure; on the extracted core it starts from ss_cold's value at once (``make cross-sens``). The trip runs took 6.0 minutes from start to end for all 240. The
rect_boost runs at ss_cold, tt and ff_hot took 9.3, 10.1 and 9.5 minutes, one at a time.

6. Not run
==========

The whole bench has not been run at the crossing corners (about 100 minutes for the four).
sens15 has run at ss_hot only, and overhead has no figure at ff_cold and ff_pwcs (section 3). The limiter's 0 dBm case has not been run from below the clamp's knee at the crossing
corners, and the scratch run of section 4.3 is the only one made at ss_cold.
