.. ------------------------------------------------------------------------------
.. support.rst  dc-side support blocks, first cut
.. ------------------------------------------------------------------------------

=====================================
Jabrect dc-side support blocks
=====================================

1. Design
=========

The support blocks hang on Vout and on the logic rail around the rectifier array. A shunt clamp
and a reservoir capacitor bound Vout, a 10 Mohm rhigh divider feeds two comparators, a hold
switch keeps the 0.22 tap across a step, nine level shifters carry the controller's ser and
parh lines up to the boosted rail vboost, and three kit buffers drive the parl lines on the
logic rail. Every figure below comes from the schematic, simulated with the kit's models through
``signoff sim`` on ``benches/design/support.toml`` unless another configuration is named. Each
corner was run once, no crossing corners were run, and nothing here is verified in full.

The blocks and their ports are listed in the next table.

=============== ================================ =============================================
Block           Ports                            Devices
=============== ================================ =============================================
jab_clamp       vout vss                         hv PMOS stack, rhigh sense, gain stage, PMOS shunt
jab_reservoir   vout vss                         four cap_cmim units
jab_divider     vout vss t40 t22 t20             50 equal rhigh units
jab_hold        in out hold vdd vss              lv transmission gate, cap_cmim               
jab_comp        inp inn clk out vdd vss          lv preamp, PMOS-input StrongARM, NOR latch
jab_lshift      in vdd vboost vss out outb       hv cross-coupled shifter, keeper, dc default
=============== ================================ =============================================

2. Blocks
=========

2.1 Clamp
---------

The clamp was reworked in the second cut, with a gain stage between its stack and a PMOS shunt.
Its design, results and failures are in the clamp record (doc/clamp.rst).

2.2 Reservoir
-------------

The reservoir is 15 pF, which is 30 hold caps of 0.5 pF. It is built from four 50u x 50u
cap_cmim units of 3.75 pF. When the rectifier's hold cap is settled, the unit count scales with
it (one unit per 7.5 hold caps of 0.5 pF).

2.3 Divider
-----------

The divider has 50 equal rhigh units of 0.5u x 67.6u (about 200 kohm each, 10 Mohm in all). The
taps count units from vss: t20 at 10, t22 at 11 and t40 at 20, so the ratios are exact whatever
the sheet resistance. The units are narrow on purpose. A 1u-wide unit halves the ratio mismatch
but quadruples the distributed capacitance, and at the trip benches' ramp rate it doubled the
tap lag (section 5). The units' own capacitance (about 6.6 fF each in the kit's model) sets a
floor on the lag. With nothing on the taps, the 0.40 tap reached 63% of a Vout step 0.51 us after
it at tt (a trial deck by hand, 22 December 2026), so no tap load can bring the divider under
the 0.3 us that DR-18 asks for. Section 3.6 gives the lag with the loads.

2.4 Hold
--------

The switch is an sg13_lv NMOS of 0.4u/0.3u beside an sg13_lv PMOS of 0.5u/0.3u, with an
8u x 8u cap_cmim (0.1 pF) on the held side. The 0.22 tap sits at 0.2 to 0.5 V, where the PMOS is
nearly off and the NMOS carries the switch, so the NMOS's charge sets the pedestal. The NMOS
width is a balance between two rows. A narrower NMOS lowers the pedestal, which the first probe
needs (row probe_error), but trip_climb relies on part of that negative pedestal to offset a
positive error of its own, so a near-zero pedestal fails it. Section 5, item 22 gives the
figures. The cap was 1.01 pF in the first cut, where it gave the 0.22 tap a lag of about
2 us (DR-18). At 0.1 pF the pedestal is about ten times larger (section 4.2), and trip_climb still
holds. Two inverters on vdd make the phases. The switch has no dummies. The first cut had
half-size lv dummies, which are on while the switch holds, and the NMOS dummy's gate current
(about 90 pA at ff_hot, with vdd across its oxide) lifted the held tap by about 2 mV in 20 us
(section 5, item 8).

2.5 Comparator
--------------

The comparator is a cascoded static PMOS preamp in front of a PMOS-input StrongARM with a NOR
output latch. The devices are listed in the next table.

=================== ================================== =========================================
Device              Size                               Reason
=================== ================================== =========================================
preamp pair         lv PMOS 6u/1.5u, well on cs        offset, about 0.7 mV each
preamp cascodes     lv PMOS 2u/0.5u, gate on vss       keep the latch's kick off the inputs
preamp loads        rhigh about 2 Mohm                 gain about 7, output pole near 0.1 us
preamp bias         lv PMOS 2u/2u, rhigh 8 Mohm        about 70 nA at tt, mirrored 1:3
preamp output caps  4u x 4u cap_cmim                   absorb the latch's kick
latch input pair    lv PMOS 1u/0.5u                    offset divided by the preamp gain
latch               lv PMOS 1u/0.26u, NMOS 0.6u/0.26u  longer than minimum for offset
=================== ================================== =========================================

The preamp is the isolation of DR-4. Its input devices carry a constant current, so the common
source of the latch never reaches the taps. The cascodes, with their wells on vdd, hold the kick
of the latch on the preamp outputs away from the input pair's drains, so the inputs need no
caps. In the first cut equal 0.25 pF input caps did that job, and together with the 6 Mohm loads
they made the sensing path slow (section 5, item 18). The decision is made on the rising edge of
clk, and the output is high when inp is above inn. One comparator with its strobe and output
buffers draws 434 nA from vdd at tt (0.52 uW), so the pair takes about 1.0 uW of the 1.5 uW
that the overhead budget gives the two comparators.

2.6 Level shifter and line drivers
----------------------------------

Each junction class has three lines (ser, parh and parl), and jab_shift drives them as listed in
the next table. Every shifter runs from vboost, which is present whenever rf is, also while Vout
is below the logic rail. The parl lines need only the logic rail on the NMOS gates, so they go
through a kit buffer with no shifter.

============ ================== ====================== ==================================
Line         Driver             Drives                 Level while high
============ ================== ====================== ==================================
ser          jab_lshift out     series PMOS gates      vboost (series gates open)
serb         jab_lshift outb    series NMOS gates      vboost while ser is low
parh         jab_lshift out     nothing                vboost
parhb        jab_lshift outb    parallel PMOS gates    vboost while parh is low
parl         sg13g2_buf_1       parallel NMOS gates    logic rail
============ ================== ====================== ==================================

The shifter is the usual cross-coupled pair: hv NMOS pull-downs of 16u/0.45u driven from the lv
input inverter on vdd, and hv PMOS loads of 2u/0.45u. A 1u/0.45u hv NMOS keeper from out to vss,
gated by outb, makes the low state hold at dc with no logic rail. The power-up default has the
two parts described in the next table.

================= ========================================= ===========================================
Part              Devices                                   Role
================= ========================================= ===========================================
default caps      18u x 18u cap_cmim (0.5 pF), out to vss   out low on fast ramps, with the keeper
                  and outb to vboost
