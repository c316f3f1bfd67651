* ------------------------------------------------------------------------------
* settle.spice  forced groupings run to a steady Vout
* ------------------------------------------------------------------------------
* The deck sets vinit, rload and trun as parameters and groups (a list of grp
* values) in a .control block before this one. For each grouping bench
* switches hold Vout at vinit, and the boosted rail a diode drop above it, for
* the first 0.5 us while the rf runs, so that the stages and pump nodes start
* near their own steady state.
* It then opens and the run goes on to trun. The grouping counts as settled
* when the whole swing of Vout over the last 2 us is under 1%, and its figure
* is the mean of the last 1 us. Each settled grouping prints vout_gN and
* pload_uw_gN, and the best one is left in vbest, pbest and gbest. A grouping
* that does not settle prints no figure and sets bestok to 0.

Vpre    vpre   0   {vinit}
Vprec   prec   0   pwl(0 1 0.5u 1 0.501u 0)
Spre    vpre   vout  prec  0  sw_pre
Vpreb   vpreb  0   {vinit + 0.4}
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
let tswing = trun_val - 2e-6
let tmean = trun_val - 1e-6
foreach g $groups
  alterparam grp = $g
  reset
  tran 70p $&tend 0 70p
  meas tran vtop max v(vout) from=$&tswing to=$&tend
  meas tran vbot min v(vout) from=$&tswing to=$&tend
  meas tran vmean avg v(vout) from=$&tmean to=$&tend
  let v2 = v(vout) * v(vout)
  meas tran v2mean avg v2 from=$&tmean to=$&tend
  let swing_pct = 100 * (vtop - vbot) / vmean
  echo "swing_pct_g$g = $&swing_pct"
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
    let bestok = 0
  end
end
.endc
