* Jabrect coldstart: -5 dBm, logic rail held at 0 V, 20 pF with 100 kohm
* ------------------------------------------------------------------------------
* coldstart.sp  start-up with no logic rail
* ------------------------------------------------------------------------------
* The logic rail, every logic input and the clock stay at 0 V, so only the
* shifters' own power-up state can give 8x1.
.param rail = 0
.include benches/common/rise_1v.spice
.include benches/common/shift_low.spice
.end