dc default        Mg hv PMOS 0.3u/0.45u (gate outb, on the  while the logic rail is absent and out is
                  rail) and Mq hv PMOS 0.3u/200u (gate vdd) high, nv rises and Md pulls out low
                  pull nv
                  up, Mr hv NMOS 0.3u/1u (gate vdd) pulls
                  it down, Md is hv NMOS 8u/0.45u on out
================= ========================================= ===========================================

The detector cannot be both active from a supply of 0.7 V and off at every supply while the rail
is up. Mq must conduct with 0.7 V across its gate when the rail is absent, and the same gate sees
vboost minus the rail, up to 2.1 V, when the rail is up. Mg therefore cuts the path whenever out
is low, so a low line draws no current, and Mq is made long so that a high line draws little.
A high line draws 42 nA at tt and 49 nA at ss_cold from a 3.2 V vboost (section 3.3), so 8x1
draws nothing and 1x8, with six high lines, about 0.3 uA.

3. Design benches
=================

Every command below is run from the project root. The make targets in ``mk/support.mk`` run
the same commands.

3.1 Clamp
---------

The clamp's figures are in the clamp record (doc/clamp.rst).

3.2 Comparator
--------------

The comparator sees 1.6 Mohm rhigh sources on both inputs, inn at 0.33 V and inp rising 0.8 mV
a strobe (``signoff sim benches/design/support.toml support_comp --corner tt,ss_cold,ff_hot
--samples 0 -j 2``). The kick is the peak-to-peak swing of each input over one strobe with the
inputs still. The vdd current covers the comparator and both of its kit buffers. The offset is
the source difference at the first strobe that reads high, so it
contains the lag of the source and the 0.8 mV step.

=========== ============ ============ ============ ============ ===============
Corner      Kick inp     Kick inn     Offset       At the gates vdd current
=========== ============ ============ ============ ============ ===============
tt          0.30 mV      0.20 mV      0.40 mV      0.28 mV      434 nA
ss_cold     0.05 mV      0.04 mV      0.40 mV      0.25 mV      275 nA
ff_hot      6.36 mV      4.84 mV      0.40 mV      0.19 mV      808 nA
=========== ============ ============ ============ ============ ===============

With 30 mismatch samples at tt (``signoff sim benches/design/support.toml support_comp --corner
tt --samples 30 -j 2``), the offset at the sources spread from -2.0 to 2.8 mV with a sigma of
1.31 mV, and the largest kick was 0.52 mV. At ff_hot the preamp runs at about three times its tt
current, its outputs rise towards the cascodes' sources, and the kick on 1.6 Mohm grows to
6.4 mV. It has decayed by the next decision, and trip_pg and trip_climb hold there (section
4.2). These figures are from ``make support-comp`` on the second cut, 22 December 2026.

3.3 Level shifter power-up and switching
----------------------------------------

One class 1357 series shifter drives its four jab_swnet junctions (transmission gates of
225u/0.45u), which is the heaviest load of any shifter. vboost rises from 0 to 3.2 V in 2 us
through 1 kohm onto a 2.4 pF rail cap with the logic rail at 0 V, the rail comes up at 3 us, and
the input toggles at 5 and 7 us through a kit buffer (``signoff sim benches/design/support.toml
support_lshift_pu --corner tt,ss_cold,ff_hot -j 1``). The toggle charge is the charge drawn
from vboost by the loaded shifter in the microsecond after each edge, less its static draw.
Two unloaded shifters, one high and one low, give the static current from vboost at 3.2 V.

=========== ========= ========= ========= ======== ======== ========= ========= ========= ========
Corner      ser at    ser at    ser at    Rise     Fall     Charge,   Charge,   I(vboost) I(vboost)
            0.7 V     1.0 V     1.5 V     delay    delay    rise      fall      high      low
=========== ========= ========= ========= ======== ======== ========= ========= ========= ========
tt          182 mV    292 mV    4.0 mV    14.9 ns  2.6 ns   10.3 pC   7.4 pC    42 nA     0.01 nA
ss_cold     162 mV    257 mV    2.9 mV    27.7 ns  8.7 ns   11.9 pC   10.1 pC   49 nA     0.01 nA
ff_hot      212 mV    122 mV    5.4 mV    11.9 ns  1.5 ns   9.6 pC    7.0 pC    34 nA     0.31 nA
=========== ========= ========= ========= ======== ======== ========= ========= ========= ========

The run was made on 22 December 2026 on the schematic, with Mg on the rail side. The same run
with the first order of Mq and Mg gave 15.1 pC (tt) and 19.0 pC (ss_cold) on the rise and low
currents within plus or minus 3 nA, because the node between them floated (section 5, item 17).

The series line stays low through the fast ramp, lifted by the transmission gates' channel
charge to the level shown at 0.7 and 1.0 V, and the keeper takes it back to vss by 1.5 V. Most of
the toggle charge is the gate charge of the four series gates, which no shifter can avoid. The
default caps add about 1.6 pC at 3.2 V to each toggle, against 9.6 pC for the 3 pF caps of the
first cut. A high line draws Mq's current, and a low line draws only leakage.

3.4 Power-up default on slow ramps
----------------------------------

The three lines of class 1357 drive their four junctions with the logic rail held at 0 V while
the supply (vboost and Vout taken as one node) ramps from 0 to 1.5 V in 100 ms, with 10
mismatch samples at ff_hot (``signoff sim benches/design/support.toml support_coldramp --corner
ff_hot --samples 10 -j 1``, 22 December 2026, schematic, run before and after Mg moved to the
rail side with the same figures). A line passes when out is under 25%
and outb over 75% of the supply at 0.7, 1.0 and 1.5 V, and parl under 25%.

All 10 samples passed. The highest out level of any line at any check was 3.1e-6 of the
supply, and every line ended under 0.02 uV. The 100 s ramp and the other corners have not been
run on this circuit. The 30-sample results of the first cut, on the shifter with the ratioed
detector, no longer apply.

3.5 Field loss from 1x8
-----------------------

The three lines of class 1357 start in 1x8 (every input high, logic rail up, supply at 1.5 V). At
1 us the rail and the inputs fall to 0 V and stay there, the supply sags to a low level by 3 us,
holds to 4 us and rises back to 1.5 V by 10 us (``signoff sim benches/design/support.toml
support_fieldloss support_fieldloss_shallow --corner tt -j 1``, 22 December 2026, schematic,
with Mg on the rail side,
one nominal run each). The time at which each shifted line falls under 25% of the supply is
printed as well. A line passes as in section 3.4. The results are in the next table.

=========== ========================= ======================================== ==========================
Low level   Lines under 25% of the    Lines on the way back up                 Result
            supply, after the loss
=========== ========================= ======================================== ==========================
0.2 V       ser 0.36 us, parh 0.35 us ser under 0.15 mV, parh under 3 uV,       passes at 0.7, 1.0, 1.5 V
                                      parl -0.13 to -0.03 V, both outb at the
                                      supply
1.0 V       ser 0.52 us, parh 0.51 us ser 0.04 mV, parh 0.4 uV, parl -0.07 V    passes at 1.5 V
                                      at 1.5 V
=========== ========================= ======================================== ==========================

