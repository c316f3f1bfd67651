* Jabrect support_coldramp_slow: class 1357 shifters, Vout 0 to 1.5 V in 100 s, no logic rail
* ------------------------------------------------------------------------------
* support_coldramp_slow.sp  power-up default on a slow Vout ramp
* ------------------------------------------------------------------------------

* logic rail held at 0 V, the cold case
Vdd    vdd   0     dc {0*vdd}
Vin    in    0     dc {0*vdd}
Rin    in    ina   1k

* Vout ramp through 1 kohm
Vsrc   src   0     pwl 0 0 100 1.5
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
.control
save v(vout) v(ser) v(serb) v(par) v(parb)
tran 0.1 100

* A line is in its default state when out is under 25% and outb over 75% of Vout, checked at
* 0.7, 1.0 and 1.5 V. The highest out level, as a share of Vout, is printed beside it.
let ok = 1
let worst = 0
foreach frac 0.4667 0.6667 0.9999
  let tm = $frac*100
  meas tran vo find v(vout) at=$&tm
  meas tran s find v(ser) at=$&tm
  meas tran sb find v(serb) at=$&tm
  meas tran p find v(par) at=$&tm
  meas tran pb find v(parb) at=$&tm
  let good = (s lt 0.25*vo) and (sb gt 0.75*vo) and (p lt 0.25*vo) and (pb gt 0.75*vo)
  let share = s/vo
  if p/vo gt share
    let share = p/vo
  end
  if share gt worst
    let worst = share
  end
  if not good
    let ok = 0
  end
end
meas tran ser_end find v(ser) at=100
meas tran par_end find v(par) at=100
echo "default_ok = $&ok"
echo "out_max_frac = $&worst"
echo "ser_end_v = $&ser_end"
echo "par_end_v = $&par_end"
.endc
.end
