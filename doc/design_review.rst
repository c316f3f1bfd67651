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
status. Row figures come from the clean-clone CI runs of 51b1ac0, 84d2099 and
26942a5 (23 and 24 December 2026, doc/top.rst, sections 4.10 and 4.11), on the
extracted core with every other block from its schematic. Other figures come
from the make target named beside them.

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
     - Met: sens_2x4 gives 1.586, 1.413 and 1.855 V (tt, ss_cold, ff_hot)
       with the 70 nH match. The match bench itself was last run on the
       first match and was not rerun; the model bench prints the
       transistors' rf fundamental at -10 dBm in 2x4, 0.962 V at ss_cold
       against the 0.95 V target (doc/model.rst, section 5).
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
     - Lines built and sequenced; vout_max and device_stress are met at every
       corner. Vout dips by up to 0.46 V on a join in the stress run, which
       is listed as stress_dip.
   * - DR-6
     - With no logic rail the shifter has no power-up state, and cold start
       fails.
     - high
     - Default capacitors on out and outb, and a dc default that holds out low
       while the logic rail is absent.
     - coldstart, make top-coldlines (mismatch, lines at 0.7, 1.0 and 1.5 V).
     - Met: cold_start takes 2.81, 2.88 and 3.09 us, and the project row
       cold_start_8x1 reads every line at most 0.045 V when Vout reaches
       1.0 V. After a field loss from 1x8 the default no longer holds on the
       present shifters (DR-33, section 5).
   * - DR-7
     - A join stacks the charged hold capacitors and heads Vout toward 5 V.
     - high
     - Reservoir of 40 hold capacitors, the clamp, one grouping per step.
     - stress, rows vout_max and device_stress.
     - Met: vout_max at most 2.261 V (tt).
   * - DR-8
     - In 1x8 each rectifier PMOS sees Vout plus a diode drop, 111% of its
       rating at a 2.9 V clamp.
     - high
     - The limiter bounds the rf swing, and the clamp is set near 2.5 V at
       ss_cold.
     - stress, row device_stress.
     - Met: device_stress at most 93.4% (ff_hot), and 97.3% at the crossing
       corner ff, 0 C, bcs (DR-28). The limiter's own 0 dBm swing target is
       not shown, which is listed as limiter_targets.
   * - DR-9
     - The flow's power report charges gated flip-flops at 10 MHz.
     - high
     - The flow script declares the gated clock as clk divided by eight.
     - The flow bench, which prints clock_power_uw beside power_uw; row
       overhead_logic.
     - Fixed: the flow declares the gated clock divided by eight and states
       every gated tree's rate. The controller reads 5.76 uW with 0.76 uW in
       its clock trees (make flow, 24 December 2026, doc/flow.rst, section 4),
       after clock gating took it from 22.9 uW (section 5 of that record).
   * - DR-10
     - The CPU caps filled the CI budget before layout and flow.
     - medium
     - Settled starting points, short trip samples, a per-bench CPU table.
     - The CI wall time recorded in the whole-array design record.
     - Superseded by DR-23 and DR-32. CI took 53 minutes on 8 cores for
       26942a5 against the 30-minute aim, which is listed as ci_time.
   * - DR-11
     - The 10 us run has a narrow window for its kept step.
     - high
     - The first probe starts 0.25 us after reset, later probes wait for a
       settled hold.
     - whole, printing the held value and the time of each decision.
     - Met: main_kept gives one kept step and main_pgood 7.05, 7.05 and
       6.25 us at tt, ss_cold and ff_hot. The first probe now starts at
       3.85 us (DR-25).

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
     - It held at ss_cold: 8x1 settles near 0.25 V. Every shifter now runs
       from the boosted rail, so a step from settled 8x1 to 4x2 at ss_cold
       drives every line fully and Vout rises from 0.255 to 0.387 V
       (top_step, run by hand before the power path was merged).
     - Fixed.
   * - 2
     - The capacitor default is lost on a slow Vout ramp with the logic rail
       absent, and a parallel line can rise while its series line stays low.
     - It held on a copy with the capacitors alone. The shifter has a dc
       default that holds its output low while the logic rail is absent. On a
       100 ms ramp with 10 mismatch seeds at ff_hot every line woke low, and
       after a field loss from 1x8 with the rail gone the array came back as
       8x1 at tt (doc/support.rst). A high line draws 34 to 49 nA while the
       rail is up, which is listed as lshift_default_current.
     - Fixed.
   * - 3
     - A forward-biased rectifier well injects into the substrate through the
       vertical PNP, which the MOS model returns to the output.
     - The kit's pnpMPA sits under every rectifier PMOS, with the MOS source
       junction removed so it is not counted twice. The PNPs now sit in
       jab_substrate one level above the drawn core, so they stay in every
       simulation of the extracted core too. They take 9 to 12% of the
       available power in the steady cases of the power-flow bench (tt).
     - Already handled.
   * - 4
     - The limiter's n+ diffusions on rf clip the negative half-wave.
     - It held on the first circuit. The limiter hangs on a coupling
       cap_cmim, and its stacks are now 1 um wide, drawing 0.29 uW at
       -10 dBm at ff_hot. At 0 dBm the rf peak still reaches 2.14 V at
       ss_cold against the 1.65 V that a floating one-stage group allows.
     - Fixed at the cause; the 0 dBm bound is listed as limiter_targets.
   * - 5
     - Break-before-make floats the junction nodes at 0 dBm and the open
       series gate sees about 4.1 V.
     - Each class now has three lines. A split runs parl, ser, parh and a
       join parh, ser, parl, so only a hi node floats, and the clamp holds
       Vout at 2.36 V with 0.5 mA at ss_cold. In the stress run at tt the
       largest open-gate voltage was 2.95 V (run by hand before the power
       path was merged). The controller's testbench fails on a copy that
       raises parh before parl.
     - Fixed; stress runs at every corner in CI.