The lines fall while the supply is still near 1.4 V, well before the sag ends, because the
detector acts as soon as the rail is gone. parl is pulled slightly below vss by the lo nodes
through the unpowered buffer's output junction.

Both cases return to 8x1, so the second review's case 2 is closed at tt for a field loss. The
other corners and the make target's five samples have not been run.

3.6 Tap tracking
----------------

``make support-track`` drives jab_sense (divider, hold and both comparators, strobed at 1.25 MHz)
from an ideal Vout. Vout steps from 0 to 2.0 V at 0.3 us, steps to 2.2 V at 4.5 us while the hold
is open from 4 to 6 us, drops to 0 at 8 us and ramps up at 0.3 V/us from 9 us to 3.0 V at 19 us,
so 0.40 x Vout passes 0.6 V at 14 us. The hold opens again at 16 us on the ramp and stays open.
The figures below come from the schematic of the divider, the hold and the comparators with the
hold of section 2.4 (``signoff sim benches/design/support.toml sense_track --corner
tt,ss_cold,ff_hot -j 1``, the bench of ``make support-track`` on one worker, 23 December 2026).

The next table gives the time for each tap to reach 63% of the step and to settle within 2%,
the time for the held tap to come back within 2% after the probe, and on the ramp the delay of
the 0.40 tap's crossing of vref and of pg_raw's rising edge behind 0.40 x Vout, with the tap's
excess over vref at that edge.

=========== =================== =================== ========== ============= =============== ======
Corner      63%: t40, t22, t20  2%: t40, t22, t20   Hold back  Tap crossing  pg_raw edge     Excess
=========== =================== =================== ========== ============= =============== ======
tt          0.76, 1.02, 1.03 us 2.43, 2.65, 2.66 us 0.27 us    0.65 us       0.80 us         18 mV
ss_cold     0.92, 1.26, 1.27 us 3.17, 3.49, 3.50 us 0.58 us    0.86 us       1.60 us         86 mV
ff_hot      0.59, 0.76, 0.77 us 1.66, 1.80, 1.81 us 0.10 us    0.45 us       0.80 us         46 mV
=========== =================== =================== ========== ============= =============== ======

On a steady ramp each tap trails its share of Vout by a fixed time, the first moment of its
response, which is the time constant that the probe's comparison sees. The next table gives it
for each tap with its real loads, at 13 us with the hold tracking and at 18.4 us with the hold
open, the lag mismatch |t20/0.20 - t22/0.22| in % of Vout at both times, how far the held tap
trails its own tap while tracking, and the held tap against its tap 50 ns after the hold opens
at 16 us.

=========== =================== ============== ============== ========== ========
Corner      Lag, tracking:      Lag, open:     Mismatch,      Hold       Hold at
            t40, t22, t20       t22, t20       tracking, open behind     opening
=========== =================== ============== ============== ========== ========
tt          695, 947, 957 ns    700, 711 ns    0.24, 0.11%    0.5 ns     -0.37%
ss_cold     842, 1131, 1141 ns  931, 946 ns    0.24, 0.15%    0.6 ns     -0.08%
ff_hot      583, 751, 759 ns    458, 464 ns    0.18, 0.07%    0.5 ns     -0.77%
=========== =================== ============== ============== ========== ========

On a ramp a grounded load anywhere at or above the 0.22 tap delays both taps by the same time,
and a load at or below the 0.20 tap delays the 0.20 tap more. The hold cap, which leaves the
0.22 tap when the hold opens, therefore moves both lags alike (by 246 ns at tt), and the 6 to 14
ns by which the 0.20 tap trails comes from the preamp's input gate on it and the divider's own
units below it. At 0.3 V/us this is 0.07 to 0.24% of Vout against the 2% of DR-25, so the taps
got no matching cap, and a cap on the 0.22 tap could not have reduced it. The 0.22 tap's 63% time
of 1.26 us at ss_cold sets the first probe three time constants after Vout starts to rise, at
3.85 us in the whole run (doc/ctrl.rst, section 1.2).

The held tap does not stay where the hold left it. With Vout flat at 2.2 V it ended 4.4, 4.9
and 4.1 mV (tt, ss_cold, ff_hot) above the tap's value before the opening at 5.9 us, pedestal
included, and on the ramp it rose by 1.7 to 2.0% of the tap from 50 ns to 0.7 us after the
opening. The rise makes a keep harder, not easier, and its source has not been traced. The
first cut's hold had the same drift, partly hidden by its larger negative pedestal (3.2 mV
from 4 to 5.9 us at tt).

pg_raw rises at the first strobe after the tap crosses vref at every corner, so the comparator no
longer adds a lag of its own, and the excess at the edge is the tap's slope times the wait for
that strobe. With the first cut's sensing path (0.25 pF input caps, 1 pF hold, 6 Mohm preamp
loads), a first version of this deck with a 0.3 V/us ramp from 6 us gave a tap crossing 2.4 us
late at tt, and pg_raw did not rise at all in the 3 us that followed, with the tap 100 mV over
vref. The 0.3 us time constant of DR-18 is not reached, because the divider alone takes 0.51 us
(section 2.3). The lag that remains is listed in signoff/pending as dr18_tap_lag.

3.7 Probe errors in the whole run
---------------------------------

The whole run (0 dBm, 20 pF with 100 kohm, debounce depth 2, rst_n released at 0.5 us) prints at
each probe the hold error (the held 0.22 tap 50 ns after the hold opens against the tap at that
edge, in % of the tap) and the lag error at each strobe whose decision counts (|t20/0.20 -
t22/0.22| in % of Vout), and the worst of all as probe_err_pct, which the project's row
probe_error holds within 2%. The next table is from ``signoff sim signoff/jabrect.toml whole
--corner tt,ss_cold,ff_hot -j 3 --out build/signoff/probe.whole3`` (23 December 2026, 12:56 to
13:17 UTC) on the extracted core, every other block from its schematic. signoff labels the rows
"schematic" because the other blocks are. The Vout limit is 85% of vout_max in the stress run of
doc/top.rst, section 4.8.

======================== ============ ============ ============
Figure                   tt           ss_cold      ff_hot
======================== ============ ============ ============
First probe opens        3.85 us      3.85 us      3.85 us
Vout there               1.314 V      1.304 V      1.291 V
85% of vout_max          1.914 V      1.835 V      1.766 V
Hold error               1.87%        1.87%        0.75%
Lag error, 5.05 us       0.17%        0.20%        0.11%
Lag error, 5.85 us       0.11%        0.14%        0.07%
probe_err_pct            1.87%        1.87%        0.75%
Kept step                6.25 us      6.25 us      6.25 us
t_pgood_us               7.05 us      7.05 us      6.25 us
kept_steps               1            1            1
Run time                 19.3 min     20.2 min     17.6 min
======================== ============ ============ ============

The first probe is the only one in the 10 us run and is kept on its second deciding strobe.
pg_raw first rose at 5.85, 5.85 and 5.05 us with the 0.40 tap 55, 21 and 15 mV above vref.
Power good comes 0.3 us later at tt and ss_cold than in the run with the first probe at
0.45 us, because the strobe's phase moved with the longer reset. At ff_hot pg_raw also rose
once at 0.5 ns as the run started, before any strobe, which the controller never samples. The
hold error is met with 0.13% of margin at tt and ss_cold. The same run with the first cut's
hold switch gave 2.43, 2.35 and 1.36%, and with a 0.3u/0.13u NMOS 0.27, 0.41 and 0.21%
(section 5, item 22). The lag errors, Vout, power good and the kept step were the same within
0.002 in all three runs.

