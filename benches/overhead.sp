* Jabrect overhead: 0 dBm, 8x1, no external load, comparators strobed
* ------------------------------------------------------------------------------
* overhead.sp  power of divider, comparators, hold and shifters
* ------------------------------------------------------------------------------
* The top is built here from its three levels, as in jabrect, so that sense
* sources can sit in the supply pins of the sensing and shifter levels. The
* shifters' draw from the boosted rail is counted with that from Vout.
.param pdbm   = 0
.param vinit  = 2.4
.param tprobe = 837u
.param tstr   = 800n
.param vemf   = 'sqrt(8*50*1e-3*pow(10, pdbm/10))'
.csparam tprobe = {tprobe}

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
Vhold  hd_in  0      pwl(0 0 2.6u 0 2.601u {vdd} 3.8u {vdd} 3.801u 0)
Vl0    l0_in  0      pwl(0 0 2.7u 0 2.701u {vdd} 3.7u {vdd} 3.701u 0)
Vs0    s0_in  0      pwl(0 0 2.9u 0 2.901u {vdd} 3.5u {vdd} 3.501u 0)
Vh0    h0_in  0      pwl(0 0 3.1u 0 3.101u {vdd} 3.3u {vdd} 3.301u 0)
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

.ic v(vout)={vinit}
* gear, because trap stopped on the stage-1 substrate PNP at the join's ser edge (3.5 us)
.option method=gear reltol=1e-4

* The probe rate is the controller's steady state at the default debounce
* depth of two strobes: once the back-off has saturated, one probe every
* 16 + 6 + 1024 strobes (837 us), each toggling hold and the three lines of one class.
.control
tran 70p 4.2u 0 70p
let pwr = v(vout)*i(vio_se) + v(vboost)*i(vib_sh) + v(vdd)*(i(vid_se) + i(vid_sh) + i(vid_st))
meas tran pstatic avg pwr from=1.0u to=2.6u
meas tran eprobe integ pwr from=2.6u to=4.2u
meas tran vout_mean avg v(vout) from=1.0u to=2.6u
let eevent = eprobe - pstatic * 1.6e-6
let static_uw = pstatic * 1e6
let probe_pj = eevent * 1e12
let analog_uw = (pstatic + eevent / tprobe) * 1e6
print vout_mean static_uw probe_pj analog_uw
.endc
.end
