.. ------------------------------------------------------------------------------
.. layout.rst  drawn rectifier core, layout record
.. ------------------------------------------------------------------------------

======================================
Jabrect rectifier core, layout
======================================

1. Design
=========

jab_core holds the eight Dickson stages and the seven junction switch networks of the rectifier
array. It is drawn by one Magic Tcl script, ``layout/jab_core.tcl``, from the IHP generators for
sg13_hv_pmos, sg13_hv_nmos and cap_cmim, with straight metal3 and metal4 wiring painted by the
script. ``make core-layout`` writes ``build/layout/jab_core.mag`` with the generated device cells
beside it, and ``make core-png`` draws the picture below with KLayout in batch mode. The
substrate PNPs of the stages are not drawn. They stay in ``circuits/jab_array.spice``, one level
above the core, so every simulation of the extracted core still carries them.

.. image:: jab_core_layout.png
   :width: 100%

The core measures 219.6 x 119.5 um (26,242 um2, figure ``jab_core.area_um2``). Every port is
labelled on metal in the top cell, as listed in the next table.

=========================================== ================ ==================================
Ports                                       Label layer      Place
=========================================== ================ ==================================
rf                                          TopMetal1        sheet over the pump array
vout, vss and the twelve switch lines       Metal3           left end of the bus rows
mid1 to mid8                                Metal4           risers from the stages
hi1 to hi7, lo2 to lo8                      Metal4           stage lines above the switches
=========================================== ================ ==================================

2. Floorplan
============

The rows of the core, from the bottom, are given in the next table.

=============== ============== ==========================================================
Row             y (um)         Contents
=============== ============== ==========================================================
buses           0.3 to 16.3    vss, vout and the twelve lines, Metal3, 1.2 um pitch
switches        18.8 to 69.3   seven jab_swnet at 27.2 um pitch, centred on the stage
                               boundaries
stages          71.3 to 84.3   eight stages at 27.2 um pitch, two diodes and the hold
                               capacitor each
channel         86.1 to 94.9   one Metal3 track per stage that gathers its pump units
pump array      96.2 to 119.8  32 units of 10 x 10 um, two rows of 16 at 13.6 um pitch
=============== ============== ==========================================================

Each stage has three Metal4 lines: lo leaves downwards to the switch network below and to the
left, hi downwards to the one below and to the right, and mid upwards to its channel track. The
mid line is placed clear of the pump drops that share the channel. Stage
1's lo line ends on the vss bus and stage 8's hi line on the vout bus. Inside a switch network
every net has one Metal4 line, and each device terminal is a Metal3 bar across its strips that is
joined to its net's line by a via3 where they cross. The gate lines run down to their class's
buses.

The pump units are placed in common centroid. The first row runs 1 to 8 and 8 to 1, and the
second row is its mirror, so every unit has a partner of the same stage reflected through the
centre of the array:

.. code-block:: text

   row 2   8 7 6 5 4 3 2 1 1 2 3 4 5 6 7 8
   row 1   1 2 3 4 5 6 7 8 8 7 6 5 4 3 2 1

Each unit's bottom plate (Metal5) drops on Metal4 to its stage's track, through the plate for
the first row and through a tab in the 2.4 um gap for the second. The top plates are joined by
one TopMetal1 sheet, which is rf. Every Metal4 line is placed at least 1.2 um from the lines of
other nets, and the script stops with an error where a resize leaves no room for a line, brings
two channel lines closer than 0.8 um, or gives a stage other than its share of pump units.

3. Sizes
========

All sizes sit in one table at the top of the script. The values drawn today are those of the
schematic and are given in the next table.

============== =================================== ================================
Entry          Device                              Drawn
============== =================================== ================================
diode_*        XM1, XM2 of jab_dickson             sg13_hv_pmos 5 / 0.45 um, ng 2
pump_*         XCp of jab_dickson                  20 x 20 um as 2 x 2 units of 10 x 10
hold_*         XCh of jab_dickson                  10 x 10 um
series_*       XMsn, XMsp of jab_swnet             sg13_hv 225 / 0.45 um, ng 20
par_*          XMpp, XMpn of jab_swnet             sg13_hv 10 / 0.45 um, ng 2
============== =================================== ================================