3.8 Reset and logic-rail collapse from 1x8
------------------------------------------

The array is started at 0 dBm with the divider as its only load and split to 1x8 as in the
stress bench (classes 4, 26 and 1357 at 1.2, 2.4 and 3.6 us, each through parl, ser and parh,
200 ns apart). At 4.8 us every line is released in one of three ways, and the run goes on to
7.2 us. In the sequenced reset every parh line falls at 4.8 us, every ser line 200 ns later and
every parl line 200 ns after that. In the unsequenced reset all nine lines fall at 4.8 us. In the
rail collapse the logic rail falls from its corner value to 0 V in 10 ns at 4.8 us with rf
present, and the line inputs fall with it, so the parl lines drop with the rail and the shifters
are left to their own supply (vboost). The bench is ``benches/design/top_reset.sp`` (make targets
``top-reset`` and ``top-railfall``). It prints the stress bench's figures through the same
measurement and device list, so peak_pct_of_rating and vout_max_v cover the whole run, start-up
and splits included. The splits alone gave 90.9% and 93.0% at ss_cold and ff_hot in the stress
bench. It also prints the lowest lo node after the reset (lo_min_v), the mean Vout over the last
0.4 us (vout_end_v), and the class 1357 ser and parhb lines at the end. Every run is on the
extracted core with the other blocks from their schematics, on 23 December 2026.

The results are given in the next table. The runs were ``signoff sim benches/design/top.toml
top_reset --corner ss_cold,ff_hot -j 2`` (sequenced), the same with ``--at order=0``
(unsequenced), and ``--corner ff_hot --at temp=0 --at order=0 --at railfall=1`` (rail collapse).

============= ======== ======== ============ ========= ========= ========= ======== =======
Case          Corner   Peak     Worst        vout_max  lo_min    Vout, end vboost   Minutes
============= ======== ======== ============ ========= ========= ========= ======== =======
Sequenced     ss_cold  94.6%    x27 d-s      1.829 V   -0.115 V  1.788 V   0.66 V   10.2
Sequenced     ff_hot   95.9%    x27 d-s      2.070 V   -0.111 V  1.954 V   1.56 V   9.1
Unsequenced   ss_cold  85.4%    h4 Mg d-g    1.829 V   -0.651 V  0.712 V   0.44 V   10.0
Unsequenced   ff_hot   91.0%    h4 Mg d-g    2.070 V   -0.518 V  1.694 V   0.33 V   9.0
Rail collapse ff, 0 C  109.5%   s1357 Md d-g 2.129 V   -0.752 V  0.626 V   0.32 V   9.8
============= ======== ======== ============ ========= ========= ========= ======== =======

Peak is peak_pct_of_rating. x27 is stage 1's lower diode in the merged core netlist, and h4 Mg is the rail-side PMOS of the dc
default in class 4's parh shifter. The vboost column is the lowest peak of vboost in any of the 200 to 400 ns
windows after the reset, so vboost stays below it for that whole window. No device exceeds its rating in either reset. The rail collapse exceeds one (below).

In the sequenced reset each ser line is still high (the series gates open) through the parh
edge and the ser edge, at up to 2.62 V (ss_cold) and 2.75 V (ff_hot) from gate to lo, the level
that 1x8 holds before the reset. By the parl edge every series gate has closed, so no lo node is
released under an open gate, and the lo nodes stay above -0.12 V. The array then settles in 8x1
(ser at 0.06 V and parhb at vboost at the end). vboost sinks after the parl edge, under 0.66 V
from 5.2 to 5.6 us at ss_cold and under 1.56 V at ff_hot, and climbs back with Vout. The peak of 94.6% and 95.9% comes after the
reset, since the run up to 4.8 us is the stress bench's own start, which peaks at 90.9% and 93.0%.
It is on stage 1's lower diode, as in the stress bench at ss_cold, and is 3 to 4 points above the
one-class joins of the stress bench, because the reset joins all three classes in one step and
Vout falls by 1.0 to 1.15 V. The cause of the extra stress on that diode has not been traced.

In the unsequenced reset every lo node is pumped to -0.30 to -0.65 V within 2 ns of the edge, as
DR-30 of the design review expected. The open series gates do not see it, because the shifters'
outputs fall within a few nanoseconds (fall delay 1.5 to 8.7 ns, section 3.3), not the tens to
hundreds of nanoseconds estimated there. The largest gate to lo voltage in the reset's windows
is the 1x8 level before the edge, and the 112% estimate is not reached (85.4% and 91.0%). The unsequenced ss_cold run was made
twice, since the first stopped at a wrong check on parhb after its figures were measured, and its
peak comes from the second (``--corner ss_cold --at order=0``). The same edge
pulls vboost under 0.33 V at ff_hot and 0.44 V at ss_cold. At ff_hot the array recovers and
Vout climbs back to 1.69 V by 7.2 us. At ss_cold it does not: Vout stays at 0.70 to 0.72 V and
vboost at 0.44 to 0.49 V, below Vout, from 5.2 us to the end of the run, with the series lines
low and the class 1357 parhb line dipping to -0.34 V. The array is stuck, not in 8x1, for at
least the 2.4 us that the run lasts. Its cause has not been traced. It only arises when the
lines are not released in the join order, which the controller no longer does.

The rail collapse was run fast and cold with bcs passives at 928 MHz and a 1.32 V rail (ff_hot
moved to 0 C). The stress bench gives its highest Vout, vboost and device stress there (2.295 V
and 97.2%, doc/crossings.rst), and the series gates' stress in this case grows with vboost and
with the rf swing on the lo nodes. tt was not run. **The run exceeds a rating.** The class 1357
series shifter's dc-default pull-down (Md) sees 109.5% of its 3.3 V rating from drain to gate,
about 3.61 V, and the open series gates see up to 3.09 V from gate to lo in the 200 ns after the
rail falls, against 2.82 V in 1x8 before it. Every lo node is pumped to -0.57 to -0.75 V. The
series lines are low again by the end of the run, but the array does not reach 8x1: Vout stays
at 0.60 to 0.64 V and vboost under 0.40 V from 5.2 us to the end at 7.2 us, the same stuck state
as the unsequenced reset at ss_cold. The rail falls in 10 ns in this run. A slower collapse, and
the point in time of Md's peak, have not been run or traced, so it is not known whether the
overstress comes from the rail's edge coupling onto the default node or from the array.

