* Jabrect sens15: -15 dBm, best forced grouping, 1 Mohm with divider
* ------------------------------------------------------------------------------
* sens15.sp  sensitivity at -15 dBm, best grouping
* ------------------------------------------------------------------------------
.param pdbm  = -15
.param grp   = 0
.param rail  = 1
.param trf   = 0
* starting Vout by grouping (rows) and corner (ss_cold, tt, ff_hot): the
* settled Vout, or where a grouping had not settled an extrapolation of its
* last 2 us, of sens15 runs by hand on this bench (22 December 2026, doc/top.rst)
.param cix = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
.param vinit = 'grp == 0 ? (cix == 0 ? 0.30 : cix == 2 ? 0.89 : 0.56) :
+               grp == 1 ? (cix == 0 ? 0.41 : cix == 2 ? 1.02 : 0.71) :
+               grp == 2 ? (cix == 0 ? 0.30 : cix == 2 ? 0.79 : 0.52) :
+               (cix == 0 ? 0.18 : cix == 2 ? 0.52 : 0.25)'
.param rload = 1Meg
.param trun  = 6u

.include benches/common/rf_forced.spice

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
