* ------------------------------------------------------------------------------
* jab_comp.spice  StrongARM comparator with isolating preamp
* ------------------------------------------------------------------------------
* The static preamp keeps the latch's kickback off the megohm taps.

.subckt jab_comp inp inn clk out vdd vss

* strobe phase
XMc1n  clkb  clk   vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMc1p  clkb  clk   vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u

* preamp bias
XMb    nb    nb    vdd   vdd   sg13_lv_pmos  w=2u     l=2u
XRbias nb    vss   vss         rhigh         w=0.5u   l=100u  b=26   $ about 8 Mohm
XMt    cs    nb    vdd   vdd   sg13_lv_pmos  w=6u     l=2u          $ 1:3

* preamp, gain about 7, output pole near 0.1 us
XM1    da    inp   cs    cs    sg13_lv_pmos  w=6u     l=1.5u         $ offset
XM2    db    inn   cs    cs    sg13_lv_pmos  w=6u     l=1.5u

* cascodes, gates on vss
* They keep the latch's kick on pa and pb off the input gates, so the taps need no input caps.
XM1c   pa    vss   da    vdd   sg13_lv_pmos  w=2u     l=0.5u
XM2c   pb    vss   db    vdd   sg13_lv_pmos  w=2u     l=0.5u
XRa    pa    vss   vss         rhigh         w=0.5u   l=100u  b=6    $ about 2 Mohm
XRb    pb    vss   vss         rhigh         w=0.5u   l=100u  b=6
XCa    pa    vss   cap_cmim  w=4u  l=4u                             $ absorbs latch kick
XCb    pb    vss   cap_cmim  w=4u  l=4u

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
