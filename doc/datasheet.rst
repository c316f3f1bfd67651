.. ------------------------------------------------------------------------------
.. datasheet.rst  Jabrect datasheet, rows at every corner
.. ------------------------------------------------------------------------------

==================
Jabrect datasheet
==================

1. Description
==============

Jabrect is a 915 MHz RF energy-harvesting front end for battery-free UHF sensor tags in IHP
SG13G2. Eight single-stage Dickson rectifiers share one rf node, and switch networks on their dc
side regroup them as 8x1, 4x2, 2x4 or 1x8 (stages in series by groups in parallel). A
perturb-and-observe controller (jab_ctrl, SystemVerilog) steps the grouping and keeps a step only
when Vout rises by 10%. With both rails at zero every switch network falls into 8x1, so the array
starts from RF alone. At -10 dBm the IP delivers 1.41 V or more into 1 Mohm in 2x4 at every
sign-off corner, against the 1.0 V that it must give.

The RF input reaches the array through a series inductor (lumped model, 70 nH at a Q of 15)
outside the drawn core, which resonates with the array's own capacitance of about 400 fF. An RF
limiter bounds the swing on rf, and a shunt clamp with an on-chip reservoir bounds Vout. A
10 Mohm rhigh divider feeds two StrongARM comparators on the logic rail, one for power good and
one that tells the controller whether Vout rose after a step.

1.1 Block diagram
-----------------

The diagram below shows the analog blocks and the controller::

    50 ohm --L(Q 15)--+-- rf ------------------------------------------------+
    L outside core    |        |                                             |
                   limiter  jab_boost (vboost)   core: 8 x jab_dickson + 7 x jab_swnet
                      |        |                   ^ ser, parh (vboost), parl (vdd)  |
                     vss       |                   |                             +-- vout --+------+-------+------+
                               +--> 6 x jab_lshift + 3 x kit buffer                         |      |       |      |
                                      ^ ser[2:0] parh[2:0] parl[2:0]                      clamp reservoir divider load
    clk 10 MHz, rst_n, force, dbn --> jab_ctrl <-- pg_raw -- jab_comp <-------------------------------- t40 |
                                      | strobe, hold  <-- up_raw -- jab_comp <--- jab_hold <-------------- t22 |
                                      +--> pgood, cfg[1:0], kept             ^----------------------------- t20

2. Pins
=======

The IP's pins are listed in the next table. The analog top level (jabrect) and the controller
are joined on chip by strobe, hold, ser[2:0], parh[2:0] and parl[2:0] (controller to analog,
through kit buffers on the logic rail) and by pg_raw and up_raw (comparators to controller).

=============== ====== ============ ============================================================
Pin             Dir    Domain       Function
=============== ====== ============ ============================================================
rfin            in     RF           input from the 50 ohm source, ahead of the match inductor
vout            out    Vout         harvested output, with the reservoir and the clamp on chip
vss             supply              ground
vdd             supply logic rail   comparators, buffers, parallel low lines and controller
vref            in     reference    0.6 V reference for power good
clk             in     logic rail   10 MHz clock
rst_n           in     logic rail   asynchronous reset, active low, leaves the array in 8x1
force_en        in     logic rail   static, forces the grouping given by force_cfg
force_cfg[1:0]  in     logic rail   static, 00 8x1, 01 4x2, 10 2x4, 11 1x8
dbn[1:0]        in     logic rail   static, debounce depth of 2, 4, 8 or 16 strobes
pgood           out    logic rail   debounced power good, asserted above a Vout of 1.5 V
cfg[1:0]        out    logic rail   kept grouping (the forced one while forced), coded as force_cfg
kept            out    logic rail   one 800 ns pulse on each kept step
=============== ====== ============ ============================================================

3. Operating conditions
=======================

The IP is specified over the conditions in the next table. Every power level is the available
power of the 50 ohm source.

============================== ======== ======== ======== ======
Parameter                      Min      Typ      Max      Unit
============================== ======== ======== ======== ======
Carrier frequency              902      915      928      MHz
Available input power          -10               0        dBm
Logic rail (vdd)               1.08     1.2      1.32     V
Reference (vref)                        0.6               V
Clock (clk)                             10                MHz
Temperature                    0        27       85       C
============================== ======== ======== ======== ======

