* Jabrect sens15: -15 dBm, best forced grouping, 1 Mohm with divider
* ------------------------------------------------------------------------------
* sens15.sp  sensitivity at -15 dBm, best grouping
* ------------------------------------------------------------------------------
.param pdbm  = -15
.param grp   = 0
.param rail  = 1
.param trf   = 0
* starting Vout by grouping (rows) and corner (ss_cold, tt, ff_hot) on the
* 70 nH match: the settled Vout of 9 us runs of this bench (23 December 2026,
* doc/rect.rst, section 3.7), or for a grouping still moving its level projected
* from its last 1.8 us (vproj), moved a little towards its last mean. At
* -15 dBm into 1 Mohm Vout settles with a time constant of 8 to 18 us, so a
* start more than about 8% off does not settle within the cap.
.param cix = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
.param vinit = 'grp == 0 ? (cix == 0 ? 0.098 : cix == 2 ? 0.837 : 0.406) :
+               grp == 1 ? (cix == 0 ? 0.118 : cix == 2 ? 0.920 : 0.44) :
+               grp == 2 ? (cix == 0 ? 0.077 : cix == 2 ? 0.670 : 0.335) :
+               (cix == 0 ? 0.045 : cix == 2 ? 0.427 : 0.192)'
.param rload = 1Meg
.param trun  = 9u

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
