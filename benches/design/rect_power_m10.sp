rect_power_m10  power flow, -10 dBm into 1 Mohm in 2x4
* ------------------------------------------------------------------------------
* rect_power_m10.sp  power flow, -10 dBm into 1 Mohm in 2x4
* ------------------------------------------------------------------------------
.param pdbm  = -10
.param rail  = 1
.param grp   = 2
.param rload = 1Meg
.param cload = 1f
.param vinit = 1.82
.param pre   = 1
.param tstop = 3.5u
.param tw0   = 2.5u

.include benches/design/rect_power.spice
.include benches/design/rect_power_meas.spice
.end
