* ------------------------------------------------------------------------------
* fieldloss.spice  class 1357 line drivers through a field loss from 1x8
* ------------------------------------------------------------------------------
* Included by the support_fieldloss decks, which set vlow, the supply reached
* while the field is gone. The logic rail does not return. vboost and Vout are
* taken as one node here, the shifters' supply.

* logic rail and commands fall together at 1 us and stay down
Vdd    vdd   0     pwl 0 {vdd} 1u {vdd} 1.1u 0
Vin    src   0     pwl 0 {vdd} 1u {vdd} 1.1u 0
Rin    src   ina   1k

* supply sags to vlow while the field is gone, then returns to 1.5 V
Vsrc   vsrc  0     pwl 0 1.5 1u 1.5 3u {vlow} 4u {vlow} 10u 1.5
Rsrc   vsrc  vout  1k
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
.csparam vlow = {vlow}

.control
save v(vout) v(ser) v(serb) v(parh) v(parhb) v(parl)
tran 1n 10u

* 1x8 before the loss
meas tran s_on find v(ser) at=0.9u
meas tran h_on find v(parh) at=0.9u
meas tran l_on find v(parl) at=0.9u
echo "before the loss: ser $&s_on V, parh $&h_on V, parl $&l_on V"

* time from the loss to each shifted line under 25% of the supply
let ser_excess  = v(ser) - 0.25*v(vout)
let parh_excess = v(parh) - 0.25*v(vout)
let t_ser = -1
let t_parh = -1
meas tran t_ser when ser_excess=0 fall=1 td=1.1u
meas tran t_parh when parh_excess=0 fall=1 td=1.1u
if (t_ser > 0) and (t_parh > 0)
  let ser_low_us = (t_ser - 1u) * 1e6
  let parh_low_us = (t_parh - 1u) * 1e6
  echo "ser low $&ser_low_us us and parh low $&parh_low_us us after the loss"
else
  echo "a shifted line did not fall within the run"
end

* default on the way back up, as in support_coldramp
let ok = 1
foreach level 0.7 1.0 1.5
  let lv = $level
  if lv le vlow
    continue
  end
  let tm = 4u + ($level - vlow) / (1.5 - vlow) * 6u - 1n
  meas tran vo find v(vout) at=$&tm
  meas tran s find v(ser) at=$&tm
  meas tran sb find v(serb) at=$&tm
  meas tran h find v(parh) at=$&tm
  meas tran hb find v(parhb) at=$&tm
  meas tran l find v(parl) at=$&tm
  echo "at supply $&vo V: ser $&s, serb $&sb, parh $&h, parhb $&hb, parl $&l"
  let good = (s lt 0.25*vo) and (sb gt 0.75*vo) and (h lt 0.25*vo) and (hb gt 0.75*vo) and (l lt 0.25*vo)
  if not good
    let ok = 0
  end
end
echo "default_ok = $&ok"
.endc
