.. ------------------------------------------------------------------------------
.. flow.rst  controller through the kit's OpenROAD flow
.. ------------------------------------------------------------------------------

=======================================================
Jabrect controller (jab_ctrl), routed by the kit's flow
=======================================================

1. Design
=========

jab_ctrl is taken from ``rtl/jab_ctrl.sv`` to a routed block by the stock
OpenROAD-flow-scripts of the machine ($FLOW_HOME, platform ihp-sg13g2), with
synthesis, floorplan, placement, clock tree, global and detailed routing and
the flow's finish stage. ``tools/flow_bench.py`` runs it on one core, times the
routed block at the slow and fast corners, reads its power at the typical
corner and prints the figures. ``make flow`` runs the same script into
``build/flow``.

The RTL's five clock gates (each a latch open while its clock is low, ANDed
with that clock) are replaced in synthesis only by the kit's integrated clock
gate sg13g2_lgcp_1, which holds the same latch and AND as one cell
(``flow/jab_ctrl_clock_gate.v``, swapped in by ``flow/clock_gate.tcl``). The
cell keeps the latch and the AND together through placement, brings the kit's
own enable check, and gives the constraints fixed leaf pins such as
``clock_gate.icg/GCLK``. The RTL is not changed by the flow.

The routed block is described in the next table (run of section 4).

====================== ==========================================================
Item                   Value
====================== ==========================================================
Cells                  570 without fill cells, 8040 um2
Flip-flops             63 sg13g2_dfrbpq_1, 3 on clk and the rest behind five clock gates
Clock trees            9 sg13g2_buf_2 on step_clk (35 sinks), 5 dummy loads
Die and core           180 x 180 um, core 20 to 160 um, 41% of it in cells
Routing                Metal2 to Metal5, no violation left
clk                    100 ns (10 MHz), port clk
state_clk              clk divided by eight on clock_gate.icg/GCLK (1.25 MHz)
====================== ==========================================================

.. image:: jab_ctrl_routed.png

The picture is drawn from ``6_final.gds`` of the run of section 4 by
``make flow-png`` (``klayout -zz -r flow/routed_png.py``, pya.LayoutView).

2. Constraints
==============

``flow/jab_ctrl.sdc`` serves the flow, the timing run and the power run. Its
clocks and ports are listed in the next table.

=========================== ===================================================
Item                        Value
=========================== ===================================================
clk                         100 ns, propagated after the clock tree
state_clk                   generated on clock_gate.icg/GCLK, divide by 8 (power) or 1 (timing)
Other gated clocks          propagated through their ICG cells from clk or state_clk
Input drive                 sg13g2_buf_1, every input but clk
Output load                 5 fF (one sg13g2_buf_1 input and its wire)
pg_raw, up_raw              input delay 20 ns max, 0 ns min, against clk
Every output                output delay 20 ns max, 0 ns min, against clk
rst_n                       false path (asynchronous, released through the reset stages)
force_en, force_cfg, dbn    false path (straps with no clock relationship)
=========================== ===================================================

The neighbours of the controller are kit flip-flops and comparators behind one
sg13g2_buf_1 on the logic rail, and 20 ns of the period is left to them on each
side. The state clock is divided by eight for power, because the gate passes
one clk edge in eight outside a split or join sequence. During a sequence it
passes five consecutive clk edges, so the timing run declares it at the clk
rate (``state_clock_divide`` set to 1), which covers every path that the
divided clock would check.

3. Flow settings
================

The settings of ``flow/config.mk`` that differ from the platform's are given in
the next table.

======================= ============================= ==========================================
Setting                 Value                         Reason
======================= ============================= ==========================================
SYNTH_HDL_FRONTEND      slang                         SystemVerilog of the RTL
SYNTH_CANONICALIZE_TCL  flow/clock_gate.tcl           clock gate on the kit's ICG cell
CORNERS                 slow fast                     the flow repairs both corners
HOLD_SLACK_MARGIN       0.1 ns                        hold repaired with margin at both corners
DIE_AREA, CORE_AREA     180 um, core 20 to 160 um     power ring needs a core over 100 um
PLACE_DENSITY           0.6                           above the 41% utilisation
CTS_ARGS                tree on step_clk only,        clock tree power (section 5, item 6)
                        sinks 8 a cluster, buffers
                        60 um apart, sg13g2_buf_1
                        and _2, no insertion delay
