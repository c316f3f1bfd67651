* ------------------------------------------------------------------------------
* jab_shift.spice  switch-line drivers, logic rail to vboost
* ------------------------------------------------------------------------------
* Bit 0 is class 4, bit 1 class 26, bit 2 class 1357.

.subckt jab_shift vdd vboost vss ser0 ser1 ser2 parh0 parh1 parh2 parl0 parl1 parl2
+ ser4 serb4 ser26 serb26 ser1357 serb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357

* series gates
Xls_s4    ser0   vdd  vboost  vss  ser4     serb4      jab_lshift
Xls_s26   ser1   vdd  vboost  vss  ser26    serb26     jab_lshift
Xls_s1357 ser2   vdd  vboost  vss  ser1357  serb1357   jab_lshift

* hi to Vout, PMOS gates on outb
Xls_h4    parh0  vdd  vboost  vss  parh4    parhb4     jab_lshift
Xls_h26   parh1  vdd  vboost  vss  parh26   parhb26    jab_lshift
Xls_h1357 parh2  vdd  vboost  vss  parh1357 parhb1357  jab_lshift

* lo to vss
* The NMOS gates need only the logic rail. Without the rail the buffer's output
* sits within a junction drop of vss, below the switches' threshold.
Xbl_4     parl4    parl0  vdd  vss  sg13g2_buf_1
Xbl_26    parl26   parl1  vdd  vss  sg13g2_buf_1
Xbl_1357  parl1357 parl2  vdd  vss  sg13g2_buf_1

.ends jab_shift
