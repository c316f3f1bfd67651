* Jabrect review case 1: settled 8x1 stepped to 4x2, 0 dBm into 10 kohm
* ------------------------------------------------------------------------------
* top_step.sp  does the array leave 8x1 at a low Vout
* ------------------------------------------------------------------------------
.param pdbm  = 0
.param rail  = 1
.param trf   = 0
.param vinit = 0.25
.param ts    = 2.0u
.param dead  = 200n
.param edge  = 1n

.include benches/common/rf_dut.spice

Rload  vout  0  10k

* Bench switches hold Vout at vinit and vboost 0.65 V above it for the first
* 1.5 us, as in settle.spice, so that the stages start near their 8x1 state.
Vpre    vpre   0   {vinit}
Vprec   prec   0   pwl(0 1 1.5u 1 1.501u 0)
Spre    vpre   vout  prec  0  sw_pre
Vpreb   vpreb  0   {vinit + 0.65}
Spreb   vpreb  xdut.vboost  prec  0  sw_pre
.model  sw_pre sw(vt=0.5 vh=0.1 ron=100 roff=1e13)

* class 4 split at ts as the controller does it: parl, ser, parh
Vl0    in_l0  0  pwl(0 0 'ts' 0 'ts+edge' {vdd})
Vs0    in_s0  0  pwl(0 0 'ts+dead' 0 'ts+dead+edge' {vdd})
Vh0    in_h0  0  pwl(0 0 'ts+2*dead' 0 'ts+2*dead+edge' {vdd})
Xbl0   parl0  in_l0  vdd  0  sg13g2_buf_1
Xbs0   ser0   in_s0  vdd  0  sg13g2_buf_1
Xbh0   parh0  in_h0  vdd  0  sg13g2_buf_1
Xbs1   ser1   0      vdd  0  sg13g2_buf_1
Xbs2   ser2   0      vdd  0  sg13g2_buf_1
Xbh1   parh1  0      vdd  0  sg13g2_buf_1
Xbh2   parh2  0      vdd  0  sg13g2_buf_1
Xbl1   parl1  0      vdd  0  sg13g2_buf_1
Xbl2   parl2  0      vdd  0  sg13g2_buf_1
Xbst   strobe 0      vdd  0  sg13g2_buf_1
Xbhd   hold   0      vdd  0  sg13g2_buf_1

* trap, for run time; stress stopped under trap at a parh edge at tt, so a stop here is
* a simulator failure, not a result
.option method=trap
.csparam ts = {ts}

.control
save v(vout) v(xdut.vboost) v(xdut.ser4) v(xdut.serb4) v(xdut.parhb4) v(xdut.parl4)
tran 70p 4.5u 0 70p

* 8x1 before the step, 4x2 at the end
let ta = ts - 0.5u
meas tran vout_8x1 avg v(vout) from=$&ta to=$&ts
meas tran vb_8x1 avg v(xdut.vboost) from=$&ta to=$&ts
meas tran vout_4x2 avg v(vout) from=4u to=4.5u
meas tran vb_4x2 avg v(xdut.vboost) from=4u to=4.5u
meas tran vout_low min v(vout) from=$&ts to=4.5u

* class 4's lines once the split is done
let tl = ts + 0.6u
meas tran ser4 find v(xdut.ser4) at=$&tl
meas tran serb4 find v(xdut.serb4) at=$&tl
meas tran parhb4 find v(xdut.parhb4) at=$&tl
meas tran parl4 find v(xdut.parl4) at=$&tl
meas tran vb_split find v(xdut.vboost) at=$&tl
echo "after the split: vboost $&vb_split V, ser4 $&ser4, serb4 $&serb4, parhb4 $&parhb4, parl4 $&parl4"
let left_8x1 = (ser4 gt 0.9*vb_split) and (serb4 lt 0.1*vb_split) and (parhb4 lt 0.1*vb_split)
let higher = vout_4x2 gt vout_8x1
print vout_8x1 vb_8x1 vout_4x2 vb_4x2 vout_low left_8x1 higher
.endc
.end
