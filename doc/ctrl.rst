.. ------------------------------------------------------------------------------
.. ctrl.rst  controller and its co-simulation, first cut
.. ------------------------------------------------------------------------------

=========================================
Jabrect controller (jab_ctrl), first cut
=========================================

1. Design
=========

Times in this section follow from the RTL's counters. The figures of section 3 come from the
Icarus testbench (make rtl-test) and from the d_cosim smoke run on the schematic of the kit's
buffers (make ctrl-smoke).

jab_ctrl regroups the Dickson array by perturb and observe. A three-bit counter
divides the 10 MHz clock by eight and its top bit is the comparator strobe, a
1.25 MHz square wave. These three flip-flops, a two-stage reset synchroniser and
the reset stages of section 1.4 are the only ones on the free-running clock.
Everything else runs from a gated clock made by a latch-based clock gate
(``jab_ctrl_clock_gate``, enable latched while clk is low, ANDed with clk). The
gate passes one clk edge in eight, the edge out of counter phase 7, which is the
state clock's tick. During a split or join sequence the gate passes every clk
edge, so the dead time between two lines of a class is two 10 MHz cycles
(200 ns) and not two strobe periods. A sequence lasts five clk edges and never
spans a tick.

The strobe rises on the clk edge into phase 4. The comparator outputs are
sampled on the fourth rising clk edge after that (400 ns later, the edge out of
phase 7, where the strobe falls), which leaves the StrongARM and its latch four
clk cycles.

Both comparators pass through 16-bit shift registers that shift on every tick.
dbn[1:0] selects how many of the newest samples count (00 = 2, 01 = 4, 10 = 8,
11 = 16). pgood rises after that many consecutive high samples, falls after as
many lows, and is reported in every mode, forced included. The climb register
is cleared when a probe starts and during its settle wait, so only samples
taken after the step can form a rise.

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
table. The stages are a chain of clk flip-flops behind a first flip-flop that
rst_n clears at once, so even a pulse shorter than a clock cycle runs the whole
sequence.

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
