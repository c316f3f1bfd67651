* Jabrect taps: divider tap lag and Vout clamp current
* ------------------------------------------------------------------------------
* taps.sp  divider tap lag and clamp current against Vout
* ------------------------------------------------------------------------------
.include circuits/jab_sense.spice

.param vlow  = 1.50
.param vhigh = 1.65
.param tedge = 5n
.param tup   = 0.2u
.param tdown = 12.2u
.param tstop = 24.2u

* ------------------------------------------------------------------------------
* sensing path, strobe and hold idle low
* ------------------------------------------------------------------------------
Vdd    vdd    0      dc {vdd}
Vrefs  vrefs  0      dc {vref}
Rref   vrefs  vref   20k
Vstr   strobe 0      dc 0
Vhold  hold   0      dc 0

* Vout step through 1 ohm
Vstep  vsrc   0      pwl(0 {vlow} {tup} {vlow} {tup + tedge} {vhigh}
+                        {tdown} {vhigh} {tdown + tedge} {vlow})
Rstep  vsrc   vout   1
Xs     vout 0 vdd vref strobe hold pg_raw up_raw jab_sense

* ------------------------------------------------------------------------------
* clamp with the reservoir, swept alone
* ------------------------------------------------------------------------------
Vcl    vcsrc  0      dc 1.0
Rcl    vcsrc  vcl    1
Xres   vcl    0      jab_reservoir
Vs_cl  vcl    vclamp 0
Xcl    vclamp 0      jab_clamp

.option method=gear reltol=1e-4
.csparam tupc   = {tup}
.csparam tdownc = {tdown}
.csparam tedgec = {tedge}
.csparam tstopc = {tstop}

.control
set noaskquit

* tap lag
* Each tap's step runs from its value just before the edge to its value at the
* end of the next step's window. Times count from the middle of the 5 ns edge,
* where a first-order lag driven by the ramp lines up with one driven by a step.
save v(vout) v(xs.t40) v(xs.t22) v(xs.t20)
tran 1n $&tstopc 0 2n
let nbad = 0
let tmid_up = tupc + tedgec / 2
let tmid_dn = tdownc + tedgec / 2
let t0_up = tupc - 1n
let t1_up = tdownc - 1n
let t0_dn = tdownc - 1n
let t1_dn = tstopc - 1n
let t1_upe = t1_up - 0.2u
let t1_dne = t1_dn - 0.2u
foreach tap t40 t22 t20
  meas tran va find v(xs.$tap) at=$&t0_up
  meas tran vb find v(xs.$tap) at=$&t1_up
  meas tran vbe find v(xs.$tap) at=$&t1_upe
  meas tran vc find v(xs.$tap) at=$&t1_dn
  meas tran vce find v(xs.$tap) at=$&t1_dne
  * the last 0.2 us of each window must be flat within 0.1% of the step
  if abs(vb - vbe) gt 0.001 * abs(vb - va)
    echo "tap $tap did not settle after the step up"
    let nbad = nbad + 1
  end
  if abs(vc - vce) gt 0.001 * abs(vb - vc)
    echo "tap $tap did not settle after the step down"
    let nbad = nbad + 1
  end
  let lvl_up = va + 0.632 * (vb - va)
  let lvl_dn = vb + 0.632 * (vc - vb)
  let tc_up = -1
  let tc_dn = -1
  meas tran tc_up when v(xs.$tap)=$&lvl_up rise=1 from=$&t0_up
  meas tran tc_dn when v(xs.$tap)=$&lvl_dn fall=1 from=$&t0_dn
  * a failed meas keeps its old value, so the -1 above shows it
  if tc_up gt tmid_up
    let tau = tc_up - tmid_up
    echo "tap $tap $&tau"
  else
    echo "tap $tap: no 63% crossing after the step up"
    let nbad = nbad + 1
  end
  if tc_dn gt tmid_dn
    let tau = tc_dn - tmid_dn
    echo "tapdn $tap $&tau"
  else
    echo "tapdn $tap: no 63% crossing after the step down"
    let nbad = nbad + 1
  end
end
echo "tap_failures = $&nbad"

* clamp current
* A dc sweep that misses a point returns a short vector, so the count is
* checked before the figure is printed.
destroy all
save v(vcl) i(vs_cl)
dc vcl 1.0 3.0 0.05
let ncl = length(v(vcl))
let k = 0
while k lt ncl
  let vv = v(vcl)[k]
  let ii = i(vs_cl)[k]
  echo "clamp $&vv $&ii"
  let k = k + 1
end
echo "clamp_points = $&ncl"
if ncl ne 41
  echo "clamp sweep returned $&ncl of 41 points"
end
.endc
.end
