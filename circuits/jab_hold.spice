* ------------------------------------------------------------------------------
* jab_hold.spice  tap track and hold, lv transmission gate
* ------------------------------------------------------------------------------

.subckt jab_hold in out hold vdd vss

* gate phases
XMi1n  hb1   hold  vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMi1p  hb1   hold  vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u
XMi2n  h2    hb1   vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMi2p  h2    hb1   vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u

* switch
* No dummies on the held side. An lv dummy that is on while holding has its gate at vdd over
* the held node, and its gate current (about 90 pA at ff_hot) lifted the 1 pF cap by 2 mV in 20 us.
XMn    in    hb1   out   vss   sg13_lv_nmos  w=0.4u   l=0.3u        $ pedestal against trip_climb's margin, see below
XMp    in    h2    out   vdd   sg13_lv_pmos  w=0.5u   l=0.3u

* hold cap
XCh    out   vss   cap_cmim  w=8u  l=8u                        $ 0.1 pF, the largest load on the taps

.ends jab_hold
