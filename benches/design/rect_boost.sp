rect_boost  boosted rail draw, bound and toggle charge
* ------------------------------------------------------------------------------
* rect_boost.sp  boosted rail against rf peak, with six shifters on it
* ------------------------------------------------------------------------------
* Vout is held by a source. All six shifters run from vboost, as after the
* three-line rework, each driving the gates of the switch networks it has in
* the core. Class 1357 splits at 1 us (ser, then par 200 ns later) and joins
* at 3 us (par, then ser).
.param vpk = 1.1
.param vo  = 1.55
.csparam vpk = {vpk}
.csparam vo  = {vo}

* rf and Vout
Vrf    src   0      dc 0  sin(0 {vpk} {frf})
Rs     src   rf     50
Vo     vout  0      {vo}
Vlo    lo    0      {vo - 0.3}

* rail under test, output probed
Xb     rf    vout   vbi    0      jab_boost
Vbp    vbi   vboost 0

* shifters on vboost
Vdd    vdd   0      {vdd}
Vser   ser   0      pwl(0 0 1u 0 1.0001u {vdd} 3.2u {vdd} 3.2001u 0)
Vpar   par   0      pwl(0 0 1.2u 0 1.2001u {vdd} 3u {vdd} 3.0001u 0)
Xls1   ser   vdd  vboost  0  s1357  sb1357  jab_lshift
Xls2   0     vdd  vboost  0  s26    sb26    jab_lshift
Xls3   0     vdd  vboost  0  s4     sb4     jab_lshift
Xlp1   par   vdd  vboost  0  p1357  pb1357  jab_lshift
Xlp2   0     vdd  vboost  0  p26    pb26    jab_lshift
Xlp3   0     vdd  vboost  0  p4     pb4     jab_lshift

* switch networks as loads, hi on Vout and lo one stage down
Xj1    vout  lo  vout  0  s1357  sb1357  pb1357  p1357  jab_swnet
Xj3    vout  lo  vout  0  s1357  sb1357  pb1357  p1357  jab_swnet
Xj5    vout  lo  vout  0  s1357  sb1357  pb1357  p1357  jab_swnet
Xj7    vout  lo  vout  0  s1357  sb1357  pb1357  p1357  jab_swnet
Xj2    vout  lo  vout  0  s26    sb26    pb26    p26    jab_swnet
Xj6    vout  lo  vout  0  s26    sb26    pb26    p26    jab_swnet
Xj4    vout  lo  vout  0  s4     sb4     pb4     p4     jab_swnet

.ic v(vboost)={vo + 0.5} v(vbi)={vo + 0.5}
.option method=gear reltol=1e-4

.control
set noaskquit
* cases: 1 at -10 dBm, 2 at -5 dBm, 3 at 0 dBm (rf peak and Vout)
foreach case 1 2 3
  if $case = 1
    set tag = m10
    alterparam vpk=1.1
    alterparam vo=1.55
  end
  if $case = 2
    set tag = m5
    alterparam vpk=1.3
    alterparam vo=1.2
  end
  if $case = 3
    set tag = dbm0
    alterparam vpk=1.6
    alterparam vo=2.4
  end
  reset
  save v(src) v(rf) i(vrf) v(vboost) i(vbp) v(s1357) v(sb1357) v(p1357) v(pb1357)
  tran 50p 5u 0 50p
  rusage time
  * draw from rf before the split, settled from 0.5 us
  let prf = -v(src) * i(vrf) - 50 * i(vrf) * i(vrf)
  meas tran p_rf avg prf from=0.5u to=1u
  meas tran vb_pre avg v(vboost) from=0.5u to=1u
  meas tran vb_min min v(vboost) from=1u to=1.4u
  meas tran vb_200 find v(vboost) at=1.2u
  meas tran vb_end avg v(vboost) from=4.5u to=5u
  meas tran q_200 integ i(vbp) from=1u to=1.2u
  meas tran s_200 find v(s1357) at=1.2u
  meas tran sb_200 find v(sb1357) at=1.2u
  meas tran sb_join find v(sb1357) at=3.4u
  meas tran vb_join find v(vboost) at=3.4u
  let p_rf_uw = p_rf * 1e6
  let above_pre_v = vb_pre - vo
  let q_200_pc = q_200 * 1e12
  let above_200_v = vb_200 - vo
  let above_min_v = vb_min - vo
  let above_end_v = vb_end - vo
  echo "p_rf_uw_$tag = $&p_rf_uw"
  echo "vboost_$tag = $&vb_pre"
  echo "above_vout_$tag = $&above_pre_v"
  echo "split_charge_pc_$tag = $&q_200_pc"
  echo "split_min_above_vout_$tag = $&above_min_v"
  echo "split_200ns_above_vout_$tag = $&above_200_v"
  echo "split_ser_200ns_v_$tag = $&s_200"
  echo "join_serb_400ns_v_$tag = $&sb_join"
  echo "join_vboost_400ns_v_$tag = $&vb_join"
  echo "end_above_vout_$tag = $&above_end_v"
end
.endc
.end
