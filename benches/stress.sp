* Jabrect stress: 0 dBm, divider only, steps 8x1 to 1x8 and back
* ------------------------------------------------------------------------------
* stress.sp  peak Vout and device voltages over every regrouping
* ------------------------------------------------------------------------------
.param pdbm = 0
.param rail = 1
.param trf  = 0

* step times
.param t1 = 1.2u
.param t2 = 2.4u
.param t3 = 3.6u
.param t4 = 4.8u
.param t5 = 6.0u
.param t6 = 7.2u
.param tend = 8.4u
.param dead = 200n
.param edge = 1n

.include benches/common/rf_dut.spice

* Each step splits or joins one class as the controller does, two clock cycles
* between lines: a split raises parl, ser, parh; a join lowers parh, ser, parl.
Vl0 in_l0 0 pwl(0 0 't1' 0 't1+edge' {vdd} 't6+2*dead' {vdd} 't6+2*dead+edge' 0)
Vs0 in_s0 0 pwl(0 0 't1+dead' 0 't1+dead+edge' {vdd} 't6+dead' {vdd} 't6+dead+edge' 0)
Vh0 in_h0 0 pwl(0 0 't1+2*dead' 0 't1+2*dead+edge' {vdd} 't6' {vdd} 't6+edge' 0)
Vl1 in_l1 0 pwl(0 0 't2' 0 't2+edge' {vdd} 't5+2*dead' {vdd} 't5+2*dead+edge' 0)
Vs1 in_s1 0 pwl(0 0 't2+dead' 0 't2+dead+edge' {vdd} 't5+dead' {vdd} 't5+dead+edge' 0)
Vh1 in_h1 0 pwl(0 0 't2+2*dead' 0 't2+2*dead+edge' {vdd} 't5' {vdd} 't5+edge' 0)
Vl2 in_l2 0 pwl(0 0 't3' 0 't3+edge' {vdd} 't4+2*dead' {vdd} 't4+2*dead+edge' 0)
Vs2 in_s2 0 pwl(0 0 't3+dead' 0 't3+dead+edge' {vdd} 't4+dead' {vdd} 't4+dead+edge' 0)
Vh2 in_h2 0 pwl(0 0 't3+2*dead' 0 't3+2*dead+edge' {vdd} 't4' {vdd} 't4+edge' 0)
Xbs0   ser0   in_s0  vdd  0  sg13g2_buf_1
Xbs1   ser1   in_s1  vdd  0  sg13g2_buf_1
Xbs2   ser2   in_s2  vdd  0  sg13g2_buf_1
Xbh0   parh0  in_h0  vdd  0  sg13g2_buf_1
Xbh1   parh1  in_h1  vdd  0  sg13g2_buf_1
Xbh2   parh2  in_h2  vdd  0  sg13g2_buf_1
Xbl0   parl0  in_l0  vdd  0  sg13g2_buf_1
Xbl1   parl1  in_l1  vdd  0  sg13g2_buf_1
Xbl2   parl2  in_l2  vdd  0  sg13g2_buf_1
Xbst   strobe 0      vdd  0  sg13g2_buf_1
Xbhd   hold   0      vdd  0  sg13g2_buf_1

* trap with the whole run's charge tolerance
* Under trap with the default tolerances the run stopped on the stage-1 substrate PNP at the
* first parh edge. With these settings it runs through, and over the first 2.4 us at tt it gave
* a Vout 0.25% lower than gear with reltol 1e-4 in a quarter of the time (doc/top.rst).
.option method=trap chgtol=3e-14 abstol=1e-10 vntol=1e-5
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t6 = {t6}
.csparam tend = {tend}
.csparam dead = {dead}

.control
tran 70p 8.4u 0 70p

* A run that stopped early gives no figure.
let tlast = time[length(time) - 1]
if tlast < tend - 1n
  echo "stress stopped at $&tlast s, before the last step ended"
  quit 1
