rect_power_start  power flow, 8x1 start-up at -5 dBm
* ------------------------------------------------------------------------------
* rect_power_start.sp  power flow, 8x1 start-up at -5 dBm
* ------------------------------------------------------------------------------
.param pdbm  = -5
.param rail  = 1
.param grp   = 0
.param rload = 100k
.param cload = 20p
.param vinit = 0
.param pre   = 0
.param tstop = 3u
.param tw0   = 2u

.include benches/design/rect_power.spice

* shifter draw from the boosted rail and the logic rail
.control
save i(vshb) v(vdd) i(vdd)
.endc
.include benches/design/rect_power_meas.spice
.control
let a_shift_vb = 1e99
let a_shift_vdd = 1e99
let pshb = v(vboost) * i(vshb)
let pvdd = -v(vdd) * i(vdd)
meas tran a_shift_vb avg pshb from=$&tw0 to=$&tw1
meas tran a_shift_vdd avg pvdd from=$&tw0 to=$&tw1
if a_shift_vb > 1e98
  echo "error: the shifters' draw could not be measured"
  quit 1
end
if a_shift_vdd > 1e98
  echo "error: the shifters' draw could not be measured"
  quit 1
end
let share_shift_vboost_pct = 100 * a_shift_vb / pavail
let share_shift_vdd_pct = 100 * a_shift_vdd / pavail
echo "share_shift_vboost_pct = $&share_shift_vboost_pct"
echo "share_shift_vdd_pct = $&share_shift_vdd_pct"
.endc
.end