A traced copy of the rail-collapse run (the bench with prints of the class 1357 series shifter's
default node nv and its line, ``signoff sim`` of a scratch copy at the same condition, 23 December
2026, extracted core with the other blocks from their schematics) answered that. nv fell as low as -0.90 V while the series line was still at about 2.7 V, so
Md saw up to 3.63 V from drain to gate, past 3.3 V from 4.806 us, 6 ns after the rail began to
fall. Mq, the 200 um
long PMOS whose gate is the rail, couples its channel onto nv, which otherwise carries only Md's
gate. The first attempt put 1 pF from nv to vss (jab_lshift, Cv). Rerun at the same condition,
nv stays between -0.10 and 0.23 V and Md's drain to gate peaks at 3.09 V (93.6% of 3.3 V). The run's peak
is now 99.0%, on the core's x4 from drain to gate: with nv held down the shifters keep their lines
on vboost, so the array stays in 1x8 after the rail falls (Vout 2.17 V, series lines at 3.04 V
and vboost up to 3.08 V at the end, lo nodes down to -0.31 V), where the stress bench at this
condition gives 97.3% with the rail up. The dc default releases the lines only once Mq has
charged nv and Cv, which at its 50 nA takes some 15 us, beyond the run's 2.4 us after the edge,
so that release, which drops every line together, was not run. coldstart (2.81, 2.88, 3.09 us;
cold_start_8x1 0.044, 0.041, 0.045 V) and lshift (0.75, 0.85, 0.60 V) gave the same figures with
Cv as without it at tt, ss_cold and ff_hot. The rail collapse stays listed as rail_collapse with
this attempt and its 99.0% figure.


4. Row benches
==============

4.1 lshift
----------

The supply of one class 1357 series shifter, loaded by its four junctions, steps down from 1.50 to
0.50 V in 50 mV steps of 2 us. At each step the input rises at 0.3 us and falls at 1.3 us, and
the series line must read over 90% of the supply at 1.25 us and under 10% at 1.95 us, with serb
the reverse. The figure is the lowest step of the unbroken run from the top. The supply is
vboost, and the figure keeps the row's name, vout_min_v (``signoff sim
benches/design/support.toml lshift --corner tt,ss_cold,ff_hot -j 1``, 22 December 2026,
schematic, run before and after Mg moved to the rail side with the same figures).

=========== ================= =========
Corner      vout_min_v        Limit
=========== ================= =========
tt          0.75 V            1.0 V max
ss_cold     0.85 V            1.0 V max
ff_hot      0.60 V            1.0 V max
=========== ================= =========

4.2 trip_pg and trip_up
-----------------------

Both decks drive Vout through 10 kohm into the real divider, strobe through sg13g2_buf_1 at
1.25 MHz from a source with 0.5 ns edges behind 1 kohm, and take vref from {vref} through
10 kohm. The comparator that is not under test is in the deck and strobed with the other. The decks run
under gear with a 20 ns maximum step. The strobes at 0.4 and 1.2 us see a still Vout and give
the kick figures, and the ramp corners sit between strobe edges. trip_pg starts 12 mV below the
trip at the tap and ramps 2.5 mV a strobe from 1.4 us. trip_up holds the 0.22 tap at 1.5 V,
opens the hold at 0.2 us, moves the 0.20 tap to 6 mV below the trip between 1.4 and 1.8 us and
then ramps it 1 mV a strobe, up to 12.25 mV above the trip at the last strobe (16.4 us). A trip on
the first strobe of the window (2.0 us), a comparator already high before it, or no trip at all
fails the run.

The statistics in the next table are from ``make support-trip`` (30 samples at each corner) on
the second cut's sensing path, 22 December 2026. Every one of the 180 runs completed.

=========== ======= ======== ======== ================ ============== ============ =========
Row         Corner  Mean     Sigma    Mean -/+ 3 sigma Gate offset    Tap lag mean Runs
                                                       mean, sigma
=========== ======= ======== ======== ================ ============== ============ =========
trip_pg     tt      4.0 mV   2.05 mV  -2.1 to 10.1 mV  2.0, 1.8 mV    1.9 mV       30
trip_pg     ss_cold 4.9 mV   1.75 mV  -0.4 to 10.1 mV  2.2, 1.4 mV    2.7 mV       30
trip_pg     ff_hot  3.4 mV   2.26 mV  -3.4 to 10.2 mV  2.3, 2.0 mV    1.1 mV       30
trip_up     tt      3.3 mV   1.65 mV  -1.6 to 8.3 mV   0.8, 1.4 mV    0.7 mV       30
trip_up     ss_cold 4.6 mV   1.43 mV  0.3 to 8.9 mV    0.9, 1.2 mV    1.0 mV       30
trip_up     ff_hot  1.8 mV   2.67 mV  -6.2 to 9.8 mV   0.9, 2.0 mV    0.4 mV       30
=========== ======= ======== ======== ================ ============== ============ =========

trip_pgood is inside its 30 mV and trip_climb inside its 12 mV at every corner, with the least
margin for trip_climb at ff_hot (2.2 mV). The gate offset is the comparator's own error at the
trip strobe, including the step of the ramp. The tap lag is the rest, the divider's mismatch and
the lag of the tap behind Vout at the bench's ramp rate. Against the first cut (mean 11.5 mV for
trip_pg at tt) the lighter taps and the faster preamp took most of the systematic part away. The
hold's pedestal is now -3.3 mV at tt, -1.8 mV at ss_cold and -5.4 mV at ff_hot, ten times the
first cut's with a tenth of the cap. The kick on the 0.20 tap over the first still strobe is up
to 3.0 mV at tt and 13.6 mV at ff_hot in trip_up, most of it the hold switch's opening at 0.2 us
still decaying through the divider, and at most 1.1 mV (tt) and 6.9 mV (ff_hot) on the 0.40 tap
in trip_pg.

One sample takes 4.2 s of CPU for trip_pg and 3.4 s for trip_up at tt on one thread (tt sample
1 of each, rerun from the deck of that run and timed with /usr/bin/time).

With the hold's NMOS at 0.4u/0.3u (section 2.4) trip_up was rerun at the three corners
(``signoff sim signoff/jabrect.toml trip_up --corner tt,ss_cold,ff_hot --samples 30 -j 3 --out
build/signoff/probe.trip_up_f``, 23 December 2026, schematic, 2.5 minutes for the 90 runs, every
run complete). The results are in the next table. trip_pg does not use the hold and was not
rerun.

=========== ======= ======== ======== ================ ============== ============ ===========
Row         Corner  Mean     Sigma    Mean -/+ 3 sigma Gate offset    Tap lag mean Pedestal
                                                       mean, sigma
=========== ======= ======== ======== ================ ============== ============ ===========
trip_up     tt      4.8 mV   1.73 mV  -0.4 to 10.0 mV  0.9, 1.5 mV    0.7 mV       -2.2 mV
trip_up     ss_cold 5.6 mV   1.43 mV  1.3 to 9.9 mV    1.0, 1.2 mV    1.0 mV       -1.1 mV
trip_up     ff_hot  4.0 mV   2.60 mV  -3.8 to 11.7 mV  0.9, 2.0 mV    0.4 mV       -3.7 mV
=========== ======= ======== ======== ================ ============== ============ ===========

trip_climb is met at every corner, with 0.26 mV of margin at ff_hot against 2.2 mV before.

4.3 trip_climb attempts
-----------------------

