* Jabrect support_coldramp: class 1357 line drivers, supply 0 to 1.5 V in 100 ms, no logic rail
* ------------------------------------------------------------------------------
* support_coldramp.sp  power-up default on a slow supply ramp
* ------------------------------------------------------------------------------

* logic rail held at 0 V, the cold case
Vdd    vdd   0     dc {0*vdd}
Vin    in    0     dc {0*vdd}
Rin    in    ina   1k

* supply ramp through 1 kohm, vboost and Vout taken as one node
Vsrc   src   0     pwl 0 0 100m 1.5
Rsrc   src   vout  1k
Xw1    vout  0     cparasitic c=20f

* junction nodes from the supply
XRm1   vout  hi    0  rhigh  w=0.5u  l=100u
XRm2   hi    lo    0  rhigh  w=0.5u  l=10u
XRm3   lo    0     0  rhigh  w=0.5u  l=100u

* the three lines of class 1357 with their four junctions
Xser   ina   vdd   vout  0     ser   serb  jab_lshift
Xparh  ina   vdd   vout  0     parh  parhb jab_lshift
Xparl  parl  ina   vdd   0     sg13g2_buf_1
Xj1    hi    lo    vout  0     ser   serb  parhb  parl  jab_swnet
Xj3    hi    lo    vout  0     ser   serb  parhb  parl  jab_swnet
Xj5    hi    lo    vout  0     ser   serb  parhb  parl  jab_swnet
Xj7    hi    lo    vout  0     ser   serb  parhb  parl  jab_swnet

.option method=gear reltol=1e-4
.control
save v(vout) v(ser) v(serb) v(parh) v(parhb) v(parl)
tran 0.0001 0.1

* A line is in its default state when out is under 25% and outb over 75% of the supply
* (parl under 25%), checked at 0.7, 1.0 and 1.5 V. The highest out level, as a share of
* the supply, is printed beside it.
let ok = 1
let worst = 0
foreach frac 0.4667 0.6667 0.9999
  let tm = $frac*0.1
  meas tran vo find v(vout) at=$&tm
  meas tran s find v(ser) at=$&tm
  meas tran sb find v(serb) at=$&tm
  meas tran h find v(parh) at=$&tm
  meas tran hb find v(parhb) at=$&tm
  meas tran l find v(parl) at=$&tm
  let good = (s lt 0.25*vo) and (sb gt 0.75*vo) and (h lt 0.25*vo) and (hb gt 0.75*vo) and (l lt 0.25*vo)
  let share = s/vo
  if h/vo gt share
    let share = h/vo
  end
  if l/vo gt share
    let share = l/vo
  end
  if share gt worst
    let worst = share
  end
  if not good
    let ok = 0
  end
end
meas tran ser_end find v(ser) at=0.1
meas tran parh_end find v(parh) at=0.1
echo "default_ok = $&ok"
echo "out_max_frac = $&worst"
echo "ser_end_v = $&ser_end"
echo "parh_end_v = $&parh_end"
.endc
.end
