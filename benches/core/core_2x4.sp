Jabrect core: extracted core in 2x4 at rf, 1 Mohm
* ------------------------------------------------------------------------------
* core_2x4.sp  drawn core alone, forced 2x4, rf from a bench source
* ------------------------------------------------------------------------------
.param vpk   = 0.95
.param rsrc  = 10
.param vline = 2.0
.param vinit = 1.5
.param rload = 1Meg

.include circuits/jab_substrate.spice

* rf source
Vrf    src   0     sin(0 {vpk} {frf})
Rsrc   src   rf    {rsrc}

* switch lines at the shifters' levels, through 10 kohm
* Class 1357 in series, classes 26 and 4 split. The high level stands in for the
* boosted rail.
Vline  nline 0     {vline}
Rs1    s1357  0     10k
Rsb1   sb1357 nline 10k
Rph1   ph1357 nline 10k
Rpl1   pl1357 0     10k
Rs2    s26    nline 10k
Rsb2   sb26   0     10k
Rph2   ph26   0     10k
Rpl2   pl26   nline 10k
Rs4    s4     nline 10k
Rsb4   sb4    0     10k
Rph4   ph4    0     10k
Rpl4   pl4    nline 10k

* core and the substrate PNPs of its stages, as in jab_array but without its
* estimated wire loads, which the extraction replaces
Xcore  rf vout 0 s4 sb4 s26 sb26 s1357 sb1357 ph4 ph26 ph1357 pl4 pl26 pl1357
+      mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8
+      hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo2 lo3 lo4 lo5 lo6 lo7 lo8  jab_core
Xq1    0    mid1  hi1   0  jab_substrate
Xq2    lo2  mid2  hi2   0  jab_substrate
Xq3    lo3  mid3  hi3   0  jab_substrate
Xq4    lo4  mid4  hi4   0  jab_substrate
Xq5    lo5  mid5  hi5   0  jab_substrate
Xq6    lo6  mid6  hi6   0  jab_substrate
Xq7    lo7  mid7  hi7   0  jab_substrate
Xq8    lo8  mid8  vout  0  jab_substrate
Rload  vout  0     {rload}

.ic v(vout)={vinit}
.option method=gear reltol=1e-4
* A 1e12 ohm shunt from every node to ground (1.5 pA at 1.5 V, against the
* load's 1.5 uA). Without it the operating point with .ic on Vout failed at tt
* and ss_cold, and ngspice's transient fallback began the run with Vout at
* 14 mV instead of vinit; a 1e14 ohm shunt was not enough (plain ngspice on the
* deck that signoff wrote, 23 December 2026).
.option rshunt=1e12
.csparam frf={frf}

.control
set noaskquit
tran 50p 2u 0 50p
meas tran vend avg v(vout) from=1.5u to=2u
meas tran vprev avg v(vout) from=1u to=1.5u
meas tran rfpk max v(rf) from=1.5u to=2u
let drift_mv = (vend - vprev) * 1e3
* Vout starts high and climbs; a falling end would overstate it, so none is printed
if drift_mv > -5 * vend
  echo "vout_v = $&vend"
end
echo "drift_mv = $&drift_mv"
echo "rf_peak_v = $&rfpk"
.endc
.end
