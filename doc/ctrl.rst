.. ------------------------------------------------------------------------------
.. ctrl.rst  controller, its benches and its co-simulation
.. ------------------------------------------------------------------------------

=============================
Jabrect controller (jab_ctrl)
=============================

1. Design
=========

Times in this section follow from the RTL's counters. The figures of section 3 come from the
Icarus testbench (make rtl-test), from the d_cosim smoke run on the schematic of the kit's
buffers (make ctrl-smoke) and from the bench around the real-number model (make rtl-bench).

jab_ctrl regroups the Dickson array by perturb and observe. A three-bit counter
divides the 10 MHz clock by eight and its top bit is the comparator strobe, a
1.25 MHz square wave. These three flip-flops are the only ones on the
free-running clock. Every other register sits behind a latch-based clock gate
(``jab_ctrl_clock_gate``, enable latched while its clock is low, ANDed with
it), as given in the next table.

=============== =============== ================================ ==================================
Clock           Gated from      Enabled                          Registers
=============== =============== ================================ ==================================
reset_clk       clk             until every reset stage holds 1  reset synchroniser and stages
gated_clk       clk             on the tick, and in a sequence   counter bits 0 to 4
step_clk        gated_clk       outside START and WAIT, on a     state, sequence, probe, output and
                                kept pulse, with force_en, and   line registers, climb run length
                                on the last count of a wait
pg_clk          gated_clk       when a power-good register       pgood and its run length
                                is about to change
count_clk       gated_clk       when counter bits 5 to 10 are    counter bits 5 to 10
                                about to change
=============== =============== ================================ ==================================

The tick is the clk edge out of counter phase 7, one edge in eight. During a
split or join sequence gated_clk passes every clk edge, so the dead time between
two lines of a class is two 10 MHz cycles (200 ns) and not two strobe periods. A
sequence lasts five clk edges and never spans a tick. In the steady state
(section 1.3) only the counter's low bits take every tick, and step_clk runs
for about 33 edges a probe cycle. The gating moves no output: the clock-gated
RTL and the RTL before it (commit f34c381) were run side by side in Icarus on
random comparator decisions, forced steps, debounce depths and reset pulses,
with six seeds of 10 ms and four of 20 ms of simulated time (24 December 2026,
a scratch testbench that is not kept in the project). Their outputs agreed at
every nanosecond.

The strobe rises on the clk edge into phase 4. The comparator outputs are
sampled on the fourth rising clk edge after that (400 ns later, the edge out of
phase 7, where the strobe falls), which leaves the StrongARM and its latch four
clk cycles.

Each comparator is debounced by a run length. pg_run counts the samples before
the present one that equal the last sample, and up_run the rises before the
present one, both saturating at 15. dbn[1:0] selects the depth (00 = 2, 01 = 4,
10 = 8, 11 = 16). pgood rises once the present sample and depth - 1 before it
are high, falls after as many lows, and is reported in every mode, forced
included. The climb run is cleared when a probe starts and during its settle
wait, so only samples taken after the step can form a rise. The run lengths
replace the 16-bit shift registers of the first cut with the same decisions.

1.1 Ports
---------

The ports follow the lead's interface. Each junction class has three lines, and
the bit order of ser, parh and parl is the controller's (bit 0 class 4, bit 1
class 26, bit 2 class 1357).

=============== ====== ========================================================
Port            Dir    Function
=============== ====== ========================================================
clk             in     10 MHz clock
rst_n           in     asynchronous reset, active low, released through two flip-flops
pg_raw          in     power-good comparator output, sampled once a strobe
up_raw          in     climb comparator output, sampled once a strobe
force_en        in     static, forces the grouping in force_cfg
force_cfg[1:0]  in     static, 00 8x1, 01 4x2, 10 2x4, 11 1x8
dbn[1:0]        in     static, debounce depth 2, 4, 8 or 16 strobes
strobe          out    to both comparators, 1.25 MHz, high for 400 ns
hold            out    high: hold switch open, held value frozen; low: tracking
ser[2:0]        out    series lines, high opens the series gates
parh[2:0]       out    high ties each junction's hi node to Vout
parl[2:0]       out    high ties each junction's lo node to vss
pgood           out    debounced power good
cfg[1:0]        out    kept grouping (the forced one while forced)
kept            out    one state-clock cycle (800 ns) high on each kept step
=============== ====== ========================================================

