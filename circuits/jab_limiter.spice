* ------------------------------------------------------------------------------
* jab_limiter.spice  anti-parallel diode stacks on rf
* ------------------------------------------------------------------------------
.subckt jab_limiter rf vss

* coupling
* The stacks hang on their own node so that it biases itself. Tied straight to rf, the n+
* diffusions on rf clip the negative half-wave (-0.85 V at -10 dBm, ss_cold) while the inductor
* holds rf at 0 V dc.
XCc   rf   rl   cap_cmim      w=26u  l=26u          $ 1 pF, 170 ohm at 915 MHz

* positive half
XMp1  rl   rl   m1   vss      sg13_hv_nmos  w=40u  l=0.45u  ng=8
XMp2  m1   m1   vss  vss      sg13_hv_nmos  w=40u  l=0.45u  ng=8

* negative half
XMn1  vss  vss  m2   vss      sg13_hv_nmos  w=40u  l=0.45u  ng=8
XMn2  m2   m2   rl   vss      sg13_hv_nmos  w=40u  l=0.45u  ng=8

.ends jab_limiter
