.. ------------------------------------------------------------------------------
.. model.rst  real-number model, its benches and its staircase
.. ------------------------------------------------------------------------------

==========================
Jabrect real-number model
==========================

1. Design
=========

The model (``model/jab_model.sv``) is a real-number SystemVerilog description of
the harvester built from block benches at the corner it stands for. The same
``rtl/jab_ctrl.sv`` runs around it in ``model/jab_model_bench.sv``, which forces
a grouping, lets the controller run free, or steps the input power. It is
compiled with Verilator (``make model-bin``), because Icarus took about 25 ms a
model step. It also compiles in Icarus (``make model-icarus``).

Every 20 ns the model solves the rf node, then Vout, then the taps:

1. The source's emf is sqrt(8 Rs P) for an available power P. The match is its
   L and R, read from the ``jab_match`` cell of the netlist. The rf peak is the
   fundamental's amplitude at the rf node, emf |Z / (Rs + R + jwL + Z)|, where
   1/Z is the admittance of the array's stages plus the rf node outside them.
   The peak moves halfway to that answer twice a step.
2. Each stage's output current and its in-phase and quadrature rf currents are
   looked up in the stage tables at the rf peak and the stage's own voltage.
   Bottom stages (lo on vss) and raised stages have tables of their own. The
   output and in-phase currents change tenfold over one grid step near the
   knee, so they are interpolated as logarithms.
3. A group of n stages is one bottom and n-1 raised stages with the series
   switches between them, and the parallel NMOS and PMOS of every group except
   the first and last. The group's current is the one at which its stages, less
   the drop across its switches, add up to Vout. Its Thevenin resistance is the
   slope of that curve and its source the intercept, so each grouping of n in
   series by m in parallel has one source and resistance.
4. Vout takes one backward-Euler step on its capacitance against the array, the
   load, the divider and the clamp's measured curve, solved by Newton's method
   in a bracket. A single linear step rang between 0 and 3.5 V in 1x8.
5. The 0.40, 0.22 and 0.20 taps follow Vout through first-order lags set to the
   measured 63% times. The held 0.22 tap tracks while hold is low. Both
   comparators decide on the strobe's rising edge, each with an offset input.

2. Block benches
================

The model bench (``tools/model_bench.py``, command bench ``model``) runs the
block benches below at its own corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` and writes the model's parameter file from their results.
It writes no cache and shares nothing with other benches.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Deck
     - Result
   * - ``stage.sp``
     - Stage tables, 11 rf peaks from 0.2 to 3.0 V by 11 stage voltages from 0
       to 2.6 V, bottom and raised (lo at 1.0 V). The stage is stage 4 of the
       drawn core, cut out of its extraction with the wiring on its mid node.
   * - ``rfnode.sp``
     - The rf node's admittance on the drawn core with the limiter, the boosted
       rail and the shifters, driven through 1 ohm with Vout held: 2x4 at the
       -10 dBm level of Vout and 1x8 at 1.7 V. The part outside the stages is
       the measurement less the stage tables at the same peak and Vout.
   * - ``taps.sp``
     - The taps' 63% times for a 10% step of Vout up and down, with the hold
       and both comparators on them, and the clamp's current from 1.0 to 3.0 V.
   * - ``switch.sp``
     - On-resistance of the series gate at five node levels, and of the parallel
       NMOS and PMOS, at Vout from 0.4 to 2.5 V with vboost 0.65 V above Vout.
   * - ``vout.sp``
     - The capacitance on Vout (reservoir, clamp, rail wiring) and the divider's
       resistance.
   * - ``forced_m10.sp``, ``forced_0dbm.sp``
     - The forced transistor runs that the rows compare with, each started from
       a level of its own, never from the model's prediction.

.. MODEL-RESULTS

7. Design failures
==================

7.1 Linear tables
-----------------

The first cut interpolated the stage tables linearly. Near the knee the stage
current rises about twentyfold between rf peaks of 1.0 and 1.3 V, so a straight
line between grid points overstated it, and the model put Vout at -10 dBm in 2x4
at 2.18 V against the transistors' 1.41 V at ss_cold (54%). The output and
in-phase currents are now interpolated as logarithms, which gave 1.48 V (4.7%)
with the same tables.

7.2 Switches below 1 V
----------------------

With the switch table starting at a Vout of 1.0 V, the model gave 0.98 V in
8x1 at 0 dBm into 10 kohm at ss_cold against the transistors' 0.41 V. A trace of
the transistor run showed each series gate dropping 31 to 87 mV at 41 uA with
vboost only 0.62 V above Vout. The switch bench now starts at 0.4 V, where the
series gate reaches 25 kohm at the top of the string and the parallel PMOS
98 kohm, and the model gives 0.35 V.

7.3 One linear step on Vout
---------------------------

An exponential step on the linearised Vout node rang between 0 and 3.5 V in 1x8
at 0 dBm, because the Thevenin slope of eight parallel stages changes far within
one step. Vout now takes a backward-Euler step solved by Newton's method inside a
bracket.

7.4 Schematic stages
--------------------

Tables of the schematic stage gave 119 uA where the drawn core delivered 82.5 uA
in 2x4 at a 1.3 V peak with Vout held at 1.42 V at ss_cold, and the same deck on
the schematic core gave 110.5 uA (rf-node bench, plain signoff sim with and
without --schematic, 23 December 2026). The drawn rectifier devices carry their
junction areas and the mid nodes their wiring, which the schematic stage leaves
out. The tables are now taken on stage 4 cut out of the extraction. Stage 1 was
first used for the bottom table, but its mid node carries 20.6 fF to vss against
10.3 to 13.1 fF on the others, and the model then sat 3.0% under the
transistors at -10 dBm at ss_cold against 0.2% with stage 4.

7.5 Icarus
----------

vvp 13 crashed on an array element with an automatic index passed as a task's
output, and on reading %s into a string. The parameter reader goes through a
scalar and a vector. A model step took about 25 ms in Icarus, so the bench
binary is built with Verilator.
