* ------------------------------------------------------------------------------
* stress_meas.spice  peak Vout, open series gates and dips per step
* ------------------------------------------------------------------------------
* The deck sets t1..t6 (step times), tend and dead (time between a step's lines)
* as .csparam, runs the transient, and then includes this file. Every step moves
* three lines, dead apart, so each step has three edge windows: two of length
* dead and the last up to the next step.

.control

* checks on the run and its inputs
* A run that stopped early gives no figure. Windows out of order would give a
* measure of zero with no error, so they are refused here.
let tlast = time[length(time) - 1]
if tlast < tend - 1n
  echo "stress stopped at $&tlast s, before the last step ended"
  quit 1
end
let tstep = vector(7)
let tstep[0] = t1
let tstep[1] = t2
let tstep[2] = t3
let tstep[3] = t4
let tstep[4] = t5
let tstep[5] = t6
let tstep[6] = tend
let k = 0
while k < 6
  if tstep[k+1] - tstep[k] <= 2*dead
    echo "stress step times out of order or closer than two dead times"
    quit 1
  end
  let k = k + 1
end
if (dead <= 0) or (t1 <= 1n)
  echo "stress step times out of order or closer than two dead times"
  quit 1
end

* peak Vout
let vout_max_v = -1
meas tran vout_max_v max v(vout)
if vout_max_v < 0
  echo "Vout peak measure failed"
  quit 1
end

* Vout range per step
let k = 0
while k < 6
  let ta = tstep[k]
  let tb = tstep[k+1]
  let vlo = -1
  let vhi = -1
  meas tran vlo min v(vout) from=$&ta to=$&tb
  meas tran vhi max v(vout) from=$&ta to=$&tb
  if (vlo < 0) or (vhi < 0)
    echo "Vout range measure failed"
    quit 1
  end
  let step = k + 1
  echo "step $&step Vout from $&vlo to $&vhi V"
  let k = k + 1
end

* voltage across each junction's series gates
* The figure is the largest of PMOS and NMOS gate to hi and to lo. PMOS gate
* to lo is kept on its own as well, since vboost sits there.
set cls = ( 1357 26 1357 4 1357 26 1357 )
foreach j 1 2 3 4 5 6 7
  let up = $j + 1
  let pgl$j = abs(v(xdut.ser$cls[$j]) - v(xdut.xharv.xarray.lo$&up))
  let pgh$j = abs(v(xdut.ser$cls[$j]) - v(xdut.xharv.xarray.hi$j))
  let ngh$j = abs(v(xdut.serb$cls[$j]) - v(xdut.xharv.xarray.hi$j))
  let ngl$j = abs(v(xdut.serb$cls[$j]) - v(xdut.xharv.xarray.lo$&up))
  let pg$j = (pgl$j + pgh$j + abs(pgl$j - pgh$j)) / 2
  let ng$j = (ngl$j + ngh$j + abs(ngl$j - ngh$j)) / 2
  let gate$j = (pg$j + ng$j + abs(pg$j - ng$j)) / 2
end

* open series gates, edge by edge
* A junction counts as open in a window when its ser line passes half of
* vboost there.
let gate_max = 0
let k = 0
while k < 6
  let n = 0
  while n < 3
    let ta = tstep[k] + n*dead
    if n < 2
      let tb = ta + dead
    else
      let tb = tstep[k+1]
    end
    let step = k + 1
    let line = n + 1
    let vb_edge = -1
    meas tran vb_edge max v(xdut.vboost) from=$&ta to=$&tb
    if vb_edge <= 0
      echo "vboost measure failed"
      quit 1
    end
    foreach j 1 2 3 4 5 6 7
      let sg = -1
      meas tran sg max v(xdut.ser$cls[$j]) from=$&ta to=$&tb
      if sg < 0
        echo "open-gate measure failed"
        quit 1
      end
      if sg > 0.5*vb_edge
        let gj = -1
        let gl = -1
        meas tran gj max gate$j from=$&ta to=$&tb
        meas tran gl max pgl$j from=$&ta to=$&tb
        if (gj < 0) or (gl < 0)
          echo "open-gate measure failed"
          quit 1
        end
        echo "step $&step line $&line: junction $j open, gate $&gj V, PMOS gate to lo $&gl V"
        if gj > gate_max
          let gate_max = gj
        end
      end
    end
    let n = n + 1
  end
  let k = k + 1
end

* deepest Vout dip below its level just before a step
let dip_max = 0
let dip_step = 0
let k = 0
while k < 6
  let ta = tstep[k]
  let tb = tstep[k+1]
  let tpre = ta - 1n
  let vpre = -1
  let vlow = -1
  meas tran vpre find v(vout) at=$&tpre
  meas tran vlow min v(vout) from=$&ta to=$&tb
  if (vpre < 0) or (vlow < 0)
    echo "Vout dip measure failed"
    quit 1
  end
  let dip = vpre - vlow
  let step = k + 1
  echo "step $&step Vout dip $&dip V from $&vpre V"
  if dip > dip_max
    let dip_max = dip
    let dip_step = step
  end
  let k = k + 1
end
let vout_dip_v = dip_max

print vout_max_v
print gate_max
print vout_dip_v dip_step
.endc
