rect_power_start  power flow, 8x1 start-up at -5 dBm
* ------------------------------------------------------------------------------
* rect_power_start.sp  power flow, 8x1 start-up at -5 dBm
* ------------------------------------------------------------------------------
.param pdbm  = -5
.param grp   = 0
.param rload = 100k
.param cload = 20p
.param vinit = 0
.param pre   = 0
.param tstop = 3u
.param tw0   = 2u

.include benches/design/rect_power.spice
.include benches/design/rect_power_meas.spice
.end
