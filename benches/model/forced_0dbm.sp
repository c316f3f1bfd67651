* Jabrect forced_0dbm: 0 dBm into 10 kohm, forced groupings
* ------------------------------------------------------------------------------
* forced_0dbm.sp  forced groupings at 0 dBm into 10 kohm
* ------------------------------------------------------------------------------
.param pdbm  = 0
.param grp   = 0
.param rail  = 1
.param trf   = 0

* starting Vout by grouping and corner, the settled Vout of single-grouping
* copies of this deck started from 0.8 to 1.2 V (signoff sim, 23 December 2026)
.param cix = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
*                        ss_cold            ff_hot  tt
.param vg0 = 'cix == 0 ? 0.407 : cix == 2 ? 0.427 : 0.419'
.param vg1 = 'cix == 0 ? 0.631 : cix == 2 ? 0.650 : 0.669'
.param vg2 = 'cix == 0 ? 1.169 : cix == 2 ? 1.219 : 1.229'
.param vg3 = 'cix == 0 ? 1.610 : cix == 2 ? 1.693 : 1.659'
.param vinit = 'grp == 0 ? vg0 : grp == 1 ? vg1 : grp == 2 ? vg2 : vg3'
.param rload = 10k
.param trun  = 10u

.include benches/common/rf_forced.spice

Rload  vout  0  {rload}

.option method=trap

.control
set groups = ( 0 1 2 3 )
.endc

.include benches/common/settle.spice
.include benches/model/rf_peak.spice
.end