The first cut missed trip_climb at ff_hot. The record in the next table gives the climb error
per corner for each design state, as mean, sigma and the mean -/+ 3 sigma band.

=============== ========================== ========================= =========================
State           tt                         ss_cold                   ff_hot
=============== ========================== ========================= =========================
first cut       2.8, 1.79, -2.5 to 8.2 mV  3.8, 2.17, -2.7 to 10.3   4.0, 3.70, -7.1 to 15.1
                                           mV (29 of 30 runs)        mV
attempt 1       4.5, 1.59, -0.2 to 9.3 mV  28 of 30 in the window,   2.6, 1.83, -2.9 to 8.0
                                           6.2, 1.29 over those 28   mV
attempt 1,      4.8, 1.46, 0.4 to 9.2 mV   6.8, 1.31, 2.8 to 10.7    2.6, 1.83, -2.9 to 8.0
wider window                               mV                        mV
=============== ========================== ========================= =========================

The first cut's figures are those of section 4.2 in its first version, with 2 ns strobe edges,
trap, and the slower ramp. Attempt 1 removed the hold's dummies (section 5, item 8) and moved the
decks to 0.1 ns strobe edges and gear. Its window ran from 7.75 mV below to 8.25 mV above the trip
in 15 us (``signoff sim benches/design/support.toml trip_pg trip_up --corner tt,ss_cold,ff_hot
--samples 30 -j 2``), and two ss_cold samples had not tripped at its top, so the row was not
measured. The window was then moved to 5.75 mV below to 12.25 mV above the trip (16.6 us), with
no change to the circuits (``signoff sim benches/design/support.toml trip_up --corner
tt,ss_cold,ff_hot --samples 30 -j 2``, then again together with trip_pg as in section 4.2, with
the same figures). The move shifted the tt mean by 0.2 mV through the comparator's history. No
second or third attempt was needed, and none was made.

4.4 Whole-array runs
--------------------

The runs in this section place the new lines in the whole top (jabrect, or the reduced top of
benches/common/rf_forced.spice for coldstart). Each was made once at the corner given, on the
schematic, on 22 December 2026.

The second review's case 1 was run as a step (``signoff sim benches/design/top.toml top_step
--corner ss_cold -j 1``, 7 minutes under trap). At 0 dBm into 10 kohm with the logic rail up,
bench switches hold Vout at 0.25 V and vboost 0.65 V above it to 1.5 us, the array runs in 8x1 to
2.0 us, and class 4 then splits through parl, ser and parh, 200 ns apart. The results are in the
next table.

=========================== =========== ===========
Figure                      8x1         4x2
=========================== =========== ===========
Vout (mean of 0.5 us)       0.255 V     0.387 V
vboost (mean of 0.5 us)     0.993 V     1.157 V
=========================== =========== ===========

At 2.6 us, with vboost at 1.081 V, ser4 read 1.077 V, serb4 -0.9 mV, parhb4 -1.1 mV and parl4
1.084 V, so the class had left 8x1 in full, and Vout settled 52% higher in 4x2. The lowest Vout
after the step was 0.221 V. The 8x1 figure is taken just after the bench switches release, and a
first attempt under gear with 3.5 us of 8x1 ran out of its 30 minutes.

Cold start with no logic rail at tt (``signoff sim signoff/jabrect.toml coldstart --corner tt -j
1``, about 5 minutes) ran to 6 us and ended at a Vout of 0.894 V without crossing 1.0 V, as in the
first cut (0.887 V), so cold_start is still unmet for the array's slow rise at -5 dBm, which
the shifters do not set. The bench prints no line levels, so its deck as assembled by signoff was rerun by
hand with ngspice and a print of every line added, on the shifter before Mg moved to the
rail side. At 0.5 us (vboost 1.02 V, Vout 0.35 V) the class 1357 series line sat at 0.48 V
and its serb at 0.55 V, held mid-way by its four series gates, so that class was not yet in
series. By 1 us every line was right (ser lines within 17 mV of vss, serb and parhb within 16 mV
of vboost, parl under 0.11 V), and they stayed so to 6 us, so the array starts in 8x1 once
vboost passes about 1.05 V. The same check with Mg on the rail side gave the same levels within
10 mV (0.902 V at 6 us).

The planted fault (tests/faults/lshift_default_swapped.patch) still applies. On a copy with the
patch, support_lshift_pu at tt shows every faulted shifter waking with out high (ser at 0.45 V,
0.89 V and 1.49 V when vboost passes 0.7, 1.0 and 1.5 V). The coldstart bench on the
faulted copy ended at 0.901 V at 6 us, against 0.894 V without the patch, and neither run gives a
t_1v figure, so the row cannot show the catch until the start-up is fast enough.

The stress run (``signoff sim signoff/jabrect.toml stress --corner tt -j 1``, 50 minutes under
gear) steps 8x1 to 1x8 and back at 0 dBm with the divider as the only load, each step through the
controller's sequence. It gave vout_max 2.232 V and device_stress 90.4% (2.98 V, gate to bulk of
class 1357's series NMOS and the same vboost across the shifter's own devices). The largest
voltage on any open series gate was 2.948 V, from gate to lo of junction 4's PMOS, on the parl
edge of step 2, so every open gate stays within 3.3 V of lo on vboost alone at tt and no gate
takes its off level from Vout. The Vout dips below the level just before each step are listed in
the next table.

====== ====================== ============ ===========
Step   Change                 Vout before  Dip
====== ====================== ============ ===========
1      8x1 to 4x2             1.501 V      0.043 V
2      4x2 to 2x4             2.170 V      0.778 V
3      2x4 to 1x8             1.541 V      0.691 V
4      1x8 to 2x4             0.965 V      0.222 V
5      2x4 to 4x2             1.521 V      0.295 V
6      4x2 to 8x1             2.139 V      0.304 V
====== ====================== ============ ===========

The deepest dip, 0.778 V at step 2, has not been traced. The toggle charge of the shifters (section
3.3) comes from vboost, and the diode from Vout refills vboost once it falls below Vout, which
fits the larger dips at the steps with more junctions but not the small dip at step 1. The first
stress run, with Mq on the rail side, gave the same gate voltages within 30 mV and a deepest dip
of 0.892 V at step 2.

Two rows were rerun at tt on the new lines, before Mg moved to the rail side of the detector
(section 5, item 17), which changes neither figure's path. sens_2x4 gave 1.5609 V (``signoff sim
signoff/jabrect.toml sens --corner tt -j 1``, 2.5 minutes). overhead_analog gave 2.98 uW
(``signoff sim signoff/jabrect.toml overhead --corner tt -j 1``, 22 minutes under gear), of
which 2.94 uW is static at a mean Vout of 2.05 V, and one probe, toggling the hold and the three
lines of class 4 up and back, takes 27.1 pJ.

5. Design failures met
======================

Each failure met during the first cut is listed below with its cause and fix.

1. Clamp too soft. The first stack (two 2u/0.5u diodes, 2 Mohm sense, shunt of 10u total)
   leaked 207 nA at 1.2 V at ff_hot and needed 2.56 V for 0.3 mA at ss_cold. The kit's w is the
   total width across fingers, so the shunt was 20 times narrower than intended, and the short
   diodes leaked. Fixed with 1u/4u diodes, a 6 Mohm sense resistor and a 200u shunt.
