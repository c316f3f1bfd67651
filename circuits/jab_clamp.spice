* ------------------------------------------------------------------------------
* jab_clamp.spice  Vout shunt clamp, sensed diode stack
* ------------------------------------------------------------------------------

.subckt jab_clamp vout vss

* sense stack
XMd1   vout   n1     n1     vout   sg13_hv_pmos  w=1u    l=4u           $ long, low leakage
XMd2   n1     sense  sense  n1     sg13_hv_pmos  w=1u    l=4u
XRs    sense  vss    vss           rhigh         w=0.5u  l=100u  b=20   $ about 6 Mohm

* shunt
XMsh   vout   sense  vss    vss    sg13_hv_nmos  w=200u  l=0.5u  ng=20  $ 0.5 mA below 2.6 V

.ends jab_clamp
