* Jabrect trip_up: climb trip error at the 0.20 tap against the held 0.22 tap
* ------------------------------------------------------------------------------
* trip_up.sp  climb trip from a held 1.5 V
* ------------------------------------------------------------------------------

* strobe 1.25 MHz, rising at 0.4 us + k 0.8 us, with logic-gate edges through the kit buffer
* Both a 2 ns and a 0.1 ns edge stopped a few samples on 'timestep too small' in the buffer's first
* stage; 0.5 ns runs through.
Vclk   csrc  0     pulse 0 {vdd} 0.4u 0.5n 0.5n 0.3995u 0.8u
Rclk   csrc  cin   1k
Xw_cin cin   0     cparasitic c=2f
Xbclk  strobe cin  vdd   0     sg13g2_buf_1
Xw_str strobe 0    cparasitic c=8f
Vdd    vdd   0     dc {vdd}

* Vout through a 10 kohm source, held at 1.5 V, then from 6 mV below the trip at the tap 1 mV per strobe
* The corners sit between strobe edges.
Vsrc   vsrc  0     pwl 0u 1.5 1.4u 1.5 1.8u 1.62 16.6u 1.7125
Rsrc   vsrc  vout  10k
Xw_out vout  0     cparasitic c=60f

* reference 0.6 V through 10 kohm
Vref   rsrc  0     dc {vref}
Rref   rsrc  vref  10k
Xw_ref vref  0     cparasitic c=10f

* hold opens at 0.2 us, through the kit buffer
Vhld   hsrc  0     pwl 0 0 0.2u 0 0.2001u {vdd}
Rhld   hsrc  hin   1k
Xbhld  hld   hin   vdd   0     sg13g2_buf_1
* divider, hold and the climb comparator
Xdiv   vout  0     t40   t22   t20   jab_divider
Xhold  t22   h22   hld   vdd   0     jab_hold
Xcup   t20   h22   strobe up   vdd   0     jab_comp
* power-good comparator, strobed with it
Xcpg   t40   vref  strobe pg   vdd   0     jab_comp
Xbup   upbuf up    vdd   0     sg13g2_buf_1
Xw_t40 t40   0     cparasitic c=4f
Xw_t22 t22   0     cparasitic c=4f
Xw_t20 t20   0     cparasitic c=4f
Xw_h22 h22   0     cparasitic c=3f

.csparam vdd_c = {vdd}
.csparam vref_c = {vref}
* Gear, because trap rings undamped from step to step on the latch's stiff nodes.
.option method=gear reltol=1e-4
.control
save v(vout) v(t20) v(h22) v(up) v(strobe)
tran 100n 16.6u 0 20n
* kickback, peak deviation of both gates over one strobe with Vout still
meas tran pmax max v(t20) from=0.395u to=1.195u
meas tran pmin min v(t20) from=0.395u to=1.195u
meas tran nmax max v(h22) from=0.395u to=1.195u
meas tran nmin min v(h22) from=0.395u to=1.195u
let kick_p = (pmax-pmin)*1e3
let kick_n = (nmax-nmin)*1e3
echo "kick_inp_mv = $&kick_p"
echo "kick_inn_mv = $&kick_n"

* trip at the first strobe whose decision reads high
* The comparator must still read low before the window opens.
meas tran vpre find v(up) at=1.9u
if vpre gt 0.5*vdd_c
  echo "tripped before the window, error out of range"
  quit 1
end
let vhalf = 0.5*vdd_c
meas tran tout when v(up)=$&vhalf rise=1 from=1.9u
let kedge = floor((tout-0.4u)/0.8u)
let tedge = 0.4u + kedge*0.8u + 0.1n
* A trip on the first ramp strobe means the window was too narrow, so the run fails.
if tedge lt 2.0u+0.4u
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
meas tran vh0 find v(h22) at=0.15u
meas tran vh1 find v(h22) at=1.35u
let step_mv = (vh1-vh0)*1e3
echo "hold_step_mv = $&step_mv"
.endc
.end
