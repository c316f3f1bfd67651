rect_power_0dbm  power flow, 0 dBm into 10 kohm in 2x4
* ------------------------------------------------------------------------------
* rect_power_0dbm.sp  power flow, 0 dBm into 10 kohm in 2x4
* ------------------------------------------------------------------------------
.param pdbm  = 0
.param rail  = 1
.param grp   = 2
.param rload = 10k
.param cload = 1f
.param vinit = 1.6
.param pre   = 1
.param tstop = 3.5u
.param tw0   = 2.5u

.include benches/design/rect_power.spice
.include benches/design/rect_power_meas.spice
.end
