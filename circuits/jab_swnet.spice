* ------------------------------------------------------------------------------
* jab_swnet.spice  junction switches between two Dickson stages
* ------------------------------------------------------------------------------
.subckt jab_swnet hi lo vout vss ser serb parhb parl

* ser, serb and parhb swing to vboost, parl to the logic rail. Split order is parl,
* ser, parh (parhb falls), so lo is tied to vss whenever the series gates are open.

* series transmission gate, W/L 500 each
* In 2x4 both halves see only one stage voltage of drive and stay in weak inversion, so this
* size still misses 0.28 uA at 20 mV at ss_cold. It is the ceiling before a boosted series rail.
XMsn  hi   serb  lo   vss     sg13_hv_nmos  w=225u  l=0.45u  ng=20
XMsp  lo   ser   hi   hi      sg13_hv_pmos  w=225u  l=0.45u  ng=20

* parallel switches, hi to Vout and lo to vss
XMpp  vout parhb hi   vout    sg13_hv_pmos  w=10u   l=0.45u  ng=2
XMpn  lo   parl  vss  vss     sg13_hv_nmos  w=10u   l=0.45u  ng=2

.ends jab_swnet
