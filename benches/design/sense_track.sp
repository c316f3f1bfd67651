* Jabrect sense_track: taps after reset, after a probe and on a ramp
* ------------------------------------------------------------------------------
* sense_track.sp  sensing path tracking, design bench
* ------------------------------------------------------------------------------
.include circuits/jab_sense.spice

* rails and reference
Vdd    vdd    0      dc {vdd}
Vrefs  vrefs  0      dc {vref}
Rref   vrefs  vref   20k

* Vout: step to 2 V at 0.3 us, 2.2 V during a probe at 4.5 us, back to 0 at 8 us,
* then up 0.3 V/us from 9 us, so 0.40 x Vout passes 0.6 V at 14 us
Vout   vout   0      pwl(0 0 0.3u 0 0.31u 2.0 4.5u 2.0 4.51u 2.2 8u 2.2 8.01u 0 9u 0 19u 3.0)

* strobe at 1.25 MHz, hold from 4 to 6 us and again from 16 us on the ramp
Vstr   strobe 0      pulse(0 {vdd} 400n 1n 1n 399n 800n)
Vhold  hold   0      pwl(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0 16u 0 16.001u {vdd})
Xs     vout 0 vdd vref strobe hold pg_raw up_raw jab_sense

.option method=gear reltol=1e-4
.csparam vddc = {vdd}
.csparam vrefc = {vref}
.control
save v(vout) v(xs.t40) v(xs.t22) v(xs.t20) v(xs.h22) v(pg_raw) v(up_raw) v(strobe) v(vref)
tran 2n 19u 0 10n

* time to 63% and settling to 2% after the step at 0.3 us
meas tran c40 when v(xs.t40)=0.504 rise=1
meas tran c22 when v(xs.t22)=0.2772 rise=1
meas tran c20 when v(xs.t20)=0.252 rise=1
let r40_us = (c40 - 0.3u) * 1e6
let r22_us = (c22 - 0.3u) * 1e6
let r20_us = (c20 - 0.3u) * 1e6
echo "step to 2 V, 63%: t40 $&r40_us us, t22 $&r22_us us, t20 $&r20_us us"
let w1 = (time gt 0.3u) * (time lt 4u)
let b40 = w1 * (abs(v(xs.t40) / 0.80 - 1) gt 0.02)
let b22 = w1 * (abs(v(xs.t22) / 0.44 - 1) gt 0.02)
let b20 = w1 * (abs(v(xs.t20) / 0.40 - 1) gt 0.02)
let s40_us = (vecmax(time * b40) - 0.3u) * 1e6
let s22_us = (vecmax(time * b22) - 0.3u) * 1e6
let s20_us = (vecmax(time * b20) - 0.3u) * 1e6
echo "step to 2 V, 2%: t40 $&s40_us us, t22 $&s22_us us, t20 $&s20_us us"

* the probe: held value against the tap before it, and the track back after it
meas tran t22_before find v(xs.t22) at=3.99u
meas tran h22_held find v(xs.h22) at=5.9u
let droop_mv = (h22_held - t22_before) * 1e3
echo "probe: held h22 moved $&droop_mv mV from 4 to 5.9 us"
let w2 = (time gt 6u) * (time lt 8u)
let bh = w2 * (abs(v(xs.h22) / 0.484 - 1) gt 0.02)
let sh_us = (vecmax(time * bh) - 6u) * 1e6
echo "after the probe: h22 $&sh_us us to within 2% of 0.22 x 2.2 V"

* ramp: tap lag and power-good edge
meas tran t_tap when v(xs.t40)=$&vrefc rise=1 from=9u
meas tran t_pg  when v(pg_raw)=0.54 rise=1 from=9u
meas tran tap_pg find v(xs.t40) at=t_pg
let lag_ns  = (t_tap - 14u) * 1e9
let edge_ns = (t_pg - 14u) * 1e9
let over_mv = (tap_pg - vrefc) * 1e3
echo "ramp: t40 crosses vref $&lag_ns ns after 0.4 Vout, pg_raw $&edge_ns ns after, tap $&over_mv mV over vref"

* ramp lag of each tap, hold tracking at 13 us and open at 18.4 us
* On a steady ramp each tap trails its share of Vout by a fixed time, the first
* moment of its response, which is the time constant that the probe's
* comparison sees.
let slope = 0.3e6
foreach tnow 13e-6 18.4e-6
  meas tran vo_now find v(vout) at=$tnow
  meas tran v40_now find v(xs.t40) at=$tnow
  meas tran v22_now find v(xs.t22) at=$tnow
  meas tran v20_now find v(xs.t20) at=$tnow
  meas tran vh_now find v(xs.h22) at=$tnow
  let lag40_ns = (0.40 * vo_now - v40_now) / (0.40 * slope) * 1e9
  let lag22_ns = (0.22 * vo_now - v22_now) / (0.22 * slope) * 1e9
  let lag20_ns = (0.20 * vo_now - v20_now) / (0.20 * slope) * 1e9
  let mismatch_pct = (v20_now / 0.20 - v22_now / 0.22) / vo_now * 100
  let track_ns = (v22_now - vh_now) / (0.22 * slope) * 1e9
  let t_us = $tnow * 1e6
  echo "ramp at $&t_us us: lag t40 $&lag40_ns ns, t22 $&lag22_ns ns, t20 $&lag20_ns ns, t20 against t22 $&mismatch_pct % of Vout, h22 behind t22 $&track_ns ns"
end

* the hold's own tap at its opening on the ramp
meas tran t22_open find v(xs.t22) at=16u
meas tran h22_open find v(xs.h22) at=16.05u
meas tran h22_late find v(xs.h22) at=16.7u
let open_pct = (h22_open - t22_open) / t22_open * 100
let late_pct = (h22_late - t22_open) / t22_open * 100
echo "hold opened on the ramp at 16 us: h22 against t22 $&open_pct % after 50 ns, $&late_pct % after 0.7 us"
.endc
.end
