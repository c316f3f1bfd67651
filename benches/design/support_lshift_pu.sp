* Jabrect support_lshift_pu: class 1357 series shifter, power-up then switching
* ------------------------------------------------------------------------------
* support_lshift_pu.sp  shifter power-up, switching at 3.0 V, static current
* ------------------------------------------------------------------------------

* Vout 0 to 3.0 V in 2 us with the logic rail at 0, rail up at 3 us
Vout   vsrc  0     pwl 0 0 2u 3.0 7.5u 3.0 7.6u 2.4
Rout   vsrc  vout  1k
Vdd    vdd   0     pwl 0 0 3u 0 3.2u {vdd}

* input low until 5 us, high to 7 us, then low, through the kit buffer
Vin    src   0     pwl 0 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0
Rin    src   ina   1k
Xbin   in    ina   vdd   0     sg13g2_buf_1
Xw_in  in    0     cparasitic c=5f

* junction nodes from Vout
XRm1   vout  hi    0  rhigh  w=0.5u  l=100u
XRm2   hi    lo    0  rhigh  w=0.5u  l=10u
XRm3   lo    0     0  rhigh  w=0.5u  l=100u

* shifter with the four class 1357 junctions, parallel switches off
Xdut   in    vdd   vout  0     ser   serb  jab_lshift
Xj1    hi    lo    vout  0     ser   serb  0  vout  jab_swnet
Xj3    hi    lo    vout  0     ser   serb  0  vout  jab_swnet
Xj5    hi    lo    vout  0     ser   serb  0  vout  jab_swnet
Xj7    hi    lo    vout  0     ser   serb  0  vout  jab_swnet
Xw1    ser   0     cparasitic c=20f
Xw2    serb  0     cparasitic c=20f

* a second shifter on its own Vout meter, for its static current
* It is unloaded, so the gate load's slow settling stays out of the reading.
Vmeas  vout  vls   dc 0
Xdut2  in    vdd   vls   0     ser2  serb2  jab_lshift

.option method=gear reltol=1e-4
.control
tran 1n 12u
meas tran ser_0v7 find v(ser) when v(vout)=0.7 cross=1
meas tran ser_1v0 find v(ser) when v(vout)=1.0 cross=1
meas tran ser_1v5 find v(ser) when v(vout)=1.5 cross=1
meas tran ser_3v0 find v(ser) at=2.9u
meas tran serb_3v0 find v(serb) at=2.9u
meas tran ser_rail find v(ser) at=4.9u
meas tran t_up  trig v(in) val=0.6 rise=1 targ v(ser) val=1.5 rise=1
meas tran t_dn  trig v(in) val=0.6 fall=1 targ v(ser) val=1.5 fall=1
meas tran ser_hi find v(ser) at=6.9u
meas tran ser_lo find v(ser) at=8.9u
meas tran i_lo avg i(Vmeas) from=4u to=4.9u
meas tran i_hi avg i(Vmeas) from=6u to=6.9u
meas tran i_lo24 avg i(Vmeas) from=10u to=11.9u
let t_up_ns = t_up*1e9
let t_dn_ns = t_dn*1e9
let i_lo_na = i_lo*1e9
let i_hi_na = i_hi*1e9
echo "ser_at_0v7_v = $&ser_0v7"
echo "ser_at_1v0_v = $&ser_1v0"
echo "ser_at_1v5_v = $&ser_1v5"
echo "ser_at_3v0_v = $&ser_3v0"
echo "serb_at_3v0_v = $&serb_3v0"
echo "ser_rail_up_v = $&ser_rail"
echo "t_rise_ns = $&t_up_ns"
echo "t_fall_ns = $&t_dn_ns"
echo "ser_high_v = $&ser_hi"
echo "ser_low_v = $&ser_lo"
echo "ivout_low_na = $&i_lo_na"
echo "ivout_high_na = $&i_hi_na"
let i_lo24_na = i_lo24*1e9
echo "ivout_low_2v4_na = $&i_lo24_na"
.endc
.end