3. Findings of the review of the first cut
==========================================

The first cut was read as netlists and waveforms and its power flow was
measured. The table gives each finding and the run that now covers it.
Figures are from the schematic and were made by hand with ``signoff sim`` on
22 December 2026 unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 28 20 16

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-12
     - The boosted rail burns a quarter of the power at -10 dBm.
     - high
     - jab_boost: one pump stage with a 20 fF pump, a diode bound to Vout, a
       floor diode, a clamp to vss and a 4.9 pF reservoir on Vout.
     - make rect-power and make rect-boost; eff, startup, cold_start.
     - Fixed. The rail takes 1.3% at -10 dBm and 1.0% at -5 dBm (tt), and
       eff reaches 16.6, 20.3 and 20.4% (ss_cold, tt, ff_hot).
   * - DR-13
     - vboost on an open series gate's PMOS nears its rating.
     - high
     - The rail's clamp holds it under 3.2 V; 3.11 V at 0 dBm at tt.
     - stress with Vout at the clamp, every open gate on every edge.
     - Covered by stress at every corner in CI.
   * - DR-14
     - The core converts about 4% in 8x1 during start-up.
     - high
     - Rectifier PMOS of 10 um with four fingers, the match at 75 nH.
     - make rect-power in 8x1 start-up; startup and cold_start.
     - Fixed. The core's output share rose from 2.0 to 3.8%. On the
       extracted core, with the match's shunt removed, startup_8x1 gives
       3.59, 3.81 and 3.77 us (tt, ss_cold, ff_hot; signoff run of 23
       December 2026, doc/top.rst, section 4.8), against 4.996 us at
       ss_cold on the schematic.
   * - DR-15
     - The limiter draws 9% of the power at -10 dBm.
     - medium
     - Stacks of 1 um.
     - make rect-limiter, make rect-power.
     - Draw met (0.29 uW at ff_hot). The 0 dBm bound is listed.
   * - DR-16
     - Power good has no margin at ss_cold and misses at ff_hot.
     - high
     - The power-path repairs above.
     - whole at every corner.
     - Met: power good at 6.75, 6.75 and 5.95 us (tt, ss_cold, ff_hot), on
       the schematic in the CI run of 93927d7 and on the extracted core in
       the signoff run of 23 December 2026 (doc/top.rst, sections 4.7 and
       4.8).
   * - DR-17
     - CI runs the longest benches last.
     - medium
     - The locked rows list the longest benches first.
     - The CI wall time and each bench's minutes.
     - The order holds; the time is listed as ci_time until it meets 30
       minutes.
   * - DR-18
     - The divider taps lag Vout by microseconds.
     - high
     - No comparator input caps, a cascoded preamp with a 0.1 us output
       pole, and a 0.1 pF hold (doc/support.rst, sections 2.3 to 2.5).
     - make support-track; whole prints the held value at each probe and
       the tap and vref at each pg_raw edge.
     - Power good at 6.75, 6.75 and 5.95 us (tt, ss_cold, ff_hot; CI run
       of 93927d7). The pg_raw excess is removed. The 0.3 us time constant and the first
       probe's 2% are out of reach and listed as dr18_tap_lag.
   * - DR-19
     - Releasing lo before hi puts 3.6 V across the open gate's PMOS.
     - high
     - Split parl, ser, parh and join parh, ser, parl.
     - The controller's testbench; the rtl bench (logic_bench); stress.
     - Fixed. Both benches check the order and dead times of every split and
       join, and logic_bench catches the planted fault ctrl_ser_early.
   * - DR-20
     - The clamp's two targets exclude each other.
     - medium
     - A gain stage between the stack and a PMOS shunt, with Miller
       compensation (doc/clamp.rst).
     - make support-clamp, the clamp bench (clamp_stability).
     - Met: 2.357 V at 0.5 mA at ss_cold, 22 nA at 1.6 V at ff_hot, and at
       least 69.8 deg of margin at every corner.
   * - DR-21
     - One stage table cannot model bottom and raised stages.
     - high
     - Tabulate both.
     - model_2x4_m10, model_settled_0.
     - Built: bottom and raised tables of the drawn stage 4
       (doc/model.rst). model_2x4_m10 is met at ss_cold and ff_hot and
       misses at tt (10.1%); model_settled_0 misses at every corner
       (14.7 to 20.3%). Both are listed in signoff/pending.
   * - DR-22
     - A two-PMOS selector leaves the shifters unpowered near the logic rail.
     - medium
     - No selector; every shifter runs from vboost.
     - The step from settled 8x1 at 0 dBm into 10 kohm at ss_cold.
     - Fixed; the step leaves 8x1 (second review, case 1).
   * - DR-23
     - The CI budget did not reach the specification's aim.
     - medium
     - Time the runs and list the aim until it is met.
     - The recorded CI wall time.
     - Listed as ci_time.

