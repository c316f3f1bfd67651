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
--out build/signoff/cross.NAME``, except cross-stress and cross-eff902, which call the main
configuration, signoff/jabrect.toml, with the condition moved by ``--at``.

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
Whole circuit       whole                        ``make cross-whole`` (one corner a run)
Harvest path        cross_sens15, sens15 on 4x2  ``make cross-sens15``
Sensing overhead    overhead                     ``make cross-overhead`` (one corner a run)
Stress              stress (main configuration)  ``make cross-stress``
Harvest path        eff at 902 MHz (main)        ``make cross-eff902``
=================== ============================ ==============================================

The rf decks choose their starting Vout from the logic rail, which tells the three normal corners
apart but not the crossing ones. sens at ff_pwcs started from ff_hot's 1.73 V and was still
falling by 1.3% over the last 2 us at the 9 us cap, so it gave no figure. It was run again from
ss_cold's start (``--at cix=0``), since ff_pwcs shares its passives, and settled in 4 us. eff is
started in the same way, from ss_cold's values at the wcs corners and from ff_hot's at the bcs
ones. It runs as ``benches/design/cross_eff.sp``, a copy with its starting values on single lines,
because signoff looks for a parameter's use in single-line expressions only and refuses
``--at cix`` on eff itself. Its starts are eff's settled values on the 70 nH match, and its cap
is 8 us, since with the 5 us cap 8x1 still drifted at ss_hot and ff_pwcs. cross_sens15 runs 4x2
alone to a 12 us cap, from a start given with ``--at vinit`` at each corner (section 3.2).

3. Results
==========

3.1 Row benches
---------------

The rf rows (sens_2x4, eff_m5, startup_8x1 and cold_start) were rerun on 23 December 2026 on the
design as it now is: the extracted core with the 70 nH match, every other block from its
schematic (``make cross-sens``, ``make cross-eff`` and ``make cross-start``). The clamp, level
shifter, comparator, boosted rail and limiter figures were not rerun: their benches hold the rf
peak or Vout fixed, or have no rf at all, so the match does not enter them. They are from the runs
of 22 and 23 December 2026 named below the table: the clamp, shifter and comparator figures are
from those blocks' schematics, and the boosted rail and limiter from the schematic with the
estimated wiring. The next table gives each block's figures at the four corners beside
the row's limit, or the design target where the block has no row.

============================= ============= ============== ============== ============== ===============
Block, figure                 Limit         ss_hot         ff_cold        ss_pbcs        ff_pwcs
============================= ============= ============== ============== ============== ===============
sens_2x4, Vout at -10 dBm     min 1.0 V     1.601 V        1.619 V        1.194 V        1.855 V
eff_m5, efficiency at -5 dBm  min 10%       19.3%          20.2%          15.9%          22.0%
startup_8x1, time to 1.0 V    max 5 us      4.42 us        2.85 us        3.06 us        5.35 us
cold_start, time to 1.0 V     max 5 us      4.05 us        2.53 us        2.38 us        5.07 us
Clamp, phase margin           min 45 deg    72.4 deg       68.5 deg       68.4 deg       73.7 deg
Clamp, V at 0.5 mA            2.4 V target  2.148 V        2.134 V        2.483 V        1.799 V
lshift_hold, lowest supply    max 1.0 V     0.75 V         0.70 V         0.85 V         0.60 V
trip_pgood, 3 sigma band      -30 to 30 mV  -2.2 to 10.4   -2.7 to 9.7    -2.0 to 9.1    -2.5 to 11.4
trip_climb, 3 sigma band      -12 to 12 mV  0.0 to 10.3    -0.1 to 11.9   1.5 to 10.8    -3.5 to 9.9
Boosted rail, draw at -10 dBm 2 uW target   1.43 uW        1.41 uW        0.84 uW        2.55 uW
Boosted rail, draw at -5 dBm  6.3 uW target 3.47 uW        3.46 uW        2.08 uW        5.80 uW
Boosted rail, vboost at 0 dBm max 3.2 V     3.164 V        3.058 V        3.129 V        3.076 V
Boosted rail, ser at 200 ns                 1.507 V        1.461 V        1.422 V        1.526 V
Limiter, draw at -10 dBm      2 uW target   0.12 uW        0.12 uW        0.09 uW        0.11 uW
Limiter, rf peak at 0 dBm     1.65 V target 1.33 V         1.39 V         1.60 V         1.23 V
============================= ============= ============== ============== ============== ===============

