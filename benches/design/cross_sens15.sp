* Jabrect cross_sens15: -15 dBm into 1 Mohm, 4x2, chosen start
* ------------------------------------------------------------------------------
* cross_sens15.sp  sens15 from a start picked by a parameter
* ------------------------------------------------------------------------------
* The same run as benches/sens15.sp on 4x2 alone, with a 12 us cap and its start
* on one line, so that --at cix can pick it. 4x2 had the highest last mean at
* every corner in the CI run on the extracted core, where no grouping settled
* within sens15's own 6 us cap.
.param pdbm  = -15
.param grp   = 1
.param rail  = 1
.param trf   = 0

* starting Vout: the settled 4x2 level of sens15 on the 70 nH match at the
* corner whose passives the run shares (cix 0 ss_cold, 1 tt, 2 ff_hot), or a
* level of the crossing corner's own set with --at vinit (mk/cross.mk), since
* at -15 dBm Vout settles with a time constant of 8 to 18 us
.param cix   = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
.param vinit = 'cix == 0 ? 0.120 : cix == 2 ? 0.949 : 0.456'
.param rload = 1Meg
.param trun  = 12u

.include benches/common/rf_forced.spice

Rload  vout  0  {rload}

.option method=trap

.control
set groups = ( 1 )
.endc

.include benches/common/settle.spice

.control
if bestok = 1
  let vout_v = vbest
  print vout_v
end
.endc
.end