The stage pitch, the switch lines and the channel follow from the table. Three resizes were
drawn on copies of the script and passed DRC and LVS against schematics edited to match: diodes
of 8 um with ng 4, pump units of 12 x 12 um and a 12 x 12 um hold capacitor; diodes of 10 um
with pump units of 15 x 15 um; and the pump split as 1 x 2 units of 20 x 10 um. A series gate of
ng 32 drew, but Magic reported 132 problems while writing its GDS, and it was not taken
further.

Each MOS has the generator's guard ring as its body tie. A rectifier diode has its gate, its
inner strip and its n-well on one node, so its outer strips are the source and the emitter of
the substrate PNP, with the 1.7 um2 that jab_substrate gives that emitter. The two n-wells of a
stage are about 2.3 um apart (NW.b1 asks for 1.8 um between wells of different nets).

4. Results
==========

4.1 DRC and LVS
---------------

The results of the runs in section 6 are given in the next table.

========================= =============================== =====================================
Check                     Schematic                       Result
========================= =============================== =====================================
drc (kit KLayout decks,   n/a                             no violation
one thread)
lvs                       ``circuits/`` as committed      refused: the schematic holds the
                                                          estimated wire loads (Xw_rf, Xw_h1 to
                                                          Xw_l8), which are ideal elements
lvs                       ``circuits/`` with the two      84 devices and 37 ports match
                          changes of section 5
pex                       either                          1646 fF of wiring capacitance
faults,                   ``circuits/`` with the two      caught: 22 sg13_hv_pmos in the layout
diode_source_on_hi        changes of section 5            against 30 in the schematic (parallel
                                                          ones as one), every mid lacking one
                                                          source or drain
========================= =============================== =====================================

4.2 Extracted capacitance
-------------------------

The capacitance that Magic extracts on the main nets is given in the next table, in fF, next to
the estimated wire loads that the schematic of jab_core holds today. The hi and lo nets of the
other stages carry the same totals. The mid nets range from 34 to 47 fF in total and from 10.5
to 19.9 fF to vss, the most on stage 1, whose track spans the whole array.

======= ============ ========= ================= ============= =========== ==========
Net     Schematic    To vss    To rf or a mid    To the lines  To others   Total
        estimate
======= ============ ========= ================= ============= =========== ==========
rf      40           21.5      61.8              0             0           83.3
vout    none         32.9      2.6               45.5          14.1        95.2
hi1     4            6.8       2.7               34.9          62.7        107.1
lo2     4            7.8       2.6               15.9          62.7        89.0
mid1    none         19.9      17.3              0             4.8         42.0
mid4    none         11.5      23.9              0.1           5.0         40.5
mid8    none         13.3      16.2              0.1           4.9         34.5
======= ============ ========= ================= ============= =========== ==========

The 63 fF from hi to lo of each junction lies across the series gate, mostly between its drain
and source strips. The coupling from rf to the mid nodes (about 8 fF each) comes from the rf
sheet over the drops and tabs, and adds to the pump capacitors. Note that vout has no estimate
inside jab_core; jab_harvest holds 60 fF for the rail across the core.

4.3 Core row
------------

The row core_vout_2x4 holds the core alone, with the substrate PNPs of jab_array, forced to 2x4
(class 1357 in series, classes 26 and 4 split). rf is driven at 0.95 V peak through 10 ohm, the
switch lines through 10 kohm from 0 V or from a 2.0 V source that stands in for the boosted rail,
and Vout is loaded with 1 Mohm. The deck (``benches/core/core_2x4.sp``) starts Vout at 1.5 V and
prints the mean of the last 0.5 us of a 2 us run, only while Vout is not falling, because it then
understates the settled value. The figures are given in the next table, in V, with the rise over
the last 0.5 us.