On the 70 nH match startup_8x1 still misses at ff_pwcs (5.35 us against 5 us), and is now met at
ss_hot (4.42 us, 5.19 us on 75 nH); cold_start misses at ff_pwcs too (5.07 us), section 4.1. The boosted rail draws 2.55% of the
available power at -10 dBm at ff_pwcs, over its 2% target (section 4.2). The limiter's 0 dBm
figures do not show its bound, because the clamp holds Vout near 1 V in that case (section 4.3).
Every other figure is within its limit.

sens settled within 1% over its last 2 us at 6.5, 6.0, 8.5 and 7.0 us (ss_hot, ff_cold, ss_pbcs,
ff_pwcs), ff_pwcs from ss_cold's start. On the 75 nH match sens gave 1.664, 1.755, 1.435 and
1.759 V, startup 5.19, 3.16 and 3.18 us and no crossing by 6 us at ff_pwcs (0.992 V at the end),
and cold_start 4.67, 2.75, 2.23 and 5.72 us. The cause of each change with the match was not traced.

cross_eff now settles every grouping within its 8 us cap at every corner, and 2x4 is the best
grouping at each. The groupings are given in the next table as Vout and efficiency.

========= ================ ================ ================ ================
Corner    8x1              4x2              2x4              1x8
========= ================ ================ ================ ================
ss_hot    0.634 V, 3.6%    1.215 V, 9.9%    1.695 V, 19.3%   1.489 V, 14.9%
ff_cold   0.791 V, 4.2%    1.354 V, 12.3%   1.731 V, 20.2%   1.474 V, 14.6%
ss_pbcs   0.716 V, 3.4%    1.224 V, 10.1%   1.536 V, 15.9%   1.291 V, 11.2%
ff_pwcs   0.769 V, 4.0%    1.357 V, 12.4%   1.807 V, 22.0%   1.574 V, 16.7%
========= ================ ================ ================ ================

8x1 at ss_hot took the longest, 6.5 us. On the 75 nH match with the 5 us cap, 8x1 still drifted
by 2.67% at ss_hot and 1.36% at ff_pwcs, so eff_m5 had no figure there (19.4% and 21.8% at
ff_cold and ss_pbcs).

The clamp figures are those of doc/clamp.rst, section 4. The trip figures are the mean -/+ 3 sigma
of 30 samples in mV, from ``signoff sim benches/design/cross.toml trip_pg trip_up --corner
ss_hot,ff_cold,ss_pbcs,ff_pwcs -j 4`` (``make cross-trip``, 23 December 2026, 17:30 UTC, 3.4
minutes for the 240 runs), on the present sensing path with the 0.4u/0.3u hold NMOS. trip_pgood
does not pass through the hold, and its bands are those of the run before the hold was resized,
to 0.1 mV. trip_climb was -0.9 to 9.3, -1.1 to 10.2, 0.4 to 9.7 and -5.3 to 8.3 mV with the
earlier hold; at ff_cold its upper end now lies 0.08 mV inside the limit (trip_climb_margin in
signoff/pending). The boosted
rail's figures are taken at a fixed rf peak and Vout for each power (1.1 V and 1.55 V at -10 dBm,
1.3 V and 1.2 V at -5 dBm, 1.6 V and 2.4 V at 0 dBm), as in doc/rect.rst, section 3.2. ser is the
class 1357 series line 200 ns after a split at -10 dBm.

