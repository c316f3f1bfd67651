* Jabrect support_comp: comparator offset and kickback on 1.6 Mohm sources
* ------------------------------------------------------------------------------
* support_comp.sp  comparator offset and kickback
* ------------------------------------------------------------------------------

* strobe 1.25 MHz through the kit buffer
Vclk   csrc  0     pulse 0 {vdd} 0.4u 2n 2n 0.398u 0.8u
Rclk   csrc  cin   1k
Xw_cin cin   0     cparasitic c=2f
Xbclk  clk   cin   vdd   0     sg13g2_buf_1
Xw1    clk   0     cparasitic c=8f
Vdd    vdd   0     dc {vdd}

* inputs through 1.6 Mohm, as the 0.20 tap sees
* inp rises 0.8 mV a strobe from 8 mV below inn, starting at 4 us.
Vp     psrc  0     pwl 0 0.322 4u 0.322 36u 0.354
Vn     nsrc  0     dc 0.330
XRp    psrc  inp   0  rhigh  w=0.5u  l=67.6u  b=7
XRn    nsrc  inn   0  rhigh  w=0.5u  l=67.6u  b=7
Xw2    inp   0     cparasitic c=4f
Xw3    inn   0     cparasitic c=4f

Xdut   inp   inn   clk   out   vdd   0     jab_comp
Xbout  outbuf out  vdd   0     sg13g2_buf_1

.csparam vdd_c = {vdd}
.option method=trap reltol=1e-4
.control
save v(inp) v(inn) v(out) v(clk) v(psrc) v(nsrc) i(Vdd)
tran 100n 36u 0 20n
* kickback, peak deviation over the strobe from 2.4 to 3.2 us, inputs still
meas tran pmax max v(inp) from=2.4u to=3.2u
meas tran pmin min v(inp) from=2.4u to=3.2u
meas tran nmax max v(inn) from=2.4u to=3.2u
meas tran nmin min v(inn) from=2.4u to=3.2u
let kick_p = (pmax-pmin)*1e3
let kick_n = (nmax-nmin)*1e3
* offset at the first strobe that reports high
* The output must still be low when the ramp starts, or the offset is out of range.
let vhalf = 0.5*vdd_c
meas tran vpre find v(out) at=3.9u
if vpre gt vhalf
  echo "high before the ramp, offset out of range"
  quit 1
end
meas tran tout when v(out)=$&vhalf rise=1 from=4u
let kedge = floor((tout-0.4u)/0.8u)
let tedge = 0.4u + kedge*0.8u + 2n
meas tran ps find v(psrc) at=$&tedge
meas tran ns find v(nsrc) at=$&tedge
meas tran pg find v(inp) at=$&tedge
meas tran ng find v(inn) at=$&tedge
let offset = (ps-ns)*1e3
let offset_gate = (pg-ng)*1e3
* rail current of the comparator with both buffers, over one strobe
meas tran idd avg i(Vdd) from=2.4u to=3.2u
let idd_na = -idd*1e9
echo "idd_na = $&idd_na"
echo "kick_inp_mv = $&kick_p"
echo "kick_inn_mv = $&kick_n"
echo "offset_mv = $&offset"
echo "offset_gate_mv = $&offset_gate"
.endc
.end
