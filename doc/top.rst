.. ------------------------------------------------------------------------------
.. top.rst  whole-array design record and its failures
.. ------------------------------------------------------------------------------

==================================
Jabrect whole array, first cut
==================================

1. Design
=========

The top level, ``jabrect``, has three levels of its own. ``jab_harvest`` holds the
match, the limiter, the core of eight stages and seven switch networks, the
reservoir, the clamp and the boosted series-line rail. ``jab_sense`` holds the
divider, the hold switch and both comparators, and ``jab_shift`` holds the six
level shifters. The overhead bench builds the top from the same three levels, so
that it can sense the supply pins of the sensing and shifter levels.

The series lines shift to a boosted rail. A series gate in 2x4 has only one
stage voltage of drive, and the junction bench showed that a gate of W/L 500
passes 85 nA at 20 mV at ss_cold, against the 0.28 uA needed. Two jab_dickson
stages stacked on Vout pump the rail, and a wide diode-connected hv PMOS from
the rail back to Vout bounds it to a diode drop above Vout. The NMOS half of each
series gate then sees the rail on its gate.

1.1 Simulation settings
-----------------------

Since 23 December 2026 every bench simulates the rectifier core from its drawn layout's
extraction with merged fingers (``make core-extract``), and the other blocks from their
schematics (section 4.8).

Every rf bench runs the trapezoidal method with the default tolerances and a
70 ps step limit, about 16 points an rf cycle. On the first 1 us of a start-up
at -5 dBm (tt) this gave 0.454 V against 0.462 V with reltol 1e-4 and 0.458 V
with gear and reltol 1e-4, in 128 s against 275 s and 312 s. Gear with the
default tolerances gave 0.386 V, 16% low, because its damping eats the
rectified charge, so it is not used on rf benches.

The steady-state benches (sens, sens15, eff) hold Vout at a starting value
through a bench switch for the first 1.5 us, with the boosted rail held 0.65 V
above it, then release it and run on until Vout moves by less than 1% over the
last 2 us, checked at 3.5 us and every 0.5 us after, up to a cap (9 us for
sens, 6 us for sens15, 5 us for eff, for each grouping). The movement is the
spread of the means of ten 0.2 us windows, so that the ripple at the rf period
is not counted as movement; the figure is the mean of the last 1 us. The
starting value is a settled Vout of an earlier run at the same corner, told
apart by the logic rail's value. A grouping that has not settled by its cap
prints no figure (failure 2.8).

The forced-grouping benches (sens, sens15, eff, startup, coldstart) run the
top without the sensing side: the harvest path, the shifters with their switch
gates and the divider with its tap wiring (benches/common/rf_forced.spice). The
comparators and the hold switch sit on the logic rail and reach Vout only
through gates on the divider taps, which take no current while the strobe and
hold lines are low, as they are in these rows. This takes the MOS count from
212 to 124 and halves the time of a run. sens at tt gave 1.5513 V after 11 us
this way against 1.5551 V after 12 us on the whole top in the CI run of
94b9d40; the runs were not of equal length, so the 0.25% is not only the
sensing side. stress, overhead and whole run the whole top.

The whole-circuit bench runs with chgtol=3e-14, abstol=1e-10 and vntol=1e-5.
On its first 0.6 us at tt with the default tolerances, 28% of the time points
were rejected by the truncation-error check on small charges, and each point
took 3.9 Newton iterations. Over its first 3 us at tt (``signoff sim`` decks
run by hand, several at once), the first probe and the kept step came at the
same times to within 0.1 ns (0.4512 us and 2.7512 us) with each setting. With
chgtol=3e-14 Vout was 0.6% lower at 1 us and 0.9% lower at 2 and 3 us (1.477 V
against 1.490 V), in 689 s against about 900 s; with chgtol=1e-13 it was 1.7%
lower at 3 us in about 540 s. The smaller bias was kept. Lower Vout makes
power good later, so the looser tolerance does not help main_pgood to pass.
abstol and vntol alone changed nothing in the fifth digit and saved 9%. Every
other bench keeps the default tolerances.

2. Design failures
==================

2.1 Series gates shut at start-up
---------------------------------

With one boost stage, the series gates of 8x1 did not conduct while Vout was
low: at 0.5 us of a -5 dBm start-up the class 1357 line sat at 0.24 V, and the
first junction dropped 0.43 V. The cause was that the boosted rail sat only
one stage above a Vout near zero. The fix is a second boost stage and larger
default capacitors in the shifter (3 pF, above the 2 pF of four series gates).
The line then reached 0.92 V at 0.5 us and the junction drops fell to 1 to 2 mV
(``make top-startdiag``, tt, schematic).

2.2 The boost clamp drained Vout
--------------------------------

The boosted rail first had a jab_clamp to ground. The boost stages' current
flows in from Vout, so the clamp drew it all out of Vout, and at 0 dBm in 8x1
with no load Vout stayed near 1.56 V. The rail is now bounded by a diode to
Vout, which returns that current to Vout.

2.3 Restarts from set node voltages dipped
------------------------------------------

The first steady-state benches restarted each pass from ``.ic`` node voltages
and extrapolated the asymptote. Each restart dipped by up to 1 V before it
recovered, because the pump nodes and the boosted rail started far from their
steady state, and the extrapolation then wandered. The benches now hold Vout
and the rail through a bench switch while the rf runs, then release them. With a 9 us run, sens had not
settled at tt and ss_cold in the first CI try, so its run is now 12 us (1.555 and 1.481 V
settled, schematic).

2.4 Slow start-up at -5 dBm
---------------------------

In 8x1 at -5 dBm the rf node swings only about 0.86 V peak during start-up,
because the array loads it heavily while Vout is low, and the array delivers
about 10 uA at 0.7 V. Vout reaches about 0.95 V in 8 us, against the 5 us of
the row. Removing the limiter changed this by under 1%, so the limiter is not
the cause. A copy without the substrate PNPs was slower still, 0.15 V against
0.68 V at 3 us (``make top-startdiag`` on the copy, tt), because the match is
tuned with their well capacitance in place, so the PNPs are not the cause
either. The diodes are small to keep the rf capacitance low for the -10 dBm
match, and this trade is left open for the next stage.

2.5 The whole run printed no probes
-----------------------------------

The whole bench counted probes and kept steps as the mean of an edge vector
times its length. At ss_cold the count printed as 1 but lay just under it, so
the loops that list each probe and each kept step never ran. The counts are now
rounded to whole numbers before the loops (checked on a deck of ideal pulses).

2.6 Runs longer than the plan
-----------------------------

