* Jabrect forced_m10: -10 dBm, forced 2x4, 1 Mohm with divider
* ------------------------------------------------------------------------------
* forced_m10.sp  model check at -10 dBm in 2x4
* ------------------------------------------------------------------------------
.param pdbm  = -10
.param grp   = 2
.param rail  = 1
.param trf   = 0

* starting Vout by corner, the settled Vout of earlier runs of this deck
* (signoff sim, 23 December 2026)
.param cix = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
*                          ss_cold            ff_hot  tt
.param vinit = 'cix == 0 ? 1.413 : cix == 2 ? 1.842 : 1.586'
.param rload = 1Meg
.param trun  = 9u

.include benches/common/rf_forced.spice

Rload  vout  0  {rload}

.option method=trap

.control
set groups = ( 2 )
.endc

.include benches/common/settle.spice

.control
if bestok = 1
  let m10_vout_v = vbest
  print m10_vout_v
end
.endc
.include benches/model/rf_peak.spice
.end
