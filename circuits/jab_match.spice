* ------------------------------------------------------------------------------
* jab_match.spice  lumped L-match, current at start-up and -5 dBm
* ------------------------------------------------------------------------------
.subckt jab_match rfin rf vss

* off-chip inductor, Q 15 at 915 MHz
* L and R are plain elements because the PDK has no inductor model.
* Set for the low array resistance of an 8x1 start-up, where the 102 nH of the first
* cut reflected 36% of the power. 75 nH tuned the array at tt but left the slow corner,
* whose larger capacitance pulls the tank below the band, 5.14 us to 1.0 V at 928 MHz;
* 72 nH gave 3.99 us there and 70 nH 3.60 us (doc/rect.rst, 3.7). The array with the
* drawn core's wiring puts 21.5 fF on rf and 10 to 21 fF on each mid node (extracted).
* No on-chip shunt: the 140 fF that topped up the schematic's estimate left 69% of the
* power reflected once the core was extracted (doc/rect.rst, 3.6).
Lm    rfin  n1   70n                $ tank of about 430 fF at tt
Rm    n1    rf   26.8                $ 2 pi f L / 15

.ends jab_match
