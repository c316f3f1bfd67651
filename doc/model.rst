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
   Two Newton steps a model step solve for the peak at which the match's answer
   equals it, each held to 10% of the peak.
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

3. Block figures
================

The figures below are from the model bench's own block benches, run with
``signoff sim benches/design/model.toml model`` at each corner on 24 December
2026. The stage tables and the rf node are on the extracted core; the taps, the
clamp, the switches and Vout are from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - Stage output current, most (bottom / raised)
     - 1.77 / 1.73 mA
     - 1.60 / 1.54 mA
     - 1.42 / 1.35 mA
   * - rf node, 2x4 at the -10 dBm Vout, 0.9 / 1.1 / 1.3 V peak (uS)
     - 59.5 / 148 / 509
     - 55.0 / 163 / 537
     - 73.5 / 268 / 808
   * - the same, capacitance (fF)
     - 403 / 406 / 412
     - 394 / 399 / 406
     - 390 / 396 / 408
   * - rf node, 1x8 at 1.7 V, 1.6 / 2.1 / 2.6 V peak (uS)
     - 116 / 1732 / 3928
     - 166 / 2066 / 4330
     - 312 / 2695 / 4892
   * - Outside the stages at 0.9 / 1.3 / 2.1 V peak (fF)
     - 33.2 / 24.5 / -10.3
     - 32.2 / 25.0 / -21.8
     - 31.0 / 16.8 / -36.2
   * - Tap lag, t40 / t22 / t20 (us)
     - 0.887 / 1.200 / 1.208
     - 0.664 / 0.885 / 0.891
     - 0.436 / 0.574 / 0.578
   * - Vout capacitance, divider resistance
     - 7.13 pF, 14.6 Mohm
     - 6.54 pF, 11.0 Mohm
     - 5.98 pF, 7.19 Mohm
   * - Parallel NMOS, parallel PMOS at 1.0 / 2.0 V
     - 802 ohm, 3.50 k / 923 ohm
     - 475 ohm, 2.60 k / 824 ohm
     - 416 ohm, 2.11 k / 794 ohm

The part of the rf node outside the stages is what the measurement leaves over
the stage tables. At -10 dBm it is 17 to 33 fF, which is the limiter, the
boosted rail's pump and the core's rf wiring. At peaks of 2 V and above it turns
negative, because there the stage tables are off by more than the rest of the
node (section 5). Its conductance swings either way by up to 0.3 mS for the same
reason, so it is a correction at the measured points rather than a part of the
circuit.

4. Thevenin sources
===================

Each grouping's source and resistance at its settled operating point, from the
same runs (model), are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Grouping and condition
     - ss_cold
     - tt
     - ff_hot
   * - 8x1, -10 dBm, 1 Mohm
     - 3.49 V, 403 kohm
     - 3.27 V, 344 kohm
     - 3.18 V, 252 kohm
   * - 4x2, -10 dBm, 1 Mohm
     - 2.43 V, 167 kohm
     - 2.55 V, 132 kohm
     - 2.50 V, 87.8 kohm
   * - 2x4, -10 dBm, 1 Mohm
     - 1.59 V, 123 kohm
     - 1.59 V, 102 kohm
     - 2.04 V, 78.4 kohm
   * - 1x8, -10 dBm, 1 Mohm
     - 1.02 V, 82.8 kohm
     - 1.01 V, 84.6 kohm
     - 1.23 V, 71.3 kohm
   * - 8x1, 0 dBm, 10 kohm
     - 2.78 V, 68.1 kohm
     - 2.54 V, 60.9 kohm
     - 2.75 V, 64.9 kohm
   * - 4x2, 0 dBm, 10 kohm
     - 2.09 V, 22.2 kohm
     - 2.03 V, 20.3 kohm
     - 1.91 V, 17.6 kohm
   * - 2x4, 0 dBm, 10 kohm
     - 1.97 V, 4.03 kohm
     - 2.07 V, 4.02 kohm
     - 1.86 V, 4.27 kohm
   * - 1x8, 0 dBm, 10 kohm
     - 1.52 V, 1.40 kohm
     - 1.52 V, 1.25 kohm
     - 1.66 V, 1.48 kohm

The 8x1 and 4x2 sources at 0 dBm carry the series switches, whose gates see
only about 0.65 V of boost above a Vout of 0.4 to 0.7 V.

5. Model against transistors
============================