3.2 Whole circuit, sens15 and overhead
--------------------------------------

whole (10 us at 0 dBm, 20 pF with 100 kohm, controller in d_cosim) ran at each crossing corner
on 23 December 2026 (``make cross-whole``, ``signoff sim benches/design/cross.toml whole
--corner C -j 1``), on the extracted core with the other blocks from their schematics. The
configuration judges main_pgood, main_kept and probe_error there with the main configuration's
limits. The figures are given in the next table.

=========================== ========== ============ ============ ============ ============
Figure                      Limit      ss_hot       ff_cold      ss_pbcs      ff_pwcs
=========================== ========== ============ ============ ============ ============
main_pgood, power good      max 10 us  7.85 us      6.25 us      5.45 us      9.45 us
main_kept, kept steps       min 1      1            1            1            1
Kept step                              6.25 us      6.25 us      6.25 us      6.25 us
First probe opens                      3.85 us      3.85 us      3.85 us      3.85 us
Vout there                             1.164 V      1.453 V      1.614 V      1.055 V
Hold error, % of the tap               -1.86%       +2.23%       -1.58%       -2.66%
Lag error, worst                       0.21%        0.14%        0.15%        0.22%
probe_error                 max 2%     1.86%        2.23%        1.58%        2.66%
Vout at the end                        2.130 V      2.110 V      2.459 V      1.838 V
Minutes                                21.4         22.5         22.7         19.0
=========================== ========== ============ ============ ============ ============

The hold error is the held 0.22 tap 50 ns after the hold opens against the tap at that edge,
signed here (held above the tap is positive); the row takes its size. It misses the 2% bound at
ff_cold and ff_pwcs (section 4.4). Power good and the kept step come by 8 us except at ff_pwcs,
where Vout climbs slowest (1.055 V at the first probe) and power good rises at 9.45 us, within
the 10 us limit.

On the same design (extracted core, other blocks from their schematics, 23 December 2026),
sens15 ran as ``benches/design/cross_sens15.sp`` on 4x2 alone with a 12 us cap (``make
cross-sens15``), from a start near each corner's own level. The first starts at ss_hot (0.31 V)
and ff_pwcs (0.90 V) had not settled at 12 us (1.70% and 1.18% over the last 2 us, projected
levels 0.461 and 0.809 V), and the runs from those projections settled. overhead ran from each
corner's own level (``make cross-overhead``); the floor of its measurement is now 1.5 V, below
the clamp's lowest knee (1.72 V at ff_pwcs), in place of 1.8 V, which refused every start at
ff_pwcs.

=========================== ========== ============ ============ ============ ============
Row                         Limit      ss_hot       ff_cold      ss_pbcs      ff_pwcs
=========================== ========== ============ ============ ============ ============
sens_m15, 4x2 (stretch)     min 1.0 V  0.486 V      0.553 V      0.113 V      0.845 V
Start, settled at                      0.46, 6 us   0.50, 6 us   0.08, 11.5 us 0.81, 4 us
overhead_analog             max 8 uW   1.14 uW      no figure    1.43 uW      1.88 uW
Start (Vout, vboost)                   2.10, 2.55   seven starts 2.455, 2.92  1.75, 2.15
Minutes, sens15 and overhead           3.5, 4.4     4.0, 4.6     4.7, 4.4     2.2, 4.5
=========================== ========== ============ ============ ============ ============

