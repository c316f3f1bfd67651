# Jabrect

Jabrect is a 915 MHz RF energy-harvesting front end for battery-free UHF sensor tags in IHP
SG13G2. Eight single-stage Dickson rectifiers share one rf node, and switch networks on their dc
side regroup them as 8x1, 4x2, 2x4 or 1x8 (stages in series by groups in parallel), so that the
array stays efficient over a wide input range. A perturb-and-observe controller picks the grouping
from the output voltage. With both rails at zero the switch network falls into 8x1, so the array
starts from RF alone. The IP delivers 1.0 V into 1 Mohm from -10 dBm.

## 1. Block diagram

The diagram below shows the analog blocks and the controller. Each block is one SPICE subcircuit
in `circuits/`, and the controller is `rtl/jab_ctrl.sv`.

```
 50 ohm --L(Q 15)--+-- rf ---------------------------------------------+
 L off-chip              |       |                                     |
                      limiter  jab_boost (vboost)   jab_array: 8 x jab_dickson + 7 x jab_swnet
                         |       |                     ^ ser, parh (vboost), parl (vdd)  |
                        vss      |                     |                                 +-- vout --+------+-------+------+
                                 +--> 6 x jab_lshift + 3 x kit buffer                               |      |       |      |
                                        ^ ser[2:0] parh[2:0] parl[2:0]                            clamp reservoir divider load
 clk 10 MHz, rst_n, force, dbn --> jab_ctrl <-- pg_raw -- jab_comp <-------------------------------------------- t40 |
                                   | strobe, hold  <-- up_raw -- jab_comp <--- jab_hold <--------------------------- t22 |
                                   +--> pgood, cfg[1:0], kept             ^------------------------------------------- t20
```

## 2. Results

The datasheet, doc/datasheet.rst, gives every row at every corner with its margin, its source
(model, schematic or extracted) and its run, the crossings' worst figures, the main curves and the
unmet rows. The table below gives each row of the specification at the three corners (tt, and ss_cold and
ff_hot, both at 928 MHz), from the clean-clone CI runs of commits 51b1ac0 and 84d2099 (`.ci/run`
with an empty HOME, 23 December 2026, 41.3 and 42.3 minutes on 8 cores, the same figures except
core_vout_2x4, whose bench gained a node shunt in 84d2099), on the design as it lands (70 nH match, first
probe at 3.85 us, staged reset). Every transistor figure is from the drawn rectifier core's
extracted layout, with the other blocks from their schematics; signoff labels the rows
"schematic" because those blocks are. Rows that are unmet or not built are listed with their
reasons in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| sens_2x4, Vout at -10 dBm into 1 Mohm | at least 1.0 V | 1.586 V | 1.413 V | 1.855 V | met |
| core_vout_2x4, drawn core alone (signoff/jab_core.toml) | at least 1.0 V | 1.538 V | 1.340 V | 1.845 V | met |
| sens_m15, Vout at -15 dBm (stretch) | at least 1.0 V | 0.456 V | 0.118 V | 0.949 V | unmet, gates nothing |
| eff_m5, efficiency at -5 dBm | at least 10% | 19.5% | 17.2% | 22.7% | met |
| eff_m5_stretch | at least 20% | 19.5% | 17.2% | 22.7% | met at ff_hot only, gates nothing |
| startup_8x1, time to 1.0 V | at most 5 us | 3.18 us | 3.60 us | 3.38 us | met |
| cold_start, time to 1.0 V | at most 5 us | 2.81 us | 2.88 us | 3.09 us | met |
| cold_start_8x1 (project row), highest ser or parh line at 1.0 V | at most 0.3 V | 0.044 V | 0.041 V | 0.045 V | met |
| vout_max | at most 3.0 V | 2.261 V | 2.165 V | 2.085 V | met |
| device_stress | at most 100% | 92.8% | 91.2% | 93.4% | met |
| lshift_hold | at most 1.0 V | 0.75 V | 0.85 V | 0.60 V | met |
| clamp_stability | at least 45 deg | 69.7 deg | 69.8 deg | 72.8 deg | met |
| trip_pgood, 3 sigma band of 30 samples | -30 to 30 mV | -2.1 to 10.1 mV | -0.4 to 10.1 mV | -3.4 to 10.2 mV | met |
| trip_climb, 3 sigma band of 30 samples | -12 to 12 mV | -0.4 to 10.0 mV | 1.3 to 9.9 mV | -3.8 to 11.7 mV | met |
| overhead_analog, at the settled 0 dBm state | at most 8 uW | 1.61 uW | | | met (typical corner only) |
| main_pgood_tt and main_pgood, power good | at most 10 us | 7.05 us | 7.05 us | 6.25 us | met |
| main_kept_tt and main_kept, kept steps | at least 1 | 1 | 1 | 1 | met |
| probe_error (project row), worse of the hold and lag errors | at most 2% | 1.80% | 1.91% | 0.67% | met |
| power_ratio, settled grouping over 8x1 at 0 dBm into 10 kohm (transistors) | at least 1.5 | 8.59 | 8.24 | 15.7 | met |
| model_2x4_m10, model against transistors at -10 dBm in 2x4 | at most 8% | 10.1% | 0.23% | 0.07% | unmet at tt |
| model_settled_0, the same at 0 dBm in the settled grouping | at most 8% | 19.9% | 20.3% | 14.7% | unmet |
| overhead_logic, controller power from the flow's report | at most 8 uW | 5.76 uW | | | met (typical corner only) |
| overhead_uw (goal), overhead_analog plus overhead_logic | at most 8 uW | 7.37 uW | | | met |
| flow_violations, DRC violations after routing | 0 | 0 | | | met |
| flow_setup and flow_hold, worse slack at slow and fast, 5% derate | at least 0 ns | 76.33 and 0.143 ns | | | met |
| logic_bench and logic_reset, failures and unknown outputs after reset | 0 | 0 and 0 | | | met |

