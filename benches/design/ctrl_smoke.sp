jab_ctrl d_cosim smoke run, no RF, comparators from bench sources
* ------------------------------------------------------------------------------
* ctrl_smoke.sp  controller through d_cosim with kit buffers
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Logic rail and bench sources
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vclk     clk_src  0  pulse(0 {vdd} 49n 2n 2n 48n 100n)
* rst_n low over five clk edges, the controller's minimum
Vrst     rst_src  0  pwl(0 0 499n 0 501n {vdd})

* Comparator stand-ins change 20 ns after a strobe's rising edge (1.05 us +
* k 0.8 us), as the latch output does. up_raw is high through the first probe
* and low from 9.87 us, so the first probe is kept and the second reverts.
Vpg      pg_src   0  pwl(0 0 1.869u 0 1.871u {vdd})
Vup      up_src   0  pwl(0 0 0.769u 0 0.771u {vdd} 9.869u {vdd} 9.871u 0)

* static pins: not forced, minimum debounce depth
Vfen     fen_src  0  0
Vfc1     fc1_src  0  0
Vfc0     fc0_src  0  0
Vdb1     db1_src  0  0
Vdb0     db0_src  0  0

* ------------------------------------------------------------------------------
* Into the controller: kit buffer on the logic rail, then adc_bridge
* ------------------------------------------------------------------------------
Xb_clk   clk      clk_src  vdd 0  sg13g2_buf_1
Xb_rst   rst_n    rst_src  vdd 0  sg13g2_buf_1
Xb_pg    pg_raw   pg_src   vdd 0  sg13g2_buf_1
Xb_up    up_raw   up_src   vdd 0  sg13g2_buf_1

* One threshold, because a bridge output of x between two thresholds is a
* posedge to the Verilog clock and would double every count.
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+                            rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                            t_rise=200p t_fall=200p)

Ain      [clk rst_n pg_raw up_raw fen_src fc1_src fc0_src db1_src db0_src]
+        [d_clk d_rst_n d_pg d_up d_fen d_fc1 d_fc0 d_db1 d_db0]  to_digital

* ------------------------------------------------------------------------------
* Controller, compiled by make build/jab_ctrl.vvp
* ------------------------------------------------------------------------------
Actrl    [d_clk d_rst_n d_pg d_up d_fen d_fc1 d_fc0 d_db1 d_db0]
+        [d_strobe d_hold d_ser2 d_ser1 d_ser0 d_parh2 d_parh1 d_parh0
+         d_parl2 d_parl1 d_parl0 d_pgood d_cfg1 d_cfg0 d_kept]  jab_ctrl_cosim
.model jab_ctrl_cosim d_cosim(simulation="ivlng" delay=10p
+                             sim_args=["$ROOT/build/jab_ctrl.vvp"])

* ------------------------------------------------------------------------------
* Out of the controller: dac_bridge, then kit buffer on the logic rail
* ------------------------------------------------------------------------------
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

* loads: the strobe line to both comparators, a shifter or buffer input on each switch line
Xw_str   strobe   0  cparasitic c=8f
Xw_hold  hold     0  cparasitic c=5f
Xw_ser2  ser2     0  cparasitic c=5f
Xw_ser1  ser1     0  cparasitic c=5f
Xw_ser0  ser0     0  cparasitic c=5f
Xw_parh2 parh2    0  cparasitic c=5f
Xw_parh1 parh1    0  cparasitic c=5f
Xw_parh0 parh0    0  cparasitic c=5f
Xw_parl2 parl2    0  cparasitic c=5f
Xw_parl1 parl1    0  cparasitic c=5f
Xw_parl0 parl0    0  cparasitic c=5f

.csparam vdd = {vdd}

.control
save v(strobe) v(hold) v(ser0) v(ser1) v(parh0) v(parh1) v(parl0) v(parl1) v(pgood) v(cfg0) v(cfg1) v(kept)
tran 5n 52u

let half = vdd / 2

* reset state after five clk edges, where an unknown line would sit at mid-rail
meas tran rst_ser0 find v(ser0) at=0.48u
meas tran rst_parh0 find v(parh0) at=0.48u
meas tran rst_parl0 find v(parl0) at=0.48u
meas tran rst_hold find v(hold) at=0.48u
meas tran rst_cfg0 find v(cfg0) at=0.48u

