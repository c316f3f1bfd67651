* ------------------------------------------------------------------------------
* jab_match.spice  lumped L-match, current at start-up and -5 dBm
* ------------------------------------------------------------------------------
.subckt jab_match rfin rf vss

* off-chip inductor, Q 15 at 915 MHz
* L and R are plain elements because the PDK has no inductor model.
* Set for the low array resistance of an 8x1 start-up, where the 102 nH of the first
* cut reflected 36% of the power. sens_2x4 keeps margin at the lower gain of -10 dBm.
Lm    rfin  n1   75n                $ tank of about 400 fF at tt
Rm    n1    rf   28.7                $ 2 pi f L / 15

* shunt, tops up the array capacitance
XCm   rf    vss  cap_cmim  w=9.6u  l=9.6u             $ 140 fF beside the 260 fF of the array

.ends jab_match
