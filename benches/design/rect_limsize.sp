rect_limsize  limiter draw against rf peak for four stack widths
* ------------------------------------------------------------------------------
* rect_limsize.sp  limiter stacks on an ideal rf source
* ------------------------------------------------------------------------------
* The stage below is jab_limiter with the stack width as a parameter. The
* 40 um column is the first cut, 1 um the second stage.
.param vpk = 1.0
.csparam frf = {frf}

.subckt lim rf vss w=40u ng=8 l=0.45u
XCc   rf   rl   cap_cmim      w=26u  l=26u
XMp1  rl   rl   m1   vss      sg13_hv_nmos  w={w}  l={l}  ng={ng}
XMp2  m1   m1   vss  vss      sg13_hv_nmos  w={w}  l={l}  ng={ng}
XMn1  vss  vss  m2   vss      sg13_hv_nmos  w={w}  l={l}  ng={ng}
XMn2  m2   m2   rl   vss      sg13_hv_nmos  w={w}  l={l}  ng={ng}
.ends lim

Vr1   s1   0    sin(0 {vpk} {frf})
X1    s1   0    lim  w=40u ng=8
Vr2   s2   0    sin(0 {vpk} {frf})
X2    s2   0    lim  w=4u  ng=1
Vr3   s3   0    sin(0 {vpk} {frf})
X3    s3   0    lim  w=2u  ng=1
Vr4   s4   0    sin(0 {vpk} {frf})
X4    s4   0    lim  w=1u  ng=1

.option method=gear reltol=1e-4

.control
set noaskquit
foreach v 1.0 1.15 1.3 1.5 1.65
  alterparam vpk=$v
  reset
  tran 20p 1u 0 20p
  let tag = floor($v*100+0.5)
  foreach k 1 2 3 4
    let pw = -v(s$k)*i(vr$k)
    meas tran pin avg pw from=0.5u to=1u
    let pu = pin*1e6
    echo "plim_uw_pk{$&tag}_w{$k} = $&pu"
  end
end
.endc
.end
