* ------------------------------------------------------------------------------
* rect_power.spice  harvest path with a probe in every branch
* ------------------------------------------------------------------------------
* The harvest path is built here block by block, as in jab_harvest and
* jab_array, so that each branch has a zero-volt probe. Keep it in step with
* those files. The core is the drawn one, from its extraction (the [[cell]]
* jab_core of rect.toml), so its switch networks cannot be probed apart and are
* counted with the rectifier channels (nsw = 0 in rect_power_meas.spice).

.include circuits/jab_shift.spice

.param vemf  = 'sqrt(8*50*1e-3*pow(10, pdbm/10))'
.csparam frf    = {frf}
.csparam pavail = {1e-3*pow(10, pdbm/10)}
.csparam tstop  = {tstop}
.csparam tw0    = {tw0}
.csparam rl     = {rload}
.csparam nsw    = 0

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

* the drawn core, extracted, with the substrate PNPs probed beside it
Xcore  rc    vc     0      s4 sb4 s26 sb26 s1357 sb1357 pb4 pb26 pb1357 p4 p26 p1357
+      mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8
+      hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo2 lo3 lo4 lo5 lo6 lo7 lo8  jab_core
Xq1    0     mid1   hi1    0      subp
Xq2    lo2   mid2   hi2    0      subp
Xq3    lo3   mid3   hi3    0      subp
Xq4    lo4   mid4   hi4    0      subp
Xq5    lo5   mid5   hi5    0      subp
Xq6    lo6   mid6   hi6    0      subp
Xq7    lo7   mid7   hi7    0      subp
Xq8    lo8   mid8   vc     0      subp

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
* The deck sets rail (1 with the logic rail up, 0 with it held at 0 V).
Vdd    vdd   0      {rail*vdd}
Vgs0   in0   0      'grp >= 1 ? rail*vdd : 0'
Vgs1   in1   0      'grp >= 2 ? rail*vdd : 0'
Vgs2   in2   0      'grp >= 3 ? rail*vdd : 0'
Vshb   vboost shb   0
Xshift vdd   shb    0 in0 in1 in2 in0 in1 in2 in0 in1 in2
+      s4 sb4 s26 sb26 s1357 sb1357 pb4 pb26 pb1357 p4 p26 p1357  jab_shift

* bench pre-charge of Vout and vboost, as in settle.spice
Vpre   vpre  0      {vinit}
Vpreb  vpreb 0      {vinit + 0.65}
Vprec  prec  0      pwl(0 {pre} 1.5u {pre} 1.501u 0)
Spre   vpre  vout   prec   0  sw_pre
Spreb  vpreb vboost prec   0  sw_pre
.model sw_pre sw(vt=0.5 vh=0.1 ron=100 roff=1e13)

.option method=trap