The whole-circuit run was planned at 6 CPU-minutes a corner. It takes about an
hour: at ss_cold it ended after 59 minutes with 249365 time points, an average
step of 40 ps against the 70 ps limit, and the tt and ff_hot runs of the same
try were stopped by the 60-minute limit. Every long bench now has a run limit of at
least twice its longest run with eight at once (90 minutes for whole). Listing it first in the configuration did not
make signoff start it first, so it runs at the end of CI. The cold-start line
check at 0 dBm (``make top-coldlines``) also outran its 30 minutes a sample and
now has 90. The short steps come from the truncation-error check on small charges
(section 1.1). With the whole run at about 50 minutes, the next CI run on the
project's CI did not finish within its 7200 s limit; the cuts of section 1.1
and failure 2.8 followed, and CI still misses its 30-minute aim (section 3.3).

2.7 Power good late at ff_hot
-----------------------------

In the whole-circuit run at ff_hot Vout passed 1.5 V only near the end of the 10 us, and power
good had not risen by then. The cause is the same weak array as in 2.4, which at 0 dBm into
100 kohm charges the 20 pF load slowly, with more leakage at 85 C. It is not fixed yet, and
main_pgood and main_kept are listed for ff_hot.

2.8 Steady-state runs settled slowly, or never
----------------------------------------------

In the CI run of 94b9d40 sens needed 11 to 12 us, and in eff 8x1 and 1x8 never
settled within 6 us. Vout recorded over 14 us of sens at tt (reduced top, run by
hand) showed two causes. First, released after a 0.5 us hold at 1.55 V, Vout
fell to 1.44 V within 0.5 us while the stages' pump and hold nodes and the
boosted rail took their charge from it (stage 1's output was at 0.56 V against
0.78 V settled, the boosted rail at 1.95 V against 2.23 V), and then climbed
back with the output's time constant of about 5 us, passing 1% in 2 us only at
11 us, at 1.553 V, while its end value was near 1.573 V. Second, the swing
counted the ripple at the rf period, 5.3 mV peak to peak at 1.55 V (0.34%), and
near 1% in some groupings at -5 dBm into 47 kohm, so those could not pass
whatever the drift. The hold now lasts 1.5 us with the boosted rail 0.65 V
above Vout, the starting value is the settled value of an earlier run at the
same corner, and the movement is taken from 0.2 us window means. sens then
settled at 3.5 us at tt (1.566 V) and 4.0 us at ss_cold (1.471 V), in 3.4 and
4.2 minutes. A run still ends at a fixed cap, and a grouping that has not
settled by then gives no figure.

sens15 was run once by hand at each corner this way, with starting values
extrapolated from the CI run of 94b9d40. At ss_cold 2x4 and 1x8 settled (0.299
and 0.179 V) while 8x1 and 4x2 still moved by 7.7% and 3.6% at 6 us; at tt 4x2
and 2x4 settled (0.710 and 0.524 V) while 8x1 and 1x8 moved by 2.5%; at ff_hot
4x2 settled at 1.020 V, 2x4 at 0.789 V and 1x8 at 0.517 V, while 8x1 moved by
2.5%. The starting values were then set from these runs (settled values, or an
extrapolation of the last 2 us), so the CI run starts closer; no run has yet
shown that every grouping then settles. eff at tt settled in every grouping
(3.5 to 4.5 us): 0.497, 0.898, 1.163 and 0.867 V from 8x1 to 1x8, so 2x4 is
best at 9.10%, in 18 minutes.

2.9 Stress too slow under gear
------------------------------

With the three control lines the stress run stopped under trap with the default tolerances on
the stage-1 substrate PNP at the first parh edge, so it was moved to gear with reltol 1e-4, where
it took 50 minutes at tt on one thread. The whole run's trap settings (chgtol 3e-14, abstol
1e-10, vntol 1e-5) run through that edge. Over the first 2.4 us at tt (trial decks run by hand
with ``signoff sim``, 22 December 2026) they gave a peak Vout of 1.3086 V against 1.3119 V under
gear with reltol 1e-4 (-0.25%) in 3.3 minutes against 13, and gear with the default tolerances
gave 1.2927 V (-1.5%) in 4.2 minutes. The stress bench now runs under trap with those settings.

2.10 Longer step limit rejected
-------------------------------

sens at tt was run with a 70 ps and a 100 ps step limit on the merged second cut (trial decks by
hand, 22 December 2026). 70 ps settled at 3.5 us at 1.8315 V. 100 ps settled only at 7.5 us, at
1.7229 V, 5.9% lower. The agreement asked for is 0.5%, so every rf bench keeps 70 ps.

2.11 The shifter fault is not caught by cold start
--------------------------------------------------

The planted fault lshift_default_swapped makes every shifter wake with its output high. On a
patched copy (``signoff sim`` by hand, 22 December 2026) cold start reached 1.0 V at 0.92, 0.77
and 1.07 us at tt, ss_cold and ff_hot, against 3.24 us at tt for the product, because the lines
that wake high put the array in a grouping that charges 20 pF into 100 kohm faster than 8x1. The
cold_start row therefore cannot see this slip, and that fault entry stays as a listed miss.

The coldstart bench now also prints the highest of the six ser and parh shifter outputs at the
run's last point, just past 1.0 V (``benches/common/shift_low.spice``, with its tests in
``tests/tools/test_shift_low.py``). The project's own row cold_start_8x1 holds it under 0.3 V,
and a second fault entry runs the same patch against that row. The product gave 0.034, 0.032 and
0.037 V at tt, ss_cold and ff_hot, and the patched copy 1.41, 1.36 and 1.41 V (``signoff sim`` by
hand on the product and on a patched copy, 22 December 2026). Each line's peak is printed beside
it. In the product the series lines of the three classes peak at 0.22 to 0.65 V on the fast
start of vboost and then fall, class 1357 (four junctions of gate load) highest.

2.12 The first signoff run on the extracted core
------------------------------------------------

The first ``signoff run`` with jab_core taken from its extraction (23 December 2026) passed only
7 of 25 spec items: every row whose bench reaches the core failed with "the schematic of
jab_core has no .subckt jab_dickson", and lshift failed with an unknown jab_swnet. The
configuration had listed the core's netlist but not its schematic, and had dropped jab_swnet
from the library, although the lshift bench loads a shifter with switch-network gates. The
[[cell]] entry now names the core's three schematic files, and jab_swnet stays a library cell.
The second run then missed eff_m5 at ff_hot only because 8x1 started from the schematic's
settled Vout and drifted past the 1% test at the 5 us cap; the eff deck now starts from the
extracted core's values (section 4.8).