The planted fault lshift_default_swapped_lines is caught by cold_start_8x1; the same patch aimed
at cold_start is a listed miss (the patched array wakes as 1x8 and starts sooner). The CI run's
bench minutes are in doc/top.rst, section 4.10.

The clean-clone CI runs of 7341586 and 31f3f67 (24 December 2026, 59.1 and 61.9 minutes on 8
cores, 395.8 and 370.6 CPU-minutes, rc 0, SIGNOFF OPEN for jabrect and PASS for jab_core,
doc/top.rst, section 4.12) printed every figure of this table, the controller's rows included.

The model rows are from the clean-clone CI run of 26942a5 (24 December 2026, 53 minutes on 8
cores, rc 0, SIGNOFF OPEN for jabrect and PASS for jab_core, doc/top.rst, section 4.11), which
printed the other rows' figures unchanged; the model and its record are in doc/model.rst, and its
planted fault match_r_decimal is caught by startup_8x1.

The drawn core passes DRC and LVS in `signoff/jab_core.toml`, the main configuration matches its merged extraction with the schematic (layout and extracted keys), and every configuration now
simulates it from its extraction; the match lost its on-chip shunt, because the drawn core's own
capacitance fills the tank (doc/rect.rst, section 3.6). The controller's rows come from
`make rtl-bench` (the controller around the real-number model in Icarus, and its reset test) and
`make flow` (the kit's stock OpenROAD flow on one core), both on 24 December 2026 on the
clock-gated controller (doc/ctrl.rst, section 3.3, and doc/flow.rst, section 4); the flow's
figures are from the routed netlist with its extracted parasitics. Clock gating of the reset
stages and of every register that waits took the controller from 22.9 to 5.76 uW (doc/flow.rst,
section 5). The planted logic fault ctrl_ser_early, which moves the series line one clock edge
early, is caught by logic_bench. The crossing
corners (ss_hot, ff_cold, ss_pbcs, ff_pwcs) and the lower band edge are recorded in
doc/crossings.rst, from `signoff sim` runs of 23 December 2026 on the extracted core with the
70 nH match: every row bench ran there, whole included. They miss startup_8x1 (5.35 us) and
cold_start (5.07 us) at ff_pwcs, probe_error at ff_cold (2.23%) and ff_pwcs (2.66%), and
overhead prints no figure at ff_cold; each is listed in `signoff/pending`.

## 3. Use

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator (for the real-number
model's bench), Magic, Netgen, KLayout, Yosys and OpenROAD with the stock flow scripts under
`FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT` and `signoff`, the sign-off command that judges the benches against the locked limits. Only
`SIGNOFF PASS`, the last line of a `signoff run`, is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`, which CI prints.

The whole-circuit run at the typical corner (10 us at 0 dBm, controller in d_cosim, about 21
minutes on one core):

    make whole

The tests (the controller's Icarus testbench, the tests of the project's measurements, the drawn
core's Magic script and its extraction, which every bench simulates, `signoff run
signoff/jabrect.toml` with every bench at every corner, the controller's bench around the model
and its flow included, and `signoff run signoff/jab_core.toml` with the core's DRC, LVS,
extraction and row):

    make test

`.ci/run` installs what is missing and calls `make test`.

The model's -10 to 0 dBm staircase at each corner (outside CI, about 25 minutes on three
cores; its plot needs matplotlib, `pip install matplotlib`):

    make staircase

The controller's bench around the model and its reset test (about 3 minutes), the kit's flow on
the controller (about 3 minutes on one core, into `build/flow`), and the datasheet's plots (from
`make whole` and the model bench's tt parameter file, with matplotlib):

    make rtl-bench
    make flow
    make datasheet-plots

## 4. Layout of the repository

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, leaf blocks and the levels above them |
| `rtl/` | the controller and its d_cosim wrapper |
| `flow/` | the controller's configuration, constraints and scripts for the kit's OpenROAD flow |
| `benches/` | the row benches, with shared parts in `benches/common/` and the controller's benches in `benches/rtl/` |
| `benches/design/` | design benches without a locked row, run by make targets |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the Icarus testbench, tool tests, planted faults and test cases |
| `layout/` | the Magic script that draws the rectifier core |
| `model/` | the real-number model and its bench around the controller |
| `tools/` | the generator of the stress bench's device list, the model, rtl and flow benches, the staircase record and the datasheet's plots |
| `doc/` | the datasheet, the design review and the design records |