4. Findings of the review of the drawn core
===========================================

The drawn core and the third-stage plan were reviewed as in section 3. The table gives each
finding with its fix, its covering run and its status on 23 December 2026. Figures are from the
extracted core with every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 28 20 16

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-24
     - ss_cold was signed off at 902 MHz, the kinder band edge; at 928 MHz
       startup_8x1 took 5.14 us.
     - high
     - ss_cold runs at 928 MHz in the lock; the match went from 75 to 70 nH.
     - Every ss_cold row; the 902 MHz runs of doc/rect.rst, section 3.7.
     - Fixed: startup_8x1 3.60 us at ss_cold and 928 MHz, 3.33 us at
       902 MHz (signoff sim, doc/rect.rst, section 3.7). At the crossing
       corner ff_pwcs it takes 5.35 us (startup_crossing in
       signoff/pending, doc/crossings.rst, section 4.1).
   * - DR-25
     - The first probe decided on a hold that its tap had not reached.
     - high
     - First probe four strobes after reset (3.85 us); a project row
       probe_error bounds the hold and lag errors at 2%.
     - whole at every corner (probe_error); the controller's testbench.
     - Met at the three corners on the 70 nH match: 1.80, 1.91 and 0.67%
       (doc/top.rst, section 4.9). At the crossing corners 1.86 and 1.58%
       (ss_hot, ss_pbcs) and missed at ff_cold (2.23%) and ff_pwcs
       (2.66%), listed as probe_error_crossing (doc/crossings.rst,
       section 4.4). The model's staircase is not built yet.
   * - DR-26
     - The main configuration did not check the netlist that it called
       extracted.
     - medium
     - jab_core takes layout and extracted keys in signoff/jabrect.toml.
     - Every bench of the main configuration, whose build matches the
       merged netlist with the schematic.
     - Fixed: netgen reports a unique match (signoff sim of sens at tt,
       1.689 V).
   * - DR-27
     - Settled starts held at one condition only; sens15 printed nothing.
     - medium
     - Starts renewed for 928 MHz and 70 nH; sens15 runs to 9 us.
     - sens15 at every corner; the crossing records.
     - Fixed: sens15 prints at every corner (0.456, 0.118 and 0.949 V,
       the stretch row unmet), 1x8 at ff_hot started below its level
       (doc/rect.rst, section 3.7); every crossing run printed a figure from
       a start of its own except overhead at ff_cold (doc/crossings.rst).
   * - DR-28
     - The stress rows' worst case lies between the corners.
     - medium
     - None in the lock; the fast-and-cold run is a recorded crossing.
     - Stress at ff, 0 C, bcs, 928 MHz at both logic rails.
     - Met: 97.3% and 96.7% on the 70 nH match (1.32 and 1.08 V rails,
       doc/crossings.rst, section 3.3), 97.2% and 96.9% on 75 nH.
   * - DR-29
     - The model's Vout at ss_cold hangs on the tank's capacitance.
     - high
     - An rf-node bench on the extracted core feeds the model.
     - model_2x4_m10 at ss_cold; the printed rf peaks.
     - Built: the rf-node bench on the extracted core; at ss_cold the model
       prints an rf peak of 0.942 V beside the transistors' 0.962 V and
       model_2x4_m10 is 0.23% (doc/model.rst, section 5).
   * - DR-30
     - A reset outside 8x1 was an unsequenced join.
     - high
     - Staged resets in the controller clear parh, then ser, then parl;
       at the outputs ser needs parl and parh needs ser.
     - make top-reset at ss_cold and ff_hot; the controller's testbench and
       the rtl bench around the model check the order from every grouping
       (logic_bench).
     - Fixed: 94.6 and 95.9% of rating, the array back in 8x1. The logic
       rail's collapse in 1x8 reached 109.5%; with 1 pF on the shifters'
       default node it peaks at 99.0% (doc/support.rst, section 3.8), and
       it stays listed as rail_collapse.
   * - DR-31
     - Staircase steps one back-off long test nothing.
     - medium
     - Steps of three back-offs plus the probe time.
     - The staircase record.
     - Built: make staircase, steps of 2858 us (three 819.2 us back-offs
       and 400 us), probes counted each way; the record is in
       doc/model.rst, section 7.
   * - DR-32
     - The CI budget and the model's forced runs.
     - medium
     - One measured table of bench minutes and a 60-minute ceiling.
     - The recorded CI wall time and bench minutes; the model bench's
       start levels.
     - Measured: the model bench took 17.8 to 19.9 minutes a corner with
       six runs at once (doc/model.rst, section 8) and 19.3 to 20.4
       minutes in CI, which took 53 minutes on 8 cores (doc/top.rst,
       section 4.11); the forced runs start from their decks' own levels.
       With the controller's bench and flow, clean-clone CI took 59.1 and
       61.9 minutes and 395.8 and 370.6 CPU-minutes (doc/top.rst, section
       4.12). ci_time stays listed.

