* ------------------------------------------------------------------------------
* jab_reservoir.spice  Vout reservoir capacitor, four cmim units
* ------------------------------------------------------------------------------
* Sized as 30 hold caps of 0.5 pF (15 pF). Rescale the unit count with the hold cap.

.subckt jab_reservoir vout vss

XC1   vout  vss  cap_cmim  w=50u  l=50u   $ 3.75 pF unit
XC2   vout  vss  cap_cmim  w=50u  l=50u
XC3   vout  vss  cap_cmim  w=50u  l=50u
XC4   vout  vss  cap_cmim  w=50u  l=50u

.ends jab_reservoir
