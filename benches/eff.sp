* Jabrect eff: -5 dBm into 47 kohm, best forced grouping
* ------------------------------------------------------------------------------
* eff.sp  power conversion efficiency at -5 dBm
* ------------------------------------------------------------------------------
.param pdbm  = -5
.param grp   = 0
.param rail  = 1
.param trf   = 0
* starting Vout by grouping (rows) and corner (ss_cold, tt, ff_hot): the
* settled values of the eff runs on the 70 nH match (signoff sim, 23 December
* 2026, doc/rect.rst, section 3.7)
.param cix = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
.param vinit = 'grp == 0 ? (cix == 0 ? 0.674 : cix == 2 ? 0.795 : 0.757) :
+               grp == 1 ? (cix == 0 ? 1.198 : cix == 2 ? 1.396 : 1.309) :
+               grp == 2 ? (cix == 0 ? 1.598 : cix == 2 ? 1.836 : 1.699) :
+               (cix == 0 ? 1.388 : cix == 2 ? 1.591 : 1.461)'
.param rload = 47k
.param trun  = 5u
.csparam pavail_uw = {1e3*pow(10, pdbm/10)}

.include benches/common/rf_forced.spice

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
