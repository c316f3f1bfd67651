* Jabrect startup: -5 dBm, 8x1 commanded, 20 pF with 100 kohm
* ------------------------------------------------------------------------------
* startup.sp  start-up time to 1.0 V in 8x1
* ------------------------------------------------------------------------------
.param rail = 1
.include benches/common/rise_1v.spice
.end