MAKE_TRACKS             0.48 um x, 0.42 um y, M1-M5   tracks on the cells' pin grid
FASTROUTE_TCL           layer adjustment 0.3          faster detailed routing
FILL_CELLS              sg13g2_fill_1, sg13g2_fill_2  decap cells break rule M1.b
NUM_CORES               1                             one worker in sign-off
======================= ============================= ==========================================

4. Results
==========

The figures below come from ``make flow`` on 24 December 2026 on the clock-gated
RTL, run on one core, and ``signoff sim signoff/jabrect.toml flow`` gave the
same figures the same day. They are taken from the routed netlist
(``6_final.odb``) with the parasitics that OpenRCX extracted in the flow's
finish stage with the platform's rules (``6_final.spef``), not from an
estimate. The rules hold one corner, so the same parasitics serve all three
corners. Each corner is timed in its own OpenROAD session with only that
corner's Liberty from the PDK loaded, propagated clocks and
``set_timing_derate -early 0.95`` and ``-late 1.05``.

========================= =========== ==========================================
Figure                    Value       Note
========================= =========== ==========================================
route_violations          0           router's DRC report and its last pass
setup_slack_ns            76.334      slow corner (78.473 at fast)
hold_slack_ns             0.143       fast corner (0.332 at slow)
power_uw                  5.759       typical corner, 1.2 V, 25 C
clock_power_uw            0.763       clock tree cells and the ICGs
sequential_power_uw       3.433       the 63 flip-flops
max slew, cap, fanout     0, 0, 0     violations at either corner
========================= =========== ==========================================

The flow took 2.90 minutes of wall time and 2.96 CPU-minutes on one core, and
the signoff run 2.76 minutes of wall time and 2.81 CPU-minutes.

4.1 Power and activity
----------------------

The power is read at the typical corner with the typical Liberty, the 10 MHz
clk and the 1.25 MHz state clock, in the steady state at 0 dBm that the
overhead bench also uses: debounce depth 2, the back-off at 1024 strobes and
every probe reverted, so one probe cycle lasts 16 + 6 + 1024 strobes (837 us).
``flow/power.tcl`` states the activity in the next table and reads six of the
values back before the report is written.

============================== ====================== ===========================================
Net                            Transitions per second Reason
============================== ====================== ===========================================
gated_clk tree                 2.5 M                  two edges per state_clk period
step_clk tree                  78.9 k                 33 pulses a probe cycle
pg_clk tree                    76.5 k                 16 ticks for each of two pg_raw changes
count_clk tree                 86.0 k                 one tick in 32 while counting, four loads
reset_clk tree                 0                      stopped once the chain holds ones
pg_raw, up_raw                 2.4 k                  two changes a probe cycle
rst_n and the static pins      0                      static in operation
phase[0], [1], [2]             10 M, 5 M, 2.5 M       divide-by-eight counter
Reset stages                   0, held at 1           static once rst_n is released
pg_run, up_run                 19.1 k                 a run restarts at each change, up to 16 a cycle
count[k]                       1.25 M / 2^k           counts down once a strobe
Every other register           12.0 k                 at most 10 changes a probe cycle
============================== ====================== ===========================================

The power groups of the report are given in the next table.

============== ========== ========== ========== ==========
Group          Internal   Switching  Leakage    Total
============== ========== ========== ========== ==========
Sequential     3.13 uW    0.27 uW    0.03 uW    3.43 uW
Combinational  0.88 uW    0.62 uW    0.06 uW    1.56 uW
Clock          0.64 uW    0.12 uW    0.00 uW    0.76 uW
Total          4.65 uW    1.01 uW    0.10 uW    5.76 uW
============== ========== ========== ========== ==========

The bench also lists the power by cell group, from the report's figures for
each instance. The next table gives the groups above 1% of the total.

======================================== ======= ========
Cells                                    Count   Power
======================================== ======= ========
Divide-by-eight flip-flops (phase)       3       2.70 uW
Synthesised logic                        423     0.90 uW
Counter flip-flops (count)               11      0.51 uW
Hold buffers and the hold register       19      0.50 uW
ICG of gated_clk on the 10 MHz clk       1       0.39 uW
Placement buffers                        26      0.19 uW
ICG of reset_clk on the 10 MHz clk       1       0.16 uW
ICG of pg_clk                            1       0.15 uW
======================================== ======= ========

