* ------------------------------------------------------------------------------
* jab_harvest.spice  match, limiter, array and output rails
* ------------------------------------------------------------------------------

.include circuits/jab_array.spice

.subckt jab_harvest rfin vout vboost vss
+ ser4 serb4 ser26 serb26 ser1357 serb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357

* rf path
Xmatch   rfin  rf    vss                 jab_match
Xlimit   rf    vss                       jab_limiter
Xarray   rf    vout  vss
+        ser4    serb4    ser26    serb26    ser1357    serb1357
+        parhb4  parhb26  parhb1357 parl4    parl26     parl1357  jab_array

* output rail
Xres     vout  vss                       jab_reservoir
Xclamp   vout  vss                       jab_clamp
Xw_vout  vout  vss   cparasitic c=60f    $ rail across the core

* series-line rail
Xboost   rf    vout  vboost vss          jab_boost

.ends jab_harvest
