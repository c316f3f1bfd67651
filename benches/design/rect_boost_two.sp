rect_boost_two  two-stage rail trial, draw and bound
* ------------------------------------------------------------------------------
* rect_boost_two.sp  two-stage pump on Vout, kept as the record of a trial
* ------------------------------------------------------------------------------
* The rail below is a two-stage version of jab_boost with a bound of two
* stacked diodes. It was rejected (doc/rect.rst, section 2.5).
.param vpk = 1.1
.param vo  = 1.55
.param wp  = 3.7u
.param wbd = 4u
.param wk  = 0.5u
.csparam vpk = {vpk}
.csparam vo  = {vo}

.subckt btry rf vout vboost vss
XCp1  rf   a1   cap_cmim  w={wp}  l={wp}
XM1   a1   a1   vout a1   sg13_hv_pmos w=1u l=0.45u
XM2   b1   b1   a1   b1   sg13_hv_pmos w=1u l=0.45u
XQ1   vss  a1   vout      pnpMPA a=0.34p p=2.68u ac=6p pc=10u
XQ2   vss  b1   a1        pnpMPA a=0.34p p=2.68u ac=6p pc=10u
XCh   b1   vout cap_cmim  w=3.7u l=3.7u
XCp2  rf   a2   cap_cmim  w={wp}  l={wp}
XM3   a2   a2   b1   a2   sg13_hv_pmos w=1u l=0.45u
XM4   vboost vboost a2 vboost sg13_hv_pmos w=1u l=0.45u
XQ3   vss  a2   b1        pnpMPA a=0.34p p=2.68u ac=6p pc=10u
XQ4   vss  vboost a2      pnpMPA a=0.34p p=2.68u ac=6p pc=10u
Vbd   vout vbd 0
XMbd  vbd vbd nbd nbd sg13_hv_pmos w={wbd} l=0.45u
XMbe  nbd nbd vboost vboost sg13_hv_pmos w={wbd} l=0.45u
Vk    vboost vk 0
XK1   vk vk k1 vss sg13_hv_nmos w={wk} l=1u
XK2   k1   k1   k2   vss  sg13_hv_nmos w={wk} l=1u
XK3   k2   k2   vss  vss  sg13_hv_nmos w={wk} l=1u
XCb   vboost vss cap_cmim w=40u l=40u
.ends
Vrf  src 0 sin(0 {vpk} {frf})
Rs   src rf 50
Vo   vout 0 {vo}
Xb   rf vout vb 0 btry
.option method=gear reltol=1e-4
.control
set noaskquit
* cases: -10 dBm, -5 dBm, 0 dBm, between (rf peak and Vout)
foreach case 1 2 3 4
  if $case = 1
    alterparam vpk=1.1
    alterparam vo=1.55
  end
  if $case = 2
    alterparam vpk=1.3
    alterparam vo=1.2
  end
  if $case = 3
    alterparam vpk=1.6
    alterparam vo=2.4
  end
  if $case = 4
    alterparam vpk=1.25
    alterparam vo=1.8
  end
  reset
  tran 50p 4u 0 50p
  let p = -v(src)*i(vrf) - 50*i(vrf)*i(vrf)
  meas tran pw avg p from=3u to=4u
  meas tran vbm avg v(vb) from=3.5u to=4u
  meas tran vb1 avg v(vb) from=3u to=3.5u
  let pu = pw*1e6
  meas tran ibd avg i(v.xb.vbd) from=3u to=4u
  meas tran ik avg i(v.xb.vk) from=3u to=4u
  let ibd_na = -ibd*1e9
  let ik_na = ik*1e9
  let dv = vbm - vo
  let drift = (vbm - vb1)*1e3
  echo "p_uw_c{$case} = $&pu"
  echo "above_vout_c{$case} = $&dv"
  echo "bound_na_c{$case} = $&ibd_na"
  echo "clamp_na_c{$case} = $&ik_na"
end
.endc
.end
