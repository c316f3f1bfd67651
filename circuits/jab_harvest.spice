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

* series-line rail, two stages above Vout
* A series gate in 2x4 sees one stage voltage of drive, and at W/L 500 it still
* passes under 0.28 uA within 20 mV at ss_cold. Its NMOS gate therefore swings
* to this rail, which carries only gate charge. Two stages, not one, so that
* the series gates conduct while Vout is still near zero at start-up. The rail
* is clamped to a diode above Vout, not to ground: a clamp to ground draws
* the boost stages' whole current out of Vout and held it near 1.6 V at 0 dBm.
Xboost1  rf    vout  vbm1  vbmid        jab_dickson
Xboost2  rf    vbmid vbm2  vboost       jab_dickson
Xbsub1   vout  vbm1  vbmid vss          jab_substrate
Xbsub2   vbmid vbm2  vboost vss         jab_substrate
XMbd     vout  vout  vboost vboost sg13_hv_pmos w=20u l=0.45u ng=4   $ returns boost current to Vout
XCbst    vboost vss  cap_cmim w=40u l=40u               $ 2.4 pF, line charge of one join
Xw_vbst  vboost vss  cparasitic c=30f

.ends jab_harvest