1.2 Probe sequence
------------------

After reset every output is low, which is 8x1 with the hold tracking and the
strobe low. The first probe opens the hold on the fourth tick after reset
(FIRST_DELAY), 3.35 us after rst_n rises. By then the 0.22 tap has tracked Vout
for about three of its time constants at the slowest corner, and Vout is still
more than 15% below the clamp, so a 10% rise remains possible (doc/support.rst,
section 3.6). The probe opens the hold, and on the next
clk edge starts the split or the join of one class, with two clk cycles between
lines, as in the next table. From 8x1 a probe can only go up (8x1 to 4x2 splits
class 4, 4x2 to 2x4 class 26, 2x4 to 1x8 class 1357), and from 1x8 only down.

====== ============================= ==============================
Edge   Split                         Join
====== ============================= ==============================
1      parl rises, lo tied to vss    parh falls, hi released
3      ser rises, series gates open  ser falls, series gates close
5      parh rises, hi tied to Vout   parl falls, lo released
====== ============================= ==============================

A lo node is therefore never released while its series gate is open. Only a hi
node floats, for two clk cycles, and the parallel PMOS's drain-to-well junction
catches it near Vout.

After the settle wait the probe window runs for the debounce depth plus four
strobes. The step is kept as soon as the climb comparator has been high for a
full debounce depth. A keep pulses kept, updates cfg and closes the hold, and
the next probe continues in the same direction. If the window ends without a
rise, the grouping is reverted through the opposite sequence, the hold closes
when the revert ends, and the next probe goes the other way after a back-off.
The back-off doubles with each revert and returns to its first value after a
keep or on leaving force. The hold tracks throughout the back-off, so every
later probe freezes a settled value.

With force_en high no probe starts. An open probe is abandoned with the hold
closed, and on each tick the grouping moves one step toward force_cfg through
the same sequences, one grouping per strobe. cfg follows each forced step. When
force_en falls the controller tracks for 32 strobes and then probes again.

1.3 Timing
----------

The timing below holds at every debounce depth unless noted. The strobe counts
are parameters of jab_ctrl (FIRST_DELAY, SETTLE_FIRST, SETTLE, WINDOW_EXTRA,
TRACK, BACKOFF_BASE, BACKOFF_STEPS); the co-simulation uses the defaults shown.

============================== =================================================
Item                           Value
============================== =================================================
Strobe                         rises on the clk edge into phase 4, 800 ns period, 400 ns high
Sample edge                    fourth rising clk edge after the strobe's rising edge (400 ns)
Reset width                    at least five rising clk edges with rst_n low
First strobe                   rises on the sixth clk edge after rst_n rises
First probe                    hold opens on the fourth tick (FIRST_DELAY = 4), 3.35 us after rst_n rises
Split and join                 first line one clk edge after the hold opens, then 200 ns per line
Settle wait                    1 strobe after the first step, 16 strobes (12.8 us) after later steps
Probe window                   depth + 4 strobes after the settle wait (4.8 us at depth 2)
Tracking before a later probe  32 strobes (25.6 us) after a keep
Back-off after a revert        32 strobes (25.6 us), doubling to 1024 strobes (819.2 us) from the sixth revert on
Forced steps                   one grouping per strobe (800 ns apart)
kept pulse                     one state-clock cycle (800 ns)
============================== =================================================

The 32 strobes of tracking are five time constants of 20 pF with 256 kohm.
A slower output (a larger output resistance after a revert) needs a larger
TRACK, or a held value taken on a rising Vout can be read as a gain.

At depth 2 with rst_n released at 0.5 us and clk rising at 0.05 + k 0.1 us, as
in the whole-circuit run, the strobe rises at 1.05 + k 0.8 us and the ticks come
at 1.45 + k 0.8 us. The first probe holds Vout at 3.85 us, steps to 4x2 by
4.35 us, ignores the decision of the 4.25 us strobe, and uses the decisions of
the strobes at 5.05, 5.85, 6.65, 7.45, 8.25 and 9.05 us. A keep by 8 us needs
two high decisions among the first four, so the earliest keep is at 6.25 us and
the last one inside 8 us at 7.85 us. The earliest power good is at 2.25 us.

In steady state at depth 2 a probe comes every 16 + 6 + 1024 = 1046 strobes
(837 us). Each such probe toggles the hold twice and the three lines of one
class up and back down. The overhead bench can take its switching rate from this.

