* Jabrect clamp: loop phase margin at 10 uA, 100 uA and 0.5 mA
* ------------------------------------------------------------------------------
* clamp.sp  shunt clamp loop gain, broken at the shunt gate
* ------------------------------------------------------------------------------
* The loop is broken between the sense network's output (lp_s) and the shunt
* gate (lp_g): a 1 GH choke closes it at dc, so the operating point is the
* clamp's own, and a 1 GF capacitor injects the test signal. A second shunt
* with its gate on lp_s stands in for the gate load that the break removes; its
* drain sits on a source set to the settled Vout, so that it takes no current
* from Vout. The shunt current comes from an ideal bench source, and Vout
* carries the reservoir and the array (rf grounded) with no other load. Both
* 8x1 and 1x8 are run, since the array's output capacitance differs.

.include circuits/jab_array.spice
.include circuits/jab_clamp.spice

* clamp, split at the shunt gate
Xsense  vout  lp_s  0     jab_clamp_sense
Xshunt  vout  lp_g  0     jab_clamp_shunt
Xgload  vrep  lp_s  0     jab_clamp_shunt
Vrep    vrep  0     dc 2
Lbreak  lp_s  lp_g  1G
Cinj    lp_g  inj   1G
Vinj    inj   0     dc 0 ac 1

* Vout load
Ifeed   0     vout  dc 10u
Xres    vout  0     jab_reservoir
Xarray  0     vout  0   sser  sserb  sser  sserb  sser  sserb
+       spar  spar  spar  sparl sparl  sparl  jab_array

* grouping lines: 8x1 with grp 0, 1x8 with grp 1
.param grp = 0
Bser    sser  0     v = 'grp * v(vout)'
Bserb   sserb 0     v = '(1 - grp) * v(vout)'
Bparh   spar  0     v = '(1 - grp) * v(vout)'
Bparl   sparl 0     v = {grp*vdd}

.control
set pm_plots = ( )
foreach g 0 1
  alterparam grp = $g
  reset
  foreach ishunt 10e-6 100e-6 500e-6
    alter ifeed dc = $ishunt
    op
    let vsettled = v(vout)
    echo "grp $g shunt current $ishunt A: Vout $&vsettled V"
    alter vrep dc = $&vsettled
    ac dec 40 1 10g
    set pm_plots = ( $pm_plots $curplot )
  end
end
.endc

.include benches/common/loop_pm.spice

.end