5. Findings of the review of the model and the repairs
======================================================

The third stage's repairs and its first model were read as netlists, model and records, and the
revised model plan was worked through by hand. The table gives each finding with its planned
cover and its status on 24 December 2026. None of these covers is built yet, and each finding is
listed in signoff/pending under its own key.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 28 20 16

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-33
     - The 1 pF on the shifters' detector node, added against the rail
       collapse, leaves class 1357's series line high after a field loss
       from 1x8 with the logic rail gone (support_fieldloss at tt,
       default_ok 0).
     - high
     - A detector that holds both the field-loss default and the rail
       collapse at every corner.
     - A field-loss project row at every corner; the rail collapse run on
       to the default's release.
     - Open, listed as dr33_fieldloss_default and rail_collapse.
   * - DR-34
     - Straight segments between held levels put the model's Vout 5 to 6%
       high near open circuit (estimate by hand).
     - high
     - Curves of the whole array, interpolated as the logarithm of the
       current, levels at most 0.1 V apart near open circuit.
     - model_2x4_m10; midway points in the model record.
     - Open: the model still uses stage tables; listed as
       dr34_model_curves.
   * - DR-35
     - The model decides every probe on settled values.
     - high
     - Each grouping's effective output capacitance and join dip from a
       release bench.
     - Step responses and the whole-run comparison in the model record.
     - Open, listed as dr35_model_dynamics.
   * - DR-36
     - At low Vout the climb comparator's error exceeds the 10% step.
     - high
     - Staircase under the measured comparator and hold errors; any
       alternation fixed in the design.
     - The staircase record under error.
     - Open, listed as dr36_low_vout_climb.
   * - DR-37
     - The model's planted fault no longer moves a figure of the model.
     - medium
     - The model bench prints its own figures first; a patched-copy run
       records how far they move.
     - The fault's record from a patched copy.
     - Open, listed as dr37_model_fault_record.
   * - DR-38
     - The curve bench's cost.
     - medium
     - CI takes only the curves that the rows read, timed at ss_cold first.
     - The recorded bench minutes and CI wall time.
     - Open with the curve bench, listed as dr38_curve_bench_cost.
