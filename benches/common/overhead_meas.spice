* ------------------------------------------------------------------------------
* overhead_meas.spice  static power, probe energy and mean overhead
* ------------------------------------------------------------------------------
* The deck sets tstat (static window start), tprb (probe start, end of the
* static window), tend (end of the probe window), tprobe (probe period),
* vsettled and vbsettled (settled Vout and vboost) and vband (allowed distance
* from them) as .csparam, runs the transient, and then includes this file.
* The sensed supplies are Vio_se (Vout into the sensing level), Vib_sh (vboost
* into the shifters), and Vid_se, Vid_sh and Vid_st (logic rail into sensing,
* shifters and strobe driver).

.control

* checks on the run and its windows
let tlast = time[length(time) - 1]
if tlast < tend - 1n
  echo "overhead stopped at $&tlast s, before the probe window ended"
  quit 1
end
if (tstat <= 0) or (tprb <= tstat) or (tend <= tprb) or (tprobe <= tend - tprb)
  echo "overhead windows out of order"
  quit 1
end

* power drawn through the sensed supplies
let pwr = v(vout)*i(vio_se) + v(vboost)*i(vib_sh) + v(vdd)*(i(vid_se) + i(vid_sh) + i(vid_st))
let vout_mean = -1
let vboost_mean = -1
let pstatic = -1
let eprobe = -1
meas tran vout_mean avg v(vout) from=$&tstat to=$&tprb
meas tran vboost_mean avg v(vboost) from=$&tstat to=$&tprb
meas tran pstatic avg pwr from=$&tstat to=$&tprb
meas tran eprobe integ pwr from=$&tprb to=$&tend
if (vout_mean <= 0) or (vboost_mean <= 0) or (pstatic <= 0) or (eprobe <= 0)
  echo "overhead measure failed"
  quit 1
end

* Vout and vboost must sit at their settled levels
* Away from them the divider draws less, and a moving vboost charges or
* discharges the high lines' gates through the shifters, which the static
* window would count as draw. The floor catches a start that collapsed (0.61
* to 0.72 V were seen from another corner's level) and lies below the clamp's
* lowest knee, 1.72 V at ff_pwcs (doc/crossings.rst), where 0 dBm in 8x1 settles.
let vout_off = abs(vout_mean - vsettled)
if (vout_off > vband) or (vout_mean < 1.5)
  echo "Vout not settled: $&vout_mean V over the static window against $&vsettled V"
  quit 1
end
let vboost_off = abs(vboost_mean - vbsettled)
if vboost_off > vband
  echo "vboost not settled: $&vboost_mean V over the static window against $&vbsettled V"
  quit 1
end

* static power by supply
let pvout = v(vout)*i(vio_se)
let pvboost = v(vboost)*i(vib_sh)
let prail = v(vdd)*(i(vid_se) + i(vid_sh) + i(vid_st))
meas tran svout avg pvout from=$&tstat to=$&tprb
meas tran svboost avg pvboost from=$&tstat to=$&tprb
meas tran srail avg prail from=$&tstat to=$&tprb
let static_vout_uw = svout * 1e6
let static_vboost_uw = svboost * 1e6
let static_rail_uw = srail * 1e6

* static power and one probe's energy above it
let eevent = eprobe - pstatic * (tend - tprb)
let static_uw = pstatic * 1e6
let probe_pj = eevent * 1e12
let analog_uw = (pstatic + eevent / tprobe) * 1e6
print static_vout_uw static_vboost_uw static_rail_uw
print vout_mean vboost_mean static_uw probe_pj analog_uw
.endc
