* Jabrect overhead: 0 dBm, 8x1, no external load, comparators strobed
* ------------------------------------------------------------------------------
* overhead.sp  power of divider, comparators, hold and shifters
* ------------------------------------------------------------------------------
* The top is built here from its three levels, as in jabrect, so that sense
* sources can sit in the supply pins of the sensing and shifter levels. The
* shifters' draw from the boosted rail is counted with that from Vout.
.param pdbm      = 0
.param tprobe    = 837u
.param tstr      = 800n
.param vemf      = 'sqrt(8*50*1e-3*pow(10, pdbm/10))'

* settled Vout and vboost by corner (ss_cold, tt, ff_hot)
* Means over 1.6 us from 7 us of a copy of this deck with tstat = 7 us
* (doc/top.rst).
.param cix       = 'vdd < 1.14 ? 0 : vdd > 1.26 ? 2 : 1'
.param vsettled  = 'cix == 0 ? 2.332 : cix == 2 ? 1.899 : 2.150'
.param vbsettled = 'cix == 0 ? 2.805 : cix == 2 ? 2.299 : 2.602'
.param vband     = 0.15

* windows
* Each window holds a whole number of rf periods, one strobe period long for the
* static power and two for the probe, and starts on an rf period. The rf ripple
* through the lines' gate capacitance on vboost otherwise left 0.2 uW in the
* static mean at ss_cold, where one strobe period is 721.6 rf periods.
.param tfree     = 0.8u
.param tstat     = 1.0u
.param tprb      = 'tstat + floor(frf*tstr + 0.5)/frf'
.param tend      = 'tprb + floor(2*frf*tstr + 0.5)/frf'

.include circuits/jabrect.spice

* rails and rf source
Vdd    vdd    0      {vdd}
Vrefs  vrefs  0      {vref}
Rref   vrefs  vref   20k
Vrf    src    0      sin(0 {vemf} {frf})
Rsrc   src    rfin   50

* the three levels of jabrect, supplies sensed
Xharv  rfin vout vboost 0
+      ser4 serb4 ser26 serb26 ser1357 serb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357
+      jab_harvest
Vio_se vout   vout_se  0
Vid_se vdd    vdd_se   0
Xsense vout_se 0 vdd_se vref strobe hold pg_raw up_raw                        jab_sense
Vib_sh vboost vbst_sh  0
Vid_sh vdd    vdd_sh   0
Xshift vdd_sh vbst_sh 0 ser0 ser1 ser2 parh0 parh1 parh2 parl0 parl1 parl2
+      ser4 serb4 ser26 serb26 ser1357 serb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357
+      jab_shift

* strobe driver, counted
Vid_st vdd    vdd_st   0
Vstr   str_in 0      pulse(0 {vdd} 100n 1n 1n '0.5*tstr' {tstr})
Xbst   strobe str_in vdd_st 0  sg13g2_buf_1

* one probe: hold opens, class 4 splits (parl, ser, parh), joins back (parh,
* ser, parl), hold tracks again
Vhold  hd_in  0      pwl(0 0 'tprb' 0 'tprb+1n' {vdd} 'tprb+1.2u' {vdd} 'tprb+1.201u' 0)
Vl0    l0_in  0      pwl(0 0 'tprb+0.1u' 0 'tprb+0.101u' {vdd} 'tprb+1.1u' {vdd} 'tprb+1.101u' 0)
Vs0    s0_in  0      pwl(0 0 'tprb+0.3u' 0 'tprb+0.301u' {vdd} 'tprb+0.9u' {vdd} 'tprb+0.901u' 0)
Vh0    h0_in  0      pwl(0 0 'tprb+0.5u' 0 'tprb+0.501u' {vdd} 'tprb+0.7u' {vdd} 'tprb+0.701u' 0)
Xbhd   hold   hd_in  vdd  0  sg13g2_buf_1
Xbs0   ser0   s0_in  vdd  0  sg13g2_buf_1
Xbh0   parh0  h0_in  vdd  0  sg13g2_buf_1
Xbl0   parl0  l0_in  vdd  0  sg13g2_buf_1
Xbs1   ser1   0      vdd  0  sg13g2_buf_1
Xbs2   ser2   0      vdd  0  sg13g2_buf_1
Xbh1   parh1  0      vdd  0  sg13g2_buf_1
Xbh2   parh2  0      vdd  0  sg13g2_buf_1
Xbl1   parl1  0      vdd  0  sg13g2_buf_1
Xbl2   parl2  0      vdd  0  sg13g2_buf_1
Xbpg   pg_buf pg_raw vdd  0  sg13g2_buf_1
Xbup   up_buf up_raw vdd  0  sg13g2_buf_1

* pre-settle
* Bench switches hold Vout and vboost at their settled levels until tfree
* while the rf pumps the stages' own nodes, which takes about 0.6 us. The
* clamp's loop needs about 4 us to recover from a start away from its level,
* in either direction, and a start 20 mV high or 50 mV low cost 0.3 V at the
* static window, so the levels are those of a settled run of this deck.
Vpre    vpre   0   {vsettled}
Vpreb   vpreb  0   {vbsettled}
Vprec   prec   0   pwl(0 1 'tfree' 1 'tfree+1n' 0)
Spre    vpre   vout    prec  0  sw_pre
Spreb   vpreb  vboost  prec  0  sw_pre
.model  sw_pre sw(vt=0.5 vh=0.1 ron=100 roff=1e13)
.ic v(vout)={vsettled} v(vboost)={vbsettled}

* trap with the whole run's charge tolerance
* Under trap with the default tolerances the run stopped on the stage-1
* substrate PNP at the join's ser edge. With these, as in stress, it runs
* through at about a quarter of gear's time a simulated microsecond.
.option method=trap chgtol=3e-14 abstol=1e-10 vntol=1e-5

* The probe rate is the controller's steady state at the default debounce
* depth of two strobes: once the back-off has saturated, one probe every
* 16 + 6 + 1024 strobes (837 us), each toggling hold and the three lines of one class.
.csparam tprobe    = {tprobe}
.csparam tstat     = {tstat}
.csparam tprb      = {tprb}
.csparam tend      = {tend}
.csparam vsettled  = {vsettled}
.csparam vbsettled = {vbsettled}
.csparam vband     = {vband}

.control
tran 70p $&tend 0 70p
.endc

.include benches/common/overhead_meas.spice
.end
