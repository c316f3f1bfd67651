* Jabrect reset from 1x8 at 0 dBm, divider only
* ------------------------------------------------------------------------------
* top_reset.sp  reset or logic-rail collapse from 1x8
* ------------------------------------------------------------------------------
.param pdbm     = 0
.param trf      = 0
.param order    = 1
.param railfall = 0

* step times
.param t1   = 1.2u
.param t2   = 2.4u
.param t3   = 3.6u
.param t4   = 4.8u
.param t5   = 5.6u
.param t6   = 6.4u
.param tend = 7.2u
.param dead = 200n
.param edge = 1n
.param tfall = 10n

* line release times
* order 1 releases parh, then ser, then parl, dead apart, as the sequenced reset
* does. order 0 releases all nine at t4. With railfall 1 the logic rail drops to
* 0 V at t4 and the line inputs drop with it, while the shifters hold their
* state on vboost.
.param lag   = {order}
.param fall  = {railfall}
.param th    = 't4'
.param ts    = 't4 + lag*dead'
.param tl    = 't4 + 2*lag*dead'
.param tdrop = 'edge + fall*tfall'
.param vlast = '(1 - fall)*vdd'

.include circuits/jabrect.spice

.param vemf = 'sqrt(8*50*1e-3*pow(10, pdbm/10))'

* rails
Vdd    vdd    0      pwl(0 {vdd} 't4' {vdd} 't4+tfall' {vlast})
Vrefs  vrefs  0      {vref}
Rref   vrefs  vref   20k                     $ bandgap output resistance

* rf source, 50 ohm
Vrf    src    0      sin(0 {vemf} {frf} {trf})
Rsrc   src    rfin   50

Xdut   rfin vout 0 vdd vref strobe hold ser0 ser1 ser2 parh0 parh1 parh2 parl0 parl1 parl2
+      pg_raw up_raw  jabrect

* comparator outputs drive kit buffers
Xbpg   pg_buf  pg_raw  vdd  0  sg13g2_buf_1
Xbup   up_buf  up_raw  vdd  0  sg13g2_buf_1

* splits to 1x8 as in stress
* Each split raises parl, ser, parh of one class, dead apart. A railfall run
* releases every line at t4 with the rail's own edge.
Vl0    in_l0  0  pwl(0 0 't1' 0 't1+edge' {vdd} 'tl' {vdd} 'tl+tdrop' 0)
Vs0    in_s0  0  pwl(0 0 't1+dead' 0 't1+dead+edge' {vdd} 'ts' {vdd} 'ts+tdrop' 0)
Vh0    in_h0  0  pwl(0 0 't1+2*dead' 0 't1+2*dead+edge' {vdd} 'th' {vdd} 'th+tdrop' 0)
Vl1    in_l1  0  pwl(0 0 't2' 0 't2+edge' {vdd} 'tl' {vdd} 'tl+tdrop' 0)
Vs1    in_s1  0  pwl(0 0 't2+dead' 0 't2+dead+edge' {vdd} 'ts' {vdd} 'ts+tdrop' 0)
Vh1    in_h1  0  pwl(0 0 't2+2*dead' 0 't2+2*dead+edge' {vdd} 'th' {vdd} 'th+tdrop' 0)
Vl2    in_l2  0  pwl(0 0 't3' 0 't3+edge' {vdd} 'tl' {vdd} 'tl+tdrop' 0)
Vs2    in_s2  0  pwl(0 0 't3+dead' 0 't3+dead+edge' {vdd} 'ts' {vdd} 'ts+tdrop' 0)
Vh2    in_h2  0  pwl(0 0 't3+2*dead' 0 't3+2*dead+edge' {vdd} 'th' {vdd} 'th+tdrop' 0)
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

* trap with the stress bench's tolerances
.option method=trap chgtol=3e-14 abstol=1e-10 vntol=1e-5
* A 1e14 ohm shunt from every node to ground (23 fA at 2.3 V): at ff, 0 C, bcs
* and a 1.32 V rail the operating point failed (gmin and source stepping both
* failed on the divider's nodes, 23 December 2026) and ngspice then starts the
* transient from no solution. With the shunt it converges; the divider draws
* 230 nA, so the shunts are ten million times smaller than any path they join.
.option rshunt=1e14
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t6 = {t6}
.csparam tend = {tend}
.csparam dead = {dead}

.control
tran 70p 7.2u 0 70p
.endc

* Steps 1 to 3 are the splits to 1x8, step 4 the reset, whose three windows are
* its three edges, and steps 5 and 6 the settling after it.
.include benches/common/stress_meas.spice

* lowest lo node and the lines after the reset
.control
let lo_min_v = 99
let k = 2
while k < 9
  let vlo_k = 99
  meas tran vlo_k min v(xdut.xharv.xarray.lo$&k) from=$&t4 to=$&tend
  if vlo_k > 90
    echo "lo node measure failed"
    quit 1
  end
  if vlo_k < lo_min_v
    let lo_min_v = vlo_k
  end
  let k = k + 1
end

let ta = tend - 0.4u
let vout_end_v = -1
let ser_end_v = -1
let parhb_end_v = 99
meas tran vout_end_v avg v(vout) from=$&ta to=$&tend
meas tran ser_end_v max v(xdut.ser1357) from=$&ta to=$&tend
meas tran parhb_end_v min v(xdut.parhb1357) from=$&ta to=$&tend
if (vout_end_v < 0) or (ser_end_v < 0) or (parhb_end_v > 90)
  echo "end state measure failed"
  quit 1
end
print lo_min_v vout_end_v ser_end_v parhb_end_v
.endc

.include build/stress_pairs.spice

.control
print peak_pct_of_rating
.endc
.end
