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
tran 70p 8.4u 0 70p
.endc

.include benches/common/stress_meas.spice

.include build/stress_pairs.spice

.control
print peak_pct_of_rating
.endc
.end
