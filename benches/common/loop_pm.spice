* ------------------------------------------------------------------------------
* loop_pm.spice  phase margin of broken loops, worst case
* ------------------------------------------------------------------------------
* Each ac plot named in pm_plots holds a loop broken at one node: lp_g is the
* injected side and lp_s the side that the loop drives. The loop gain is
* -v(lp_s)/v(lp_g), so negative feedback reads 0 degrees at low frequency. The
* phase margin is 180 degrees plus its phase where its magnitude falls through
* 0 dB. A plot whose loop gain never crosses 0 dB, starts below it, or starts
* away from 0 degrees (positive feedback, or the break's sides swapped) gives
* no figure, and neither does the whole bench then.
*
* The running worst is kept in shell variables, because a vector lives in the
* plot that made it and each loop has a plot of its own.

.control
set pm_ok = 1
set pm_worst = 1000
set pm_count = 0
foreach plotname $pm_plots
  setplot $plotname
  let lg = -v(lp_s) / v(lp_g)
  let lg_db = db(lg)
  let lg_deg = cph(lg) * 180 / pi
  let dc_db = lg_db[0]
  let dc_deg = lg_deg[0]
  let fc = -1
  if abs(dc_deg) > 90
    echo "loop $plotname: phase $&dc_deg deg at low frequency, not negative feedback"
    set pm_ok = 0
  else
    if dc_db > 0
      meas ac fc when lg_db=0 fall=1
    end
  end
  if fc > 0
    meas ac pc find lg_deg at=fc
    let pm = 180 + pc
    let fc_khz = fc / 1e3
    echo "loop $plotname: low-frequency gain $&dc_db dB, crossover $&fc_khz kHz, margin $&pm deg"
    let count = $pm_count + 1
    set pm_count = "$&count"
    if pm < $pm_worst
      set pm_worst = "$&pm"
    end
  else
    echo "loop $plotname: no margin (low-frequency gain $&dc_db dB, phase $&dc_deg deg)"
    set pm_ok = 0
  end
end
if $pm_count = 0
  set pm_ok = 0
end
if $pm_ok = 1
  let pm_deg = $pm_worst
  print pm_deg
else
  echo "phase margin not measured: a loop had no crossover"
end
.endc
