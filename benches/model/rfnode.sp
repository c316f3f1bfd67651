* Jabrect rfnode: rf node admittance of the drawn core, held Vout
* ------------------------------------------------------------------------------
* rfnode.sp  rf node admittance with limiter and boosted rail
* ------------------------------------------------------------------------------
.include circuits/jab_array.spice
.include circuits/jab_shift.spice

* point lists (the .control block holds the rf peaks)
.param grp   = 2
.param vp    = 0.9
.param vbias = 2.0
.param dvb   = 0.65
.param vhigh = 1.7

* Vout of -10 dBm in 2x4 by corner (ss_cold, tt, ff_hot), as in sens
.param cix   = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
.param vm10  = 'cix == 0 ? 1.42 : cix == 2 ? 1.65 : 1.58'

* Same shunt as rf_forced, so that every grouping's operating point converges
* and the shifters' latches start settled.
.option rshunt=1e14
.option method=trap

* ------------------------------------------------------------------------------
* harvest path without its match
* ------------------------------------------------------------------------------
* Bench copy of jab_harvest with Xmatch left out, because the model adds the
* match's L and R itself. The clamp hangs on a sense source so that its current
* can be taken out of iout.
.subckt rfnode_harvest rf vout vboost vss
+ ser4 serb4 ser26 serb26 ser1357 serb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357

Xlimit   rf    vss                       jab_limiter
Xarray   rf    vout  vss
+        ser4    serb4    ser26    serb26    ser1357    serb1357
+        parhb4  parhb26  parhb1357 parl4    parl26     parl1357  jab_array

Xres     vout  vss                       jab_reservoir
Vs_clamp vout  vclamp  0
Xclamp   vclamp vss                      jab_clamp
Xw_vout  vout  vss   cparasitic c=60f

Xboost   rf    vout  vboost vss          jab_boost

.ends rfnode_harvest

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
Xharv   rf vout vboost 0
+       ser4 serb4 ser26 serb26 s1357 sb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357
+       rfnode_harvest

Vs_div  vout   vdiv   0
Xdiv    vdiv   0      t40 t22 t20              jab_divider
Xw_t40  t40    0      cparasitic c=4f
Xw_t22  t22    0      cparasitic c=4f
Xw_t20  t20    0      cparasitic c=4f

Xshift  vdd vboost 0 in0 in1 in2 in0 in1 in2 in0 in1 in2
+       ser4 serb4 ser26 serb26 s1357 sb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357
+       jab_shift

* ------------------------------------------------------------------------------
* bench sources
* ------------------------------------------------------------------------------
Vdd     vdd    0      {vdd}

* driver inputs: ser, parh and parl of class k high for grp > k
Vgs0    in0    0      'grp >= 1 ? vdd : 0'
Vgs1    in1    0      'grp >= 2 ? vdd : 0'
Vgs2    in2    0      'grp >= 3 ? vdd : 0'

* rf drive on the rf node, 1 ohm
Vrf     src    0      sin(0 {vp} {frf})
Rsrc    src    rf     1

* Vout hold, 1 ohm
Vhold   vhs    0      {vbias}
Rhold   vhs    vout   1

* The boosted rail starts 0.65 V above Vout, as in settle, and is released at
* the first time step.
.ic v(vboost) = {vbias + dvb}

* Stage nodes start at their share of Vout within the grouping, since at low
* peaks they would otherwise take microseconds to charge through the diodes.
.param nser = 'grp == 0 ? 8 : grp == 1 ? 4 : grp == 2 ? 2 : 1'
.ic v(xharv.xarray.hi1) = {vbias * (0 - nser * floor(0 / nser) + 1) / nser}
.ic v(xharv.xarray.hi2) = {vbias * (1 - nser * floor(1 / nser) + 1) / nser}
.ic v(xharv.xarray.lo2) = {vbias * ((1 - nser * floor(1 / nser) + 1) - 1) / nser}
.ic v(xharv.xarray.hi3) = {vbias * (2 - nser * floor(2 / nser) + 1) / nser}
.ic v(xharv.xarray.lo3) = {vbias * ((2 - nser * floor(2 / nser) + 1) - 1) / nser}
.ic v(xharv.xarray.hi4) = {vbias * (3 - nser * floor(3 / nser) + 1) / nser}
.ic v(xharv.xarray.lo4) = {vbias * ((3 - nser * floor(3 / nser) + 1) - 1) / nser}
.ic v(xharv.xarray.hi5) = {vbias * (4 - nser * floor(4 / nser) + 1) / nser}
.ic v(xharv.xarray.lo5) = {vbias * ((4 - nser * floor(4 / nser) + 1) - 1) / nser}
.ic v(xharv.xarray.hi6) = {vbias * (5 - nser * floor(5 / nser) + 1) / nser}
.ic v(xharv.xarray.lo6) = {vbias * ((5 - nser * floor(5 / nser) + 1) - 1) / nser}
.ic v(xharv.xarray.hi7) = {vbias * (6 - nser * floor(6 / nser) + 1) / nser}
.ic v(xharv.xarray.lo7) = {vbias * ((6 - nser * floor(6 / nser) + 1) - 1) / nser}
.ic v(xharv.xarray.lo8) = {vbias * ((7 - nser * floor(7 / nser) + 1) - 1) / nser}

