* ------------------------------------------------------------------------------
* fieldloss.spice  class 1357 shifters through a field loss from 1x8
* ------------------------------------------------------------------------------
* Included by the support_fieldloss decks, which set vlow, the Vout reached
* while the field is gone. The logic rail does not return.

* logic rail and command fall together at 1 us and stay down
Vdd    vdd   0     pwl 0 {vdd} 1u {vdd} 1.1u 0
Vin    in    0     pwl 0 {vdd} 1u {vdd} 1.1u 0
Rin    in    ina   1k

* Vout sags to vlow while the field is gone, then returns to 1.5 V
Vsrc   src   0     pwl 0 1.5 1u 1.5 3u {vlow} 4u {vlow} 10u 1.5
Rsrc   src   vout  1k
Xw1    vout  0     cparasitic c=20f

* junction nodes from Vout
XRm1   vout  hi    0  rhigh  w=0.5u  l=100u
XRm2   hi    lo    0  rhigh  w=0.5u  l=10u
XRm3   lo    0     0  rhigh  w=0.5u  l=100u

* series and parallel shifters of class 1357 with their four junctions
Xser   ina   vdd   vout  0     ser   serb  jab_lshift
Xpar   ina   vdd   vout  0     par   parb  jab_lshift
Xj1    hi    lo    vout  0     ser   serb  par  parb  jab_swnet
Xj3    hi    lo    vout  0     ser   serb  par  parb  jab_swnet
Xj5    hi    lo    vout  0     ser   serb  par  parb  jab_swnet
Xj7    hi    lo    vout  0     ser   serb  par  parb  jab_swnet

.option method=gear reltol=1e-4
.csparam vlow = {vlow}

.control
save v(vout) v(ser) v(serb) v(par) v(parb)
tran 1n 10u

* 1x8 before the loss
meas tran s_on find v(ser) at=0.9u
meas tran p_on find v(par) at=0.9u
echo "before the loss: ser $&s_on V, par $&p_on V"

* default on the way back up, as in support_coldramp
let ok = 1
let worst = 0
foreach level 0.7 1.0 1.5
  let lv = $level
  if lv le vlow
    continue
  end
  let tm = 4u + ($level - vlow) / (1.5 - vlow) * 6u - 1n
  meas tran vo find v(vout) at=$&tm
  meas tran s find v(ser) at=$&tm
  meas tran sb find v(serb) at=$&tm
  meas tran p find v(par) at=$&tm
  meas tran pb find v(parb) at=$&tm
  echo "at Vout $&vo V: ser $&s, serb $&sb, par $&p, parb $&pb"
  let good = (s lt 0.25*vo) and (sb gt 0.75*vo) and (p lt 0.25*vo) and (pb gt 0.75*vo)
  if not good
    let ok = 0
  end
end
echo "default_ok = $&ok"
.endc
