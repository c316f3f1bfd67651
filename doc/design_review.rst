.. ------------------------------------------------------------------------------
.. design_review.rst  review findings, fixes and covering runs
.. ------------------------------------------------------------------------------

=========================
Jabrect design review
=========================

1. Findings of the first review
===============================

The plan was reviewed before design work, and each finding below was fixed in
the architecture before the first circuits were drawn. The table gives the
failing case, its severity, the fix, the test or run that covers it, and its
status after the first cut. Figures are from the schematic. Row figures come
from the clean-clone CI run of 22 December 2026, and the others from the make
target named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 28 20 16

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - At 60% match efficiency the -10 dBm rf peak is 0.48 V, so 2x4 reaches
       0.6 to 0.76 V against 1.0 V.
     - high
     - Match designed for voltage, rf peak at least 0.95 V at ss_cold.
     - make rect-stage, make rect-match, sens at every corner.
     - Partly covered. The stage gives 0.55 V at 0.82 V rf peak at ss_cold; the
       match bench ran on the first match, before the boost stages and the
       retune to 102 nH. sens meets its row at every corner.
   * - DR-2
     - In 2x4 a series gate has one stage voltage of drive and passes a few nA
       at ss_cold.
     - high
     - Gate sized to W/L 500 still passes 85 nA at 20 mV, so the series lines
       shift to a boosted rail one stage above Vout.
     - make rect-junction, sens printing each series gate's drop.
     - Fixed by the boosted rail. sens prints series gate drops under 0.02 mV at
       every corner.
   * - DR-3
     - No passive diode stack holds Vout under 2.9 V at ss_cold and leaks under
       50 nA at 1.2 V at ff_hot.
     - high
     - Diode stack over an rhigh sense resistor driving a wide NMOS shunt.
     - make support-clamp, stress, sens at ff_hot.
     - Met by the clamp bench: 2.49 V at 0.3 mA at ss_cold, 25 nA at 1.2 V at
       ff_hot.
   * - DR-4
     - StrongARM kickback on the megohm taps moves the 0.20 tap by 70 to
       90 mV.
     - high
     - Static PMOS preamplifier ahead of the latch and equal input capacitance.
     - trip_pg and trip_up, which print both gate voltages over one strobe.
     - Met: both trip rows hold at every corner with 30 samples.
   * - DR-5
     - One line per junction class shorts Vout to ground at every regrouping.
     - medium
     - Separate series and parallel lines with 200 ns of dead time, both low at
       power-up.
     - stress and whole, printing Vout at each step.
     - Lines built and sequenced. stress shows Vout dipping to 0.56 V on the
       join from 4x2 to 8x1 at tt, which is open.
   * - DR-6
     - With no logic rail the shifter has no power-up state, and cold start
       fails.
     - high
     - Default capacitors on out and outb, and a dc default that holds out low
       while the logic rail is absent.
     - coldstart, make top-coldlines (mismatch, lines at 0.7, 1.0 and 1.5 V).
     - The default holds: no wrong line at Vout of 0.7 V in 5 mismatch samples
       at -5 dBm. The check at 1.0 and 1.5 V at 0 dBm outran 30 minutes a
       sample and has no result yet. The cold_start row is unmet for the slow
       start-up.
   * - DR-7
     - A join stacks the charged hold capacitors and heads Vout toward 5 V.
     - high
     - Reservoir of 40 hold capacitors, the clamp, one grouping per step.
     - stress, rows vout_max and device_stress.
     - vout_max met at every corner, at most 2.06 V (tt).
   * - DR-8
     - In 1x8 each rectifier PMOS sees Vout plus a diode drop, 111% of its
       rating at a 2.9 V clamp.
     - high
     - The limiter bounds the rf swing, and the clamp is set near 2.5 V at
       ss_cold.
     - stress, row device_stress.
     - device_stress met at every corner, at most 94.1% (ss_cold). The limiter
       still misses its own swing target, which is listed.
   * - DR-9
     - The flow's power report charges gated flip-flops at 10 MHz.
     - high
     - The flow script declares the gated clock as clk divided by eight.
     - The flow bench of the next stage, row overhead_logic.
     - Not built yet. The flow bench comes with the next stage and is listed in
       signoff/pending.
   * - DR-10
     - The CPU caps filled the CI budget before layout and flow.
     - medium
     - Settled starting points, short trip samples, a per-bench CPU table.
     - The CI wall time recorded in the whole-array design record.
     - It held. Each bench's time and the CI wall time are in section 3.3 of
       the whole-array design record. CI took 2 h 24 min, then 82.5 minutes
       (commit b64dbfc) against its aim of 30 minutes, which is listed as ci_time.
   * - DR-11
     - The 10 us run has a narrow window for its kept step.
     - high
     - The first probe starts 0.25 us after reset, later probes wait for a
       settled hold.
     - whole, printing the held value and the time of each decision.
     - It held at tt and ss_cold. whole lists one probe from 0.45 us, kept
       at 2.75 us (3.55 us at ff_hot). Power good rises at 9.15 us (tt) and
       9.95 us (ss_cold), and not within 10 us at ff_hot, which is listed.