Every row is judged at the three corners of the next table. At ss_cold the array's larger
capacitance tunes the tank below the band, so the upper band edge delivers the least power. At
ff_hot the upper edge brings the most power to the clamp.

========= ======== ========== ====== ================ ========
Corner    Process  Logic rail Temp   res, cap, hbt    frf
========= ======== ========== ====== ================ ========
tt        tt       1.2 V      27 C   typical          915 MHz
ss_cold   ss       1.08 V     0 C    wcs              928 MHz
ff_hot    ff       1.32 V     85 C   bcs              928 MHz
========= ======== ========== ====== ================ ========

4. Absolute maximum ratings
===========================

The ratings in the next table are the kit's device ratings, with the specification's bounds on Vout
and on the input power. The device_stress row holds the largest voltage across any terminal pair of any device at 0 dBm
as a share of its rating.

=========================================== ==============
Parameter                                   Max
=========================================== ==============
sg13_hv MOS, any terminal pair              3.3 V
sg13_lv MOS, any terminal pair              1.65 V
cap_cmim, across the capacitor              15 V
Vout                                        3.0 V
Available input power                       0 dBm
=========================================== ==============

5. Electrical characteristics
=============================

5.1 Sources and runs
--------------------

Every figure is marked with its source:

* model: the real-number SystemVerilog model at the corner, built from that corner's block
  benches.
* schematic: the blocks' hand-written SPICE, with junction areas and estimated wire loads.
* extracted: the drawn rectifier core's extraction alone, or, for the flow rows, the controller's
  routed netlist with the parasitics that the flow extracted.
* extracted core, schematic blocks: the drawn rectifier core from its extraction (merged fingers,
  substrate PNPs from the schematic one level above), with every other block from its schematic.
  signoff labels these rows "schematic", because the other blocks are.

The runs that made the figures are listed in the next table.

=================== ================================================================ ============================
Run                 Command                                                          Date
=================== ================================================================ ============================
CI 26942a5          ``.ci/run`` on a clean clone of 26942a5 with an empty HOME,      24 December 2026, 00:45 to
                    53 minutes on 8 cores, rc 0, SIGNOFF OPEN for jabrect (every     01:39 UTC
                    failure on the pending list) and SIGNOFF PASS for jab_core
CI 51b1ac0          the same on 51b1ac0, 41.3 minutes, same verdicts and the same    23 December 2026, 18:55 to
                    figures for every row that it had (the model rows came later)    19:36 UTC
crossings           ``make cross-*``, ``signoff sim`` of each block's shortest bench 23 December 2026
                    at the crossing corners
whole, datasheet    ``make whole`` (``signoff sim signoff/jabrect.toml whole         24 December 2026, 06:12 to
                    --corner tt``), one run on one core, on the clock-gated          06:37 UTC
                    controller
model curves        ``make datasheet-plots``, forced model runs at tt                24 December 2026
staircase           ``make staircase``                                               24 December 2026
rtl-bench           ``make rtl-bench``, the controller's RTL in Icarus around the    24 December 2026
                    real-number model with the tt parameter file, and its reset
                    test (Jabrect controller (jab_ctrl), section 3.3)