Nearly half the power is taken by the three flip-flops that must run at
10 MHz. The state clock's mean rate is above 1.25 MHz by the sequences'
bursts, ten extra edges a probe cycle of 1046 strobes (under 1%), which the
report does not charge.

5. Design failures
==================

1. The clock gate was not swapped in the first run, and synthesis mapped the
   RTL's latch and AND to generic cells. The SystemVerilog frontend names the
   elaborated module after its instance (``jab_ctrl_clock_gate$jab_ctrl.clock_gate``).
   Fixed by selecting the gates by the type of their instances, and the step
   stops synthesis unless exactly five instances and one sg13g2_lgcp_1 in the
   gate module are found.
2. The first clock tree broke the Liberty fanout limit of 8: the root buffer
   of the gated tree drove 16 leaves with CTS_BUF_DISTANCE at 100 um. Fixed
   with 60 um, which adds a level.
3. The first power report read 27.7 uW with 23 sg13g2_buf_8 clock buffers
   (8.8 uW in the Clock group). CTS_BUF_LIST of the two smallest
   buffers brought the tree to 4.1 uW and the total to 22.9 uW, with no
   slack or design rule lost.
4. OpenSTA did not treat the gated tree as a clock in the power report. It
   evaluated the ICG's function there and gave the tree 20 M transitions per
   second in the first report, the rate of clk. Its
   ``-activity`` with ``-clock`` misread the generated clock (infinite
   densities), and ``-density`` is read per ns. Fixed by stating densities per
   ns on every pin of each gated tree and reading them back.
5. OpenSTA also left the divide-by-eight counter and the state registers at
   zero activity when left to propagate them. Fixed by the stated activities
   of section 4.1.
6. The controller of the first cut read 22.9 uW, against the specification's
   8 uW for the whole overhead and the 4.0 uW that the budget gives the
   controller. Its power by cell, measured before any change (make flow, 24
   December 2026), was 7.3 uW in the 11 flip-flops on the free-running clock
   (4.6 uW of it in the eight reset stages, which never change once rst_n is
   released), 9.6 uW on the gated clock (73 flip-flops, of which the two 15-bit
   debounce shift registers took 4.1 uW), 4.1 uW in the clock trees and 3.7 uW in
   the logic. Three attempts brought it to 5.76 uW, each run with ``make flow``
   on 24 December 2026 and each checked in Icarus against the first cut's
   outputs (Jabrect controller (jab_ctrl), section 1):

   a. The reset stages behind their own clock gate, which stops once the chain
      holds ones; run lengths in place of the debounce shift registers; and the
      probe, sequence, output and line registers behind a second gate that runs
      only outside the waits. 12.3 uW, with 2.3 uW now in delay buffers that
      the tree builder put on the 10 MHz clk to balance it against the gated
      trees, and 0.85 uW in hold buffers.
   b. The state and the climb run moved behind that second gate, and power
      good's registers and the counter's high bits behind gates of their own
      that open only when those registers are about to change; the tree
      builder's latency balancing switched off (``-no_insertion_delay``). 7.38 uW,
      with 1.3 uW in the three buffers of a tree on clk for five sinks, whose two
      branches also drew hold buffers onto the strobe counter.
   c. A tree on step_clk only (``-clk_nets step_clk``), the other clock nets left
      as plain nets of at most eight sinks. 5.76 uW, met. With the analog
      overhead of 1.61 uW the goal overhead_uw reads 7.37 uW against 8 uW.

   The activity was restated for the steady state at the same time (section
   4.1). The first cut's statement, with the comparators changing every
   strobe and every register at 0.2 changes a strobe, bounded a probe cycle of
   54 strobes, which holds only until the back-off has doubled.
7. Open: the report charges a flip-flop's clock pin about twice the Liberty's
   clock energy. A lone sg13g2_dfrbpq_1 clocked at 10 MHz with D, RESET_B and Q
   held high reads 0.642 uW in OpenSTA, where the typical Liberty's CLK tables
   give 0.011 pJ per rising and 0.021 pJ per falling edge, 0.321 uW at 10 MHz (a
   one-cell check, 24 December 2026). The cause has not been traced, and the
   bench prints the report's figure.

