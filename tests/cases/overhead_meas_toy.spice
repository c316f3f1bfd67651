* ------------------------------------------------------------------------------
* overhead_meas_toy.spice  known-answer loads for the overhead measurement
* ------------------------------------------------------------------------------
* Resistors behind the bench's five sense sources, and one current pulse on
* vboost in the probe window. The test sets vo (Vout), rse, rsh, rd and the
* pulse (ip for tw, starting at tprb + 0.2 us). vboost sits 0.7 V above Vout
* and the logic rail is 1.2 V.

Vvout   vout     0  {vo}
Vvbst   vboost   0  {vo + 0.7}
Vvdd    vdd      0  1.2

Vio_se  vout     vout_se  0
Rse     vout_se  0        {rse}
Vib_sh  vboost   vbst_sh  0
Rsh     vbst_sh  0        {rsh}
Iprb    vbst_sh  0        pulse(0 {ip} {tpulse} 1n 1n {tw - 1n} 1)
Vid_se  vdd      vdd_se   0
Rdse    vdd_se   0        {rd}
Vid_sh  vdd      vdd_sh   0
Rdsh    vdd_sh   0        {2*rd}
Vid_st  vdd      vdd_st   0
Rdst    vdd_st   0        {4*rd}
