* benches/design/support_coldramp.sp  shifter default on a 100 ms Vout ramp, no logic rail

* gate loads, 50u/0.45u per switch until the junction sizes land
.subckt ser_load ser serb mid vss
XMn1  mid  serb  mid  vss  sg13_hv_nmos  w=50u  l=0.45u  ng=10
XMn2  mid  serb  mid  vss  sg13_hv_nmos  w=50u  l=0.45u  ng=10
XMn3  mid  serb  mid  vss  sg13_hv_nmos  w=50u  l=0.45u  ng=10
XMn4  mid  serb  mid  vss  sg13_hv_nmos  w=50u  l=0.45u  ng=10
XMp1  mid  ser   mid  mid  sg13_hv_pmos  w=50u  l=0.45u  ng=10
XMp2  mid  ser   mid  mid  sg13_hv_pmos  w=50u  l=0.45u  ng=10
XMp3  mid  ser   mid  mid  sg13_hv_pmos  w=50u  l=0.45u  ng=10
XMp4  mid  ser   mid  mid  sg13_hv_pmos  w=50u  l=0.45u  ng=10
.ends ser_load

.subckt par_load par parb mid vout vss
XMn1  mid  par   vss  vss   sg13_hv_nmos  w=50u  l=0.45u  ng=10
XMn2  mid  par   vss  vss   sg13_hv_nmos  w=50u  l=0.45u  ng=10
XMn3  mid  par   vss  vss   sg13_hv_nmos  w=50u  l=0.45u  ng=10
XMn4  mid  par   vss  vss   sg13_hv_nmos  w=50u  l=0.45u  ng=10
XMp1  mid  parb  vout vout  sg13_hv_pmos  w=50u  l=0.45u  ng=10
XMp2  mid  parb  vout vout  sg13_hv_pmos  w=50u  l=0.45u  ng=10
XMp3  mid  parb  vout vout  sg13_hv_pmos  w=50u  l=0.45u  ng=10
XMp4  mid  parb  vout vout  sg13_hv_pmos  w=50u  l=0.45u  ng=10
.ends par_load

* logic rail held at 0 V, the cold case
Vdd    vdd   0     dc {0*vdd}
Vin    in    0     dc {0*vdd}
Rin    in    ina   1k

* Vout ramp, 1.5 V in 100 ms
Vsrc   src   0     pwl 0 0 100m 1.5
Rsrc   src   vout  1k
Xw1    vout  0     cparasitic c=20f

* junction mid-node from Vout
XRm1   vout  mid   0  rhigh  w=0.5u  l=100u  b=3
XRm2   mid   0     0  rhigh  w=0.5u  l=100u  b=3

* shifters under test
Xser   ina   vdd   vout  0  ser   serb  jab_lshift
Xpar   ina   vdd   vout  0  par   parb  jab_lshift
Xls    ser   serb  mid   0  ser_load
Xlp    par   parb  mid   vout  0  par_load

.option method=gear reltol=1e-4
.control
save v(vout) v(ser) v(serb) v(par) v(parb)
tran 0.0001 0.1
* A line is right when out is below 10% and outb above 90% of Vout at 0.7, 1.0 and 1.5 V.
let ok = 1
foreach frac 0.4667 0.6667 0.9999
  let tm = $frac*0.1
  meas tran vo find v(vout) at=$&tm
  meas tran s find v(ser) at=$&tm
  meas tran sb find v(serb) at=$&tm
  meas tran p find v(par) at=$&tm
  meas tran pb find v(parb) at=$&tm
  let good = (s lt 0.1*vo) and (sb gt 0.9*vo) and (p lt 0.1*vo) and (pb gt 0.9*vo)
  if not good
    let ok = 0
  end
end
meas tran ser_end find v(ser) at=0.1
meas tran par_end find v(par) at=0.1
echo "default_ok = $&ok"
echo "ser_end_v = $&ser_end"
echo "par_end_v = $&par_end"
.endc
.end
