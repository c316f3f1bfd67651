* trip_up  climb trip error at the 0.20 tap, held 0.22 tap

* strobe 1.25 MHz, rising at 0.4 us + k 0.8 us, through the kit buffer
Vclk   csrc  0     pulse 0 {vdd} 0.4u 1n 1n 0.399u 0.8u
Rclk   csrc  cin   1k
Xbclk  strobe cin  vdd   0     sg13g2_buf_1
Xw_str strobe 0    cparasitic c=8f
Vdd    vdd   0     dc {vdd}

* Vout through a 10 kohm source, held at 1.5 V, then 2 mV per strobe at the tap, 1 mV within 6 mV of the trip
Vsrc   vsrc  0     pwl 0u 1.5 2u 1.5 2.4u 1.58 6u 1.625 14.8u 1.68 18u 1.72
Rsrc   vsrc  vout  10k
Xw_out vout  0     cparasitic c=60f

* reference 0.6 V through 10 kohm
Vref   rsrc  0     dc {vref}
Rref   rsrc  vref  10k
Xw_ref vref  0     cparasitic c=10f

* hold opens at 1.0 us with a 2 ns edge, through the kit buffer
Vhld   hsrc  0     pwl 0 0 1u 0 1.002u {vdd}
Rhld   hsrc  hin   1k
Xbhld  hld   hin   vdd   0     sg13g2_buf_1
* divider, hold and the climb comparator
Xdiv   vout  0     t40   t22   t20   jab_divider
Xhold  t22   h22   hld   vdd   0     jab_hold
Xcup   t20   h22   strobe up   vdd   0     jab_comp
* power-good comparator, its input caps only
XCpg   t40   0     cap_cmim  w=16u  l=16u
XCpr   vref  0     cap_cmim  w=16u  l=16u
Xbup   upbuf up    vdd   0     sg13g2_buf_1
Xw_t40 t40   0     cparasitic c=4f
Xw_t22 t22   0     cparasitic c=4f
Xw_t20 t20   0     cparasitic c=4f
Xw_h22 h22   0     cparasitic c=3f

.csparam vdd_c = {vdd}
.csparam vref_c = {vref}
.option method=gear reltol=1e-4
.control
save v(vout) v(t20) v(h22) v(up) v(strobe)
tran 100n 18.4u 0 20n
* kickback, peak deviation of both gates over one strobe with Vout still
meas tran pmax max v(t20) from=1.2u to=2.0u
meas tran pmin min v(t20) from=1.2u to=2.0u
meas tran nmax max v(h22) from=1.2u to=2.0u
meas tran nmin min v(h22) from=1.2u to=2.0u
let kick_p = (pmax-pmin)*1e3
let kick_n = (nmax-nmin)*1e3
echo "kick_inp_mv = $&kick_p"
echo "kick_inn_mv = $&kick_n"

* trip at the first strobe whose decision reads high
* The comparator must still read low before the window opens.
meas tran vpre find v(up) at=3.5u
if vpre gt 0.5*vdd_c
  echo "tripped before the window, error out of range"
  quit 1
end
let vhalf = 0.5*vdd_c
meas tran tout when v(up)=$&vhalf rise=1 from=3.6u
let kedge = floor((tout-0.4u)/0.8u)
let tedge = 0.4u + kedge*0.8u + 2n
* A trip on the first ramp strobe means the window was too narrow, so the run fails.
if tedge lt 3.6u+0.8u
  echo "trip at the first strobe of the window, error out of range"
  quit 1
end
meas tran vtrip find v(vout) at=$&tedge
let err = (0.2*vtrip - 0.22*1.5)*1e3
echo "err_mv = $&err"
echo "trip_vout_v = $&vtrip"
* offset at the gates and tap lag behind Vout, for diagnosis
meas tran gp find v(t20) at=$&tedge
meas tran gn find v(h22) at=$&tedge
let gate_mv = (gp-gn)*1e3
let lag_mv = err - ((gp - 0.22*1.5) *1e3)
echo "gate_offset_mv = $&gate_mv"
echo "tap_lag_mv = $&lag_mv"
meas tran vh0 find v(h22) at=0.95u
meas tran vh1 find v(h22) at=2.0u
let step_mv = (vh1-vh0)*1e3
echo "hold_step_mv = $&step_mv"
.endc
.end