2. Shifter too slow at low Vout. With 0.5u/1u loads and 4u pull-downs the shifter followed only
   down to 1.4 V at ss_cold. Fixed with 2u/0.45u loads and 16u pull-downs, which still win at
   3.0 V on a 1.08 V rail.
3. Power-up default lost on slow ramps. With the default caps alone (the detector and Md
   removed from a copy), 25 of 30 samples at ff_hot powered up with the parallel line high and
   the series line low on the 100 s ramp, which shorts the array. The 100 ms ramp passed 30 of
   30 with 1.5 pF caps, and failed 13 of 30 with 0.5 pF caps. A keeper driven from outb was not enough, because the
   state with out high is also stable at dc without the rail. Fixed with the detector and Md of
   section 2.6. Without its diode the detector drew 160 nA from Vout at 3.0 V, and with a 1u Md
   5 of 30 samples at tt sat in the wrong state at 0.7 V.
4. Kickback on the taps. Without input caps the latch's kick reached 2 mV on both inputs, and the
   tap on 1.6 Mohm moved 4.2 mV against 0.15 mV on the held side (the DR-4 case). Fixed with
   equal cap_cmim on both inputs. 0.38 pF gave 0.3 mV but more tap lag, so 0.25 pF was kept.
5. Comparator offset. A 4u/1u preamp with 3 Mohm loads gave a sigma of 3.3 mV. Fixed with a
   6u/1.5u pair, 6 Mohm loads and a longer latch, which gave 1.4 to 1.5 mV.
6. Tap lag in trip_up. With 1u-wide divider units, 0.38 pF input caps and a 1 mV ramp a strobe,
   the tap trailed Vout by about 5 mV, and the climb error was 8.4 mV mean (3 sigma band up to
   16.5 mV). Fixed with 0.5u units, 0.25 pF caps and a 0.5 mV ramp near the trip.
7. Simulator. With a 200 ns maximum step the StrongARM decided wrongly when a source corner fell
   on a strobe edge, so the trip decks use 20 ns and keep the ramp corners between strobe edges.
   The lshift deck hit 'timestep too small' on the shifter's input under trap and runs under gear
   with its input driven through a kit buffer.
8. Held tap drifting up. In trip_up the held 0.22 tap rose by about 0.1 mV/us at ff_hot (2 mV
   between the hold and a late trip), and the climb error rose with the trip time. With the clock
   stopped the drift stayed, and with the hold's input fixed at 0.33 V it stayed too, so it was
   not the open switch. Removing one device at a time on ff_hot sample 4 showed that the NMOS
   dummy, which is on while holding with vdd across its gate oxide, gave 0.067 of the 0.09 mV/us.
   That is a gate current of about 90 pA into the 1.3 pF node. The dummies were removed (section
   2.4), which took that sample's climb error from 10.2 to 2.3 mV.
9. 'timestep too small' in the trip decks. Both failures of the first cut (trip_pg ff_hot sample
   5 at 23.60 us, trip_up ss_cold sample 23 at 6.80 us) and a third one met under gear (trip_pg
   ff_hot sample 29 at 2.80 us) fall 0.3 to 1.1 ns into a rising strobe edge, with the trouble
   node at the strobe buffer's input, its first stage or its output. The 2 ns source edge held
   that first stage mid-swing for about a nanosecond, with its output overshooting vdd, and
   Newton failed there while the step was cut down to 2.5e-20 s. A limit of 40 iterations a
   point failed in the same place, so the iteration count was not the cause. Under trap the latch's nodes and the
   buffer's input also rang undamped from step to step (plus and minus 0.15 mV on the buffer's
   input between edges). The strobe now has 0.1 ns edges, as a logic gate would give, and the
   decks run under gear. All three failing samples then complete. The slow edges had also held
   about 60% of all time points, so a 25 us run under gear took 6.6 s in place of 9.1 s.
10. Default lost after a field loss. A shifter set high by the logic rail stayed high when the
    rail went away, because the first cut's rail-absent detector sat two thresholds below Vout
    and was too weak at 1.0 to 1.5 V. Fixed with the detector of section 2.6, which takes Mq's
    source from vboost with no diode and is gated by outb, and with every shifter on vboost
    (section 3.5).
11. Shifter stuck at 3.2 V. A first try gave the outb load 4u against 2u on out, so that outb
    would win a slow power-up. At ss_cold with a 3.2 V supply and a 1.08 V rail the 16u
    pull-down could no longer pull outb down, and the high shifter drew 415 uA. Both loads are
    2u again, and the keeper on out gives the low default its bias instead.
12. Detector current against strength. With Mq at 0.3u/20u a high line drew 490 nA from 3.2 V at
    ss_cold, and at 0.3u/100u 98 nA, but then a line at a 0.7 V supply took 70 us to fall. The
    0.3u/200u kept draws 49 nA and falls at 0.7 V in 0.15 ms at ss_cold, and in 5.7 us at 1.0 V.
    These were runs on copies of the shifter, one shifter loaded by four junctions, made with Mq
    on the rail side. The 0.7 V case has not been rerun with Mg on the rail side.
13. Junction wiring in the shifter decks. jab_swnet's last ports became parhb and parl, so the
    decks' old "0 vout" for the parallel switches would have closed both. They now pass the
    supply to parhb and 0 V to parl.
14. 'timestep too small' in support_lshift_pu at ff_hot, on vboost at the first toggle (5.0 us),
    with the supply fed only through 1 kohm. The deck now has a 2.4 pF cap on vboost, as the rail
    has in jab_harvest.
