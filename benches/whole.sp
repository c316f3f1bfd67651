* Jabrect whole: 10 us at 0 dBm, 20 pF with 100 kohm, controller in d_cosim
* ------------------------------------------------------------------------------
* whole.sp  whole circuit with the controller, from reset
* ------------------------------------------------------------------------------
.param pdbm = 0
.param rail = 1
.param trf  = 0

.include benches/common/rf_dut.spice

Cload  vout  0  20p
Rload  vout  0  100k

* clock, reset released at 0.5 us, static pins: no force, debounce depth 2
* The clock and reset reach only the controller, so they enter its bridge
* straight from their sources, without a buffer. rst_n is held over five clk
* edges, the controller's minimum, after which ser and parl are known.
Vclk     clk      0  pulse(0 {vdd} 49n 2n 2n 48n 100n)
Vrst     rst_n    0  pwl(0 0 499n 0 501n {vdd})
Vfen     fen_src  0  0
Vfc1     fc1_src  0  0
Vfc0     fc0_src  0  0
Vdb1     db1_src  0  0
Vdb0     db0_src  0  0

* into the controller
* One threshold, because a bridge output of x between two thresholds is a
* posedge to the Verilog clock and would double every count.
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+                            rise_delay=10p fall_delay=10p)
* An unknown output is driven low. Only ser and parl are unknown, over the
* first five clk edges, while the reset chain fills. A flop wakes high or low,
* and a mid-rail level would half-close the parallel NMOS with the rf on.
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef=0
+                            t_rise=200p t_fall=200p)
Ain      [clk rst_n pg_buf up_buf fen_src fc1_src fc0_src db1_src db0_src]
+        [d_clk d_rst_n d_pg d_up d_fen d_fc1 d_fc0 d_db1 d_db0]  to_digital

* controller, compiled by make build/jab_ctrl.vvp
Actrl    [d_clk d_rst_n d_pg d_up d_fen d_fc1 d_fc0 d_db1 d_db0]
+        [d_strobe d_hold d_ser2 d_ser1 d_ser0 d_parh2 d_parh1 d_parh0
+         d_parl2 d_parl1 d_parl0 d_pgood d_cfg1 d_cfg0 d_kept]  jab_ctrl_cosim
.model jab_ctrl_cosim d_cosim(simulation="ivlng" delay=10p
+                             sim_args=["$ROOT/build/jab_ctrl.vvp"])

* out of the controller
* The eleven control lines drive the IP through kit buffers on the logic rail;
* pgood, cfg and kept are only observed here, at the bridge's outputs.
Aout     [d_strobe d_hold d_ser2 d_ser1 d_ser0 d_parh2 d_parh1 d_parh0
+         d_parl2 d_parl1 d_parl0 d_pgood d_cfg1 d_cfg0 d_kept]
+        [a_strobe a_hold a_ser2 a_ser1 a_ser0 a_parh2 a_parh1 a_parh0
+         a_parl2 a_parl1 a_parl0 pgood   a_cfg1 a_cfg0 kept]  to_analog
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

* Looser charge tolerance than the other benches: with the default, 28% of the
* time points were rejected on small charges and the run took about an hour a
* corner. Over the first 3 us at tt this setting gave the same probe and kept
* times and a Vout 0.6 to 0.9% lower, in about 75% of the time (doc/top.rst,
* section 1.1). A lower Vout only makes power good later.
.option method=trap chgtol=3e-14 abstol=1e-10 vntol=1e-5
.csparam vdd = {vdd}

.control
save v(vout) v(pgood) v(kept) v(hold) v(ser0) v(ser1) v(ser2) v(parh0) v(parh1) v(parh2)
+    v(parl0) v(parl1) v(parl2)
+    v(xdut.xsense.h22) v(pg_raw) v(xdut.xsense.t40) v(vref)
+    v(strobe) v(xdut.xsense.t20) v(xdut.xsense.t22)
tran 70p 10u 0 70p
let half = vdd / 2

* power good
* No rise gives no value, which is a miss; the run still counts its kept steps.
let t_pgood = -1
meas tran t_pgood when v(pgood)=half rise=1
if t_pgood > 0
  let t_pgood_us = t_pgood * 1e6
  print t_pgood_us
else
  echo "power good did not rise within the run"
end

* kept steps
* A count from mean times length can land just under a whole number, so it is
* rounded before the loops below compare with it.
let kept_level = v(kept) gt half
let n_points   = length(kept_level)
let kept_edges = kept_level[1,n_points-1] - kept_level[0,n_points-2]
let kept_steps = floor(mean(kept_edges gt 0.5) * length(kept_edges) + 0.5)
print kept_steps

* each probe: start, held tap as a Vout, end, and whether it was kept
let hold_level = v(hold) gt half
let hold_edges = hold_level[1,n_points-1] - hold_level[0,n_points-2]
let probes     = floor(mean(hold_edges gt 0.5) * length(hold_edges) + 0.5)
let ends       = floor(mean(hold_edges lt -0.5) * length(hold_edges) + 0.5)
let k = 1
while k <= probes
  meas tran tp_on when v(hold)=half rise=$&k
  let tsample = tp_on + 100n
  meas tran held find v(xdut.xsense.h22) at=$&tsample
  meas tran vout_sample find v(vout) at=$&tp_on
  let held_vout = held / 0.22
  let start_us = tp_on * 1e6
  if k <= ends
    meas tran tp_off when v(hold)=half fall=$&k
    let end_us = tp_off * 1e6
  else
    let end_us = 10
  end
  echo "probe $&k from $&start_us us to $&end_us us, held tap $&held V (Vout $&held_vout V, $&vout_sample V at the sampling edge)"
  let k = k + 1
end
let k = 1
while k <= kept_steps
  meas tran tk when v(kept)=half rise=$&k
  let tk_us = tk * 1e6
  echo "kept step $&k at $&tk_us us"
  let k = k + 1
end
* each pg_raw edge: the 0.40 tap against vref
let pg_level = v(pg_raw) gt half
let pg_edges = pg_level[1,n_points-1] - pg_level[0,n_points-2]
let pg_rises = floor(mean(pg_edges gt 0.5) * length(pg_edges) + 0.5)
let pg_falls = floor(mean(pg_edges lt -0.5) * length(pg_edges) + 0.5)
let k = 1
while k <= pg_rises
  meas tran te when v(pg_raw)=half rise=$&k
  meas tran tap_edge find v(xdut.xsense.t40) at=$&te
  meas tran ref_edge find v(vref) at=$&te
  meas tran vout_edge find v(vout) at=$&te
  let te_us = te * 1e6
  echo "pg_raw rise $&k at $&te_us us, tap $&tap_edge V, vref $&ref_edge V, Vout $&vout_edge V"
  let k = k + 1
end
let k = 1
while k <= pg_falls
  meas tran te when v(pg_raw)=half fall=$&k
  meas tran tap_edge find v(xdut.xsense.t40) at=$&te
  meas tran ref_edge find v(vref) at=$&te
  let te_us = te * 1e6
  echo "pg_raw fall $&k at $&te_us us, tap $&tap_edge V, vref $&ref_edge V"
  let k = k + 1
end
meas tran vout_end avg v(vout) from=9.5u to=10u
echo "vout at 9.5 to 10 us $&vout_end V"
wrdata whole_trace.txt v(vout) v(pgood) v(ser0)+v(ser1)+v(ser2)

* strobes that jab_ctrl ignores and decides on, for the probe errors below
let probe_skip_first = 1
let probe_skip = 16
let probe_window = 6
.endc

.include benches/common/probe_err.spice
.end