2.13 Logic rail lost in 1x8
---------------------------

With the logic rail falling in 10 ns while rf is present in 1x8 at 0 dBm (ff, 0 C, passives at
bcs, 928 MHz, 1.32 V rail), the parl lines dropped with the rail while the shifters kept their
state, and the class 1357 series shifter's Md reached 3.61 V drain to gate, 109.5% of its rating
(make top-railfall, 23 December 2026, extracted core, doc/support.rst, section 3.8). The array
then stuck at a Vout of about 0.62 V. The path of the overstress has not been traced and no fix
has been tried, so the case is listed as rail_collapse in signoff/pending.

3. Results
==========

3.1 Rows
--------

The rows were judged in the clean-clone CI run of 22 December 2026 (``.ci/run`` with an empty
HOME, commit 94b9d40). That run ended SIGNOFF FAIL, because main_pgood and main_kept missed at
ff_hot and were not yet on the pending list; they are listed now, and CI has not been rerun. Every figure is from the schematic. The table below gives the figure at each corner.

================== ============ ============== ============== ==============
Row                Limit        tt             ss_cold        ff_hot
================== ============ ============== ============== ==============
sens_2x4           min 1.0 V    1.555 V        1.481 V        1.568 V
sens_m15 (stretch) min 1.0 V    none settled   none settled   none settled
eff_m5             min 10%      none settled   none settled   none settled
startup_8x1        max 5 us     over 8 us      over 8 us      over 8 us
cold_start         max 5 us     over 8 us      over 8 us      over 8 us
vout_max           max 3.0 V    2.060 V        2.034 V        1.858 V
device_stress      max 100%     92.3%          94.1%          83.6%
lshift_hold        max 1.0 V    0.9 V          1.0 V          0.75 V
trip_pgood         -30 to 30 mV 4.7 to 18.2 mV 7.0 to 22.2 mV 0.5 to 15.5 mV
trip_climb         -12 to 12 mV 0.4 to 9.2 mV  2.8 to 10.7 mV -2.9 to 8.0 mV
overhead_analog    max 8 uW     2.42 uW
main_pgood         max 10 us    9.15 us        9.95 us        no rise
main_kept          min 1        1              1              no value
================== ============ ============== ============== ==============

A steady-state row has no figure when a grouping does not settle within 1% over the last 2 us. In
eff at tt, 4x2 gave 0.896 V and 2x4 gave 1.165 V into 47 kohm (9.1%), while 8x1 and 1x8 were still
moving by 1.2% and 1.0%. At ff_hot 2x4 gave 1.129 V (8.6%), and at ss_cold no grouping settled. At
-15 dBm only 2x4 at tt settled, at 0.469 V. Start-up and cold start end their 8 us runs at 0.946
and 0.947 V (tt), 0.912 and 0.913 V (ss_cold) and 0.916 and 0.918 V (ff_hot). sens prints series
gate drops of 0.007 to 0.013 mV. In the stress run Vout dips at each step and recovers; the deepest
dip is on the join from 4x2 to 8x1, to 0.557 V at tt, 0.342 V at ss_cold and 1.192 V at ff_hot. The
largest voltage is across a series gate. The overhead run gives 2.36 uW static and 48.5 pJ a probe,
with Vout at 2.06 V.

3.2 Whole-circuit run
---------------------

The controller leaves reset at 0.2 us and makes its first probe at 0.45 us at every corner.
Vout is then still near 0 V, so the held value is near zero and the step from 8x1 to 4x2 is kept,
at 2.75 us at tt and ss_cold and at 3.55 us at ff_hot. No later probe starts within the run.
Power good rises at 9.15 us at tt and at 9.95 us at ss_cold. At ff_hot Vout averages 1.576 V over
the last 0.5 us and power good has not risen by 10 us. The bench's measure of the rise then fails,
which voids the run, so main_pgood and main_kept have no figure at ff_hot, and both are listed.
Over the last 0.5 us Vout averages 1.963 V at tt and 2.104 V at ss_cold. No time-reversal message
from the co-simulation appeared at any corner.

3.3 CPU time
------------

The next table gives the wall time of one run of each bench in that CI run, in which eight
single-threaded ngspice runs shared the 8 cores, beside the plan's CPU minutes a corner. Each time
is taken from the run folder's files. Earlier sens runs with few other runs beside them took
about 1 minute a simulated microsecond, about half the pace in CI. The whole runs came last, with
few other runs beside them.

=================== ========================= ==================== ==============
Bench               Minutes a run, tt         ss_cold, ff_hot      Plan a corner
=================== ========================= ==================== ==============
sens                27.6                      31.3, 27.4           2
sens15              59.3                      62.3, 56.2           6
eff                 60.3                      64.7, 61.6           6
startup             20.9                      21.3, 18.9           2
coldstart           19.5                      19.7, 20.5           2
stress              27.6                      26.4, 25.3           3
lshift              0.2                       0.2, 0.3             2
trip_pg, trip_up    0.1 a sample              0.1 a sample         2.5 each
overhead            12.9                      (tt only)
whole               51.2                      50.0, 50.4           6
=================== ========================= ==================== ==============

CI took 2 h 24 min (8623 s) from start to end on 8 cores, against its aim of 30 minutes. The rf benches need
a 70 ps step over runs of 6 to 12 us, and the whole run takes its steps at 40 ps on average, so
the plan's caps were about ten times too small. The miss is listed in signoff/pending.

After the cuts of section 1.1 and failure 2.8, the clean-clone CI run of commit b64dbfc (22
December 2026, ``.ci/run`` with an empty HOME) took 82.5 minutes (4952 s) and ended SIGNOFF OPEN;
spec took 4500 s and the planted fault 379 s. The whole runs started 37 minutes in and took
about 33 minutes. That run gave sens_2x4 1.566 V (tt), 1.471 V (ss_cold) and 1.580 V (ff_hot),
main_pgood_tt 9.15 us and main_kept 1 at every corner; the stress, lshift, trip and overhead
figures did not change. Its other figures have not yet been copied into section 3.1.

4. Second cut
=============

4.1 Changes
-----------

The second cut reworked the power path, the control lines and the clamp, and drew the rectifier
core. The substrate PNPs moved out of ``jab_dickson`` into ``jab_substrate``, which
``jab_array`` places one level above the drawn ``jab_core`` together with the core's estimated
wire loads, so that the core's schematic matches its layout while every bench keeps the PNPs.
The boosted rail is the block ``jab_boost`` (doc/rect.rst). Each junction class has three lines,
ser, parh and parl (doc/support.rst and doc/ctrl.rst), and the clamp has a gain stage
(doc/clamp.rst). The core is drawn by ``layout/jab_core.tcl`` and signed off on its own in
``signoff/jab_core.toml`` (doc/layout.rst).

