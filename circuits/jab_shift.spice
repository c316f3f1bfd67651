* ------------------------------------------------------------------------------
* jab_shift.spice  six level shifters, logic rail to Vout
* ------------------------------------------------------------------------------
* Bit 0 is class 4, bit 1 class 26, bit 2 class 1357. The series lines shift to
* the boosted rail, the parallel lines to Vout.

.subckt jab_shift vdd vout vboost vss ser0 ser1 ser2 par0 par1 par2
+ s4 sb4 s26 sb26 s1357 sb1357 p4 pb4 p26 pb26 p1357 pb1357

Xls_s4    ser0  vdd  vboost  vss  s4     sb4     jab_lshift
Xls_s26   ser1  vdd  vboost  vss  s26    sb26    jab_lshift
Xls_s1357 ser2  vdd  vboost  vss  s1357  sb1357  jab_lshift
Xls_p4    par0  vdd  vout    vss  p4     pb4     jab_lshift
Xls_p26   par1  vdd  vout    vss  p26    pb26    jab_lshift
Xls_p1357 par2  vdd  vout    vss  p1357  pb1357  jab_lshift

.ends jab_shift
