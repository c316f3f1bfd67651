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
 50 ohm --L(Q 15)--+-- rf ----------------------------------------+
                   |     |                                        |
               Cmatch  limiter    8 x jab_dickson + 7 x jab_swnet +-- vout --+------+-------+------+
                   |     |         ^ series and parallel lines      |        |      |       |      |
                  vss   vss        |                              boost    clamp  reservoir divider load
                            6 x jab_lshift (vdd to vout or vboost)  stages                t40 t22 t20
                                   ^ ser[2:0] par[2:0]                                     |   |   |
 clk 10 MHz, rst_n, force, dbn --> jab_ctrl <-- pg_raw -- jab_comp <-----------------------+   |   |
                                   | strobe, hold  <-- up_raw -- jab_comp <--- jab_hold -------+   |
                                   +--> pgood, cfg[1:0], kept               ^----------------------+
```

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`
and `signoff`, the sign-off command that judges the benches against the locked limits. Only
`SIGNOFF PASS`, the last line of a `signoff run`, is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`, which CI prints.

The whole-circuit run at the typical corner (10 us at 0 dBm, controller in d_cosim):

    make whole

The tests (the controller's Icarus testbench, the tests of the stress-pair generator, and
`signoff run signoff/jabrect.toml` with every bench at every corner):

    make test

`.ci/run` installs what is missing and calls `make test`.

## 4. Layout of the repository

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, leaf blocks and the levels above them |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | the row benches, with shared parts in `benches/common/` |
| `benches/design/` | design benches without a locked row, run by make targets |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the Icarus testbench, tool tests, planted faults and test cases |
| `tools/` | the generator of the stress bench's device list |
| `doc/` | the datasheet, the design review and the design records |