.csparam frfc  = {frf}
.csparam vm10c = {vm10}
.csparam vhighc = {vhigh}

.control
set noaskquit

* rf peaks at the -10 dBm level (2x4) and at vhigh (1x8, the grouping that
* 0 dBm into 10 kohm settles in). Six points keep the bench near 3 minutes.
set peaks_m10  = ( 0.9 1.1 1.3 )
set peaks_high = ( 1.6 2.1 2.6 )
set grps_high  = ( 3 )

* settling windows
* Each window holds nwin whole rf periods. A point is taken once the last two
* windows agree on the rf current within 1% and on vboost within 10 mV,
* checked after the first nfirst windows and then after each further window,
* up to nmax windows. iout is only reported: a point whose iout is not within 3%
* or 5 nA is named on an rfnode_iout_drift line. A drifting vboost moves iout by
* its reservoir's charge (4.9 pF to Vout), so at low peaks iout settles far more
* slowly than the rf current, which is all that the model takes from here.
let nwin   = 120
let nfirst = 4
let nmax   = 12
let tw     = nwin / frfc
let npts   = 0
let nslow  = 0

* point list as (grp, vout, vp) triples
set plist_grp  = ( )
set plist_vout = ( )
set plist_vp   = ( )
let vm = vm10c
foreach pk $peaks_m10
  set plist_grp  = ( $plist_grp 2 )
  set plist_vout = ( $plist_vout $&vm )
  set plist_vp   = ( $plist_vp $pk )
end
let vh = vhighc
foreach g $grps_high
  foreach pk $peaks_high
    set plist_grp  = ( $plist_grp $g )
    set plist_vout = ( $plist_vout $&vh )
    set plist_vp   = ( $plist_vp $pk )
  end
end

let k = 0
foreach g $plist_grp
  let k = k + 1
  set vo = $plist_vout[$&k]
  set pk = $plist_vp[$&k]
  alterparam grp = $g
  alterparam vbias = $vo
  alterparam vp = $pk
  reset

  * The stop breakpoints are debug items like save, so each point clears them
  * and saves again. A stale stop would halt every resume one step later.
  delete all
  save i(vrf) i(vhold) i(vs_div) i(v.xharv.vs_clamp) v(vboost)
  let nw = nfirst
  let tchk = nw * tw
  let tend = nmax * tw + 1e-9
  stop when time > $&tchk
  tran 50p $&tend 0 50p

  let going = 1
  while going = 1
    let tnow = time[length(time) - 1]
    let tb = tnow - tw
    let ta = tb - tw
    let wt = 2 * pi * frfc * time
    let irf = -i(vrf)
    let isin = irf * sin(wt)
    let icos = irf * cos(wt)
    meas tran re_a avg isin from=$&ta to=$&tb
    meas tran re_b avg isin from=$&tb to=$&tnow
    meas tran im_a avg icos from=$&ta to=$&tb
    meas tran im_b avg icos from=$&tb to=$&tnow
    meas tran io_a avg i(vhold) from=$&ta to=$&tb
    meas tran io_b avg i(vhold) from=$&tb to=$&tnow
    meas tran vb_a avg v(vboost) from=$&ta to=$&tb
    meas tran vb_b avg v(vboost) from=$&tb to=$&tnow
    let mag = sqrt(re_b * re_b + im_b * im_b)
    let d_re = abs(re_b - re_a) / mag
    let d_im = abs(im_b - im_a) / mag
    let d_io = abs(io_b - io_a)
    let d_vb = abs(vb_b - vb_a)
    let ok = (d_re lt 0.01) * (d_im lt 0.01) * (d_vb lt 10e-3)
    let ok_io = ((d_io lt 0.03 * abs(io_b)) + (d_io lt 5e-9)) gt 0
    if ok gt 0
      let going = 0
    else
      if nw ge nmax
        let going = 0
      else
        let nw = nw + 1
        let tchk = nw * tw
        delete all
        stop when time > $&tchk
        resume
      end
    end
  end

  let run_us = tnow * 1e6
  * grp, vp, run length (us), rf current change (re, im, of its magnitude), iout change (A), vboost change (V)
  echo "rfnode_drift $g $pk $&run_us $&d_re $&d_im $&d_io $&d_vb"
  if ok gt 0
    let irf_re = 2 * re_b
    let irf_im = 2 * im_b
    meas tran icl_b avg i(v.xharv.vs_clamp) from=$&tb to=$&tnow
    meas tran idv_b avg i(vs_div) from=$&tb to=$&tnow
    echo "rfnode $g $pk $vo $&irf_re $&irf_im $&io_b $&vb_b"
    echo "rfnode_loads $g $pk $vo $&icl_b $&idv_b"
    let npts = npts + 1
    if ok_io eq 0
      echo "rfnode_iout_drift $g $pk $vo $&d_io"
      let nslow = nslow + 1
    end
  else
    echo "point grp $g vp $pk vout $vo did not settle in $&nmax windows"
  end
end
let nplan = k
echo "rfnode_planned = $&nplan"
echo "rfnode_points = $&npts"
echo "rfnode_iout_unsettled = $&nslow"
.endc
.end
