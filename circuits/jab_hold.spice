* ------------------------------------------------------------------------------
* jab_hold.spice  tap track and hold, dummy-cancelled switch
* ------------------------------------------------------------------------------

.subckt jab_hold in out hold vdd vss

* gate phases
* The dummies must switch after the main devices open, so each takes the next inverter.
XMi1n  hb1   hold  vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMi1p  hb1   hold  vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u
XMi2n  h2    hb1   vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMi2p  h2    hb1   vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u
XMi3n  hb3   h2    vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
XMi3p  hb3   h2    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u

* switch
XMn    in    hb1   out   vss   sg13_lv_nmos  w=0.5u   l=0.3u
XMp    in    h2    out   vdd   sg13_lv_pmos  w=0.5u   l=0.3u

* half-size dummies
XMnd   out   h2    out   vss   sg13_lv_nmos  w=0.25u  l=0.3u
XMpd   out   hb3   out   vdd   sg13_lv_pmos  w=0.25u  l=0.3u

* hold cap
XCh    out   vss   cap_cmim  w=26u  l=26u                      $ 1.01 pF

.ends jab_hold
