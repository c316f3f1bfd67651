rect_limiter  limiter swing at 0 dBm and power share at -10 dBm
* ------------------------------------------------------------------------------
* rect_limiter.sp  limiter with match and core attached
* ------------------------------------------------------------------------------
.include circuits/jab_array.spice
.param pdbm=0
.param vemf={2*sqrt(2*50*1e-3*10**(pdbm/10))}
.param split=1
.param vinit=2.6

* 50 ohm source
Vsrc  emf  0    dc 0  sin(0 {vemf} {frf})
Rsrc  emf  rfin 50

* match, limiter through its own sense source, core
Xm    rfin rf   0    jab_match
Vlim  rf   rl   0
Xlim  rl   0    jab_limiter
Xc    rf   vout 0
+     s4 sb4 s26 sb26 s1357 sb1357 pb4 pb26 pb1357 p4 p26 p1357  jab_array

* class lines: 1x8 with split=1, 2x4 with split=0
Bsel  sel  0    v = {split} * v(vout)
Bsbl  selb 0    v = (1 - {split}) * v(vout)
Rs4     s4     vout  10k
Rsb4    sb4    0     10k
Rs26    s26    vout  10k
Rsb26   sb26   0     10k
Rs1357  s1357  sel   10k
Rsb1357 sb1357 selb  10k
Rp4     p4     vout  10k
Rpb4    pb4    0     10k
Rp26    p26    vout  10k
Rpb26   pb26   0     10k
Rp1357  p1357  sel   10k
Rpb1357 pb1357 selb  10k

* output rail, load: divider only at 0 dBm, 1 Mohm at -10 dBm
* The Vout clamp is in, because at 0 dBm it is the clamp, through the array, that
* takes most of the power and bounds the rf swing.
Xres  vout 0    jab_reservoir
Xclmp vout 0    jab_clamp
Rl    vout 0    {split > 0.5 ? 10meg : 1meg}

.ic v(vout)={vinit}
.option method=gear reltol=1e-4
.tran 25p 2u 0 25p

.control
set noaskquit
* 0 dBm in 1x8 from a charged vout, then -10 dBm in 2x4
foreach case 1 2
  if $case = 1
    alterparam pdbm=0
    alterparam split=1
    alterparam vinit=2.6
  else
    alterparam pdbm=-10
    alterparam split=0
    alterparam vinit=1.2
  end
  reset
  run
  rusage time
  let plim = v(rf)*i(vlim)
  let psrc = -v(emf)*i(vsrc)
  meas tran pl avg plim from=1u to=2u
  meas tran ps avg psrc from=1u to=2u
  meas tran vmax max v(rf) from=1u to=2u
  meas tran vmin min v(rf) from=1u to=2u
  meas tran vo avg v(vout) from=1.5u to=2u
  meas tran rlmax max v(rl) from=1u to=2u
  meas tran rlmin min v(rl) from=1u to=2u
  let rl_pp = rlmax - rlmin
  let vpp = vmax - vmin
  let plim_uw = pl*1e6
  let psrc_uw = ps*1e6
  let share_src_pct = pl/ps*100
  if $case = 1
    echo "rf_pp_0dbm_v = $&vpp"
    echo "rf_max_0dbm_v = $&vmax"
    echo "rf_min_0dbm_v = $&vmin"
    echo "plim_0dbm_uw = $&plim_uw"
    echo "vout_0dbm_v = $&vo"
    echo "limiter_node_pp_0dbm_v = $&rl_pp"
  else
    echo "rf_pp_m10_v = $&vpp"
    echo "rf_max_m10_v = $&vmax"
    echo "rf_min_m10_v = $&vmin"
    echo "plim_m10_uw = $&plim_uw"
    echo "psrc_m10_uw = $&psrc_uw"
    let share_avail_pct = pl/100e-6*100
    echo "lim_share_m10_pct = $&share_avail_pct"
    echo "lim_share_of_drawn_m10_pct = $&share_src_pct"
    echo "vout_m10_v = $&vo"
  end
end
.endc
.end
