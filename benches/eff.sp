* Jabrect eff: -5 dBm into 47 kohm, best forced grouping
* ------------------------------------------------------------------------------
* eff.sp  power conversion efficiency at -5 dBm
* ------------------------------------------------------------------------------
.param pdbm  = -5
.param grp   = 0
.param rail  = 1
.param trf   = 0
.param vinit = 'grp == 0 ? 0.6 : grp == 1 ? 0.95 : grp == 2 ? 1.2 : 0.9'
.param rload = 47k
.param trun  = 6u
.csparam pavail_uw = {1e3*pow(10, pdbm/10)}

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
  let pce_pct = 100 * pbest / pavail_uw
  print pce_pct
  print gbest
end
.endc
.end