1.4 Reset
---------

rst_n clears the switch lines in the join order, whatever grouping they hold, so
that a reset from 4x2, 2x4 or 1x8 never releases a lo node under an open series
gate. Each group of line registers has its own asynchronous reset, as in the next
table. The stages are a chain of flip-flops behind a first flip-flop that
rst_n clears at once, so even a pulse shorter than a clock cycle runs the whole
sequence. Their clock, reset_clk, passes every clk edge until the chain holds
ones again and then stops. The first flip-flop's clear reopens the gate before
the next clk edge, so the chain sees the same edges as on a free clock.

=============== ============================== =====================================
Registers       Cleared                        After rst_n falls
=============== ============================== =====================================
parh            by rst_n                       at once
ser             by the third chain stage       on the third clk edge (200 to 300 ns)
parl            by the fifth chain stage       200 ns after ser
state machine   by rst_n                       at once, released one edge after the chain
strobe counter  by rst_n                       at once, released on the second edge
=============== ============================== =====================================

The state machine stops at once, so no line moves except through the stages, and
it restarts in START only when every stage is released. At the outputs, ser is
gated by parl and parh by ser (a series gate opens only over a tied lo, a hi is
tied only over an open series gate). In normal sequences the gating changes
nothing, because each line is set only after the one it depends on.

The chain flip-flops have no reset of their own, because they must carry the
previous state for five edges. At power-up, ser and parl are therefore unknown
until five clk edges have passed with rst_n low, and rst_n must be held low for
at least five rising clk edges (0.5 us at 10 MHz). Silicon wakes each of them
high or low, and the output gating keeps every combination safe. parh, hold,
strobe, pgood, cfg and kept are known at once. The whole-circuit run holds rst_n
low to 0.5 us, and its dac bridges drive an unknown output low (out_undef = 0),
so that no mid-rail level reaches the parl buffers while the rf is on. The smoke
run keeps out_undef at half the rail and reads the lines after the fifth edge, so
a line still unknown there fails its check.

2. Co-simulation
================

rtl/jab_ctrl_cosim.sv wraps jab_ctrl with one input vector and one output
vector for d_cosim with Icarus (simulation "ivlng"). d_cosim maps the nodes of a
vector onto the Verilog bits from the most significant down, so the node lists
are written in the order of the next table.

====== ================================================================================
Vector Nodes, most significant first
====== ================================================================================
din    clk rst_n pg_raw up_raw force_en force_cfg[1] force_cfg[0] dbn[1] dbn[0]
dout   strobe hold ser[2:0] parh[2:0] parl[2:0] pgood cfg[1] cfg[0] kept, each bus from bit 2
====== ================================================================================

``make build/jab_ctrl.vvp`` compiles it with iverilog -g2012. At run time ivlng
loads libvvp and ivlng.vpi from the ngspice library folder
(/usr/local/lib/ngspice on this machine), which the make rule checks and never
copies. signoff links the .vvp named as $ROOT/build/jab_ctrl.vvp into each run
folder.

Every signal reaches the analog side through a kit buffer on the logic rail.
Controller outputs go through a dac_bridge and then sg13g2_buf_1, and comparator
outputs and the clock go through sg13g2_buf_1 and then an adc_bridge. The static
pins are bench sources at 0 V or {vdd} into the adc_bridge.

The adc_bridge must have a single threshold (in_low equal to in_high). With two
thresholds the bridge outputs x while an edge crosses the band, and Verilog
counts 0 to x and x to 1 as two rising clock edges, which doubled every count
in the first smoke run.

2.1 Whole-circuit snippet
-------------------------

The lines below connect the controller to the jabrect instance. Static pins
give the minimum debounce depth, not forced. The RF source and the Vout load
come from the whole-circuit deck.

