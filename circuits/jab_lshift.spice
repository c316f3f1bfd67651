* ------------------------------------------------------------------------------
* jab_lshift.spice  logic rail to vboost shifter, low default
* ------------------------------------------------------------------------------

.subckt jab_lshift in vdd vboost vss out outb

* input inverter
XMin   inb   in    vss    vss     sg13_lv_nmos  w=0.5u   l=0.13u
XMip   inb   in    vdd    vdd     sg13_lv_pmos  w=1u     l=0.13u

* pull-downs
XMn1   outb  in    vss    vss     sg13_hv_nmos  w=16u    l=0.45u  ng=2
XMn2   out   inb   vss    vss     sg13_hv_nmos  w=16u    l=0.45u  ng=2

* cross-coupled loads
XMp1   out   outb  vboost vboost  sg13_hv_pmos  w=2u     l=0.45u
XMp2   outb  out   vboost vboost  sg13_hv_pmos  w=2u     l=0.45u

* keeper, holds out low at dc with no logic rail
XMk    out   outb  vss    vss     sg13_hv_nmos  w=1u     l=0.45u

* power-up default, fast ramps
XC1    out   vss    cap_cmim  w=18u  l=18u               $ 0.5 pF, Mk and the dc default do the rest
XC2    outb  vboost cap_cmim  w=18u  l=18u

* power-up default, dc
* With the rail absent and out high, Mg and Mq charge nv and Md pulls out low.
* Mg cuts the path while out is low, so a low line draws nothing. A high line
* draws Mq's current through Mr while the rail is up. Mg sits on the rail side:
* between Mq and an off Mg the node floated and went to -16 V in simulation.
XMg    nq    outb  vboost vboost  sg13_hv_pmos  w=0.3u   l=0.45u
XMq    nv    vdd   nq     vboost  sg13_hv_pmos  w=0.3u   l=200u   $ 50 nA at 3.2 V, flips at 0.7 V in 0.15 ms
XMr    nv    vdd   vss    vss     sg13_hv_nmos  w=0.3u   l=1u
XMd    out   nv    vss    vss     sg13_hv_nmos  w=8u     l=0.45u  $ beats Mp1 at 0.7 V, ss_cold
* Mq's long channel couples nv to the rail: a rail falling in 10 ns pulled nv to
* -0.90 V with out still at 2.7 V, 3.63 V across Md (110% of its rating, make
* top-railfall, doc/support.rst, section 3.8). 1 pF on nv divides that edge.
XCv    nv    vss    cap_cmim  w=26u  l=26u               $ 1.0 pF against Mq's 0.1 to 0.15 pF of channel

.ends jab_lshift
