* ------------------------------------------------------------------------------
* jab_match.spice  lumped L-match, voltage gain at -10 dBm
* ------------------------------------------------------------------------------
.subckt jab_match rfin rf vss

* off-chip inductor, Q 15 at 915 MHz
* L and R are plain elements because the PDK has no inductor model.
Lm    rfin  n1   122n
Rm    n1    rf   46.7

* shunt, tops up the array capacitance
XCm   rf    vss  cap_cmim  w=6.2u  l=6.2u

.ends jab_match
