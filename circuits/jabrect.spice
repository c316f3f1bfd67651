* ------------------------------------------------------------------------------
* jabrect.spice  Jabrect analog top
* ------------------------------------------------------------------------------
* Bit order of ser and par: 0 is class 4, 1 is class 26, 2 is class 1357.

.include circuits/jab_harvest.spice
.include circuits/jab_sense.spice
.include circuits/jab_shift.spice

.subckt jabrect rfin vout vss vdd vref strobe hold ser0 ser1 ser2 par0 par1 par2 pg_raw up_raw

Xharv   rfin vout vboost vss s4 sb4 s26 sb26 s1357 sb1357 p4 pb4 p26 pb26 p1357 pb1357   jab_harvest
Xsense  vout vss vdd vref strobe hold pg_raw up_raw                                jab_sense
Xshift  vdd vout vboost vss ser0 ser1 ser2 par0 par1 par2
+       s4 sb4 s26 sb26 s1357 sb1357 p4 pb4 p26 pb26 p1357 pb1357                  jab_shift

.ends jabrect