4.2 CI run
----------

The clean-clone CI run of this landing (``.ci/run`` with an empty HOME, 22 December 2026) gave
the figures in the README's table. The next table gives the minutes of one run of each bench in
that run, with eight single-threaded ngspice runs sharing the 8 cores, taken from the run
folders' files.

=================== ============ ============ ============
Bench               tt           ss_cold      ff_hot
=================== ============ ============ ============
whole               24.1         25.4         27.1
sens15              15.9         16.0         14.3
eff                 13.5         11.4         14.5
stress              13.0         13.6         12.5
sens                2.7          2.6          6.2
startup             3.3          4.7          2.9
coldstart           2.7          3.2          2.8
lshift              0.1          0.1          0.1
clamp               under 0.1    under 0.1    under 0.1
trip_pg, 30 runs    1.4          1.6          1.6
trip_up, 30 runs    1.8          1.5          1.8
overhead            23
=================== ============ ============ ============

The whole run now takes about 25 minutes a corner against 33 to 51 in the first cut, and stress
13 minutes under trap (failure 2.9). The run took 57.7 minutes from start to end on 8 cores (20:30:36 to 21:28:18 UTC), of which the main configuration's spec check took 48.3 minutes. It ended SIGNOFF FAIL for the main configuration only because main_pgood at ss_cold gave no value, which was not yet listed, and SIGNOFF PASS for ``signoff/jab_core.toml``. The row was listed after the run, and CI was not run again.

In the whole run the first probe starts at 0.45 us and its step to 4x2 is kept at 2.75 us at
every corner. Power good rises at 9.15 us at tt and 7.55 us at ff_hot, and not within the run at
ss_cold, where Vout averages 2.28 V over the last 0.5 us. The taps' lag (DR-18) is the cause that
remains, since Vout passes 1.5 V early at every corner. In the stress run the deepest Vout dip below its
level before a step is on the fourth step, the join from 1x8 to 2x4: 0.373 V at tt, 0.370 V at
ss_cold and 0.458 V at ff_hot.

4.3 Overhead at the settled state
---------------------------------

The overhead bench (``benches/overhead.sp``, row overhead_analog) measures at the 0 dBm steady
state in 8x1 with no external load. Bench switches hold Vout and vboost at their settled levels
until 0.8 us while the rf pumps the stages' own nodes, which takes about 0.6 us. The static power
is the mean over one strobe period from 1.0 us, and the probe energy is the energy over the next
two strobe periods, in which the hold opens and class 4 splits and joins back, less the static
power over the same time. The overhead is the static power plus one probe's energy every 837 us.
The measurement is ``benches/common/overhead_meas.spice``. It prints no figure when Vout or
vboost over the static window is more than 0.15 V from its settled level, or when Vout is below
1.8 V.

Each window holds a whole number of rf periods and starts on one. The rf ripple on vboost (36 mV
peak to peak at ss_cold) drives about 330 uA peak through the shifters' pin, mostly into the
lines' gate capacitance, and a window that ends partway through a period keeps part of it. At
ss_cold, where one strobe period is 721.6 rf periods, the static power read 0.39 uW with a window
of exactly 0.8 us and 0.60 uW with one of 722 periods.

The settled levels come from a scratch copy of the same deck with the static window moved to
7.0 us, which gives the clamp's loop time to settle from its start (``signoff sim`` on the copy,
22 December 2026, schematic). Over that window Vout moved by less than 1 mV and vboost by less
than 0.5 mV at every corner. The levels are listed in the next table.

========= ========== ==========
Corner    Vout       vboost
========= ========== ==========
tt        2.150 V    2.602 V
ss_cold   2.332 V    2.805 V
ff_hot    1.899 V    2.299 V
========= ========== ==========

The bench gave the figures in the next table (``signoff sim signoff/jabrect.toml overhead
--corner C -j 1``, 23 December 2026, schematic). The minutes are wall time with about eight
other single-threaded runs on the machine's 8 cores. The bench took 22 to 23 minutes at tt under
gear before, with 4.2 us simulated against 3.4 us now.

========= ============ ============ ============ ============ ==========
Corner    vout_mean    Static       Probe        Overhead     Minutes
========= ============ ============ ============ ============ ==========
tt        2.159 V      0.957 uW     15.6 pJ      0.976 uW     4.2
ss_cold   2.337 V      0.600 uW     22.0 pJ      0.626 uW     4.5
ff_hot    1.901 V      1.694 uW     11.2 pJ      1.707 uW     4.1
========= ============ ============ ============ ============ ==========

The row's limit is 8 uW at tt, which is met with 0.976 uW. The bench also prints the static power
by supply, which is listed in the next table. The divider is the Vout term, and the comparators'
preamps make most of the logic-rail term.

========= ============ ============ ============
Corner    Vout         vboost       Logic rail
========= ============ ============ ============
tt        0.426 uW     -0.053 uW    0.584 uW
ss_cold   0.375 uW     -0.116 uW    0.340 uW
ff_hot    0.503 uW     -0.006 uW    1.197 uW
========= ============ ============ ============

The bench reads 0.03 uW (3%) below the settled run at tt, which gave 1.007 uW. After the release
Vout still falls by about 3 mV over the static window and vboost by 1.3 mV with it, and the high
lines' gates return that charge through the shifters. The shifters' vboost term is negative at
every corner. It is tied to the rf ripple on the lines against vboost: with vboost held stiff by
the bench switch through the static window it became -1.0 uW at tt. Its path was not traced.

The probe's energy is almost all drawn from vboost by the class 4 shifters (15.2 of the 17.1 pJ
in the window at tt), and at one probe every 837 us it adds 0.03 uW or less. Note that the probe
window ends while vboost is still 0.3 to 0.5 V below its level, because the boost pump refills
it over about 2 us. The charge that the high lines' gates take back from vboost as it recovers
is therefore not counted. It is a few pJ, under 0.01 uW at the probe rate.

Three starts were tried before the bench held the settled levels. Each is listed below with what
it gave at tt.

1. ``.ic`` on Vout alone (the CI run of this landing). The pump caps and the other stage nodes
   started at zero and took their charge from Vout, which averaged 0.74 V over the static window.
2. Vout held at 2.17 V and vboost at 2.82 V until 0.8 us. Released, Vout fell to 1.86 V within
   0.2 us and took about 4 us to come back, because the clamp's shunt, conducting about 170 uA
   at the hold, turns off only through its 12 Mohm pull-up. The run gave 0.48 uW at a mean Vout
   of 1.91 V, with vboost falling through the static window.
