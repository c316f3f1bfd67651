* ------------------------------------------------------------------------------
* settle.spice  forced groupings run to a steady Vout
* ------------------------------------------------------------------------------
* The deck sets vinit, rload and trun as parameters and groups (a list of grp
* values) in a .control block before this one. vinit may depend on grp and on
* the corner's logic rail (vdd), which tells the three corners apart.
*
* For each grouping, bench switches hold Vout at vinit, and the boosted rail
* 0.65 V above it, for the first 1.5 us while the rf runs, so that the stages'
* pump and hold nodes charge to near their own steady state. Released after
* only 0.5 us, Vout at -10 dBm in 2x4 first fell by 7% while those nodes took
* their charge from it, and then climbed back with the output's own time
* constant of about 5 us (doc/top.rst, failure 2.8). vinit is the settled Vout
* of an earlier run, so that little is left to settle; if the circuit moves,
* the run is only longer.
*
* The run then goes on until it is long enough, in the words of the
* specification's definitions: until Vout moves by less than 1% over its last
* 2 us. "Moves" is read as the drift of Vout, not its ripple at the rf period
* (about 0.3% at -10 dBm in 2x4, and near 1% in some groupings at -5 dBm into
* 47 kohm): the last 2 us are cut into ten 0.2 us windows, each averaged over
* some 180 rf periods, and the drift is the spread of the ten means, scaled by
* 2/1.8 because the first and last window centres are 1.8 us apart. The run
* stops at 3.5 us and then every 0.5 us to check this, and ends at the first
* check that passes, or at trun. The figure is the mean of the last 1 us.
*
* Each settled grouping prints vout_gN and pload_uw_gN, and the best one is
* left in vbest, pbest and gbest. A grouping that does not settle prints no
* figure and sets bestok to 0, so the deck prints no best figure.
*
* Every grouping also prints vlast_gN, the mean of its last 1 us. One that does
* not settle prints the means of the thirds of its last 1.8 us and, where they
* curve, vproj_gN, the level of the exponential through them. These are for
* renewing the starts (vinit) and are never a figure of a row.

Vpre    vpre   0   {vinit}
Vprec   prec   0   pwl(0 1 1.5u 1 1.501u 0)
Spre    vpre   vout  prec  0  sw_pre
Vpreb   vpreb  0   {vinit + 0.65}
Spreb   vpreb  xdut.vboost  prec  0  sw_pre
.model  sw_pre sw(vt=0.5 vh=0.1 ron=100 roff=1e13)
.csparam rload_val = {rload}
.csparam trun_val = {trun}

.control
let vbest = 0
let pbest = 0
let gbest = -1
let bestok = 1
let rl = rload_val
let tend = trun_val
foreach g $groups
  alterparam grp = $g
  reset
  delete all
  let tchk = 3.5e-6
  stop when time > $&tchk
  tran 70p $&tend 0 70p
  let going = 1
  while going = 1
    let tnow = time[length(time) - 1]
    * means of the ten 0.2 us windows of the last 2 us
    let wlo = 1e9
    let whi = -1e9
    let w = 0
    while w < 10
      let wa = tnow - 2e-6 + w * 0.2e-6
      let wb = wa + 0.2e-6
      meas tran wmean avg v(vout) from=$&wa to=$&wb
      if wmean < wlo
        let wlo = wmean
      end
      if wmean > whi
        let whi = wmean
      end
      let w = w + 1
    end
    let swing_pct = 100 * (whi - wlo) / wlo * 2 / 1.8
    if swing_pct < 1
      let going = 0
    else
      if tnow > tend - 0.25e-6
        let going = 0
      else
        delete all
        let tchk = tchk + 0.5e-6
        stop when time > $&tchk
        resume
      end
    end
  end
  delete all
  let tmean = tnow - 1e-6
  meas tran vmean avg v(vout) from=$&tmean to=$&tnow
  let v2 = v(vout) * v(vout)
  meas tran v2mean avg v2 from=$&tmean to=$&tnow
  let ran_us = tnow * 1e6
  echo "ran_us_g$g = $&ran_us"
  echo "swing_pct_g$g = $&swing_pct"
  echo "vlast_g$g = $&vmean"
  if swing_pct < 1
    let pload = v2mean / rl * 1e6
    echo "vout_g$g = $&vmean"
    echo "pload_uw_g$g = $&pload"
    if pload > pbest
      let pbest = pload
      let vbest = vmean
      let gbest = $g
    end
  else
    echo "grouping $g did not settle within 1% over the last 2 us"
    let ta = tnow - 1.8e-6
    let tb = tnow - 1.2e-6
    let tc = tnow - 0.6e-6
    meas tran m1 avg v(vout) from=$&ta to=$&tb
    meas tran m2 avg v(vout) from=$&tb to=$&tc
    meas tran m3 avg v(vout) from=$&tc to=$&tnow
    echo "thirds_g$g = $&m1 $&m2 $&m3"
    let den = m1 + m3 - 2 * m2
    if abs(den) > 1e-6
      let vproj = (m1 * m3 - m2 * m2) / den
      echo "vproj_g$g = $&vproj"
    end
    let bestok = 0
  end
end
.endc
