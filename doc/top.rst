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

Every rf bench runs the trapezoidal method with the default tolerances and a
70 ps step limit, about 16 points an rf cycle. On the first 1 us of a start-up
at -5 dBm (tt) this gave 0.454 V against 0.462 V with reltol 1e-4 and 0.458 V
with gear and reltol 1e-4, in 128 s against 275 s and 312 s. Gear with the
default tolerances gave 0.386 V, 16% low, because its damping eats the
rectified charge, so it is not used on rf benches.

The steady-state benches (sens, sens15, eff) hold Vout at a starting guess
through a bench switch for the first 0.5 us, with the boosted rail held 0.4 V
above it, then release it and run on. A grouping counts only when Vout swings
by under 1% over the last 2 us of the run, and its figure is the mean of the
last 1 us. A grouping that has not settled prints no figure.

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
and the rail through a bench switch while the rf runs, then release them.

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
try were stopped by the 60-minute limit. The bench now has a limit of 120
minutes. Listing it first in the configuration did not make signoff start it
first, so it runs at the end of CI. The cold-start
line check at 0 dBm (``make top-coldlines``) also outran its 30 minutes a
sample and now has 90. The cause of the short steps has not been found yet, and
CI misses its 30-minute aim (section 3.3).

3. Results
==========

3.1 Rows
--------

ROWS_TEXT

3.2 Whole-circuit run
---------------------

WHOLE_TEXT

3.3 CPU time
------------

CPU_TEXT
