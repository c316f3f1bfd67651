* ------------------------------------------------------------------------------
* jab_clamp.spice  Vout shunt clamp, sensed stack with gain
* ------------------------------------------------------------------------------
* The sense network and the shunt are subcircuits of their own so that the
* clamp bench can break the loop at the shunt gate with these same devices.

.subckt jab_clamp vout vss
Xsense  vout  gate  vss  jab_clamp_sense
Xshunt  vout  gate  vss  jab_clamp_shunt
.ends jab_clamp

.subckt jab_clamp_sense vout gate vss

* sense stack
XMd1   vout   n1     n1     vout   sg13_hv_pmos  w=0.5u  l=8u           $ 22 nA at 1.6 V, ff_hot
XMd2   n1     sense  sense  n1     sg13_hv_pmos  w=0.5u  l=8u
XRs    sense  vss    vss           rhigh         w=0.5u  l=100u  b=60   $ about 18 Mohm

* gain stage
* A plain stack driving the shunt has a knee too soft for both targets: held
* under 2.4 V at 0.5 mA at ss_cold, it leaks microamps at 1.6 V at ff_hot.
* This stage makes the knee sharp, so the stack can sit higher.
XMa    gate   sense  vss    vss    sg13_hv_nmos  w=1u    l=1u
XRp    vout   gate   vss           rhigh         w=0.5u  l=100u  b=40   $ about 12 Mohm pull-up
XCm    sense  gate   cap_cmim      w=10u   l=10u                        $ Miller, 70 deg at 10 uA

.ends jab_clamp_sense

.subckt jab_clamp_shunt vout gate vss
XMsh   vss    gate   vout   vout   sg13_hv_pmos  w=40u   l=0.45u ng=4   $ 0.5 mA with the gate near vss
.ends jab_clamp_shunt
