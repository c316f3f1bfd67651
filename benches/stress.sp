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

* Each step splits or joins one class, break before make: a split raises ser,
* then par two clock cycles later; a join lowers par, then ser.
Vs0 in_s0 0 pwl(0 0 't1' 0 't1+edge' {vdd} 't6+dead' {vdd} 't6+dead+edge' 0)
Vp0 in_p0 0 pwl(0 0 't1+dead' 0 't1+dead+edge' {vdd} 't6' {vdd} 't6+edge' 0)
Vs1 in_s1 0 pwl(0 0 't2' 0 't2+edge' {vdd} 't5+dead' {vdd} 't5+dead+edge' 0)
Vp1 in_p1 0 pwl(0 0 't2+dead' 0 't2+dead+edge' {vdd} 't5' {vdd} 't5+edge' 0)
Vs2 in_s2 0 pwl(0 0 't3' 0 't3+edge' {vdd} 't4+dead' {vdd} 't4+dead+edge' 0)
Vp2 in_p2 0 pwl(0 0 't3+dead' 0 't3+dead+edge' {vdd} 't4' {vdd} 't4+edge' 0)
Xbs0   ser0   in_s0  vdd  0  sg13g2_buf_1
Xbs1   ser1   in_s1  vdd  0  sg13g2_buf_1
Xbs2   ser2   in_s2  vdd  0  sg13g2_buf_1
Xbp0   par0   in_p0  vdd  0  sg13g2_buf_1
Xbp1   par1   in_p1  vdd  0  sg13g2_buf_1
Xbp2   par2   in_p2  vdd  0  sg13g2_buf_1
Xbst   strobe 0      vdd  0  sg13g2_buf_1
Xbhd   hold   0      vdd  0  sg13g2_buf_1

.option method=trap
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t6 = {t6}
.csparam tend = {tend}

.control
tran 70p 8.4u 0 70p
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
.endc

.include benches/common/stress_pairs.spice

.control
print peak_pct_of_rating
.endc
.end