The table below gives the rows at each corner from the same model bench runs
(``signoff sim benches/design/model.toml model``, 24 December 2026). Model
figures are from the model; transistor figures are from the forced runs on the
extracted core with the other blocks from their schematics. Each transistor run
starts from its own level (its deck's vinit), never from the model's answer.
The transistors' rf peak is the fundamental's amplitude at the rf node, as the
model's is; half the swing reads 1 to 4% lower. The clean-clone CI run of
26942a5 printed the same three rows' figures (doc/top.rst, section 4.11).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - -10 dBm, 2x4, 1 Mohm: Vout, model / transistors (V)
     - 1.406 / 1.409
     - 1.428 / 1.589
     - 1.850 / 1.851
   * - the same, rf peak (V)
     - 0.942 / 0.962
     - 0.903 / 0.948
     - 0.931 / 0.952
   * - model_2x4_m10 (limit 8%)
     - 0.23%
     - 10.1%, unmet
     - 0.07%
   * - 0 dBm, 10 kohm: grouping the model's controller settles in
     - 2x4
     - 2x4
     - 1x8
   * - the same, Vout, model / transistors (V)
     - 1.406 / 1.169
     - 1.474 / 1.229
     - 1.445 / 1.693
   * - the same, rf peak (V)
     - 1.339 / 1.323
     - 1.308 / 1.296
     - 1.556 / 1.714
   * - model_settled_0 (limit 8%)
     - 20.3%, unmet
     - 19.9%, unmet
     - 14.7%, unmet
   * - Load power forced to that grouping / to 8x1 (uW)
     - 136.6 / 16.6
     - 151.1 / 17.6
     - 286.7 / 18.3
   * - power_ratio (at least 1.5)
     - 8.24
     - 8.59
     - 15.7

The transistors give the most power at 0 dBm into 10 kohm in 1x8 at every
corner (259, 275 and 287 uW against 137, 151 and 149 uW in 2x4, forced runs of
23 December 2026), so the ratio would be about 15.6 with the transistors' own
best grouping. The model ranks 2x4 first at ss_cold and tt.

At -10 dBm the model's rf peak falls 2 to 5% short of the transistors', and at
tt that is enough to put Vout 10.1% low: the tank sits below resonance there,
and 2.5% of its capacitance moves the peak by 7%. At 0 dBm the model's rf peak
agrees within 1.3% at ss_cold and tt, so the miss is in the stages' dc output.
The rf-node bench gives the check: with the peak and Vout held, the stage tables
give 1.35 to 1.40 times the drawn array's current in 2x4 at 1.3 V and 0.48 to
0.71 times in 1x8 at 1.6 V. The stage bench holds the stage's terminals, while
in the array its lo and hi carry the ripple of the hold capacitors and switches
around them. A stage bench that keeps that ripple has not been tried. Both
model rows stay listed in ``signoff/pending`` with these records.

6. Planted fault
================

The model's fault is ``tests/faults/match_r_decimal.patch``: the match's loss
typed as 268 ohm instead of 26.8 ohm, which drops the tank's Q from 15 to about
1.5. It is aimed at startup_8x1, whose run then never reaches 1.0 V. ``signoff
run`` of a configuration holding only that row and the fault passed its faults
check: the patched copy gave no crossing at any of the three corners (24
December 2026). On a patched copy the model bench itself stops, since
its forced transistor runs no longer settle, so its effect on the model was
taken from the model bench's own parameter files with the match resistance the
patched cell gives (model):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - -10 dBm, 2x4, 1 Mohm: Vout (V), product / fault
     - 1.406 / 0.000
     - 1.428 / 0.004
     - 1.850 / 0.059
   * - the same, rf peak (V)
     - 0.942 / 0.263
     - 0.903 / 0.262
     - 0.931 / 0.260
   * - 0 dBm, 10 kohm: settled grouping and Vout, fault
     - 2x4, 0.110 V
     - 2x4, 0.171 V
     - 2x4, 0.244 V

7. Staircase
============

``make staircase`` runs the model bench's block benches at tt, ss_cold and
ff_hot, then steps the model from -10 to 0 dBm in 1 dB steps into 1 Mohm and into
10 kohm, each with the divider, after 1 ms of start-up at -10 dBm that is not
counted. Each step lasts 2858 us, three of the longest back-offs (819.2 us) and
400 us. ``tools/staircase_record.py`` writes the table of each run and the plot
below (model, make staircase of 24 December 2026).

.. image:: model_staircase.png

No step at any corner or load made the controller alternate between kept
groupings, and no step kept a grouping at all after the start-up. Most steps are
untested in the sense of the staircase, with fewer than two probes each way:

* Into 10 kohm the model climbs to 1x8 during the start-up at every corner and
  stays there. From 1x8 only probes down are possible (3 or 4 a step), and each
  reverted. Vout rises from 0.18 to 0.28 V at -10 dBm to 1.33 to 1.44 V at
  0 dBm.
* Into 1 Mohm at tt and ff_hot the model holds 4x2, near the clamp at 2.09 to
  2.15 V and 1.86 to 1.90 V. Probes go both ways, and the steps at -8, -6, -4
  and -1 dBm have two each way and are tested. The step at -4 dBm ends inside a
  probe, so its last grouping reads 8x1.
* Into 1 Mohm at ss_cold the model stays in 8x1 at 2.29 to 2.31 V, just under
  the clamp's knee, where no grouping can give a 10% rise, so only probes up
  (3 or 4 a step) are made and each reverted.

Note that these are the model's choices. At 0 dBm into 10 kohm the model ranks
2x4 above 1x8 at ss_cold and tt when the controller starts there from reset
(section 5), while on the staircase it is already in 1x8 when the input reaches
0 dBm and no probe down keeps.

8. Bench minutes
================

The model bench's parts took the wall minutes below in the runs of section 5,
with six ngspice or model runs on the machine's eight cores at once. The model's
own runs (eight forced groupings and 6.55 ms of the controller) took under a
minute of each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - ss_cold
     - tt
     - ff_hot
   * - stage tables
     - 2.2
     - 2.1
     - 2.2
   * - rf node
     - 4.2
     - 4.0
     - 4.4
   * - taps, clamp, switches, Vout
     - 0.2
     - 0.2
     - 0.2
   * - forced 2x4 at -10 dBm
     - 2.7
     - 2.4
     - 4.0
   * - forced 8x1 at 0 dBm
     - 6.1
     - 5.2
     - 4.7
   * - forced settled grouping at 0 dBm
     - 3.5
     - 3.2
     - 3.7
   * - whole bench
     - 19.7
     - 17.8
     - 19.9


9. Design failures
==================

The figures of this section come from model runs on the parameter files of the
model bench at ss_cold (tools/model_bench.py through signoff sim, 23 December
2026), set against the forced transistor runs on the extracted core, unless
a note names another run.

9.1 Linear tables
-----------------

The first cut interpolated the stage tables linearly. Near the knee the stage
current rises about twentyfold between rf peaks of 1.0 and 1.3 V, so a straight
line between grid points overstated it, and the model put Vout at -10 dBm in 2x4
at 2.18 V against the transistors' 1.41 V at ss_cold (54%). The output and
in-phase currents are now interpolated as logarithms, which gave 1.48 V (4.7%)
with the same tables.

9.2 Switches below 1 V
----------------------

With the switch table starting at a Vout of 1.0 V, the model gave 0.98 V in
8x1 at 0 dBm into 10 kohm at ss_cold against the transistors' 0.41 V. A trace of
the transistor run showed each series gate dropping 31 to 87 mV at 41 uA with
vboost only 0.62 V above Vout. The switch bench now starts at 0.4 V, where the
series gate reaches 25 kohm at the top of the string and the parallel PMOS
98 kohm, and the model gives 0.35 V.

9.3 One linear step on Vout
---------------------------

An exponential step on the linearised Vout node rang between 0 and 3.5 V in 1x8
at 0 dBm, because the Thevenin slope of eight parallel stages changes far within
one step. Vout now takes a backward-Euler step solved by Newton's method inside a
bracket.

9.4 Schematic stages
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

9.5 Damped rf peak
------------------

The rf peak first moved halfway to the match's answer twice a step. In 1x8 at
0 dBm into 10 kohm at ss_cold that update has a loop gain below -1, because the
stages' conductance rises steeply with the peak, and the model settled into a
7.5 us relaxation cycle of Vout between 0.89 and 1.07 V. Its controller then
kept 2x4 and 1x8 by turns, 44 keeps in 6.5 ms, which the staircase is there to
catch but which came from the solver. Newton steps on the peak settle the same
case at 1.33 V.

9.6 Icarus
----------

vvp 13 crashed on an array element with an automatic index passed as a task's
output, and on reading %s into a string. The parameter reader goes through a
scalar and a vector. A model step took about 25 ms in Icarus, so the bench
binary is built with Verilator.
