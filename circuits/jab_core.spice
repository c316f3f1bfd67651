* ------------------------------------------------------------------------------
* jab_core.spice  eight Dickson stages and seven junction switches
* ------------------------------------------------------------------------------
* The drawn block. Every stage node is a port so that the substrate PNPs, which
* have no drawn device, can sit one level above it.

.subckt jab_core rf vout vss ser4 serb4 ser26 serb26 ser1357 serb1357
+               parhb4 parhb26 parhb1357 parl4 parl26 parl1357
+               mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8
+               hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo2 lo3 lo4 lo5 lo6 lo7 lo8

* stages
Xs1  rf  vss  mid1  hi1  jab_dickson
Xs2  rf  lo2  mid2  hi2  jab_dickson
Xs3  rf  lo3  mid3  hi3  jab_dickson
Xs4  rf  lo4  mid4  hi4  jab_dickson
Xs5  rf  lo5  mid5  hi5  jab_dickson
Xs6  rf  lo6  mid6  hi6  jab_dickson
Xs7  rf  lo7  mid7  hi7  jab_dickson
Xs8  rf  lo8  mid8  vout jab_dickson

* junctions
Xj1  hi1  lo2  vout  vss  ser1357 serb1357 parhb1357 parl1357 jab_swnet
Xj2  hi2  lo3  vout  vss  ser26   serb26   parhb26   parl26   jab_swnet
Xj3  hi3  lo4  vout  vss  ser1357 serb1357 parhb1357 parl1357 jab_swnet
Xj4  hi4  lo5  vout  vss  ser4    serb4    parhb4    parl4    jab_swnet
Xj5  hi5  lo6  vout  vss  ser1357 serb1357 parhb1357 parl1357 jab_swnet
Xj6  hi6  lo7  vout  vss  ser26   serb26   parhb26   parl26   jab_swnet
Xj7  hi7  lo8  vout  vss  ser1357 serb1357 parhb1357 parl1357 jab_swnet

.ends jab_core
