* Jabrect switch: on-resistance of the junction switches
* ------------------------------------------------------------------------------
* switch.sp  on-resistance of the junction switches
* ------------------------------------------------------------------------------
.param vo    = 1.0
.param dvb   = 0.65
.param ilow  = 10u
.param ihigh = 100u

* ------------------------------------------------------------------------------
* switch under test
* ------------------------------------------------------------------------------
* One swnet carries one forced current. Only the switch under test is on, the
* other two are held off at their own rails.
.subckt swtest_ser vout vboost vss  vnode=0 itest=10u
Xsw    hi    lo    vout  vss   vss   vboost vboost vss   jab_swnet
Iin    vss   hi    {itest}
Vlo    vlos  vss   {vnode}
Rlo    vlos  lo    1
.ends swtest_ser

.subckt swtest_parl vout vboost vdd vss  vout_hi=1 itest=10u
Xsw    hi    lo    vout  vss   vboost vss   vboost vdd   jab_swnet
Vhi    vhis  vss   {vout_hi}
Rhi    vhis  hi    1
Iin    vss   lo    {itest}
.ends swtest_parl

.subckt swtest_parh vout vboost vss  itest=10u
Xsw    hi    lo    vout  vss   vboost vss   vss   vss   jab_swnet
Iout   hi    vss   {itest}
.ends swtest_parh

* ------------------------------------------------------------------------------
* bench sources
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vout   vos    0      {vo}
Rout   vos    vout   1
Vboost vbs    0      {vo + dvb}
Rboost vbs    vboost 1

* series gate, hi and lo at vnode from 0 to vout
Xs0l   vout vboost 0 swtest_ser  vnode={0.00 * vo} itest={ilow}
Xs0h   vout vboost 0 swtest_ser  vnode={0.00 * vo} itest={ihigh}
Xs1l   vout vboost 0 swtest_ser  vnode={0.25 * vo} itest={ilow}
Xs1h   vout vboost 0 swtest_ser  vnode={0.25 * vo} itest={ihigh}
Xs2l   vout vboost 0 swtest_ser  vnode={0.50 * vo} itest={ilow}
Xs2h   vout vboost 0 swtest_ser  vnode={0.50 * vo} itest={ihigh}
Xs3l   vout vboost 0 swtest_ser  vnode={0.75 * vo} itest={ilow}
Xs3h   vout vboost 0 swtest_ser  vnode={0.75 * vo} itest={ihigh}
Xs4l   vout vboost 0 swtest_ser  vnode={1.00 * vo} itest={ilow}
Xs4h   vout vboost 0 swtest_ser  vnode={1.00 * vo} itest={ihigh}

* parallel switches
Xpll   vout vboost vdd 0 swtest_parl vout_hi={vo} itest={ilow}
Xplh   vout vboost vdd 0 swtest_parl vout_hi={vo} itest={ihigh}
Xphl   vout vboost 0     swtest_parh itest={ilow}
Xphh   vout vboost 0     swtest_parh itest={ihigh}

.option rshunt=1e14
.csparam ilowp  = {ilow}
.csparam ihighp = {ihigh}

.control
set noaskquit
set vouts = ( 0.4 0.7 1.0 1.5 2.0 2.5 )
let npts = 0
let nparl = 0

* R is the chord from ilow to ihigh. Where the high current drops more than
* dvmax the switch has left its linear region, and R is taken from zero
* current to ilow instead, with a line saying so.
let ilowc = ilowp
let didi = ihighp - ilowp
let dvmax = 0.2
foreach v $vouts
  alterparam vo = $v
  reset
  op
  let vv = $v
  let dvl = v(xs0l.hi) - v(xs0l.lo)
  let dvh = v(xs0h.hi) - v(xs0h.lo)
  let vn = 0.00 * vv
  let r = (dvh - dvl) / didi
  if dvh gt dvmax
    let r = dvl / ilowc
    echo "note: switch ser $v $&vn, drop $&dvh V at the high current, r from zero current"
  end
  echo "switch ser $&vv $&vn $&r"
  let dvl = v(xs1l.hi) - v(xs1l.lo)
  let dvh = v(xs1h.hi) - v(xs1h.lo)
  let vn = 0.25 * vv
  let r = (dvh - dvl) / didi
  if dvh gt dvmax
    let r = dvl / ilowc
    echo "note: switch ser $v $&vn, drop $&dvh V at the high current, r from zero current"
  end
  echo "switch ser $&vv $&vn $&r"
  let dvl = v(xs2l.hi) - v(xs2l.lo)
  let dvh = v(xs2h.hi) - v(xs2h.lo)
  let vn = 0.50 * vv
  let r = (dvh - dvl) / didi
  if dvh gt dvmax
    let r = dvl / ilowc
    echo "note: switch ser $v $&vn, drop $&dvh V at the high current, r from zero current"
  end
  echo "switch ser $&vv $&vn $&r"
  let dvl = v(xs3l.hi) - v(xs3l.lo)
  let dvh = v(xs3h.hi) - v(xs3h.lo)
  let vn = 0.75 * vv
  let r = (dvh - dvl) / didi
  if dvh gt dvmax
    let r = dvl / ilowc
    echo "note: switch ser $v $&vn, drop $&dvh V at the high current, r from zero current"
  end
  echo "switch ser $&vv $&vn $&r"
  let dvl = v(xs4l.hi) - v(xs4l.lo)
  let dvh = v(xs4h.hi) - v(xs4h.lo)
  let vn = 1.00 * vv
  let r = (dvh - dvl) / didi
  if dvh gt dvmax
    let r = dvl / ilowc
    echo "note: switch ser $v $&vn, drop $&dvh V at the high current, r from zero current"
  end
  echo "switch ser $&vv $&vn $&r"
  if nparl eq 0
    let dvl = v(xpll.lo)
    let dvh = v(xplh.lo)
    let r = (dvh - dvl) / didi
    if dvh gt dvmax
      let r = dvl / ilowc
      echo "note: switch parl, drop $&dvh V at the high current, r from zero current"
    end
    echo "switch parl $&r"
    let nparl = 1
    let npts = npts + 1
  end
  let dvl = v(vout) - v(xphl.hi)
  let dvh = v(vout) - v(xphh.hi)
  let r = (dvh - dvl) / didi
  if dvh gt dvmax
    let r = dvl / ilowc
    echo "note: switch parh $v, drop $&dvh V at the high current, r from zero current"
  end
  echo "switch parh $&vv $&r"
  let npts = npts + 6
end
echo "switch_points = $&npts"
.endc
.end
