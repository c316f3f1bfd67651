* Jabrect sens: -10 dBm, forced 2x4, 1 Mohm with divider
* ------------------------------------------------------------------------------
* sens.sp  sensitivity at -10 dBm in 2x4
* ------------------------------------------------------------------------------
.param pdbm  = -10
.param grp   = 2
.param rail  = 1
.param trf   = 0
* starting Vout by corner (ss_cold, tt, ff_hot), near the settled values of the
* 70 nH match (signoff sim, 23 December 2026, doc/rect.rst, section 3.7). ff_hot
* starts below its 1.85 V because Vout falls as the pump nodes take their
* charge on release
.param cix = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
.param vinit = 'cix == 0 ? 1.42 : cix == 2 ? 1.65 : 1.58'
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
  let vout_v = vbest
  print vout_v
end

* series gate drops, junctions 1 3 5 7
foreach j 1 3 5 7
  let up = $j + 1
  let drop = v(xdut.xharv.xarray.hi$j) - v(xdut.xharv.xarray.lo$&up)
  meas tran drop_mean avg drop from=$&tmean to=$&tnow
  let drop_mv = drop_mean * 1e3
  echo "series gate drop at junction $j $&drop_mv mV"
end
.endc
.end
