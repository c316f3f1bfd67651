* Jabrect sens15: -15 dBm, best forced grouping, 1 Mohm with divider
* ------------------------------------------------------------------------------
* sens15.sp  sensitivity at -15 dBm, best grouping
* ------------------------------------------------------------------------------
.param pdbm  = -15
.param grp   = 0
.param rail  = 1
.param trf   = 0
.param vinit = 'grp == 0 ? 1.0 : grp == 1 ? 0.8 : grp == 2 ? 0.5 : 0.3'
.param rload = 1Meg
.param trun  = 7u

.include benches/common/rf_dut.spice
.include benches/common/forced.spice

Rload  vout  0  {rload}

.option method=trap

.control
set groups = ( 0 1 2 3 )
.endc

.include benches/common/settle.spice

.control
if bestok = 1
  let vout_v = vbest
  print vout_v
end
.endc
.end
