* ------------------------------------------------------------------------------
* jab_match.spice  lumped L-match, voltage gain at -10 dBm
* ------------------------------------------------------------------------------
.subckt jab_match rfin rf vss

* off-chip inductor, Q 15 at 915 MHz
* L and R are plain elements because the PDK has no inductor model.
Lm    rfin  n1   102n                $ tank of about 270 fF with the boost stages
Rm    n1    rf   39.1                $ 2 pi f L / 15

* shunt, tops up the array capacitance
XCm   rf    vss  cap_cmim  w=4u  l=4u

.ends jab_match