.. code-block:: spice

   * ---- controller through d_cosim ----------------------------------------------
   * logic rail, if the deck has none yet
   Vdd      vdd      0  {vdd}
   Vclk     clk_src  0  pulse(0 {vdd} 49n 2n 2n 48n 100n)
   Vrst     rst_src  0  pwl(0 0 199n 0 201n {vdd})
   Vfen     fen_src  0  0
   Vfc1     fc1_src  0  0
   Vfc0     fc0_src  0  0
   Vdb1     db1_src  0  0
   Vdb0     db0_src  0  0

   Xb_clk   clk      clk_src  vdd 0  sg13g2_buf_1
   Xb_rst   rst_n    rst_src  vdd 0  sg13g2_buf_1
   Xb_pg    pg_buf   pg_raw   vdd 0  sg13g2_buf_1
   Xb_up    up_buf   up_raw   vdd 0  sg13g2_buf_1

   .model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
   +                            rise_delay=10p fall_delay=10p)
   .model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
   +                            t_rise=200p t_fall=200p)
   .model jab_ctrl_cosim d_cosim(simulation="ivlng" delay=10p
   +                             sim_args=["$ROOT/build/jab_ctrl.vvp"])

   Ain      [clk rst_n pg_buf up_buf fen_src fc1_src fc0_src db1_src db0_src]
   +        [d_clk d_rst_n d_pg d_up d_fen d_fc1 d_fc0 d_db1 d_db0]  to_digital
   Actrl    [d_clk d_rst_n d_pg d_up d_fen d_fc1 d_fc0 d_db1 d_db0]
   +        [d_strobe d_hold d_ser2 d_ser1 d_ser0 d_parh2 d_parh1 d_parh0
   +         d_parl2 d_parl1 d_parl0 d_pgood d_cfg1 d_cfg0 d_kept]  jab_ctrl_cosim
   Aout     [d_strobe d_hold d_ser2 d_ser1 d_ser0 d_parh2 d_parh1 d_parh0
   +         d_parl2 d_parl1 d_parl0 d_pgood d_cfg1 d_cfg0 d_kept]
   +        [a_strobe a_hold a_ser2 a_ser1 a_ser0 a_parh2 a_parh1 a_parh0
   +         a_parl2 a_parl1 a_parl0 a_pgood a_cfg1 a_cfg0 a_kept]  to_analog

   Xo_str   strobe   a_strobe vdd 0  sg13g2_buf_1
   Xo_hold  hold     a_hold   vdd 0  sg13g2_buf_1
   Xo_ser2  ser2     a_ser2   vdd 0  sg13g2_buf_1
   Xo_ser1  ser1     a_ser1   vdd 0  sg13g2_buf_1
   Xo_ser0  ser0     a_ser0   vdd 0  sg13g2_buf_1
   Xo_parh2 parh2    a_parh2  vdd 0  sg13g2_buf_1
   Xo_parh1 parh1    a_parh1  vdd 0  sg13g2_buf_1
   Xo_parh0 parh0    a_parh0  vdd 0  sg13g2_buf_1
   Xo_parl2 parl2    a_parl2  vdd 0  sg13g2_buf_1
   Xo_parl1 parl1    a_parl1  vdd 0  sg13g2_buf_1
   Xo_parl0 parl0    a_parl0  vdd 0  sg13g2_buf_1
   Xo_pg    pgood    a_pgood  vdd 0  sg13g2_buf_1
   Xo_cfg1  cfg1     a_cfg1   vdd 0  sg13g2_buf_1
   Xo_cfg0  cfg0     a_cfg0   vdd 0  sg13g2_buf_1
   Xo_kept  kept     a_kept   vdd 0  sg13g2_buf_1

   Xdut     rfin vout 0 vdd vref strobe hold ser0 ser1 ser2 parh0 parh1 parh2
   +        parl0 parl1 parl2 pg_raw up_raw  jabrect

   .csparam vdd = {vdd}

The whole-circuit figures can be taken as in the smoke deck. A missing power
good leaves t_pgood undefined, so its figure is missing and the row fails.

.. code-block:: spice

   .control
   save v(vout) v(pgood) v(kept) v(hold) v(xdut.h22) v(cfg0) v(cfg1)
   * tran ... 10u, as the whole-circuit deck needs for the RF
   let half = vdd / 2
   meas tran t_pgood when v(pgood)=half rise=1
   meas tran t_kept  when v(kept)=half rise=1
   meas tran held_v  find v(xdut.h22) at=0.6u
   let t_pgood_us = t_pgood * 1e6
   let t_kept_us  = t_kept * 1e6
   let kept_level = v(kept) gt half
   let n_points   = length(kept_level)
   let kept_edges = kept_level[1,n_points-1] - kept_level[0,n_points-2]
   let kept_steps = mean(kept_edges gt 0.5) * length(kept_edges)
   echo "t_pgood_us = $&t_pgood_us"
   echo "t_kept_us = $&t_kept_us"
   echo "held_v = $&held_v"
   echo "kept_steps = $&kept_steps"
   .endc

