* ------------------------------------------------------------------------------
* settle_toy.spice  known-answer source for the steady-state measurement
* ------------------------------------------------------------------------------
* A Thevenin source of 20 kohm in place of the array, with a known open-circuit
* voltage for each grouping (va for grp 0, vb for any other), an optional
* linear drift of each (da, db in V/s), an optional exponential settling of
* grp 0 (de V decaying with tau) and an optional ripple at the rf
* frequency (V peak). With the benches' 1 Mohm load the settled Vout is
* va x 1/1.02. The node vboost stands for the boosted rail that the
* measurement's bench switch holds.

.subckt toy_dut vout vss
Bth   th     vss  V = '(grp == 0 ? va + da*time + de*exp(-time/tau) : vb + db*time) + rip*sin(2*3.14159265*915e6*time)'
Rth   th     vout 20k
Cout  vout   vss  5p
Rb    vboost vss  1Meg
.ends toy_dut

Xdut  vout 0  toy_dut