sens_m15 misses its 1.0 V stretch bar at every crossing corner, as at the normal ones; it gates
nothing. overhead gives no figure at ff_cold. The first
run on the 75 nH match, from 2.12 V, averaged 1.946 V in its static window (1.0 to 1.8 us). On the
70 nH match, from 1.95, 2.03, 2.15, 2.19 and 2.25 V (vboost 0.35 to 0.42 V above), Vout averaged
2.55, 2.47, 1.40, 0.75 and 0.74 V there, and with the static window moved to 6.0 to 6.8 us
(``--at tstat=6u``) from 2.30 and 2.50 V it averaged 1.45 and 1.21 V. Every one is outside the
measurement's 0.15 V band, so no figure is printed. Started above about 2.1 V the clamp pulls Vout
far down, and below it Vout overshoots, as in section 4.3; 0 dBm in 8x1 with no external load
has no level at ff_cold that Vout holds for the bench's window. The miss is listed as
crossing_overhead_ff_cold. At the other three crossings the draw is at most 1.88 uW against
8 uW.

3.3 Stress
----------

The stress bench was run at four conditions that no corner of either configuration pairs,
through ``signoff sim signoff/jabrect.toml stress`` with ``--at`` (``make cross-stress``, 23
December 2026, extracted core with the 70 nH match and the other blocks from their schematics).
The first two move the normal corners to 902 MHz. The last two are fast and cold with bcs
passives at 928 MHz, where the array is strongest and the clamp's knee highest, at both logic
rails. The figures are given in the next table.

============================== ========== ============ ============== ======= =======
Condition                      Logic rail vout_max     device_stress  Dip     Minutes
============================== ========== ============ ============== ======= =======
ss_cold at 902 MHz             1.08 V     2.173 V      90.8%          0.377 V 12.7
ff_hot at 902 MHz              1.32 V     2.082 V      92.6%          0.456 V 11.6
ff, 0 C, bcs, 928 MHz          1.32 V     2.304 V       97.3%         0.406 V  11.8
ff, 0 C, bcs, 928 MHz          1.08 V     2.304 V      96.7%          0.423 V 12.0
============================== ========== ============ ============== ======= =======

Every figure is within its limit (3.0 V and 100%). The commands were ``--corner ss_cold,ff_hot
--at frf=902e6`` and ``--corner ff_hot --at temp=0 --at vdd=1.32,1.08``, one corner a run. On
the 75 nH match the same conditions gave 90.9, 93.2, 97.2 and 96.9%. Fast and cold stays the
worst condition met so far. The dip is the deepest fall of Vout before a step, on the join from
1x8 to 2x4 in every run (stress_dip in signoff/pending).