flow                ``make flow``, the kit's OpenROAD flow on the controller, one    24 December 2026
                    core, timed and read on the routed netlist with the flow's
                    extracted parasitics (Jabrect controller (jab_ctrl), routed by
                    the kit's flow, section 4)
=================== ================================================================ ============================

5.2 Rows
--------

The next table gives every row of the specification, and the project's own rows
(cold_start_8x1, probe_error and the drawn core's core_vout_2x4), at every corner where it is
judged. Each cell holds the figure and its margin to the limit in the row's unit, positive when
the row is met. A trip row's margin is that of the band's nearer end. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 11 14 14 14 15 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - sens_2x4, Vout at -10 dBm into 1 Mohm, 2x4
     - min 1.0 V
     - 1.586 V (+0.586)
     - 1.413 V (+0.413)
     - 1.855 V (+0.855)
     - extracted core, schematic blocks
     - CI 26942a5
   * - core_vout_2x4, drawn core alone, 2x4
     - min 1.0 V
     - 1.538 V (+0.538)
     - 1.340 V (+0.340)
     - 1.845 V (+0.845)
     - extracted
     - CI 26942a5
   * - sens_m15 (stretch), Vout at -15 dBm, best grouping (4x2)
     - min 1.0 V
     - 0.456 V (-0.544), unmet
     - 0.118 V (-0.882), unmet
     - 0.949 V (-0.051), unmet
     - extracted core, schematic blocks
     - CI 26942a5
   * - eff_m5, efficiency at -5 dBm into 47 kohm, best grouping (2x4)
     - min 10%
     - 19.5% (+9.5)
     - 17.2% (+7.2)
     - 22.7% (+12.7)
     - extracted core, schematic blocks
     - CI 26942a5
   * - eff_m5_stretch (stretch)
     - min 20%
     - 19.5% (-0.5), unmet
     - 17.2% (-2.8), unmet
     - 22.7% (+2.7)
     - extracted core, schematic blocks
     - CI 26942a5
   * - startup_8x1, time to 1.0 V at -5 dBm
     - max 5 us
     - 3.18 us (+1.82)
     - 3.60 us (+1.40)
     - 3.38 us (+1.62)
     - extracted core, schematic blocks
     - CI 26942a5
   * - cold_start, the same with the logic rail at 0 V
     - max 5 us
     - 2.81 us (+2.19)
     - 2.88 us (+2.12)
     - 3.09 us (+1.91)
     - extracted core, schematic blocks
     - CI 26942a5
   * - cold_start_8x1, highest ser or parh line at 1.0 V
     - max 0.3 V
     - 0.044 V (+0.256)
     - 0.041 V (+0.259)
     - 0.045 V (+0.255)
     - extracted core, schematic blocks
     - CI 26942a5
   * - vout_max, at 0 dBm through every grouping
     - max 3.0 V
     - 2.261 V (+0.739)
     - 2.165 V (+0.835)
     - 2.085 V (+0.915)
     - extracted core, schematic blocks
     - CI 26942a5
   * - device_stress, share of the rating
     - max 100%
     - 92.8% (+7.2)
     - 91.2% (+8.8)
     - 93.4% (+6.6)
     - extracted core, schematic blocks
     - CI 26942a5
   * - lshift_hold, lowest Vout that a shifter holds
     - max 1.0 V
     - 0.75 V (+0.25)
     - 0.85 V (+0.15)
     - 0.60 V (+0.40)
     - schematic
     - CI 26942a5
   * - clamp_stability, phase margin
     - min 45 deg
     - 69.7 deg (+24.7)
     - 69.8 deg (+24.8)
     - 72.8 deg (+27.8)
     - extracted core, schematic blocks
     - CI 26942a5
   * - trip_pgood, 3 sigma band of 30 samples
     - -30 to 30 mV
     - -2.1 to 10.1 mV (+19.9)
     - -0.4 to 10.1 mV (+19.9)
     - -3.4 to 10.2 mV (+19.8)
     - schematic under mismatch
     - CI 26942a5
   * - trip_climb, 3 sigma band of 30 samples
     - -12 to 12 mV
     - -0.4 to 10.0 mV (+2.0)
     - 1.3 to 9.9 mV (+2.1)
     - -3.8 to 11.7 mV (+0.3)
     - schematic under mismatch
     - CI 26942a5
   * - main_pgood_tt and main_pgood, power good in the whole run
     - max 10 us
     - 7.05 us (+2.95)
     - 7.05 us (+2.95)
     - 6.25 us (+3.75)
     - extracted core, schematic blocks
     - CI 26942a5
   * - main_kept_tt and main_kept, kept steps in the whole run
     - min 1
     - 1 (0)
     - 1 (0)
     - 1 (0)
     - extracted core, schematic blocks
     - CI 26942a5
   * - probe_error, worse of the hold and lag errors
     - max 2%
     - 1.80% (+0.20)
     - 1.91% (+0.09)
     - 0.67% (+1.33)
     - extracted core, schematic blocks
     - CI 26942a5
   * - power_ratio, settled grouping over 8x1 at 0 dBm into 10 kohm
     - min 1.5
     - 8.59 (+7.09)
     - 8.24 (+6.74)
     - 15.7 (+14.2)
     - extracted core, schematic blocks, in the model's grouping
     - CI 26942a5
   * - model_2x4_m10, model against transistors at -10 dBm in 2x4
     - max 8%
     - 10.1% (-2.1), unmet
     - 0.23% (+7.77)
     - 0.07% (+7.93)
     - model against extracted core, schematic blocks
     - CI 26942a5
   * - model_settled_0, the same at 0 dBm in the settled grouping
     - max 8%
     - 19.9% (-11.9), unmet
     - 20.3% (-12.3), unmet
     - 14.7% (-6.7), unmet
     - model against extracted core, schematic blocks
     - CI 26942a5
   * - overhead_analog, sensing and shifters at 0 dBm
     - max 8 uW
     - 1.61 uW (+6.39)
     -
     -
     - extracted core, schematic blocks
     - CI 26942a5
   * - overhead_logic, controller power from the flow
     - max 8 uW
     - 5.76 uW (+2.24)
     -
     -
     - extracted (routed controller)
     - flow
   * - overhead_uw (goal), sum of the two overheads
     - max 8 uW
     - 7.37 uW (+0.63)
     -
     -
     - sum of the two rows above
     - CI 26942a5, flow
   * - logic_bench, failures of the self-checking bench
     - max 0
     - 0 (0)
     -
     -
     - model (controller RTL in Icarus)
     - rtl-bench
   * - logic_reset, unknown outputs after reset
     - max 0
     - 0 (0)
     -
     -
     - model (controller RTL in Icarus)
     - rtl-bench
   * - flow_violations, DRC violations after routing
     - max 0
     - 0 (0)
     -
     -
     - extracted (routed controller)
     - flow
   * - flow_setup, worse setup slack at ss and ff, 5% derate
     - min 0 ns
     - 76.33 ns (+76.33)
     -
     -
     - extracted (routed controller)
     - flow
   * - flow_hold, worse hold slack at ss and ff, 5% derate
     - min 0 ns
     - 0.143 ns (+0.143)
     -
     -
     - extracted (routed controller)
     - flow

The overhead, logic and flow rows are judged at tt only. The overhead budget is set at typical, the
logic runs in Icarus, where no process corner applies, and the flow times the routed controller at
the kit's slow and fast corners itself and prints the worse slack. The logic and flow figures come
from ``make rtl-bench`` and ``make flow``, and the clean-clone CI runs of 7341586 and 31f3f67
(24 December 2026, Jabrect whole array, section 4.12) printed the same figures for them and for
every other row of this table. CI 51b1ac0
printed the same figure as CI 26942a5 for every row except the three model rows, which it did not
have yet.

6. Curves
=========

6.1 Output voltage
------------------

The next plot gives Vout into 1 Mohm with the divider against the available power, for every
grouping, from the model at tt in 0.5 dB steps (run "model curves"). The model reads the parameter
file that the model bench at tt wrote on 24 December 2026 at 05:21 UTC (``signoff sim
benches/design/model.toml model --corner tt``). The markers are transistor figures at tt on the
extracted core with the schematic blocks: sens_2x4 and sens_m15 (CI 26942a5), the model bench's
forced 2x4 run at -10 dBm (CI 26942a5), and the four groupings of the sens15 run behind sens_m15
(``signoff sim signoff/jabrect.toml sens15 --corner tt``, 23 December 2026, Jabrect rectifier path,
section 3.7).

.. image:: datasheet_vout.png

The model and the transistors disagree at -10 dBm in 2x4, where the model gives 1.428 V against
the forced run's 1.589 V (10.1%, so model_2x4_m10 is unmet at tt). The model's rf peak there is
0.903 V against the transistors' 0.948 V, because the tank sits below resonance at tt. At -15 dBm
the model lies within 6.3% of the transistors in 8x1, 4x2 and 2x4, but gives 0.271 V in 1x8
against 0.206 V. Above about -10.5 dBm in 8x1 and 4x2, and -8 dBm in 2x4, the model's Vout sits on
the clamp at 2.10 to 2.15 V, and no transistor run into 1 Mohm has been made there. At 0 dBm into
10 kohm the model disagrees with the transistors by 14.7 to 20.3% (model_settled_0, unmet), so
the model's curves at high power are not a prediction of the transistors.

6.2 Efficiency
--------------

The next plot gives the efficiency into 47 kohm (load power over the available power) for every
grouping, from the model at tt in 0.5 dB steps (run "model curves", on the same parameter file).
The markers are eff_m5 in 2x4, the best grouping at every corner, on the extracted core with the
schematic blocks (CI 26942a5).

.. image:: datasheet_efficiency.png

The model and the transistors disagree here too. At -5 dBm in 2x4 the model puts Vout on the
clamp at 2.11 V, which is 30.0%, against eff_m5's 19.5% at tt (1.70 V into 47 kohm). The model's
2x4 curve jumps from 16.1% at -6 dBm to 33.5% at -5.5 dBm, as its rf peak steps from 1.09 to
1.34 V, and its 1x8 curve jumps in the same way at -7.5 dBm. Near a 1.3 V peak the model's stage
tables give 1.35 to 1.40 times the drawn array's current in 2x4 (Jabrect real-number model,
section 5), which accounts for the direction of the error. The model ranks 2x4 first at -5 dBm
(3.9, 11.7, 30.0 and 13.3% in 8x1, 4x2, 2x4 and 1x8), as the transistors do, but its efficiency
above about -8 dBm is not a figure of the IP. The eff_m5 markers are.

6.3 Whole-circuit run
---------------------

The next plot gives Vout, the grouping and pgood over the 10 us whole-circuit run at tt: 0 dBm
into 20 pF with 100 kohm, the controller in d_cosim at the minimum debounce depth, from reset
(run "whole, datasheet", extracted core, schematic blocks). The grouping is read from the series
lines, which the deck writes to its trace with Vout and pgood, as the number of lines that are
high (0 is 8x1, 3 is 1x8).

.. image:: datasheet_whole.png

The run took 24.8 minutes on one core, with other work on the machine. It printed a t_pgood_us
of 7.051 us, one kept step at 6.251 us and a probe_err_pct of 1.795%, which are the figures of
CI 26942a5 (7.05 us, 1 and 1.80%). The first probe opens the hold at 3.851 us with Vout at
1.328 V, and the split to 4x2 is kept. Its hold error is 1.795% of the tap and its worst lag error
0.172% of Vout. Vout averages 2.250 V over the last 0.5 us. The deck's trace line adds no figure
and changes none.

6.4 Staircase
-------------

The next plot is the model's -10 to 0 dBm staircase at tt, ss_cold and ff_hot into 1 Mohm and
into 10 kohm, from ``make staircase`` of 24 December 2026 (model), drawn by the staircase record
(Jabrect real-number model, section 7). It was not rerun for this datasheet. No step made the
controller alternate between kept groupings, but 58 of the 66 steps had fewer than two probes
each way, because the model holds an end grouping from which only one direction can be probed.

.. image:: model_staircase.png

6.5 Layout of the core
----------------------

The drawn rectifier core measures 219.6 x 119.5 um (26,242 um2) and passes DRC and LVS in the
core's configuration (CI 26942a5). It is drawn by one Magic script from the kit's generators,
with the 32 pump capacitor units placed in common centroid (Jabrect rectifier core, layout,
section 2). The picture below is drawn by ``make core-png``.

.. image:: jab_core_layout.png
   :width: 100%

7. Crossing corners
===================

Each block's shortest bench also ran once at the four crossings that the specification's ranges
allow, outside CI (Jabrect crossing corners). The corners are given in the next table.

========= ======== ====== ========== ================ ========
Corner    Process  Temp   Logic rail res, cap, hbt    frf
========= ======== ====== ========== ================ ========
ss_hot    ss       85 C   1.08 V     wcs              902 MHz
ff_cold   ff       0 C    1.08 V     bcs              928 MHz
ss_pbcs   ss       0 C    1.08 V     bcs              902 MHz
ff_pwcs   ff       85 C   1.32 V     wcs              928 MHz
========= ======== ====== ========== ================ ========

The worst figure of each row over the four crossings is given in the next table, with the corner
where it fell. Every figure is from the run "crossings", on the extracted core with the schematic
blocks, except the clamp, shifter and comparator figures, which are from those blocks'
schematics.

=============================== ============== ============================ ========= ===========
Row                             Limit          Worst figure                 Margin    Status
=============================== ============== ============================ ========= ===========
sens_2x4                        min 1.0 V      1.194 V at ss_pbcs           +0.194    met
eff_m5                          min 10%        15.9% at ss_pbcs             +5.9      met
startup_8x1                     max 5 us       5.35 us at ff_pwcs           -0.35     unmet
cold_start                      max 5 us       5.07 us at ff_pwcs           -0.07     unmet
clamp_stability                 min 45 deg     68.4 deg at ss_pbcs          +23.4     met
lshift_hold                     max 1.0 V      0.85 V at ss_pbcs            +0.15     met
trip_pgood                      -30 to 30 mV   11.4 mV at ff_pwcs           +18.6     met
trip_climb                      -12 to 12 mV   11.9 mV at ff_cold           +0.1      met
main_pgood                      max 10 us      9.45 us at ff_pwcs           +0.55     met
main_kept                       min 1          1 at every crossing          0         met
probe_error                     max 2%         2.66% at ff_pwcs             -0.66     unmet
overhead_analog                 max 8 uW       1.88 uW at ff_pwcs           +6.12     no figure at ff_cold
sens_m15 (stretch)              min 1.0 V      0.113 V at ss_pbcs           -0.887    unmet
=============================== ============== ============================ ========= ===========

probe_error also misses at ff_cold (2.23%). The stress run was moved to four conditions that no
corner pairs (902 MHz at ss_cold and ff_hot, and ff at 0 C with bcs passives at 928 MHz at both
logic rails). Its worst figures are a vout_max of 2.304 V and a device_stress of 97.3%, both at
ff, 0 C, bcs, 928 MHz and the 1.32 V rail. At 902 MHz eff_m5 falls to 16.8% at ss_cold and
sens_2x4 to 1.318 V.

8. Noise
========

ngspice has no periodic noise analysis, and its devices are silent in transient, so no run of
this project contains device noise. Any noise figure of this clocked circuit would be an estimate
from a .noise analysis. No .noise run has been made, so this datasheet gives no noise figure. The
comparators' trip rows include mismatch, but not noise.

9. Unmet rows and open items
============================

The rows that are unmet are given in the next table, with their reasons.

================================= ============================================================================
Row                               Reason
================================= ============================================================================
model_2x4_m10 at tt               The model's rf peak at -10 dBm is 0.903 V against 0.948 V on the
                                  transistors. The tank sits below resonance at tt, where 2.5% of its
                                  capacitance moves the peak by 7%. Four recorded attempts.
model_settled_0                   The stage tables, taken with the stage's terminals held, give 1.35 to 1.40
                                  times the drawn array's current in 2x4 and 0.48 to 0.71 times in 1x8, so the
                                  model ranks 2x4 above 1x8 at ss_cold and tt, where the transistors give the
                                  most power in 1x8. A stage bench that keeps the array's ripple has not been
                                  tried.
sens_m15 (stretch)                0.118 to 0.949 V in 4x2 at the normal corners against 1.0 V.
eff_m5_stretch at tt, ss_cold     19.5% and 17.2% against 20%, met at ff_hot.
startup_8x1, cold_start at        5.35 and 5.07 us against 5 us. The heat with the wcs passives costs the
ff_pwcs (crossing)                margin. No change has been tried for this corner.
probe_error at ff_cold, ff_pwcs   The hold error of the first probe is 2.23% and 2.66%. The hold switch is
(crossing)                        sized between this error and trip_climb's margin.
overhead_analog at ff_cold        No start gave Vout a level that it held through the bench's static
(crossing)                        window, because the clamp's large-signal recovery moves it.
================================= ============================================================================

Design targets and cases that no row covers are also open, each with its record on the pending
list. The main ones are:

* the inductor's series resistance takes 62.6% of the available power at -10 dBm in 2x4 at tt,
  against a budget of 40%
* the taps take 0.59 to 1.27 us to reach 63% of a step, against a 0.3 us target, which the first
  probe's delay to 3.85 us and the probe_error row cover
* the boosted rail draws 2.04 uW at ff_hot and 2.55 uW at ff_pwcs at -10 dBm, against 2 uW
* Vout dips by up to 0.46 V on the join from 1x8 to 2x4
* the clamp's large-signal recovery takes microseconds in both directions
* the planted fault lshift_default_swapped is not caught by cold_start, because the patched array
  starts sooner, and its twin is caught by cold_start_8x1
* the model bench has not run at the other band edge
* CI takes 59 to 62 minutes against its 30-minute aim