3. Verification
===============

3.1 Icarus testbench
--------------------

tests/rtl/jab_ctrl_tb.sv checks jab_ctrl alone with its default parameters. It
models each comparator as deciding 20 ns after the strobe's rising edge and
holding its output until the next one. Its last line is ``N passed, N failed``,
and it exits non-zero on a failure. It also prints ``reset_unknowns`` and
``failures``. The checks are the following.

- Power-up: parh, hold, strobe and the flags known before the first clk edge,
  and every output known and low after five clk edges with rst_n low.
- Reset: 8x1, hold tracking and strobe low with rst_n low, and no x or z on any
  output at any clk edge of the whole run after the power-up reset.
- Reset order: from 8x1, 4x2, 2x4 and 1x8 (rst_n falling at a different clock
  phase each time), from 1x8 with a 30 ns pulse, and in the middle of a split,
  every class that is split drops parh at once, ser 200 to 300 ns later and
  parl exactly 200 ns after ser, ser is never high over a low parl nor parh over
  a low ser, and the lines end in 8x1. After the short pulse the controller
  restarts in 8x1.
- Strobe: 800 ns period, 400 ns high, first strobe within 1 us of reset.
- Debounce: power good at each depth, including an interrupted run, and the
  climb comparator at each depth (runs one short of the depth never keep).
- Sequencing: every split raises parl, ser and parh in that order and every
  join lowers parh, ser and parl, each line exactly 200 ns after the one before.
  ser is never high with its parl low, parh never high with its ser low, and
  the settled lines only ever hold a valid grouping reached one step at a time.
- Keep: the first probe opens the hold exactly 3.35 us after rst_n rises,
  raises parl of class 4 first and then ser, keeps 4x2 exactly three strobes
  after the hold opens, pulses kept for 800 ns, and the next probe opens the
  hold exactly 32 strobes (25.6 us) after the keep.
- First revert: with no rise the first probe reverts and closes the hold
  exactly 7 strobes and 500 ns after it opened, the next probe opens 39 strobes
  (31.2 us) after the first and goes up again.
- Revert: from 4x2 with no rise the probes alternate between 2x4 and 8x1, the
  back-off doubles from 25.6 us to 819.2 us and stays there, and cfg stays 4x2.
- Edges: from 8x1 every probe goes up, from 1x8 every probe goes down.
- Force: each of the 16 start and target pairs is reached in single steps at
  least a strobe apart, with no probe.
- Steady input: a first-order output model (Vout settling to a fixed value per
  grouping with 2 us, or 5 us for a flat profile) runs for 5 ms per profile. No
  kept step undoes the one before it (after the first probe), no keep comes
  after 1 ms, and the grouping settles where expected.
- Timeline: with rst_n released at 0.5 us and Vout rising towards 2.1 V in 8x1
  and 2.4 V in 4x2 with 2 us, power good and a keep come by 8 us at depth 2.
  The earlier plant (2.9 V with 0.4 us) is flat long before the first probe at
  3.85 us, where a revert is the right answer, so the plant now follows the
  slower rise of the whole-circuit run.

The result below was made by ``make rtl-test`` (Icarus Verilog 13.0) from the
RTL on 23 December 2026.

======================== ===============================
Figure                   Value
======================== ===============================
Checks                   93 passed, 0 failed
reset_unknowns           0
Steady-input profiles    settled in 2x4, 8x1, 4x2, 1x8 and 4x2, as expected
First keep in timeline   6.25 us
======================== ===============================

Shortening TRACK to 2 and SETTLE to 0 makes the steady-input check fail (the
flat, slow profile climbs to 1x8 on its start-up ramp), and the testbench also
fails on a one-cycle dead time, a lost direction reversal and a wrong depth
mask. A split that raises parh before parl fails the sequencing check (three
failures). Three more mutants were run by hand on 23 December 2026: ser cleared by
rst_n at once (the unsequenced reset) and parl cleared one edge early each fail the
five reset-order checks, and a first probe one strobe after reset fails the
first-probe timing. These mutants are not part of the target.

3.2 d_cosim smoke run
---------------------