=========== ===================== ===================== =============
Corner      Extracted             Schematic             Limit
=========== ===================== ===================== =============
tt          1.529 (+18.8 mV)      1.663 (+17.5 mV)      at least 1.0
ss_cold     1.333 (+20.3 mV)      1.461 (+19.2 mV)      at least 1.0
ff_hot      1.831 (+12.8 mV)      1.972 (+13.0 mV)      at least 1.0
=========== ===================== ===================== =============

The row is met at every corner. The whole run of the configuration took 12 minutes on two
cores (19 CPU-minutes), most of it the three corners of the row, since the extracted core has a
device for every finger. A 3 us run at tt of an earlier form of the deck (Vout started at
1.2 V, same drive and load, first committed layout) gave 1.540 V with a rise of 3.1 mV on the
extracted core, so the 2 us figure is about 0.7% below the settled one.

5. Schematic changes needed
===========================

The drawn core matches its schematic only after two changes in ``circuits/``, which belong to
the circuit's owner:

1. In ``jab_dickson.spice``, XCp (cap_cmim 20 x 20 um) is split into four cap_cmim of
   10 x 10 um from rf to mid (XCp1 to XCp4). LVS compares each capacitor's w and l, so the units
   of the common-centroid array must be units in the schematic too. The value stays at 600 fF,
   since the area is the same and the model's edge term is negligible.
2. In ``jab_core.spice``, the fifteen estimated wire loads (Xw_rf, Xw_h1 to Xw_h7, Xw_l2 to
   Xw_l8) are removed. signoff refuses a drawn cell whose schematic holds them, and the
   extraction replaces them.

With both changes in a copy under ``build/``, the LVS and fault runs of section 4.1 pass.

6. Design failures
==================

The failures met while drawing, with their causes and fixes, are listed below.

1. M2.b, 27 violations: with full via coverage the generator's Metal2 strips end 0.15 um from the
   gate bar. Fixed by 80% via coverage on source and drain (viasrc and viadrn 80).
2. pSD.i, pSD.i1, pSD.j and pSD.j1 (22 and 2 violations): with gate contacts only on top, the
   lower gate ends of the hv devices broke the pSD rules. Fixed by contacts at both ends.
3. M2.d, M3.d and M4.d, minimum area (44, 8 and 8): the via stacks of the guard-ring taps and of
   the hold capacitors' bottom plates had only 0.09 um2 of metal, and the lower diode's source bar
   did not reach the lo line. Fixed by 0.4 um metal patches on the stacks and a bar that spans
   both ends.
4. NW.b1, 8 violations: the two diode wells of a stage were closer than 1.8 um. Fixed by a 2.0 um
   gap between the diode outlines.
5. LVS against the committed schematic is refused (section 5). Open until the schematic changes.
   Until then the planted fault cannot show a catch in the committed configuration either.
6. The extracted core gives 8.0%, 8.8% and 7.2% less Vout than the schematic at tt, ss_cold and
   ff_hot. Two runs at tt on edited copies of the extracted netlist of the first committed layout
   (commit 8ba66a4, the same 1.529 V as extracted) show where it goes: with every wiring
   capacitor removed Vout is 1.636 V, and with the rectifier PMOS junctions zeroed as in the
   schematic it is 1.565 V. Most of the loss is the 12 to 20 fF
   from each mid node to vss (bottom plates, drops and the long channel tracks that common
   centroid needs), which divides the pump swing. The rest is the diodes' source junctions,
   which the extracted netlist keeps while jab_array's pnpMPA models the same junction, so that
   part is counted twice and errs on the pessimistic side. Open: turning the pump capacitors
   over (bottom plate on rf) would move about 9 fF a stage from mid to rf, but needs a schematic
   change and a match retuned for the added rf capacitance.
