* ------------------------------------------------------------------------------
* stress_toy.spice  known-answer netlist for gen_stress
* ------------------------------------------------------------------------------
.subckt toy_leaf a b vss
XM1  a  b  vss  vss  sg13_hv_pmos w=1u l=0.45u
XC1  a  b  cap_cmim w=5u l=5u
Xw   a  vss  cparasitic c=1f
.ends toy_leaf

.subckt toy_top p q r vss
Xl1  p  q  vss  toy_leaf
Xl2  q  r  vss  toy_leaf
XN1  r  r  vss  vss
+    sg13_lv_nmos w=1u l=0.13u
.ends toy_top
