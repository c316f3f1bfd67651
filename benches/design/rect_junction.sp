rect_junction  one series junction in 2x4 at 0.28 uA
* ------------------------------------------------------------------------------
* rect_junction.sp  series gate drop with one stage of drive
* ------------------------------------------------------------------------------
.param vhi=0.5
.param vtop=1.0
.param boost=0

* stage nodes of a 2x4 group, fed through 1 kohm
Vhi   nh   0    {vhi}
Rhi   nh   hi   1k
Vlo   nl   0    0.48
Rlo   nl   lo   1k
Vtop  nv   0    {vtop}
Rtop  nv   vout 1k
Vbst  nb   0    {vtop + boost}

* series lines on, parallel lines off
Rser   ser   0     10k
Rserb  serb  nb    10k
Rparl  parl  0     10k
Rparhb parhb vout  10k

Xj    hi   lo   vout 0    ser  serb  parhb parl  jab_swnet

.option method=gear reltol=1e-4

.control
set noaskquit
* current at a 20 mV drop
op
let i20 = -i(vhi)
let i20_na = i20*1e9
let drop20 = (v(hi)-v(lo))*1e3
echo "i_at_20mv_na = $&i20_na"
echo "drop_check_mv = $&drop20"
let wl_needed = 500*0.28e-6/i20
echo "wl_needed = $&wl_needed"

* current at larger drops, vout riding one stage above lo
foreach mv 50 100 200
  let vl = 0.5 - $mv*1e-3
  alter vlo dc = $&vl
  let vt = vl + 0.52
  alter vtop dc = $&vt
  alter vbst dc = $&vt
  op
  let ix = -i(vhi)*1e9
  echo "i_at_{$mv}mv_na = $&ix"
end
alter vlo dc = 0.48
alter vtop dc = 1.0
alter vbst dc = 1.0

* gate boost on serb for 0.28 uA at 20 mV
dc vbst 1.0 1.6 0.01
let itb = -i(vhi)
let vb = v(serb) - v(vout)
meas dc boost_028 find vb when itb=0.28u
echo "serb_boost_for_028ua_v = $&boost_028"
.endc
.end
