* ------------------------------------------------------------------------------
* rect_power.spice  harvest path with a probe in every branch
* ------------------------------------------------------------------------------
* The harvest path is built here block by block, as in jab_harvest, jab_array
* and jab_core, so that each branch has a zero-volt probe. Keep the three in
* step with those files.

.include circuits/jab_shift.spice

.param vemf  = 'sqrt(8*50*1e-3*pow(10, pdbm/10))'
.csparam frf    = {frf}
.csparam pavail = {1e-3*pow(10, pdbm/10)}
.csparam tstop  = {tstop}
.csparam tw0    = {tw0}
.csparam rl     = {rload}

* source
Vsrc   src   0      sin(0 {vemf} {frf})
Rsrc   src   rfin   50

* match and rf branches
Xmatch rfin  mo     0      jab_match
Vmo    mo    rf     0
Vlim   rf    rl     0
Xlimit rl    0      jab_limiter
Vbrf   rf    rb     0
Vbo    vout  bo     0
Xboost rb    bo     vboost 0      jab_boost
Vcrf   rf    rc     0
Vco    vc    vout   0

* core stages
Xs1    rc    0      mid1   hi1    jab_dickson
Xs2    rc    lo2    mid2   hi2    jab_dickson
Xs3    rc    lo3    mid3   hi3    jab_dickson
Xs4    rc    lo4    mid4   hi4    jab_dickson
Xs5    rc    lo5    mid5   hi5    jab_dickson
Xs6    rc    lo6    mid6   hi6    jab_dickson
Xs7    rc    lo7    mid7   hi7    jab_dickson
Xs8    rc    lo8    mid8   vc     jab_dickson

* junctions, probed
Xj1    hi1   lo2    vc     0   s1357 sb1357 pb1357 p1357  swp
Xj2    hi2   lo3    vc     0   s26   sb26   pb26   p26    swp
Xj3    hi3   lo4    vc     0   s1357 sb1357 pb1357 p1357  swp
Xj4    hi4   lo5    vc     0   s4    sb4    pb4    p4     swp
Xj5    hi5   lo6    vc     0   s1357 sb1357 pb1357 p1357  swp
Xj6    hi6   lo7    vc     0   s26   sb26   pb26   p26    swp
Xj7    hi7   lo8    vc     0   s1357 sb1357 pb1357 p1357  swp

* substrate PNPs, probed
Xq1    0     mid1   hi1    0      subp
Xq2    lo2   mid2   hi2    0      subp
Xq3    lo3   mid3   hi3    0      subp
Xq4    lo4   mid4   hi4    0      subp
Xq5    lo5   mid5   hi5    0      subp
Xq6    lo6   mid6   hi6    0      subp
Xq7    lo7   mid7   hi7    0      subp
Xq8    lo8   mid8   vc     0      subp

* core wire loads
Xw_rf  rc    0  cparasitic c=40f
Xw_h1  hi1   0  cparasitic c=4f
Xw_h2  hi2   0  cparasitic c=4f
Xw_h3  hi3   0  cparasitic c=4f
Xw_h4  hi4   0  cparasitic c=4f
Xw_h5  hi5   0  cparasitic c=4f
Xw_h6  hi6   0  cparasitic c=4f
Xw_h7  hi7   0  cparasitic c=4f
Xw_l2  lo2   0  cparasitic c=4f
Xw_l3  lo3   0  cparasitic c=4f
Xw_l4  lo4   0  cparasitic c=4f
Xw_l5  lo5   0  cparasitic c=4f
Xw_l6  lo6   0  cparasitic c=4f
Xw_l7  lo7   0  cparasitic c=4f
Xw_l8  lo8   0  cparasitic c=4f

.subckt swp hi lo vout vss ser serb parhb parl
Vh     hi    h      0
Vl     lo    l      0
Vo     vout  o      0
Xs     h     l      o      vss    ser serb parhb parl  jab_swnet
.ends swp

.subckt subp lo mid hi vss
Vl     lo    l      0
Vm     mid   m      0
Vh     hi    h      0
Xq     l     m      h      vss    jab_substrate
.ends subp

* output rail
Xres   vout  0      jab_reservoir
Vclp   vout  cl     0
Xclamp cl    0      jab_clamp
Xw_vo  vout  0      cparasitic c=60f
Vdv    vout  dv     0
Xdiv   dv    0      t40 t22 t20  jab_divider
Xw_t40 t40   0      cparasitic c=4f
Xw_t22 t22   0      cparasitic c=4f
Xw_t20 t20   0      cparasitic c=4f
Rload  vout  0      {rload}
Cload  vout  0      {cload}

* shifters, inputs at the logic rail's levels
Vdd    vdd   0      {vdd}
Vgs0   in0   0      'grp >= 1 ? vdd : 0'
Vgs1   in1   0      'grp >= 2 ? vdd : 0'
Vgs2   in2   0      'grp >= 3 ? vdd : 0'
Xshift vdd vout vboost 0 in0 in1 in2 in0 in1 in2
+      s4 sb4 s26 sb26 s1357 sb1357 p4 pb4 p26 pb26 p1357 pb1357  jab_shift

* bench pre-charge of Vout and vboost, as in settle.spice
Vpre   vpre  0      {vinit}
Vpreb  vpreb 0      {vinit + 0.65}
Vprec  prec  0      pwl(0 {pre} 1.5u {pre} 1.501u 0)
Spre   vpre  vout   prec   0  sw_pre
Spreb  vpreb vboost prec   0  sw_pre
.model sw_pre sw(vt=0.5 vh=0.1 ron=100 roff=1e13)

.option method=trap
