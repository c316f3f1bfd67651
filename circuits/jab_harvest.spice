* ------------------------------------------------------------------------------
* jab_harvest.spice  match, limiter, array and output rails
* ------------------------------------------------------------------------------

.include circuits/jab_array.spice

.subckt jab_harvest rfin vout vboost vss
+ s4 sb4 s26 sb26 s1357 sb1357 p4 pb4 p26 pb26 p1357 pb1357

* rf path
Xmatch   rfin  rf    vss                 jab_match
Xlimit   rf    vss                       jab_limiter
Xarray   rf    vout  vss
+        s4    sb4   s26   sb26  s1357  sb1357
+        pb4   pb26  pb1357 p4   p26    p1357    jab_array

* output rail
Xres     vout  vss                       jab_reservoir
Xclamp   vout  vss                       jab_clamp
Xw_vout  vout  vss   cparasitic c=60f    $ rail across the core

* series-line rail
Xboost   rf    vout  vboost vss          jab_boost

.ends jab_harvest
