* Jabrect cross_eff: -5 dBm into 47 kohm, best forced grouping, chosen start
* ------------------------------------------------------------------------------
* cross_eff.sp  eff with its starting values picked by a parameter
* ------------------------------------------------------------------------------
* The same run as benches/eff.sp. Each start is written on one line, because
* signoff looks for a parameter's use in single-line expressions only, so a
* cix set with --at on eff's multi-line table is refused.
.param pdbm  = -5
.param grp   = 0
.param rail  = 1
.param trf   = 0

* starting Vout by grouping and corner (cix 0 ss_cold, 1 tt, 2 ff_hot): the
* settled values of eff on the 70 nH match (benches/eff.sp)
.param cix   = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
.param v8x1  = 'cix == 0 ? 0.674 : cix == 2 ? 0.795 : 0.757'
.param v4x2  = 'cix == 0 ? 1.198 : cix == 2 ? 1.396 : 1.309'
.param v2x4  = 'cix == 0 ? 1.598 : cix == 2 ? 1.836 : 1.699'
.param v1x8  = 'cix == 0 ? 1.388 : cix == 2 ? 1.591 : 1.461'
.param vinit = 'grp == 0 ? v8x1 : grp == 1 ? v4x2 : grp == 2 ? v2x4 : v1x8'
.param rload = 47k
.param trun  = 8u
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
