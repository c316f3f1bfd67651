* Jabrect sens15: -15 dBm, best forced grouping, 1 Mohm with divider
* ------------------------------------------------------------------------------
* sens15.sp  sensitivity at -15 dBm, best grouping
* ------------------------------------------------------------------------------
.param pdbm  = -15
.param grp   = 0
.param rail  = 1
.param trf   = 0
* starting Vout by grouping (rows) and corner (ss_cold, tt, ff_hot) on the
* 70 nH match, from 9 us runs of this bench (23 December 2026, doc/rect.rst,
* section 3.7): the settled Vout, or for a grouping still moving its level
* projected from its last 1.8 us (vproj). At -15 dBm into 1 Mohm Vout settles
* with a time constant of 8 to 18 us, so a start more than a few percent off
* does not settle within the cap. Vout also rises by 10 to 25 mV on release at
* ff_hot and in 1x8, where the bench's vboost start is above the rail's own
* level, so those starts sit below their level by about that much. 1x8 at
* ff_hot rises by about 55 mV on release and then falls toward 0.420 V with a
* time constant near 4 us; started at 0.39 V or above it was still falling
* by 1.5% or more at the cap, and from 0.365 V it settles at 4.5 to 5 us on
* the crest of that rise, about 5% above its projected level (scratch runs of
* 1x8 alone, 23 December 2026, doc/rect.rst, section 3.7). 4x2 is the best
* grouping there by a factor of two, so the crest does not move the figure.
.param cix = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
.param vinit = 'grp == 0 ? (cix == 0 ? 0.098 : cix == 2 ? 0.837 : 0.406) :
+               grp == 1 ? (cix == 0 ? 0.118 : cix == 2 ? 0.920 : 0.44) :
+               grp == 2 ? (cix == 0 ? 0.088 : cix == 2 ? 0.645 : 0.315) :
+               (cix == 0 ? 0.068 : cix == 2 ? 0.365 : 0.170)'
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
