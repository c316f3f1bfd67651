* ------------------------------------------------------------------------------
* jab_comp.spice  StrongARM comparator with isolating preamp
* ------------------------------------------------------------------------------
* The static preamp keeps the latch's kickback off the megohm taps.

.subckt jab_comp inp inn clk out vdd vss

* strobe phase
XMc1n  clkb  clk   vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMc1p  clkb  clk   vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u

* input caps, equal on both sides
* They hold the residual kick of the latch near 0.5 mV on a 1.6 Mohm tap at tt.
XCip   inp   vss   cap_cmim  w=13u  l=13u                        $ 0.25 pF
XCin   inn   vss   cap_cmim  w=13u  l=13u

* preamp bias
XMb    nb    nb    vdd   vdd   sg13_lv_pmos  w=2u     l=2u
XRbias nb    vss   vss         rhigh         w=0.5u   l=100u  b=26   $ about 8 Mohm
XMt    cs    nb    vdd   vdd   sg13_lv_pmos  w=2u     l=2u

* preamp, gain about 9
XM1    pa    inp   cs    cs    sg13_lv_pmos  w=6u     l=1.5u         $ offset
XM2    pb    inn   cs    cs    sg13_lv_pmos  w=6u     l=1.5u
XRa    pa    vss   vss         rhigh         w=0.5u   l=100u  b=19   $ about 6 Mohm
XRb    pb    vss   vss         rhigh         w=0.5u   l=100u  b=19
XCa    pa    vss   cap_cmim  w=7u  l=7u                             $ absorbs latch kick
XCb    pb    vss   cap_cmim  w=7u  l=7u

* latch
XMt2   cs2   clkb  vdd   vdd   sg13_lv_pmos  w=1u     l=0.13u
XM3    x1    pa    cs2   vdd   sg13_lv_pmos  w=1u     l=0.5u
XM4    x2    pb    cs2   vdd   sg13_lv_pmos  w=1u     l=0.5u
XM5    op    on    x1    vdd   sg13_lv_pmos  w=1u     l=0.26u
XM6    on    op    x2    vdd   sg13_lv_pmos  w=1u     l=0.26u
XM7    op    on    vss   vss   sg13_lv_nmos  w=0.6u   l=0.26u
XM8    on    op    vss   vss   sg13_lv_nmos  w=0.6u   l=0.26u

* reset while clk low
XMr1   x1    clkb  vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMr2   x2    clkb  vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMr3   op    clkb  vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMr4   on    clkb  vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u

* output latch, NOR pair
XMq1   q1    on    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u
XMq2   out   qb    q1    vdd   sg13_lv_pmos  w=0.6u   l=0.13u
XMq3   out   on    vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMq4   out   qb    vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMq5   q2    op    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u
XMq6   qb    out   q2    vdd   sg13_lv_pmos  w=0.6u   l=0.13u
XMq7   qb    op    vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMq8   qb    out   vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u

.ends jab_comp
