* Jabrect lshift: lowest supply at which a shifter follows and holds
* ------------------------------------------------------------------------------
* lshift.sp  class 1357 series shifter, vboost swept down
* ------------------------------------------------------------------------------

* logic rail, input through the kit buffer as the controller drives it
Vdd    vdd   0     dc {vdd}
Vin    src   0     pwl 0 0 0.3u 0 0.302u {vdd} 1.3u {vdd} 1.302u 0 2.3u 0 2.302u {vdd} 3.3u {vdd} 3.302u 0 4.3u 0 4.302u {vdd} 5.3u {vdd} 5.302u 0 6.3u 0 6.302u {vdd} 7.3u {vdd} 7.302u 0 8.3u 0 8.302u {vdd} 9.3u {vdd} 9.302u 0 10.3u 0 10.3u {vdd} 11.3u {vdd} 11.3u 0 12.3u 0 12.3u {vdd} 13.3u {vdd} 13.3u 0 14.3u 0 14.3u {vdd} 15.3u {vdd} 15.3u 0 16.3u 0 16.3u {vdd} 17.3u {vdd} 17.3u 0 18.3u 0 18.3u {vdd} 19.3u {vdd} 19.3u 0 20.3u 0 20.3u {vdd} 21.3u {vdd} 21.3u 0 22.3u 0 22.3u {vdd} 23.3u {vdd} 23.3u 0 24.3u 0 24.3u {vdd} 25.3u {vdd} 25.3u 0 26.3u 0 26.3u {vdd} 27.3u {vdd} 27.3u 0 28.3u 0 28.3u {vdd} 29.3u {vdd} 29.3u 0 30.3u 0 30.3u {vdd} 31.3u {vdd} 31.3u 0 32.3u 0 32.3u {vdd} 33.3u {vdd} 33.3u 0 34.3u 0 34.3u {vdd} 35.3u {vdd} 35.3u 0 36.3u 0 36.3u {vdd} 37.3u {vdd} 37.3u 0 38.3u 0 38.3u {vdd} 39.3u {vdd} 39.3u 0 40.3u 0 40.3u {vdd} 41.3u {vdd} 41.3u 0
Rin    src   ina   1k
Xbin   in    ina   vdd   0     sg13g2_buf_1
Xw_in  in    0     cparasitic c=5f

* supply staircase, 1.50 V down to 0.50 V in 50 mV steps of 2 us
* The figure keeps the row's name, vout_min_v, though the supply is vboost.
Vbst   vsrc  0     pwl 0 1.500 1.95u 1.500 2u 1.450 3.95u 1.450 4u 1.400 5.95u 1.400 6u 1.350 7.95u 1.350 8u 1.300 9.95u 1.300 10u 1.250 11.95u 1.250 12u 1.200 13.95u 1.200 14u 1.150 15.95u 1.150 16u 1.100 17.95u 1.100 18u 1.050 19.95u 1.050 20u 1.000 21.95u 1.000 22u 0.950 23.95u 0.950 24u 0.900 25.95u 0.900 26u 0.850 27.95u 0.850 28u 0.800 29.95u 0.800 30u 0.750 31.95u 0.750 32u 0.700 33.95u 0.700 34u 0.650 35.95u 0.650 36u 0.600 37.95u 0.600 38u 0.550 39.95u 0.550 40u 0.500
Rbst   vsrc  vboost 1k
Xw1    vboost 0    cparasitic c=20f

* junction nodes from the supply
XRm1   vboost hi    0  rhigh  w=0.5u  l=100u
XRm2   hi    lo    0  rhigh  w=0.5u  l=10u
XRm3   lo    0     0  rhigh  w=0.5u  l=100u

* shifter and its gate load, the heaviest one: the four class 1357 junctions
* with their parallel switches off
Xdut   in    vdd   vboost 0    ser   serb  jab_lshift
Xj1    hi    lo    vboost 0    ser   serb  vboost  0  jab_swnet
Xj3    hi    lo    vboost 0    ser   serb  vboost  0  jab_swnet
Xj5    hi    lo    vboost 0    ser   serb  vboost  0  jab_swnet
Xj7    hi    lo    vboost 0    ser   serb  vboost  0  jab_swnet
Xw2    ser   0     cparasitic c=20f
Xw3    serb  0     cparasitic c=20f

.option method=gear reltol=1e-4
.control
save v(vboost) v(ser) v(serb)
tran 2n 42u
* Each level must follow high, hold, follow low and hold. The first failing level ends the sweep.
let vmin = 0
let ok = 1
let k = 0
while k lt 21
  let th = k*2e-06 + 1.25e-6
  let tl = k*2e-06 + 1.95e-6
  meas tran vo_h find v(vboost) at=$&th
  meas tran sh find v(ser) at=$&th
  meas tran sbh find v(serb) at=$&th
  meas tran sl find v(ser) at=$&tl
  meas tran sbl find v(serb) at=$&tl
  let pass = (sh gt 0.9*vo_h) and (sbh lt 0.1*vo_h) and (sl lt 0.1*vo_h) and (sbl gt 0.9*vo_h)
  if ok and pass
    let vmin = 1.5 - 0.05*k
  else
    let ok = 0
  end
  let k = k + 1
end
if vmin = 0
  echo "lshift fails at every supply level"
  quit 1
end
echo "vout_min_v = $&vmin"
echo "levels_swept_to_v = 0.5"
.endc
.end