3. Vout held 50 mV low, at 2.10 V. The array lifted Vout to 2.58 V within 0.4 us before the
   clamp's gate came down, and it settled after about 4 us. This is the start of the settled runs
   above.

The held levels are part of the deck, by corner, and must be taken again from a settled run
when the array, the clamp, the boost or the sensing level moves Vout or vboost by more than
about 20 mV. A larger move makes the bench fail rather than read low.

The figures above are for the second cut's comparators. With the faster comparators of section
4.6, the same bench gave the figures in the next table (``signoff sim signoff/jabrect.toml
overhead --corner tt,ss_cold,ff_hot -j 3``, 23 December 2026, schematic). The comparators' larger
bias adds about 0.4 uW on the logic rail at tt. The settled levels still hold, since the
comparators sit on the logic rail and do not move Vout.

========= ============ ============ ============ ============ ============
Corner    vout_mean    Vout term    Logic rail   Probe        Overhead
========= ============ ============ ============ ============ ============
tt        2.159 V      0.426 uW     0.991 uW     15.6 pJ      1.383 uW
ss_cold   2.337 V      0.375 uW     0.561 uW     22.0 pJ      0.847 uW
ff_hot    1.901 V      0.503 uW     2.017 uW     11.2 pJ      2.528 uW
========= ============ ============ ============ ============ ============

4.4 Measurement tests
---------------------

The stress bench's per-edge measurement (``benches/common/stress_meas.spice``) is tested by
``tests/tools/test_stress_meas.py`` on PWL sources placed on the node names the bench reads
(``tests/cases/stress_meas_toy.spice``). The toy has a ladder of stage voltages, one gate spike
in the parh window of step 1 on junction 4 and one in the parl window of step 4 on junction 2,
Vout dips after steps 2, 4 and 5 and a rise after step 3. The tests check every printed edge
line against a hand calculation, the worst gate and the worst dip with the larger value in
either place, that a rise is not a dip, and that a missing node, step times out of order and a
run that ends early each print an error and no figure. The stress bench printed the figures of
the CI run again at tt with the include (vout_max_v 2.2475 V, peak_pct_of_rating 93.78%,
vout_dip_v 0.3726 V at step 4, ``signoff sim signoff/jabrect.toml stress --corner tt -j 1``,
16.3 minutes, schematic).

The overhead measurement is tested by ``tests/tools/test_overhead_meas.py`` on resistors and one
current pulse behind the bench's five sense sources (``tests/cases/overhead_meas_toy.spice``). The
tests check the static power, by supply and in all, the probe energy and the mean against a hand
calculation, that a pulse moved into the static window is counted as static, that Vout or vboost
away from its level in either direction and Vout below 1.8 V make the run fail, and that a missing
sense source, windows out of order and a short run each print an error and no figure.

Both are run by ``make tool-tests``.

4.5 Vout dip at the join from 1x8 to 2x4
----------------------------------------

The dip was traced at tt on a scratch copy of the stress deck that builds the top from its
three levels with 0 V sources in each branch of Vout (array, reservoir, clamp, boost rail and
sensing level) and in the shifters' vboost pin, run to 6.0 us (``signoff sim`` on the copy,
22 December 2026, schematic). The charge through each branch in the three 200 ns windows of the
join (parh edge at 4.8 us, ser edge at 5.0 us, parl edge at 5.2 us) is listed in the next table
with Vout at the start of each window. The array's charge is counted into Vout and the others'
out of it.

=============== ============ ============ ============ ============ ============
Window          Vout         Array        Clamp        Boost rail   Reservoir
=============== ============ ============ ============ ============ ============
parh, 4.8 us    1.912 V      24.5 pC      21.8 pC      2.6 pC       0.1 pC
ser, 5.0 us     1.928 V      0.6 pC       1.1 pC       1.9 pC       -2.4 pC
parl, 5.2 us    1.539 V      17.6 pC      14.0 pC      0.9 pC       2.6 pC
=============== ============ ============ ============ ============ ============