benches/design/ctrl_smoke.sp runs the compiled controller in d_cosim for 52 us
at tt, with no RF and no analog block. rst_n is released at 0.5 us. Bench
sources drive pg_raw (high from 1.87 us) and up_raw (high from 0.77 to 9.87 us)
through kit buffers, each changing 20 ns after a strobe's rising edge, so the
first probe is kept and the second reverts. The figures below were made by
``make ctrl-smoke``, which runs
``signoff sim benches/design/ctrl.toml ctrl_smoke --corner tt`` and then checks
ten of them. They come from the schematic of the kit buffers with the RTL in
d_cosim (run of 23 December 2026, with the reset stages and FIRST_DELAY).

===================== =========== =============================================
Figure                Value       Meaning
===================== =========== =============================================
reset_8x1             1           ser0, parh0, parl0, hold and cfg0 low at 0.48 us
strobe_period_ns      800         strobe period (1.25 MHz)
t_first_probe_us      3.851       hold opens, rst_n released at 0.5 us
hold_lead_ns          100         hold open to parl0 rising
split_dead_ns         200         parl0 rising to ser0 rising
split_dead2_ns        200         ser0 rising to parh0 rising
t_pgood_us            3.051       pgood rises
t_kept_us             6.251       first kept pulse
kept_width_ns         800         kept pulse width
cfg_after_keep        1           cfg 01 (4x2) at 8 us
tracking_us           25.6        keep to the next probe
t_second_probe_us     31.851      hold opens for the probe to 2x4
t_revert_us           49.551      parh1 falls, revert to 4x2 begins
join_dead_ns          200         parh1 falling to ser1 falling
join_dead2_ns         200         ser1 falling to parl1 falling
end_4x2               1           lines and cfg in 4x2 at 51.9 us
kept_steps            1           kept pulses in the run
===================== =========== =============================================

The smoke run's dac bridges keep out_undef at half the rail. A copy of the deck
that read the lines at 0.2 and 0.3 us, while ser and parl were still unknown in
the RTL (scratch configuration, 23 December 2026), gave 14 mV on parl0 and ser0
against 0.06 uV once they were cleared, so d_cosim hands those bits to the
bridge as low, not as unknown. The whole-circuit run's out_undef = 0 therefore
changes nothing there today, and keeps a mid-rail level off the parl buffers if
a later version of d_cosim passes the unknown on.

3.3 Bench around the model
--------------------------

benches/rtl/jab_ctrl_model_tb.sv runs the unchanged jab_ctrl against the
real-number model (model/jab_model.sv), and every pg_raw and up_raw decision
comes from the model's comparators. The model reads
tests/cases/model/params_tt.txt, the parameter file that tools/model_bench.py
wrote at tt on the extracted core. benches/rtl/jab_ctrl_reset_tb.sv is the
reset test around the same pair. Both share benches/rtl/jab_ctrl_model_env.svh,
with clk rising at 0.05 + k 0.1 us as in the whole-circuit run.

The bench's model instance steps every 100 ns instead of 20 ns. The taps' lags
(0.66, 0.89 and 0.89 us at tt, and no less than 0.59 us at the lock's corners in
the tap-tracking runs of the support blocks) stay resolved about six times over,
every step falls 50 ns away from a clk edge, and the run needs a fifth of the
model steps. The model lets the rf peak grow by at most 21% a step, so at 100 ns
Vout passes 10 mV 1.35 us after the rf starts instead of 0.37 us. A scratch run
of the first 100 us at both steps (24 December 2026) gave the same probe, keep
and revert times. At the first probe the held 0.22 tap stood for 1.226 V at 100
ns and 1.423 V at 20 ns, against a Vout of 1.459 V and 1.502 V.

Every run starts from a discharged array at -5 dBm into 100 kohm, with rst_n
released 0.5 us after the rf. The model's Vout carries only its own 6.5 pF
(reservoir, clamp and wiring) and no output capacitor, so at 0 dBm into 100 kohm
it reaches the clamp within 2 us, before the first probe at 3.85 us. At -5 dBm
Vout settles at 1.507 V in 8x1 and 2.107 V in 4x2. Each depth run ends by
draining Vout through 10 kohm with the rf off. The model's offsets off_pg and
off_up are set to -2 V for chosen strobes where a check needs a low decision.

The monitors below run over the whole bench. Each read of the outputs is made
1 ns after a rising clk edge, and a tick is the edge on which the strobe falls.

