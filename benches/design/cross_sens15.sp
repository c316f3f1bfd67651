* Jabrect cross_sens15: -15 dBm into 1 Mohm, 4x2 and 2x4, chosen start
* ------------------------------------------------------------------------------
* cross_sens15.sp  sens15 from a start picked by a parameter
* ------------------------------------------------------------------------------
* The same run as benches/sens15.sp on 4x2 and 2x4 only, with a 9 us cap and
* the starts on single lines, so that --at cix can pick them. 4x2 had the
* highest last mean at every corner in the CI run on the extracted core, and
* no grouping settled within sens15's own 6 us cap there.
.param pdbm  = -15
.param grp   = 1
.param rail  = 1
.param trf   = 0

* starting Vout by grouping and corner (cix 0 ss_cold, 1 tt, 2 ff_hot)
.param cix   = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
.param v4x2  = 'cix == 0 ? 0.31 : cix == 2 ? 0.91 : 0.57'
.param v2x4  = 'cix == 0 ? 0.30 : cix == 2 ? 0.79 : 0.52'
.param vinit = 'grp == 1 ? v4x2 : v2x4'
.param rload = 1Meg
.param trun  = 9u

.include benches/common/rf_forced.spice

Rload  vout  0  {rload}

.option method=trap

.control
set groups = ( 1 2 )
.endc

.include benches/common/settle.spice

.control
if bestok = 1
  let vout_v = vbest
  print vout_v
end
.endc
.end
