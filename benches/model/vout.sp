* Jabrect model: Vout node capacitance and divider resistance
* ------------------------------------------------------------------------------
* vout.sp  reservoir, clamp and divider on Vout
* ------------------------------------------------------------------------------
* The array's own output capacitance is left out: its hold capacitors sit in
* series chains whose share of Vout changes with the grouping, and the model's
* rows are steady states.
.param vbias = 1.5

Vdd    vdd    0      dc {vdd}
Vout   vsrc   0      dc {vbias} ac 1
Rsrc   vsrc   vout   1
Xres   vout   0      jab_reservoir
Xclamp vout   0      jab_clamp
Xw     vout   0      cparasitic c=60f          $ rail across the core
Vdm    vout   dtop   dc 0
Xdiv   dtop   0      t40 t22 t20   jab_divider

.csparam vbias_c = {vbias}
.control
op
let r_div_ohm = vbias_c / i(vdm)
print r_div_ohm
ac lin 1 100k 100k
let c_out_f = -imag(i(vout)) / (2 * pi * 100e3)
print c_out_f
.endc
.end
