* ------------------------------------------------------------------------------
* jab_boost.spice  boosted series-line rail above Vout
* ------------------------------------------------------------------------------
* One pump stage on Vout, not two. With two stages the rail opens too far above
* Vout, and the current through its bound took 2.4 to 3.8 uW at -10 dBm and let
* vboost reach 3.6 V at 0 dBm (trial in doc/rect.rst).

.subckt jab_boost rf vout vboost vss

* pump stage
XCp   rf     a      cap_cmim      w=3.7u  l=3.7u                 $ 20 fF, sets the draw at -10 dBm
XM1   a      a      vout   a      sg13_hv_pmos  w=1u  l=0.45u
XM2   vboost vboost a      vboost sg13_hv_pmos  w=1u  l=0.45u

* substrate PNPs of the pump diodes
* Emitter area is the kit's source area for w=1u ng=1, collector the n-well with 0.62 um
* enclosure.
XQ1   vss    a      vout          pnpMPA  a=0.34p  p=2.68u  ac=6p  pc=10u
XQ2   vss    vboost a             pnpMPA  a=0.34p  p=2.68u  ac=6p  pc=10u

* bound to Vout
XMbd  vout   vout   vboost vboost sg13_hv_pmos  w=4u  l=0.45u    $ 0 dBm pump current within 0.8 V

* floor at Vout
* A toggle of a shifter takes more charge than the reservoir holds, so vboost would
* fall far below Vout and leave the lines short of their level. This diode takes the
* rest from Vout. Its well is on vboost, which is the higher side in normal running.
XMfl  vboost vboost vout   vboost sg13_hv_pmos  w=20u  l=0.45u  ng=4

* clamp to vss
* Long and narrow, so that it leaks about 0.1 uA at -10 dBm at ff_hot and still takes
* the 0 dBm pump current below 3.2 V at ss_cold.
XMk1  vboost vboost k1     vss    sg13_hv_nmos  w=0.5u  l=1u
XMk2  k1     k1     k2     vss    sg13_hv_nmos  w=0.5u  l=1u
XMk3  k2     k2     vss    vss    sg13_hv_nmos  w=0.5u  l=1u

* reservoir
* Returned to Vout, not to vss, so that it rides up with Vout during a start-up and
* the small pump only has to lift it by the boost itself.
XCb   vboost vout   cap_cmim      w=57u  l=57u                   $ 4.9 pF, first charge of a toggle
Xw_b  vboost vss    cparasitic    c=30f

.ends jab_boost
