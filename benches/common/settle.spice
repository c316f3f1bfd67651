* ------------------------------------------------------------------------------
* settle.spice  forced groupings settled to steady Vout
* ------------------------------------------------------------------------------
* The deck sets vinit and rload as parameters and groups (a list of grp
* values) in a .control block before this one. For each
* grouping a pass runs 4 us from the present guess of Vout, then restarts from
* the asymptote of its three 1 us means, until Vout moves by less than 1% over
* the last 2 us. Each settled grouping prints vout_gN and pload_uw_gN; the
* best one is left in vbest, pbest and gbest. A grouping that does not settle
* in five passes prints nothing, and bestok stays 0.

.ic v(vout)={vinit}
.csparam rload_val = {rload}

.control
let vbest = 0
let pbest = 0
let gbest = -1
let bestok = 1
let rl = rload_val
foreach g $groups
  alterparam grp = $g
  reset
  let done = 0
  let pass = 0
  while pass < 5
    tran 50p 4u 0 50p
    meas tran va avg v(vout) from=1u to=2u
    meas tran vb avg v(vout) from=2u to=3u
    meas tran vc avg v(vout) from=3u to=4u
    meas tran vfirst avg v(vout) from=2u to=2.5u
    meas tran vlast avg v(vout) from=3.5u to=4u
    let move = abs(vlast - vfirst) / vc
    if move < 0.01
      let done = 1
      break
    end
    let den = va + vc - 2*vb
    let vnext = vc
    if abs(den) > 1e-6
      let vnext = (va*vc - vb*vb) / den
    end
    if vnext < 0.05
      let vnext = 0.05
    end
    if vnext > 3.5
      let vnext = 3.5
    end
    alterparam vinit = $&vnext
    reset
    let pass = pass + 1
  end
  if done = 1
    meas tran vmean avg v(vout) from=3u to=4u
    let v2 = v(vout) * v(vout)
    meas tran v2mean avg v2 from=3u to=4u
    let pload = v2mean / rl * 1e6
    let move_pct = move * 100
    echo "vout_g$g = $&vmean"
    echo "pload_uw_g$g = $&pload"
    echo "move_pct_g$g = $&move_pct"
    if pload > pbest
      let pbest = pload
      let vbest = vmean
      let gbest = $g
    end
  else
    echo "grouping $g did not settle within 1% in five passes"
    let bestok = 0
  end
end
.endc