7. The first planted fault was a typo in the pump-unit pattern, which moved two units from stage
   2 to stage 3 and was caught by LVS. Once the script counted each stage's units, the build
   itself refused that typo, which signoff counts as no catch, so the planted fault is now the
   upper diode's source bar run to hi instead of mid (``tests/faults/diode_source_on_hi.patch``),
   a wiring slip that only LVS sees.

6a. The extracted core in the whole array
----------------------------------------

signoff's extraction gives one device a finger (372 fingers for 44 transistors), which made a
bench on it about 7 times slower. ``make core-extract`` now also writes
``build/extracted/jab_core_merged.spice`` through ``tools/merge_fingers.py``, which merges the
fingers of each transistor into one multi-finger device (w, areas and perimeters summed, ng the
count) and keeps every other line; its tests are in ``tests/tools/test_merge_fingers.py``. On
core_2x4 at tt the merged netlist gave 1.541 V in 68 s against 1.681 V in 59 s for the schematic
(``signoff sim`` by hand on scratch configurations, 23 December 2026), and signoff's own
extraction gave 1.535 V in CI.

In a first trial (23 December 2026, not kept) the main configuration simulated jab_core from
the merged netlist (a [[cell]] with ``netlist =``), and jab_array lost its estimated wire loads.
The array then started far too slowly (``signoff sim`` by hand, extracted core): startup_8x1
reached only 0.15 and 0.23 V in 6 us at ss_cold and tt, and with the match's shunt cut from 140
to 100 fF still only 0.37, 0.41 and 0.65 V (ss_cold, tt, ff_hot).

The cause was traced the next day with the power-flow bench on the extracted core
(``rect_power_start`` and ``rect_power_m10`` at tt, doc/rect.rst, section 3.6): with the 140 fF
shunt, 69% of the available power was reflected at the source, both in an 8x1 start-up and at
-10 dBm in 2x4, against 20% and 2% on the schematic. The match's 75 nH tunes out about 400 fF.
The schematic's array with its 40 fF estimate on rf gave about 260 fF, which the shunt topped up;
the drawn core adds its wiring on rf (21.5 fF) and on each mid node (10 to 21 fF), and keeps its
diodes' junctions, which the rf node sees through the pump capacitors. The extracted array alone
fills the tank, so the shunt pulled the resonance far below the band. With the shunt removed
from jab_match, 1.7% is reflected at -10 dBm and 17.4% in start-up, and startup_8x1 crosses
1.0 V at 3.59, 3.81 and 3.77 us (tt, ss_cold, ff_hot; 3.83, 4.996 and 3.74 us on the schematic).

Every configuration now simulates the extracted core: ``signoff/jabrect.toml`` and the design
configurations take jab_core from ``build/extracted/jab_core_merged.spice``, which ``make build``
writes, jab_array holds no estimated wire load, and the stress bench's device list takes the
core's devices from the same netlist. sens_2x4 is judged on the extracted core.

7. Runs
=======

The figures above come from the runs below, all on 22 December 2026 from the worktree of
branch core:

1. ``make core-layout``, then ``signoff run signoff/jab_core.toml -j 2``: DRC, the LVS refusal,
   pex, the extracted core row and the capacitance of section 4.2.
2. ``signoff sim signoff/jab_core.toml core_2x4 --corner tt,ss_cold,ff_hot --schematic -j 2``:
   the core row on the schematic.
3. ``signoff run --only drc,lvs,pex,faults -j 2`` on a copy of the configuration whose schematic
   has the changes of section 5, in ``build/``: the LVS match and the caught fault.
4. ``signoff sim`` of core_2x4 at tt on that copy, with the 3 us deck: the settled figure.
5. ngspice on copies of the tt run folder of run 1 with cells.spice edited: the wiring and
   junction runs of section 6.
6. ``signoff run --only drc,lvs`` on copies of the script and schematic in ``build/``: the
   resizes of section 3.
7. ``make core-png``: the picture of section 1.