* strobe
meas tran t_str1 when v(strobe)=half rise=2
meas tran t_str2 when v(strobe)=half rise=12
let strobe_period_ns = (t_str2 - t_str1) / 10 * 1e9
let strobe_mhz = 1e-6 / ((t_str2 - t_str1) / 10)

* first probe: hold, then parl, ser and parh of class 4
meas tran t_hold1 when v(hold)=half rise=1
meas tran t_parl0 when v(parl0)=half rise=1
meas tran t_ser0  when v(ser0)=half rise=1
meas tran t_parh0 when v(parh0)=half rise=1
let t_first_probe_us = t_hold1 * 1e6
let split_dead_ns    = (t_ser0 - t_parl0) * 1e9
let split_dead2_ns   = (t_parh0 - t_ser0) * 1e9
let hold_lead_ns     = (t_parl0 - t_hold1) * 1e9

* kept step
meas tran t_kept1 when v(kept)=half rise=1
meas tran t_kept1_end when v(kept)=half fall=1
meas tran t_pgood when v(pgood)=half rise=1
meas tran cfg0_kept find v(cfg0) at=8u
let t_kept_us      = t_kept1 * 1e6
let kept_width_ns  = (t_kept1_end - t_kept1) * 1e9
let t_pgood_us     = t_pgood * 1e6

* second probe, up to 2x4 and back: parh, ser, parl of class 26
meas tran t_hold2 when v(hold)=half rise=2
meas tran t_parh1_off when v(parh1)=half fall=1
meas tran t_ser1_off  when v(ser1)=half fall=1
meas tran t_parl1_off when v(parl1)=half fall=1
meas tran t_hold2_end when v(hold)=half fall=2
let t_second_probe_us = t_hold2 * 1e6
let t_revert_us       = t_parh1_off * 1e6
let join_dead_ns      = (t_ser1_off - t_parh1_off) * 1e9
let join_dead2_ns     = (t_parl1_off - t_ser1_off) * 1e9
let tracking_us       = (t_hold2 - t_kept1) * 1e6

* end state: 4x2, cfg 01
meas tran end_ser0 find v(ser0) at=51.9u
meas tran end_parh0 find v(parh0) at=51.9u
meas tran end_parl0 find v(parl0) at=51.9u
meas tran end_ser1 find v(ser1) at=51.9u
meas tran end_parh1 find v(parh1) at=51.9u
meas tran end_parl1 find v(parl1) at=51.9u
meas tran end_cfg0 find v(cfg0) at=51.9u
meas tran end_cfg1 find v(cfg1) at=51.9u

* kept pulses over the run
let kept_level = v(kept) gt half
let n_points   = length(kept_level)
let kept_edges = kept_level[1,n_points-1] - kept_level[0,n_points-2]
let kept_steps = mean(kept_edges gt 0.5) * length(kept_edges)
let reset_8x1  = (rst_ser0 lt half) and (rst_parh0 lt half) and (rst_parl0 lt half) and (rst_hold lt half) and (rst_cfg0 lt half)
let end_4x2    = (end_ser0 gt half) and (end_parh0 gt half) and (end_parl0 gt half) and (end_ser1 lt half) and (end_parh1 lt half) and (end_parl1 lt half) and (end_cfg0 gt half) and (end_cfg1 lt half)
let cfg_after_keep = cfg0_kept gt half

echo "reset_8x1 = $&reset_8x1"
echo "strobe_period_ns = $&strobe_period_ns"
echo "strobe_mhz = $&strobe_mhz"
echo "t_first_probe_us = $&t_first_probe_us"
echo "hold_lead_ns = $&hold_lead_ns"
echo "split_dead_ns = $&split_dead_ns"
echo "split_dead2_ns = $&split_dead2_ns"
echo "t_pgood_us = $&t_pgood_us"
echo "t_kept_us = $&t_kept_us"
echo "kept_width_ns = $&kept_width_ns"
echo "cfg_after_keep = $&cfg_after_keep"
echo "tracking_us = $&tracking_us"
echo "t_second_probe_us = $&t_second_probe_us"
echo "t_revert_us = $&t_revert_us"
echo "join_dead_ns = $&join_dead_ns"
echo "join_dead2_ns = $&join_dead2_ns"
echo "end_4x2 = $&end_4x2"
echo "kept_steps = $&kept_steps"
.endc

.end
