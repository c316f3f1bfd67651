* ------------------------------------------------------------------------------
* jab_match.spice  lumped L-match, current at start-up and -5 dBm
* ------------------------------------------------------------------------------
.subckt jab_match rfin rf vss

* off-chip inductor, Q 15 at 915 MHz
* L and R are plain elements because the PDK has no inductor model.
* Set for the low array resistance of an 8x1 start-up, where the 102 nH of the first
* cut reflected 36% of the power. sens_2x4 keeps margin at the lower gain of -10 dBm.
* It tunes out about 400 fF at tt: the array with the drawn core's wiring, which puts
* 21.5 fF on rf and 10 to 21 fF on each mid node (extracted). No on-chip shunt: the 140 fF
* that topped up the schematic's estimate left 69% of the power reflected once the core
* was extracted, and none leaves 1.7% at -10 dBm and 17% in start-up (doc/rect.rst, 3.6).
Lm    rfin  n1   70n                $ tank of about 430 fF at tt
Rm    n1    rf   26.8                $ 2 pi f L / 15

.ends jab_match