The dip falls wholly in the ser window, from 1.93 to 1.54 V, and Vout starts to recover within
25 ns of the parl edge. Its cause is a short through the junctions during the dead time between
the two edges. Once the series gates of class 1357 close, the parallel NMOS of the same
junctions still ties each lo to vss, so the output of stage 1 is held at 30 mV, and those of
stages 3, 5 and 7 lie on the same path (only stage 1's was recorded). The shorted stages load the
rf node, whose swing on the pump nodes of stages 1 and 2 falls from 3.55 to 1.71 V peak to peak,
and no stage can then lift a full Vout in 1x8. The array delivers 0.6 pC in the 200 ns against
about 25 pC before the edge.

While the array is cut off, Vout carries two loads on its reservoir, which is 6 pF (two 3.0 pF
units). The shifter of serb1357 takes 1.9 pC from vboost for the series NMOS gates of four
junctions, and vboost falls from 2.68 to 1.93 V. Because the boost rail's 4.9 pF reservoir is
returned to Vout, that charge comes out of Vout. The clamp takes 1.1 pC more. These 3.0 pC less
the array's 0.6 pC, over the 6.07 pF that the reservoir's own charge gives (2.36 pC for the
0.389 V fall), account for the fall within 10 mV.

The split from 2x4 to 1x8 (step 3) has the same short between its parl and ser edges, and the
array delivers 0.8 pC in that window. No shifter toggles from vboost there, and the clamp's
2.6 pC takes Vout down by 0.29 V. The ser edge that follows draws 3.7 pC from vboost for the
series PMOS gates and takes Vout 0.06 V lower, for the step's dip of 0.35 V. The joins of
classes 26 and 4 short fewer stages, which fits their smaller dips.

The clamp takes most of the array's current throughout the stress run, 131 of 144 uA at a Vout
of 1.9 V just before the join, against 15.6 nA at 1.8 V in its dc sweep (doc/clamp.rst). Vout is
still climbing at about 0.24 V/us in this run. The likely cause is that the shunt's gate follows
Vout only through the 12 Mohm pull-up, so the shunt conducts while Vout rises. This would slow
every climb that starts from a low Vout. A gate bootstrap was tried and removed (doc/clamp.rst,
section 3.3).

A break-before-make order in the controller would keep the series gates and the parallel NMOS of
one junction from being on together, but a split would then open the series gates before it
raises parl, and each lo would float for one dead time while its series gate is open, which is
the case that DR-19 forbids. It has not been simulated. A larger Vout reservoir would reduce the
dip in proportion, and a shorter dead time would shorten the outage. The dip is listed as
stress_dip.

4.6 Sensing path and clamp
--------------------------

Two reworks followed the traces above. The sensing path lost its comparator input caps and most
of its hold cap, and its preamp is cascoded and about six times faster (doc/support.rst, sections
2.3 to 2.5 and 3.6, failure 18). A rerun of the whole run with the sensing nodes saved (trial
deck by hand, 22 December 2026, schematic) gave power good at 6.75 us at tt and at ss_cold,
against 9.15 us and no rise in the CI run of the second cut, and the tap now crosses vref 0.72 us
after 0.40 x Vout does at tt, against 3.9 us at ss_cold before. The bench whole now prints, at
each probe, the held value with Vout at the sampling edge, and at each pg_raw edge, the tap,
vref and Vout. A bootstrap of the clamp's shunt gate sped up start-up but pushed device_stress
over its limit at ss_cold, and was removed (doc/clamp.rst, section 3.3).

4.7 CI run of the sensing rework
--------------------------------

The clean-clone CI run of commit 93927d7 (``.ci/run`` with an empty HOME, 23 December 2026) ran
from 00:46:56 to 01:28:05 UTC, 41.1 minutes on 8 cores. It ended SIGNOFF OPEN for the main
configuration, with every failure on the pending list, and SIGNOFF PASS for
``signoff/jab_core.toml``. The core's configuration now runs on one core beside the main one and
ended at 01:14, inside the main run, which took 39.8 minutes for its spec check and 1 minute for
its faults on seven cores. The overhead bench, which ended last in the run before (24 to 48
minutes), now takes 5 minutes, and the stress runs end last (38.7 to 39.8 minutes).

The next table gives the minutes of one run of each bench in that run, with seven
single-threaded ngspice runs of the main configuration and one of the core's sharing the
machine, taken from the run folders' files.

=================== ============ ============ ============
Bench               tt           ss_cold      ff_hot
=================== ============ ============ ============
whole               26.0         26.1         26.9
sens15              15.6         15.8         13.3
eff                 13.3         11.5         14.5
stress              12.6         13.2         12.1
sens                2.6          2.6          5.9
startup             3.2          4.5          2.9
coldstart           2.8          3.3          2.6
lshift              0.2          0.1          0.2
clamp               under 0.1    under 0.1    under 0.1
trip_pg, 30 runs    2.4          2.1          2.4
trip_up, 30 runs    2.8          2.8          2.6
overhead            5.0
=================== ============ ============ ============

Power good rose at 6.75, 6.75 and 5.95 us at tt, ss_cold and ff_hot, and pg_raw first rose at
5.55, 5.55 and 4.75 us with the 0.40 tap 60, 25 and 47 mV above vref. The first probe still
samples at 0.45 us, when Vout is already 0.74, 0.79 and 0.64 V and the held tap reads 0.03,
0.011 and 0.083 V as a Vout (dr18_tap_lag in signoff/pending). The deepest stress dip is still
on the join from 1x8 to 2x4, 0.372, 0.370 and 0.458 V. The fault lshift_default_swapped was
caught by cold_start_8x1 and, as expected, not by cold_start.

The final commit of this landing (0546db0), which changes only documents, the pending list's
texts, test helpers and make targets outside CI, was run through ``.ci/run`` once more on a clean
clone with an empty HOME (23 December 2026, 01:53:13 to 02:29:30 UTC, 36.3 minutes on 8 cores).
It gave the same figures, SIGNOFF OPEN for the main configuration and SIGNOFF PASS for the core's.

4.8 The drawn core in every run
-------------------------------

From 23 December 2026 every configuration simulates jab_core from its extracted layout (merged
fingers, ``make core-extract``), jab_array holds no estimated wiring, and the match has no on-chip
shunt (doc/layout.rst, section 6a, and doc/rect.rst, section 3.6). A ``signoff run`` of the main
configuration on six cores (23 December 2026, 04:54 to 05:35 UTC, with two crossing-corner runs
beside it) gave the figures in the next table, all from the extracted core with every other
block from its schematic.

======================== ============ ============ ============ ============================
Row                      tt           ss_cold      ff_hot       Schematic before (CI, 93927d7)
======================== ============ ============ ============ ============================
sens_2x4                 1.681 V      1.448 V      1.909 V      1.832, 1.470, 1.871 V
eff_m5, rerun (below)    18.9%        16.9%        21.2%        19.8, 16.4, 23.5%
startup_8x1              3.59 us      3.81 us      3.77 us      3.83, 4.996, 3.74 us
cold_start               3.09 us      3.01 us      3.42 us      3.24, 3.67, 3.38 us
cold_start_8x1           0.041 V      0.041 V      0.043 V      0.034, 0.032, 0.037 V
vout_max                 2.252 V      2.159 V      2.078 V      2.248, 2.147, 2.079 V
device_stress            92.2%        90.9%        93.0%        93.8, 91.9, 94.2%
lshift_hold              0.75 V       0.85 V       0.60 V       the same
clamp_stability          69.7 deg     69.8 deg     72.8 deg     69.8, 69.9, 72.9 deg
trip_pgood (mV)          -2.1..10.1   -0.4..10.1   -3.4..10.2   the same
trip_climb (mV)          -1.6..8.3    0.3..8.9     -6.2..9.8    the same
main_pgood               6.75 us      6.75 us      5.95 us      the same
main_kept                1            1            1            the same
overhead_analog          1.56 uW                                1.38 uW
======================== ============ ============ ============ ============================

eff_m5 gave no figure at ff_hot in that run: 8x1 drifted by 1.02% over its last 2 us at the
5 us cap, from the starting value of the schematic's runs (0.734 V) towards 0.72 V. The eff deck
now starts each grouping from the settled values of this run (8x1 at ff_hot from 0.720 V), and
rerun on its own at the three corners (``signoff sim``, 23 December 2026) it gave 18.9, 16.9 and
21.2% (tt, ss_cold, ff_hot), every grouping settled. The sens deck now starts at 1.68 and 1.45 V
at tt and ss_cold (1.689 and 1.443 V in that rerun). At ff_hot it keeps its 1.73 V start: from
1.91 V, Vout fell to 1.69 V on release while the pump nodes took their charge and still moved by
1.1% over its last 2 us at the 9 us cap.

The stress run's worst devices are the series NMOS of junction 4 (drain to bulk) at tt, stage
1's lower diode at ss_cold and stage 7's lower diode at ff_hot (x10, x27 and x61 in the merged
netlist). The deepest Vout dip is still on the join from 1x8 to 2x4: 0.370, 0.377 and 0.452 V.
The whole run's first probe holds 0.008, 0.003 and 0.020 V on its tap while Vout was 0.76, 0.82
and 0.66 V at the sampling edge (dr18_tap_lag). pg_raw first rose at 5.55, 5.55 and 4.75 us with
the 0.40 tap 64, 29 and 53 mV above vref.

The bench minutes of that run, with six single-threaded ngspice runs at once, are given in the
next table. The whole runs took 19 to 21 minutes against 26 to 27 on the schematic; the stress
runs, which start behind them, ended last at 40 minutes.

=================== ============ ============ ============
Bench               tt           ss_cold      ff_hot
=================== ============ ============ ============
whole               21.2         21.0         19.1
sens15              13.8         14.1         13.6
eff                 11.8         12.2         12.8
stress              13.0         13.2         11.7
sens                4.8          2.9          3.3
startup             2.7          3.0          2.8
coldstart           2.5          2.7          3.1
lshift              0.1          0.1          0.1
clamp               under 0.1    under 0.1    under 0.1
trip_pg, 30 runs    2.3          2.6          2.6
trip_up, 30 runs    2.8          3.0          2.8
overhead            4.9
=================== ============ ============ ============

The clean-clone CI run of commit 8588b50 (``.ci/run`` with an empty HOME, 23 December 2026)
ran from 05:56:30 to 06:40:36 UTC, 44.1 minutes on 8 cores, and gave every figure of the table
above with sens_2x4 at 1.689, 1.443 and 1.909 V and eff_m5 at 18.9, 16.9 and 21.2%, as in the
reruns. It ended SIGNOFF OPEN for the main configuration, every failure on the pending list, with
lshift_default_swapped_lines caught, and SIGNOFF PASS for ``signoff/jab_core.toml`` (done at
06:24, inside the main run). The next table gives that run's bench minutes, with seven
single-threaded ngspice runs of the main configuration and one of the core's at once. The stress
runs end last, at 41.0 to 42.5 minutes into the spec check, because they start behind the whole
runs.

=================== ============ ============ ============
Bench               tt           ss_cold      ff_hot
=================== ============ ============ ============
whole               25.9         26.1         24.2
sens15              17.7         18.0         17.4
eff                 12.4         12.2         15.1
stress              14.4         15.4         14.3
sens                3.5          2.9          4.3
startup             3.4          3.6          3.2
coldstart           2.9          3.1          3.8
lshift              0.2          0.2          0.2
clamp               under 0.1    under 0.1    under 0.1
trip_pg, 30 runs    3.0          3.3          3.0
trip_up, 30 runs    3.2          3.9          3.1
overhead            6.0
=================== ============ ============ ============

The commits after 8588b50 change only documents, the pending list's texts and a comment in the
power-flow measurement. ``.ci/run`` on a clean clone of 97c777b with an empty HOME (23 December
2026, 06:41:01 to 07:21:45 UTC, 40.7 minutes on 8 cores) gave the same figures, SIGNOFF OPEN for
the main configuration and SIGNOFF PASS for the core's; its whole runs took 23.3 to 25.1 minutes
and its stress runs 12.3 to 13.6.

The last clean-clone run of this landing, of 71f9f64 (which adds the design-failure notes of
section 2.12 and doc/rect.rst, section 5), ran from 07:29:42 to 08:05:03 UTC, 35.4 minutes on
8 cores, rc 0, with the same figures, SIGNOFF OPEN for the main configuration (every failure on
the pending list, which it printed) and SIGNOFF PASS for the core's. Its bench minutes, with
eight single-threaded runs at once as before, were: whole 21.3, 21.1 and 19.9; sens15 14.6, 14.0
and 13.4; eff 10.8, 10.7 and 13.1; stress 11.0, 11.6 and 10.6; sens 2.5, 2.1 and 3.3; startup
2.8, 3.0 and 2.8; coldstart 2.5, 2.5 and 3.0; lshift 0.1; clamp under 0.1; trip_pg 2.4, 2.3 and
2.4 and trip_up 2.4, 2.4 and 2.5 for 30 runs (tt, ss_cold, ff_hot); overhead 4.3 at tt. The
same commit's runs thus vary by about a fifth from machine load alone.

4.9 The slow corner at 928 MHz, probe timing and the staged reset
-----------------------------------------------------------------

The lock's ss_cold now runs at 928 MHz. The match was cut from 75 to 70 nH so that startup_8x1
is met there (doc/rect.rst, section 3.7), the first probe starts four strobes after reset, and a
reset clears parh, ser and parl in the join order (doc/ctrl.rst and doc/support.rst, sections 3.7
and 3.8). On the merged design, ``signoff sim signoff/jabrect.toml BENCH --corner C`` (23
December 2026, extracted core, every other block from its schematic, eight runs at once) gave
the figures in the next table.

=================== ============ ============ ============
Figure              tt           ss_cold      ff_hot
=================== ============ ============ ============
t_pgood             7.05 us      7.05 us      6.25 us
kept_steps          1            1            1
First probe opens   3.85 us      3.85 us      3.85 us
Vout there          1.328 V      1.318 V      1.309 V
Hold error          1.80%        1.91%        0.67%
Worst lag error     0.17%        0.20%        0.11%
vout_max            2.261 V      2.165 V      not rerun
device_stress       92.8%        91.2%        not rerun
overhead_analog     1.61 uW
eff_m5                                        22.7%
whole, minutes      21           21           20
=================== ============ ============ ============

The kept step comes at 6.25 us at every corner. stress at ff_hot (93.4%, 2.085 V) and the other
rf rows are from the runs of doc/rect.rst, section 3.7. A clean-clone CI run of this landing was
not made before its submission, so its wall time is not yet recorded.

4.10 CI run of the crossing landing
-----------------------------------

``.ci/run`` on a clean clone of 51b1ac0 with an empty HOME (23 December 2026, 18:55 to 19:36
UTC) took 41.3 minutes on 8 cores, returned 0, and ended SIGNOFF OPEN for jabrect, every failure
listed in signoff/pending, and SIGNOFF PASS for jab_core. Its figures are those of the README's
table. A run of f6b79a8 before it (18:03 to 18:46 UTC, 42.4 minutes) gave the same figures but
stopped on the fault lshift_default_swapped, whose patch no longer applied to the shifter with
its new default-node capacitor; the patch was renewed. The same run noted that sens15 at ss_cold
reached its operating point only through ngspice's transient fallback; with the forced decks'
node shunt (doc/support.rst, section 5, item 24) sens15 at ss_cold gives 0.118 V in 4x2 (0.120 V
before). The minutes of each bench at each corner in that run, from its run folders' files, with
seven runs at once beside the core's configuration on the eighth core, are given in the next
table.

=================== ============ ============ ============
Bench               tt           ss_cold      ff_hot
=================== ============ ============ ============
whole               23.5         25.4         23.6
stress              14.6         15.6         14.2
sens15              12.1         14.0         12.0
eff                 10.9         11.7         13.5
overhead            6.0
sens                2.4          2.5          4.0
startup             3.1          3.7          3.1
coldstart           2.5          3.0          2.9
trip_up, 30 runs    3.0          3.5          4.0
trip_pg, 30 runs    3.2          2.7          2.5
lshift              0.3          0.2          0.2
clamp               under 0.1    under 0.1    under 0.1
=================== ============ ============ ============

The spec section took 39.4 minutes, the faults 1.4 minutes. The core's configuration (DRC, LVS,
extraction, core_2x4 at three corners and its planted fault) took about 25 minutes on its one
core. The specification's 30-minute aim is missed (ci_time).

