* ------------------------------------------------------------------------------
* jab_reservoir.spice  Vout reservoir capacitor, cmim units
* ------------------------------------------------------------------------------
* 40 hold caps of 150 fF, with margin over the 30 that a join from 1x8 needs.

.subckt jab_reservoir vout vss

XC1   vout  vss  cap_cmim  w=45u  l=45u   $ 3.0 pF unit
XC2   vout  vss  cap_cmim  w=45u  l=45u

.ends jab_reservoir