====================== ===========================================================================
Monitor                Rule
====================== ===========================================================================
Power good             At each tick pgood equals the rule applied to the model's pg_raw samples:
                       set after a full depth of highs, cleared after a full depth of lows,
                       otherwise held. Each rise must find Vout above vref / 0.40 (1.5 V), each
                       fall below it.
Climb decisions        From each probe's first tick, the settle wait (1 strobe for the first
                       probe after reset, 16 later) takes no decision. In the window of depth + 4
                       samples, kept must pulse on the first tick at which the model's up_raw has
                       been high for a full depth, and the revert must start on the next clk edge
                       after the last sample otherwise.
Direction              Each probe goes on after a keep and turns after a revert (always up from
                       8x1 and down from 1x8).
Line sequences         For each class, a split raises parl, ser and parh, a join lowers parh, ser
                       and parl, each line exactly 200 ns after the one before.
Lines                  ser never high over a low parl, parh never high over a low ser, and the
                       settled lines hold a grouping reached one step at a time.
First probe from rest  Starts at least three of the longest tap lags after the rf starts, and
                       with Vout at most 85% of the clamp's level.
====================== ===========================================================================

The clamp's level is the Vout at which its measured curve in the parameter file
first reaches 10 uA, interpolated linearly: 2.120 V at tt. The curve rises from
48 nA at 2.10 V to 24.5 uA at 2.15 V, so any level from 1 uA to 1 mA lies
between 2.10 and 2.20 V. The limit is taken on the first probe after each start
from rest. A later probe from a settled grouping at the clamp is the
controller's normal steady state, and it reverts.

The scenarios and the checks that they add are the following.

====================== ===========================================================================
Scenario               Drives, and checks
====================== ===========================================================================
Power-up               rst_n low from time zero. After five clk edges every output is known, the
                       lines are 8x1, cfg is 0, the hold tracks and strobe, kept and pgood are low.
Kept climb             Forced to 8x1 for 10 us until Vout (1.507 V) and the taps settle, then
                       released. The probe after 32 strobes holds the settled tap (within 2% of
                       Vout) and the model's rise in 4x2 keeps it.
Revert and back-off    The probe on up to 2x4 finds Vout at the clamp, sees no rise and reverts
                       at the end of its window. After 32 strobes of back-off the next probe goes
                       down to 8x1 and reverts, and after 64 strobes the next goes up again.
Depths                 For dbn 00 to 11 (2, 4, 8 and 16 strobes), a start from rest whose first
                       probe is kept after a full depth of rises, power good set after a full
                       depth of highs, held through depth - 1 forced lows, and cleared after a
                       full depth of lows once the rf is off. A second start per depth forces one
                       low decision at window sample depth, and the probe must not be kept on the
                       depth - 1 rises before it. At depth 2 the first probe must open the hold
                       3.35 us after rst_n rises, and power good and the keep must both come
                       within 8 us of the rf.
Force                  From every grouping to every grouping (16 pairs, one route through all),
                       in single steps one strobe apart, cfg following each step, no probe.
Reset order            rst_n asserted from 8x1, 4x2, 2x4 and 1x8 at four clk phases, in a join
                       between parh and ser, in a split between ser and parh, and as a 30 ns
                       pulse from 1x8. parh falls at once, ser 200 to 300 ns later and parl
                       200 ns after ser, never a lo released under an open series gate, ending
                       in 8x1.
====================== ===========================================================================

The reset test counts unknown output bits (strobe, hold, ser, parh, parl,
pgood, cfg, kept) 1 ns after every clk edge and on every output or rst_n
change, from the fifth clk edge of the power-up reset on. It asserts rst_n from
4x2 with a probe open, from each grouping, as a 30 ns pulse, for 5 us, in a
split between parl and ser and between ser and parh, in a join between parh and
ser and between ser and parl, and again 250 ns after a reset ends. Each reset
must leave 8x1 with cfg 0, the hold tracking and kept and pgood low 650 ns after
rst_n falls.

tools/rtl_bench.py compiles both benches with iverilog -g2012 into $SIGNOFF_DIR
(build/rtl_bench when run by hand, as ``make rtl-bench``), runs them one after
the other with vvp, because signoff gives the bench one worker, echoes their logs and prints ``failures`` (failed checks of both) and
``reset_unknowns``. It exits non-zero when a simulation crashes, stops on a
$fatal (each bench has a time-out of 3000 or 1000 us of simulated time) or lacks
its summary line, so that no figure is printed then.

