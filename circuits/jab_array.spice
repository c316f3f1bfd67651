* ------------------------------------------------------------------------------
* jab_array.spice  drawn core with the substrate PNPs of its stages
* ------------------------------------------------------------------------------
* Every configuration simulates jab_core from its extracted layout (make core-extract),
* which carries the core's wiring, so no wire load is estimated here. The PNPs have no
* drawn device and stay at this level.

.include circuits/jab_core.spice

.subckt jab_array rf vout vss ser4 serb4 ser26 serb26 ser1357 serb1357
+                parhb4 parhb26 parhb1357 parl4 parl26 parl1357

Xcore  rf vout vss ser4 serb4 ser26 serb26 ser1357 serb1357
+      parhb4 parhb26 parhb1357 parl4 parl26 parl1357
+      mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8
+      hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo2 lo3 lo4 lo5 lo6 lo7 lo8  jab_core

* substrate PNPs, stage by stage
Xq1  vss  mid1  hi1  vss  jab_substrate
Xq2  lo2  mid2  hi2  vss  jab_substrate
Xq3  lo3  mid3  hi3  vss  jab_substrate
Xq4  lo4  mid4  hi4  vss  jab_substrate
Xq5  lo5  mid5  hi5  vss  jab_substrate
Xq6  lo6  mid6  hi6  vss  jab_substrate
Xq7  lo7  mid7  hi7  vss  jab_substrate
Xq8  lo8  mid8  vout vss  jab_substrate

.ends jab_array