end

meas tran vout_max_v max v(vout)
print vout_max_v

* per step: lowest and highest Vout from the edge to the next one
let edges = vector(7)
let edges[0] = t1
let edges[1] = t2
let edges[2] = t3
let edges[3] = t4
let edges[4] = t5
let edges[5] = t6
let edges[6] = tend
let k = 0
while k < 6
  let ta = edges[k]
  let tb = edges[k+1]
  meas tran vlo min v(vout) from=$&ta to=$&tb
  meas tran vhi max v(vout) from=$&ta to=$&tb
  let step = k + 1
  echo "step $&step Vout from $&vlo to $&vhi V"
  let k = k + 1
end
* Open series gates on every edge. For each line edge, each junction whose
* series gate is open in the window up to the next edge prints the largest
* voltage across its series gates (PMOS or NMOS, gate to hi or to lo), and the
* PMOS gate to lo on its own, since vboost sits there.
let pgl1 = abs(v(xdut.ser1357) - v(xdut.xharv.xarray.lo2))
let pgh1 = abs(v(xdut.ser1357) - v(xdut.xharv.xarray.hi1))
let ngh1 = abs(v(xdut.serb1357) - v(xdut.xharv.xarray.hi1))
let ngl1 = abs(v(xdut.serb1357) - v(xdut.xharv.xarray.lo2))
let pg1 = (pgl1 + pgh1 + abs(pgl1 - pgh1)) / 2
let ng1 = (ngl1 + ngh1 + abs(ngl1 - ngh1)) / 2
let gate1 = (pg1 + ng1 + abs(pg1 - ng1)) / 2
let pgl2 = abs(v(xdut.ser26) - v(xdut.xharv.xarray.lo3))
let pgh2 = abs(v(xdut.ser26) - v(xdut.xharv.xarray.hi2))
let ngh2 = abs(v(xdut.serb26) - v(xdut.xharv.xarray.hi2))
let ngl2 = abs(v(xdut.serb26) - v(xdut.xharv.xarray.lo3))
let pg2 = (pgl2 + pgh2 + abs(pgl2 - pgh2)) / 2
let ng2 = (ngl2 + ngh2 + abs(ngl2 - ngh2)) / 2
let gate2 = (pg2 + ng2 + abs(pg2 - ng2)) / 2
let pgl3 = abs(v(xdut.ser1357) - v(xdut.xharv.xarray.lo4))
let pgh3 = abs(v(xdut.ser1357) - v(xdut.xharv.xarray.hi3))
let ngh3 = abs(v(xdut.serb1357) - v(xdut.xharv.xarray.hi3))
let ngl3 = abs(v(xdut.serb1357) - v(xdut.xharv.xarray.lo4))
let pg3 = (pgl3 + pgh3 + abs(pgl3 - pgh3)) / 2
let ng3 = (ngl3 + ngh3 + abs(ngl3 - ngh3)) / 2
let gate3 = (pg3 + ng3 + abs(pg3 - ng3)) / 2
let pgl4 = abs(v(xdut.ser4) - v(xdut.xharv.xarray.lo5))
let pgh4 = abs(v(xdut.ser4) - v(xdut.xharv.xarray.hi4))
let ngh4 = abs(v(xdut.serb4) - v(xdut.xharv.xarray.hi4))
let ngl4 = abs(v(xdut.serb4) - v(xdut.xharv.xarray.lo5))
let pg4 = (pgl4 + pgh4 + abs(pgl4 - pgh4)) / 2
let ng4 = (ngl4 + ngh4 + abs(ngl4 - ngh4)) / 2
let gate4 = (pg4 + ng4 + abs(pg4 - ng4)) / 2
let pgl5 = abs(v(xdut.ser1357) - v(xdut.xharv.xarray.lo6))
let pgh5 = abs(v(xdut.ser1357) - v(xdut.xharv.xarray.hi5))
let ngh5 = abs(v(xdut.serb1357) - v(xdut.xharv.xarray.hi5))
let ngl5 = abs(v(xdut.serb1357) - v(xdut.xharv.xarray.lo6))
let pg5 = (pgl5 + pgh5 + abs(pgl5 - pgh5)) / 2
let ng5 = (ngl5 + ngh5 + abs(ngl5 - ngh5)) / 2
let gate5 = (pg5 + ng5 + abs(pg5 - ng5)) / 2
let pgl6 = abs(v(xdut.ser26) - v(xdut.xharv.xarray.lo7))
let pgh6 = abs(v(xdut.ser26) - v(xdut.xharv.xarray.hi6))
let ngh6 = abs(v(xdut.serb26) - v(xdut.xharv.xarray.hi6))
let ngl6 = abs(v(xdut.serb26) - v(xdut.xharv.xarray.lo7))
let pg6 = (pgl6 + pgh6 + abs(pgl6 - pgh6)) / 2
let ng6 = (ngl6 + ngh6 + abs(ngl6 - ngh6)) / 2
let gate6 = (pg6 + ng6 + abs(pg6 - ng6)) / 2
let pgl7 = abs(v(xdut.ser1357) - v(xdut.xharv.xarray.lo8))
let pgh7 = abs(v(xdut.ser1357) - v(xdut.xharv.xarray.hi7))
let ngh7 = abs(v(xdut.serb1357) - v(xdut.xharv.xarray.hi7))
let ngl7 = abs(v(xdut.serb1357) - v(xdut.xharv.xarray.lo8))
let pg7 = (pgl7 + pgh7 + abs(pgl7 - pgh7)) / 2
let ng7 = (ngl7 + ngh7 + abs(ngl7 - ngh7)) / 2
let gate7 = (pg7 + ng7 + abs(pg7 - ng7)) / 2
let tstep = vector(6)
let tstep[0] = t1
let tstep[1] = t2
let tstep[2] = t3
let tstep[3] = t4
let tstep[4] = t5
let tstep[5] = t6
let gate_max = 0
let k = 0
while k < 6
  let n = 0
  while n < 3
    let ta = tstep[k] + n*dead
    if n < 2
      let tb = ta + dead
    else
      if k < 5
        let tb = tstep[k+1]
      else
        let tb = tend
      end
    end
    let step = k + 1
    let line = n + 1
    let vb_edge = -1
    meas tran vb_edge max v(xdut.vboost) from=$&ta to=$&tb
    if vb_edge < 0
      echo "vboost measure failed"
      quit 1
    end
    let sg = -1
    meas tran sg max v(xdut.ser1357) from=$&ta to=$&tb
    if sg < 0
      echo \"open-gate measure failed\"
      quit 1
    end
    if sg > 0.5*vb_edge
      let gj = -1
      let gl = -1
      meas tran gj max gate1 from=$&ta to=$&tb
      meas tran gl max pgl1 from=$&ta to=$&tb
      if (gj < 0) or (gl < 0)
        echo "open-gate measure failed"
        quit 1
      end
      echo "step $&step line $&line: junction 1 open, gate $&gj V, PMOS gate to lo $&gl V"
      if gj > gate_max
        let gate_max = gj
      end
    end
    let sg = -1
    meas tran sg max v(xdut.ser26) from=$&ta to=$&tb
    if sg < 0
      echo \"open-gate measure failed\"
      quit 1
    end
    if sg > 0.5*vb_edge
      let gj = -1
      let gl = -1
      meas tran gj max gate2 from=$&ta to=$&tb
      meas tran gl max pgl2 from=$&ta to=$&tb
      if (gj < 0) or (gl < 0)
        echo "open-gate measure failed"
        quit 1
      end
      echo "step $&step line $&line: junction 2 open, gate $&gj V, PMOS gate to lo $&gl V"
      if gj > gate_max
        let gate_max = gj
      end
    end
    let sg = -1
    meas tran sg max v(xdut.ser1357) from=$&ta to=$&tb
    if sg < 0
      echo \"open-gate measure failed\"
      quit 1
    end
    if sg > 0.5*vb_edge
      let gj = -1
      let gl = -1
      meas tran gj max gate3 from=$&ta to=$&tb
      meas tran gl max pgl3 from=$&ta to=$&tb
      if (gj < 0) or (gl < 0)
        echo "open-gate measure failed"
        quit 1
      end
      echo "step $&step line $&line: junction 3 open, gate $&gj V, PMOS gate to lo $&gl V"
      if gj > gate_max
        let gate_max = gj
      end
    end
    let sg = -1
    meas tran sg max v(xdut.ser4) from=$&ta to=$&tb
    if sg < 0
      echo \"open-gate measure failed\"
      quit 1
    end
    if sg > 0.5*vb_edge
      let gj = -1
      let gl = -1
      meas tran gj max gate4 from=$&ta to=$&tb
      meas tran gl max pgl4 from=$&ta to=$&tb
      if (gj < 0) or (gl < 0)
        echo "open-gate measure failed"
        quit 1
      end
      echo "step $&step line $&line: junction 4 open, gate $&gj V, PMOS gate to lo $&gl V"
      if gj > gate_max
        let gate_max = gj
      end
    end
    let sg = -1
    meas tran sg max v(xdut.ser1357) from=$&ta to=$&tb
    if sg < 0
      echo \"open-gate measure failed\"
      quit 1
    end
    if sg > 0.5*vb_edge
      let gj = -1
      let gl = -1
      meas tran gj max gate5 from=$&ta to=$&tb
      meas tran gl max pgl5 from=$&ta to=$&tb
      if (gj < 0) or (gl < 0)
        echo "open-gate measure failed"
        quit 1
      end
      echo "step $&step line $&line: junction 5 open, gate $&gj V, PMOS gate to lo $&gl V"
      if gj > gate_max
        let gate_max = gj
      end
    end
    let sg = -1
    meas tran sg max v(xdut.ser26) from=$&ta to=$&tb
    if sg < 0
      echo \"open-gate measure failed\"
      quit 1
    end
    if sg > 0.5*vb_edge
      let gj = -1
      let gl = -1
      meas tran gj max gate6 from=$&ta to=$&tb
      meas tran gl max pgl6 from=$&ta to=$&tb
      if (gj < 0) or (gl < 0)
        echo "open-gate measure failed"
        quit 1
      end
      echo "step $&step line $&line: junction 6 open, gate $&gj V, PMOS gate to lo $&gl V"
      if gj > gate_max
        let gate_max = gj
      end
    end
    let sg = -1
    meas tran sg max v(xdut.ser1357) from=$&ta to=$&tb
    if sg < 0
      echo \"open-gate measure failed\"
      quit 1
    end
    if sg > 0.5*vb_edge
      let gj = -1
      let gl = -1
      meas tran gj max gate7 from=$&ta to=$&tb
      meas tran gl max pgl7 from=$&ta to=$&tb
      if (gj < 0) or (gl < 0)
        echo "open-gate measure failed"
        quit 1
      end
      echo "step $&step line $&line: junction 7 open, gate $&gj V, PMOS gate to lo $&gl V"
      if gj > gate_max
        let gate_max = gj
      end
    end
    let n = n + 1
  end
  let k = k + 1
end
print gate_max

* deepest Vout dip below its level just before a step
let dip_max = 0
let dip_step = 0
let k = 0
while k < 6
  let ta = tstep[k]
  if k < 5
    let tb = tstep[k+1]
  else
    let tb = tend
  end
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
print vout_dip_v dip_step
.endc

.include build/stress_pairs.spice

.control
print peak_pct_of_rating
.endc
.end
