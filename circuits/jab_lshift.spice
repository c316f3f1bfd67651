* ------------------------------------------------------------------------------
* jab_lshift.spice  logic rail to Vout shifter, low default
* ------------------------------------------------------------------------------

.subckt jab_lshift in vdd vout vss out outb

* input inverter
XMin   inb   in    vss   vss   sg13_lv_nmos  w=0.5u   l=0.13u
XMip   inb   in    vdd   vdd   sg13_lv_pmos  w=1u     l=0.13u

* pull-downs
XMn1   outb  in    vss   vss   sg13_hv_nmos  w=16u    l=0.45u  ng=2
XMn2   out   inb   vss   vss   sg13_hv_nmos  w=16u    l=0.45u  ng=2

* cross-coupled loads
XMp1   out   outb  vout  vout  sg13_hv_pmos  w=2u     l=0.45u  $ loses to 1.08 V gates at 3 V
XMp2   outb  out   vout  vout  sg13_hv_pmos  w=2u     l=0.45u

* power-up default, fast ramps
XC1    out   vss   cap_cmim  w=45u  l=45u                      $ 3 pF, over the 2 pF of four series gates
XC2    outb  vout  cap_cmim  w=45u  l=45u

* power-up default, slow ramps
* While the logic rail is absent, nv follows Vout and Md holds out low at dc.
* The diode keeps the rail-absent detector off up to about Vout = vdd + 1.2 V.
XMq1   vout  nq    nq    vout  sg13_hv_pmos  w=0.3u   l=20u    $ diode, blocks when vdd is up
XMq2   nq    vdd   nv    vout  sg13_hv_pmos  w=0.3u   l=5u
XMr    nv    vdd   vss   vss   sg13_hv_nmos  w=0.3u   l=1u
XMd    out   nv    vss   vss   sg13_hv_nmos  w=8u     l=0.45u  ng=2

.ends jab_lshift