At ff, 0 C and the 1.32 V rail the operating point of the stress deck failed on this design
(gmin and source stepping both failed on the divider's nodes), and ngspice then started the
transient from no solution and stopped ("timestep too small"). The reset bench of doc/support.rst,
section 3.8 failed in the same way at that condition. Both decks now set a 1e14 ohm shunt from
every node to ground (``.option rshunt``), 23 fA at 2.3 V against the divider's 230 nA; an
operating point of the deck alone with it, or with gmin at 1e-11, converged, and one at 27 C or
at the 1.08 V rail converged without it (plain ngspice on the deck that signoff wrote).

3.4 Lower band edge at the normal corners
-----------------------------------------

eff ran at 902 MHz at ss_cold and ff_hot (``make cross-eff902``, 23 December 2026, extracted core
with the other blocks from their schematics): 16.8% and 21.5%, both in 2x4,
against 17.2% and 22.7% at 928 MHz. 11.8 and 12.3 minutes. The other rows at 902 MHz are in
doc/rect.rst, section 3.7: startup_8x1 3.33 and 3.26 us, cold_start 2.75 and 3.00 us, sens_2x4
1.318 and 1.705 V.

3.5 Inductor share
------------------

``signoff sim benches/design/rect.toml rect_power_m10 --corner tt`` on the 70 nH match (23 December
2026, 2x4 at -10 dBm into 1 Mohm, extracted core): 62.6% of the available power is lost in the
inductor's series resistance, 14.7% is reflected, 20.2% enters the core, 10.6% of it in the
substrate PNPs, and 3.1% reaches the load (Vout 1.697 V, rf peak 0.966 V). On the 75 nH match the
inductor took 72%. The 40% budget stays unmet (inductor_budget in signoff/pending).

4. Misses
=========

4.1 Start-up at ff_pwcs
-----------------------

On the extracted core with the 70 nH match (``make cross-start``, 23 December 2026), startup
(-5 dBm, 8x1 commanded, 20 pF with 100 kohm, logic rail up) crosses 1.0 V at 5.35 us at ff_pwcs,
and coldstart (logic rail held at 0 V) at 5.07 us, against 5 us. Both rows hold at the other
three crossings, ss_hot included, which missed on the 75 nH match (5.19 us). ff_pwcs pairs the
fast transistors with the hot end and the wcs passives at 928 MHz; ff_hot, with bcs passives,
gives 3.38 and 3.09 us, and ss_cold, with wcs passives at 0 C, 3.60 and 2.88 us. The heat with
the wcs passives is therefore what costs the margin. Where the power goes at ff_pwcs (the
start-up power-flow bench) has not been run, and no change was tried for this corner; the miss is
listed as startup_crossing in signoff/pending.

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
overhead runs at ff_cold (section 3.2) show the same: from 2.15 V and above Vout fell to 0.74 to
1.40 V, and from 2.03 V and below it rose to 2.47 to 2.55 V.

4.4 Hold error at the fast crossings
------------------------------------

probe_error misses its 2% bound at ff_cold (2.23%) and ff_pwcs (2.66%), on the hold error of the
first probe; the lag errors stay under 0.25% at every corner. The error changes sign between the
corners: the held tap sits 6.4 mV above its tap at ff_cold and 5.2 mV below it at ff_pwcs, and
below it at every other corner (1.58 to 1.87%). The hold switch (jab_hold, a 0.4u/0.3u NMOS with a
0.5u/0.3u PMOS on a 0.1 pF cap) was sized between this error and trip_climb's margin
(doc/support.rst, section 3.7): a 0.3u/0.13u NMOS gave 0.27 to 0.41% at the normal corners but
moved trip_climb. Its pedestal is the charge that the two gates leave on the cap, and their
balance moves with the rail and the tap's level. No change was tried at the crossing corners;
the miss is listed as probe_error_crossing in signoff/pending.

5. Run time
===========

The next table gives the minutes of each run of 23 December 2026 on the 70 nH match, from its run
folder's files, with up to eight single-threaded ngspice runs at once.

=================== ========== ========== ========== ==========
Bench               ss_hot     ff_cold    ss_pbcs    ff_pwcs
=================== ========== ========== ========== ==========
whole               21.4       22.5       22.7       19.0
sens                4.5        4.4        5.7        5.4
startup             3.7        2.4        2.4        4.0
coldstart           3.4        2.3        2.3        3.9
cross_eff           12.9       6.4        7.0        9.7
cross_sens15        3.5        4.0        4.7        2.2
cross_sens15, first 7.3                              7.1
overhead            4.4        4.2 to 4.9 5.0        4.5
=================== ========== ========== ========== ==========

The first cross_sens15 runs at ss_hot and ff_pwcs ran to the 12 us cap. The older runs of the
blocks that were not rerun took: lshift 0.2, trip_pg and trip_up 1.9 to 2.9 (30 runs), rect_boost
8.9 to 10.4, rect_limiter 3.1 to 3.6 minutes a corner.

6. Not run
==========

sens15 (the stretch row sens_m15, which the forced decks' node shunt moved at ss_cold from
0.120 to 0.118 V and which now prints at ff_hot) and the core's own row core_vout_2x4 (1.333 to
1.340 V at ss_cold with its bench's shunt) were not rerun at 902 MHz, the other band edge of
ss_cold and ff_hot, after those changes: the last clean-clone CI run took the session's remaining
time. The limiter's 0 dBm case has not been run from below the clamp's knee at the crossing corners,
and the scratch run of section 4.3 is the only one made at ss_cold. The rail collapse of doc/support.rst, section
3.8 ran at fast and cold only.
