rect_power_m5  power flow, -5 dBm into 47 kohm in 2x4
* ------------------------------------------------------------------------------
* rect_power_m5.sp  power flow, -5 dBm into 47 kohm in 2x4
* ------------------------------------------------------------------------------
.param pdbm  = -5
.param rail  = 1
.param grp   = 2
.param rload = 47k
.param cload = 1f
.param vinit = 1.736
.param pre   = 1
.param tstop = 3.5u
.param tw0   = 2.5u

.include benches/design/rect_power.spice
.include benches/design/rect_power_meas.spice
.end