2. Cases of the second review
=============================

The second review read the plan and the specification, and each case was run
on the shortest simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 16

   * - Case
     - Failing case
     - Finding and fix
     - Status
   * - 1
     - At 0 dBm into 10 kohm, 8x1 holds Vout under about 0.83 V, where the
       shifters are not guaranteed, so the array may never leave 8x1.
     - It held at ss_cold. At 0 dBm into 10 kohm 8x1 settles near 0.25 V and
       4x2 near 0.39 V (make top-case1), both below the 0.9 V down to which
       the shifters are designed. The shifters are still fed from Vout alone.
     - Still open, listed as review2_case1.
   * - 2
     - The capacitor default is lost on a slow Vout ramp with the logic rail
       absent, and a parallel line can rise while its series line stays low.
     - It held: on a copy with the capacitors alone, 25 of 30 samples at ff_hot
       woke with a shorted junction on a 100 s ramp. A dc default now holds
       out low while the logic rail is absent (make support-coldramp). After
       a field loss from 1x8 with the rail gone the lines do not return to
       8x1 at tt, because the rail-absent detector is too weak once the
       latch is set (make support-fieldloss).
     - Fixed for slow ramps. The field loss is still open, listed as
       review2_case2_fieldloss.
   * - 3
     - A forward-biased rectifier well injects into the substrate through the
       vertical PNP, which the MOS model returns to the output.
     - The kit's pnpMPA now sits under every rectifier PMOS, with the MOS
       source junction removed so it is not counted twice. The substrate
       current is lost to the substrate in every bench. On the first circuit
       8x1 reached 1.56 V at 0 dBm with no load with the PNPs and 1.68 V
       without them. A start-up at -5 dBm (tt) on a copy without the PNPs was
       slower, 0.15 V against 0.68 V at 3 us, because the match is tuned with
       the well capacitance in place, so the PNPs do not cause the slow
       start-up.
     - Fixed in the benches. eff_m5, startup_8x1 and cold_start stay unmet
       and listed.
   * - 4
     - The limiter's n+ diffusions on rf clip the negative half-wave.
     - It held: tied to rf the limiter clipped near -0.85 V at ss_cold. It now
       hangs on a 1 pF cap_cmim and its node biases itself, so rf swings evenly.
       The limiter still misses both of its targets (make rect-limiter).
     - Fixed at the cause; the limiter targets stay open and listed.
   * - 5
     - Break-before-make floats the junction nodes at 0 dBm and the open
       series gate sees about 4.1 V.
     - Not seen at present levels. With the divider as the only load Vout
       reaches about 2 V at 0 dBm, not the clamp, and the largest voltage in
       the stress run is 94% of rating at ss_cold, across a series gate. The
       separate hi and lo lines are not built, and an array that reaches the
       clamp would raise the stress.
     - Still open, listed as review2_case5.