15. 'timestep too small' in the whole-array decks. Under trap, stress stopped at 1.60 us (the
    first parh edge) and overhead at 3.51 us (the join's ser edge), both on the substrate PNP
    of stage 1, where the sequence shorts the group below the junction for two clock cycles.
    stress, overhead and top_step were moved to gear with reltol=1e-4. At tt on one thread,
    with the machine shared, stress then took 51 minutes (about 26 under trap before) and
    overhead 22 minutes. stress and overhead have since gone back to trap with the whole run's
    charge tolerances (doc/top.rst, sections 2.9 and 4.3), at 12 to 13 and 5 minutes.
16. Figures from a stopped run. The first stress run stopped early, and its dip loop still
    printed a dip of 1.47 V from measures that had failed and kept old values. The deck now quits
    when the run ends before the last step, and every added measure is checked before use.
17. A floating node in the dc default. With Mq (0.3u/200u) on the rail side and Mg below it,
    the node between them had no dc path while Mg was off, and in simulation it went to -16.5 V
    during the power-up ramp, which the stress bench reported as 688% of the rating on Mq and
    Mg. With Mg on the rail side the node stays between 0 and vboost.
18. Power good late in the whole run (DR-18). At ss_cold in the second cut's CI run power good
    did not rise within 10 us. A rerun of that whole run with its sensing nodes saved (trial
    deck by hand, 22 December 2026) showed Vout passing 1.5 V at 4.16 us, the 0.40 tap reaching
    0.6 V only at 8.03 us, and pg_raw rising at about 10 us. The tap carried 0.25 pF of input
    cap, the 0.22 tap 1 pF of hold cap, and the preamp's 6 Mohm loads gave it an output pole
    near 0.6 us, so on a rising tap the comparator decided late as well (the 76 mV excess of
    the first cut). Fixed with the cascoded preamp of section 2.5, no input caps and a 0.1 pF
    hold. The same rerun on the fixed circuits gave power good at 6.75 us at tt and at ss_cold.
19. Speed-up ladder. A first try kept every load and put cap_cmim across each divider segment,
    sized as 1/R less the tap loads (0.31, 0.96, 3.0 and 0.26 pF). At a step the 0.40 tap
    jumped to 93% of its value, then sagged to 82% within 0.3 us as the units' inner nodes,
    still at 0 V, drew on it, and then crept back with the ladder's own time constant of
    several microseconds. The ladder was removed.
20. Cascode wells on cs. With the cascodes' wells on the pair's common source, the latch's kick
    reached that node through the cascodes' drain junctions and came back through the input
    pair: 16 to 21 mV on the 0.20 tap at ff_hot in trip_up. With the wells on vdd it fell to
    the figures of section 4.2.
21. 'timestep too small' with both comparators strobed. When the trip decks gained the second
    comparator in place of its input caps, one trip_pg sample (ss_cold, sample 19, at 14.8 us)
    and two trip_up samples at ss_cold stopped in the strobe buffer's first stage with the
    0.1 ns source edge. The same sample ran through with a 0.5 ns edge and with a 5 ns step
    limit, and gave the same trip. The decks now use 0.5 ns edges.
22. Pedestal at the first probe. With the probe moved to 3.85 us (doc/ctrl.rst, section 4,
    item 1), the whole run with the first cut's 0.5u/0.3u NMOS gave hold errors of 2.43, 2.35
    and 1.36% of the tap (tt, ss_cold, ff_hot; ``signoff sim signoff/jabrect.toml whole --corner
    tt,ss_cold,ff_hot -j 3 --out build/signoff/probe.whole``, 23 December 2026, extracted core),
    against 2%. At a tap of 0.26 V the PMOS is nearly off, and the NMOS's charge pulled the held
    side down by about 6 mV. A 0.3u/0.13u NMOS gave 0.27, 0.41 and 0.21% in the same run
    (``--out build/signoff/probe.whole2``), but trip_climb then failed: its error came to
    7.6 +/- 3 x 1.7 mV at tt (up to 12.7 mV) and 8.2 +/- 3 x 2.4 mV at ff_hot, and 1 run at
    ss_cold and 3 at ff_hot never tripped (``signoff sim signoff/jabrect.toml trip_up --corner
    tt,ss_cold,ff_hot --samples 30 -j 2 --out build/signoff/probe.trip_up``). trip_climb's
    mean had held only because the old pedestal (-3.3, -1.8 and -5.4 mV) cancelled most of a
    positive error that the held tap's upward drift (section 3.6) would explain. Trial decks of
    several holds side by side on a ramp like the whole run's (schematic, 23 December 2026)
    gave the pedestal of each width against the first size, and 0.4u/0.3u, at about 0.5 to
    0.8 of it, was kept. Section 3.7 and section 4.2 give its figures.
23. Shifter default node pulled below vss by the rail. With the logic rail falling in 10 ns in
    1x8 at 0 dBm (ff, 0 C, bcs), Mq's 200 um channel coupled the edge onto nv, which fell to
    -0.90 V under a line still at 2.7 V: 3.63 V across Md, 109.5% of its rating. Fixed in part
    with 1 pF from nv to vss, which holds nv above -0.10 V (Md 3.09 V); the run's peak is then
    99.0% on the core, with the array held in 1x8 after the edge (section 3.8).
24. Operating point lost at ff, 0 C and a 1.32 V rail. The stress and reset decks stopped with
    'timestep too small' after gmin and source stepping failed on the divider's nodes. A
    1e14 ohm shunt on every node (``.option rshunt``) gives them an operating point; the same
    decks converge without it at 27 C or on the 1.08 V rail (doc/crossings.rst, section 3.3). The
    forced-grouping decks (benches/common/rf_forced.spice) took the same shunt after the CI run
    of f6b79a8 noted that sens15 at ss_cold reached its operating point only through the
    transient fallback (two of four groupings); with it all four converge. The core's own bench
    (benches/core/core_2x4.sp), whose .ic on Vout failed the same way at tt and ss_cold, needed
    a 1e12 ohm shunt; core_vout_2x4 moved from 1.535, 1.333 and 1.845 V to 1.538, 1.340 and
    1.845 V (``signoff sim signoff/jab_core.toml core_2x4 --corner tt,ss_cold,ff_hot``).

6. Open items
=============

The following items are not closed by this cut.

- trip_climb's margin is smallest at ff_hot (mean plus 3 sigma 11.7 mV against 12 mV). Its mean
  depends on the hold's negative pedestal, which the first probe wants small (section 5, item
  22). The positive error it offsets, probably the held tap's upward drift, has not been
  traced.
- The held tap rises after the hold opens, by 6 to 8 mV in 1.9 us with Vout flat and by about
  2% of the tap in 0.7 us on a ramp (section 3.6). It acts against a keep and is not part of
  the probe_error figure, which takes the held value at the opening.
- The taps lag Vout by 0.6 to 0.9 us at the 0.40 tap and 0.8 to 1.3 us at the 0.22 tap (section
  3.6), against the 0.3 us of DR-18 (dr18_tap_lag). The first probe now waits for the taps
  (section 3.7).
- The series line's gate load (about 2 pF for four junctions) lifts the line on a fast ramp
  (section 3.3) until the keeper takes it back. In the cold start the series lines peak at 0.22
  to 0.65 V and end low at every corner (row cold_start_8x1, doc/top.rst, section 2.11).
- A high ser or parh line draws about 50 nA from vboost at 3.2 V while the rail is up (section
  2.6), about 0.3 uA in 1x8.
- The Vout dip at a join in stress is traced to the junctions' short between the join's ser and
  parl edges (doc/top.rst, section 4.5) and is listed as stress_dip.
- The shifter's toggle charge (10 to 12 pC for a class 1357 series line) comes from vboost, whose
  pump is being made much smaller.
- The slow-ramp and field-loss benches take vboost and Vout as one node. In the array vboost sits
  above Vout, which makes the shifters' supply higher than these benches assume.
- The reservoir assumes a 0.5 pF hold cap.
- At the crossing corners ff_cold and ff_pwcs the whole run's hold error is 2.23% and 2.66%
  against the 2% of probe_error (doc/crossings.rst, section 4.4).
- With the 1 pF on the shifters' default node, the logic rail collapsing in 1x8 at 0 dBm fast
  and cold leaves the array in 1x8 on vboost at a peak of 99.0% of rating, until the dc default
  drops every line some 15 us later, which has not been run (section 3.8). An unsequenced reset
  at ss_cold leaves the array stuck at a Vout of about 0.7 V. A slower rail fall and the
  sequenced reset at the fast and cold condition have not been run.
