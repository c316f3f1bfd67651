* ------------------------------------------------------------------------------
* jab_limiter.spice  anti-parallel diode stacks on rf
* ------------------------------------------------------------------------------
.subckt jab_limiter rf vss

* coupling
* The stacks hang on their own node so that it biases itself. Tied straight to rf, the n+
* diffusions on rf clip the negative half-wave (-0.85 V at -10 dBm, ss_cold) while the inductor
* holds rf at 0 V dc.
XCc   rf   rl   cap_cmim      w=26u  l=26u          $ 1 pF, 170 ohm at 915 MHz

* stacks
* Small, so that they take about 0.6 uW at a 1.0 V peak at ff_hot. At 0 dBm the array,
* working into the Vout clamp, takes most of the power and bounds the rf swing. These
* stacks only trim its peaks.
XMp1  rl   rl   m1   vss      sg13_hv_nmos  w=1u  l=0.45u
XMp2  m1   m1   vss  vss      sg13_hv_nmos  w=1u  l=0.45u
XMn1  vss  vss  m2   vss      sg13_hv_nmos  w=1u  l=0.45u
XMn2  m2   m2   rl   vss      sg13_hv_nmos  w=1u  l=0.45u

.ends jab_limiter