A last clean-clone run of 84d2099 (20:03 to 20:45 UTC, 42.3 minutes, rc 0, SIGNOFF OPEN and
SIGNOFF PASS), after the core bench gained its node shunt, printed the same jabrect figures and
no transient-fallback note; core_vout_2x4 gave 1.538, 1.340 and 1.845 V. The commit after it
changes only this record, the README and the closing texts.

4.11 CI run of the model landing
--------------------------------

``.ci/run`` on a clean clone of 26942a5 with an empty HOME (24 December 2026, 00:45 to 01:39
UTC) took 53 minutes on 8 cores, returned 0, and ended SIGNOFF OPEN for jabrect, every failure
listed in signoff/pending, and SIGNOFF PASS for jab_core. Every row that section 4.10 gives
printed the same figure. The model bench printed power_ratio 8.59, 8.24 and 15.7,
model_2x4_m10 10.1, 0.23 and 0.07% and model_settled_0 19.9, 20.3 and 14.7% at tt, ss_cold
and ff_hot, the figures of doc/model.rst, section 5. The planted fault match_r_decimal was caught
by startup_8x1. The minutes of each bench at each corner, from the run folders' files, are given
in the next table.

=================== ============ ============ ============
Bench               tt           ss_cold      ff_hot
=================== ============ ============ ============
whole               23.1         25.1         22.1
model               19.3         20.4         20.4
stress              13.7         14.6         13.9
sens15              11.7         13.8         11.5
eff                 10.6         11.5         12.9
overhead            5.2
sens                2.5          2.7          3.8
startup             2.8          3.4          2.8
coldstart           2.9          3.0          2.8
trip_pg, 30 runs    2.7          2.7          2.4
trip_up, 30 runs    1.0          0.8          0.8
lshift              0.2          0.2          0.2
clamp               under 0.1    under 0.1    under 0.1
=================== ============ ============ ============

