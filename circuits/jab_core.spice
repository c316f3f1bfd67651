* ------------------------------------------------------------------------------
* jab_core.spice  eight Dickson stages and seven junction switches
* ------------------------------------------------------------------------------
.subckt jab_core rf vout vss ser4 serb4 ser26 serb26 ser1357 serb1357
+                par4 parb4 par26 parb26 par1357 parb1357

* stages
Xs1  rf  vss  hi1   vss  jab_dickson
Xs2  rf  lo2  hi2   vss  jab_dickson
Xs3  rf  lo3  hi3   vss  jab_dickson
Xs4  rf  lo4  hi4   vss  jab_dickson
Xs5  rf  lo5  hi5   vss  jab_dickson
Xs6  rf  lo6  hi6   vss  jab_dickson
Xs7  rf  lo7  hi7   vss  jab_dickson
Xs8  rf  lo8  vout  vss  jab_dickson

* junctions
Xj1  hi1  lo2  vout  vss  ser1357  serb1357  par1357  parb1357  jab_swnet
Xj2  hi2  lo3  vout  vss  ser26    serb26    par26    parb26    jab_swnet
Xj3  hi3  lo4  vout  vss  ser1357  serb1357  par1357  parb1357  jab_swnet
Xj4  hi4  lo5  vout  vss  ser4     serb4     par4     parb4     jab_swnet
Xj5  hi5  lo6  vout  vss  ser1357  serb1357  par1357  parb1357  jab_swnet
Xj6  hi6  lo7  vout  vss  ser26    serb26    par26    parb26    jab_swnet
Xj7  hi7  lo8  vout  vss  ser1357  serb1357  par1357  parb1357  jab_swnet

* wire loads, estimated
Xw_rf   rf   vss  cparasitic  c=40f                 $ rf tree to eight pump caps
Xw_h1   hi1  vss  cparasitic  c=4f
Xw_h2   hi2  vss  cparasitic  c=4f
Xw_h3   hi3  vss  cparasitic  c=4f
Xw_h4   hi4  vss  cparasitic  c=4f
Xw_h5   hi5  vss  cparasitic  c=4f
Xw_h6   hi6  vss  cparasitic  c=4f
Xw_h7   hi7  vss  cparasitic  c=4f
Xw_l2   lo2  vss  cparasitic  c=4f
Xw_l3   lo3  vss  cparasitic  c=4f
Xw_l4   lo4  vss  cparasitic  c=4f
Xw_l5   lo5  vss  cparasitic  c=4f
Xw_l6   lo6  vss  cparasitic  c=4f
Xw_l7   lo7  vss  cparasitic  c=4f
Xw_l8   lo8  vss  cparasitic  c=4f

.ends jab_core
