* Jabrect support_lshift_pu: class 1357 series shifter, power-up then switching
* ------------------------------------------------------------------------------
* support_lshift_pu.sp  shifter power-up, toggle charge, static current
* ------------------------------------------------------------------------------

* vboost 0 to 3.2 V in 2 us with the logic rail at 0, rail up at 3 us
Vbst   vsrc  0     pwl 0 0 2u 3.2 12u 3.2
Rbst   vsrc  vboost 1k
XCb    vboost 0    cap_cmim  w=40u  l=40u               $ rail cap, as on vboost in jab_harvest
Vdd    vdd   0     pwl 0 0 3u 0 3.2u {vdd}

* input low until 5 us, high to 7 us, then low, through the kit buffer
Vin    src   0     pwl 0 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0
Rin    src   ina   1k
Xbin   in    ina   vdd   0     sg13g2_buf_1
Xw_in  in    0     cparasitic c=5f

* junction nodes from the supply
XRm1   vboost hi   0  rhigh  w=0.5u  l=100u
XRm2   hi    lo    0  rhigh  w=0.5u  l=10u
XRm3   lo    0     0  rhigh  w=0.5u  l=100u

* shifter with the four class 1357 junctions, parallel switches off
Vsup   vboost vsup dc 0
Xdut   in    vdd   vsup  0     ser   serb  jab_lshift
Xj1    hi    lo    vboost 0    ser   serb  vboost  0  jab_swnet
Xj3    hi    lo    vboost 0    ser   serb  vboost  0  jab_swnet
Xj5    hi    lo    vboost 0    ser   serb  vboost  0  jab_swnet
Xj7    hi    lo    vboost 0    ser   serb  vboost  0  jab_swnet
Xw1    ser   0     cparasitic c=20f
Xw2    serb  0     cparasitic c=20f

* unloaded shifters on their own meters, one high and one low, for static current
Vmh    vboost vlh  dc 0
Xdut2  vdd   vdd   vlh   0     ser2  serb2  jab_lshift
Vml    vboost vll  dc 0
Xdut3  0     vdd   vll   0     ser3  serb3  jab_lshift

.option method=gear reltol=1e-4
.control
tran 1n 9u
meas tran ser_0v7 find v(ser) when v(vboost)=0.7 cross=1
meas tran ser_1v0 find v(ser) when v(vboost)=1.0 cross=1
meas tran ser_1v5 find v(ser) when v(vboost)=1.5 cross=1
meas tran ser_3v2 find v(ser) at=2.9u
meas tran serb_3v2 find v(serb) at=2.9u
meas tran ser_rail find v(ser) at=4.9u
meas tran t_up  trig v(in) val=0.6 rise=1 targ v(ser) val=1.6 rise=1 td=4.9u
meas tran t_dn  trig v(in) val=0.6 fall=1 targ v(ser) val=1.6 fall=1 td=6.9u
meas tran ser_hi find v(ser) at=6.9u
meas tran ser_lo find v(ser) at=8.9u
meas tran i_lo avg i(Vml) from=6u to=6.9u
meas tran i_hi avg i(Vmh) from=6u to=6.9u
* charge from vboost for each toggle, less the static draw over the window
meas tran i_rest avg i(Vsup) from=4.5u to=4.95u
meas tran q_up integ i(Vsup) from=4.95u to=5.95u
meas tran q_dn integ i(Vsup) from=6.95u to=7.95u
let t_up_ns = t_up*1e9
let t_dn_ns = t_dn*1e9
let i_lo_na = i_lo*1e9
let i_hi_na = i_hi*1e9
let q_up_pc = (q_up - i_rest*1e-6)*1e12
let q_dn_pc = (q_dn - i_rest*1e-6)*1e12
echo "ser_at_0v7_v = $&ser_0v7"
echo "ser_at_1v0_v = $&ser_1v0"
echo "ser_at_1v5_v = $&ser_1v5"
echo "ser_at_3v2_v = $&ser_3v2"
echo "serb_at_3v2_v = $&serb_3v2"
echo "ser_rail_up_v = $&ser_rail"
echo "t_rise_ns = $&t_up_ns"
echo "t_fall_ns = $&t_dn_ns"
echo "ser_high_v = $&ser_hi"
echo "ser_low_v = $&ser_lo"
echo "ivboost_low_na = $&i_lo_na"
echo "ivboost_high_na = $&i_hi_na"
echo "q_rise_pc = $&q_up_pc"
echo "q_fall_pc = $&q_dn_pc"
.endc
.end
