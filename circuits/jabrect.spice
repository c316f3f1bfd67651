* ------------------------------------------------------------------------------
* jabrect.spice  Jabrect analog top
* ------------------------------------------------------------------------------
* Bit order of ser, parh and parl: 0 is class 4, 1 is class 26, 2 is class 1357.

.include circuits/jab_harvest.spice
.include circuits/jab_sense.spice
.include circuits/jab_shift.spice

.subckt jabrect rfin vout vss vdd vref strobe hold ser0 ser1 ser2 parh0 parh1 parh2
+ parl0 parl1 parl2 pg_raw up_raw

Xharv   rfin vout vboost vss
+       ser4 serb4 ser26 serb26 ser1357 serb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357
+       jab_harvest
Xsense  vout vss vdd vref strobe hold pg_raw up_raw                        jab_sense
Xshift  vdd vboost vss ser0 ser1 ser2 parh0 parh1 parh2 parl0 parl1 parl2
+       ser4 serb4 ser26 serb26 ser1357 serb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357
+       jab_shift

.ends jabrect
