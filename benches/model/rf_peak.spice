* ------------------------------------------------------------------------------
* rf_peak.spice  rf node swing and fundamental over the settled window
* ------------------------------------------------------------------------------
* Follows settle.spice, whose last run is the one measured. The model's rf peak
* is the fundamental's amplitude; at 0 dBm the rectifiers flatten the crests, so
* half the swing reads lower than the fundamental.
.csparam frf_peak = {frf}
.control
meas tran rf_hi max v(xdut.xharv.rf) from=$&tmean to=$&tnow
meas tran rf_lo min v(xdut.xharv.rf) from=$&tmean to=$&tnow
let rf_peak_v = (rf_hi - rf_lo) / 2
print rf_peak_v
let wt_rf = 2 * pi * frf_peak * time
let rf_s = v(xdut.xharv.rf) * sin(wt_rf)
let rf_c = v(xdut.xharv.rf) * cos(wt_rf)
meas tran rf_sa avg rf_s from=$&tmean to=$&tnow
meas tran rf_ca avg rf_c from=$&tmean to=$&tnow
let rf_fund_v = 2 * sqrt(rf_sa * rf_sa + rf_ca * rf_ca)
print rf_fund_v
.endc