The results below were made by ``make rtl-bench`` (Icarus Verilog 13.0) on
24 December 2026, on the clock-gated controller of section 1, and the bench and
the planted fault gave the same figures on the controller before its clock
gating. They come from the model with the tt parameter file.

========================================== ==============================================================
Figure                                     Value
========================================== ==============================================================
failures                                   0 (58 checks in the bench, 16 in the reset test)
reset_unknowns                             0 in 2114 looks at the outputs
Probe decisions against the climb rule     11 (7 kept, 4 reverted)
Power-good samples against the rule        500
Splits and joins, class bits 0, 1, 2       17 and 4, 10 and 5, 5 and 3
First probes from rest                     8, each 3.853 us after the rf (2.500 us after Vout passed
                                           10 mV), Vout at most 1.465 V against 1.802 V
Kept climb from a settled 8x1              Vout 1.507 V, held tap 1.507 V as Vout, kept after 2 rises
Power good and first keep, depth 2         6.25 us and 6.25 us after the rf
Simulated time                             427 us in the bench, 89 us in the reset test
CPU time                                   171 s for both (2.85 minutes), run one after the other
========================================== ==============================================================

Measured from the model's own 10 mV crossing, the first probe comes 2.50 us
after Vout starts to rise, less than three lags (2.67 us). At the model's 20 ns
step the crossing comes 0.37 us after the rf, which leaves 3.48 us. The check is
therefore taken from the rf's start, where Vout starts in the circuit.

Note that in the bench the first probe from rest holds a tap that stands for
1.251 V, so the climb comparator reports a rise from any Vout above 1.377 V, and
8x1 alone settles at 1.507 V. Those keeps therefore do not show that the step
paid. The kept-climb check does, from a settled 8x1. In the scratch comparison
at the 20 ns step the held tap stood for 1.423 V, which needs 1.565 V, above the
8x1 level.

The planted fault tests/faults/ctrl_ser_early.patch makes line_middle decode
step 1 of the line sequence instead of step 2, so ser follows the first line of
its class by 100 ns and the last line follows ser by 300 ns. The output gating
leaves it visible only as the shorter dead time.

On a copy of the tree with the patch applied, ``python3 tools/rtl_bench.py``
printed failures = 3 and reset_unknowns = 0 (24 December 2026). The three
failed checks are the line sequences of class bits 0, 1 and 2. A scratch
configuration with only the bench rtl and this fault gave, with
``signoff run --only faults``, PASS for faults (1 of 1 items, 261 s): logic_bench
was 3 against at most 0 on the patched copy, and 0 on the clean one.

4. Design failures met
======================

Each failure is listed below with its cause and fix.

1. Probe on an unsettled hold. The first probe opened the hold 0.25 us after
   reset, at 0.45 us, while Vout was rising at about 1.6 V/us and the 0.22 tap
   had not yet left its start-up transient. The held value read 0.003 to
   0.083 V as a Vout against 0.66 to 0.82 V (DR-25), and any keep came from the
   start-up ramp. Fixed with FIRST_DELAY: the first probe opens the hold on the
   fourth tick after reset, 3.35 us after rst_n rises (3.85 us in the whole
   run), when the tap has tracked for about three time constants and Vout is
   still well below the clamp. The whole run now prints the hold and lag errors
   of every probe (doc/support.rst, section 3.7).
2. Unsequenced reset. Every line register was cleared by rst_n at once, so a
   reset from 1x8 released each lo node while its series gate was still open
   and its hi still tied to Vout, because the shifters on ser and parh flip far
   slower than the parl buffers (DR-30). Fixed with the reset stages of section
   1.4, which clear parh at once, ser on the third clk edge and parl two edges
   later, and with the output gating, which keeps the unknown power-up states
   of the chain safe. This failure was found in the design review, and no
   simulation of the old reset from 1x8 was made.
3. Bridged clock counted twice. The first smoke run read a strobe period of
   400 ns and a dead time of 100 ns. The adc_bridge had thresholds at 0.35 and
   0.65 of vdd, so the bridged clock went through x on every edge and each edge
   counted twice. The bridge now has a single threshold at half the rail.
4. $isunknown under Icarus. In the testbench, $isunknown on a concatenation of
   nets returned 1 under Icarus 13 with every bit known. The testbench reduces
   the outputs with XOR and compares the result with x instead.