The spec section took 44.6 minutes and the faults 7.6 minutes. The model bench adds about
60 CPU-minutes and eleven minutes of wall time. The specification's 30-minute aim is missed
(ci_time).

4.12 CI runs of the controller's checks
---------------------------------------

``.ci/run`` ran twice on clean clones with an empty HOME and a copy of the shared folder beside
them on 24 December 2026, once on 7341586 (06:42 to 07:41 UTC, the main signoff run with a worker
on every core) and once on 31f3f67 (07:49 to 08:51 UTC, a worker on every core but one, the
project's earlier setting). Both returned 0 and ended SIGNOFF OPEN for jabrect, every failure
listed in signoff/pending, and SIGNOFF PASS for jab_core. Both printed the same figure for every
row: the rows of section 4.10 and the model rows of section 4.11 unchanged, and the controller's
new rows overhead_logic 5.7592 uW, flow_violations 0, flow_setup 76.334 ns, flow_hold 0.1427 ns,
logic_bench 0 and logic_reset 0, with the goal overhead_uw at 7.369 uW. The planted fault
ctrl_ser_early was caught by logic_bench, and faults stayed at 3 of 4, the miss being the listed
lshift_default_swapped. The times of the two runs are given in the next table.

=========================== ============== ==============
Item                        7341586        31f3f67
=========================== ============== ==============
Main run's workers          8              7
Wall time                   59.1 min       61.9 min
CPU time (user)             395.8 min      370.6 min
Spec section                49.7 min       48.7 min
Faults                      8.0 min        12.1 min
jab_core's spec             30.6 min       24.9 min
=========================== ============== ==============

With eight workers and the core's configuration beside them, every run slowed by about a third
(whole 31.8 to 34.6 minutes against 24.6 to 26.8), so the two settings end within the spread of
the fault stage. The minutes of each bench at each corner in the run of 31f3f67, from the run
folders' files, are given in the next table. The run of 7341586 is given in brackets.

=================== ================== ================== ==================
Bench               tt                 ss_cold            ff_hot
=================== ================== ================== ==================
whole               24.6 (32.4)        26.8 (34.6)        24.7 (31.8)
model               21.8 (22.8)        23.6 (23.9)        23.9 (24.1)
stress              15.8 (16.8)        17.0 (18.1)        15.8 (16.3)
sens15              13.0 (16.1)        13.3 (17.5)        11.2 (13.8)
eff                 11.7 (15.0)        12.5 (15.6)        14.4 (17.7)
overhead            5.7 (6.5)
flow                3.0 (3.1)
rtl                 3.0 (2.8)
sens                2.4 (2.9)          2.4 (3.0)          3.9 (4.7)
startup             2.8 (3.3)          3.1 (4.0)          2.6 (3.4)
coldstart           2.5 (3.1)          2.8 (3.3)          2.6 (3.1)
trip_pg, 30 runs    3.6 (3.0)          3.4 (2.8)          3.3 (2.8)
trip_up, 30 runs    3.6 (3.3)          3.8 (3.4)          4.0 (3.9)
lshift              0.1 (0.2)          0.1 (0.2)          0.1 (0.2)
clamp               under 0.1          under 0.1          under 0.1
=================== ================== ================== ==================

The model benches start only at 25 minutes, after the rows that the locked order puts ahead of
them, and end at 50 minutes, so they and the fault stage set the wall time. The flow and the
rtl bench add about 6 CPU-minutes, and the fault ctrl_ser_early about 3. The project keeps the
setting of the faster run, 7341586. The 60-minute ceiling is met by that run alone and the
specification's 30-minute aim by neither (ci_time).
