rect_stage  one Dickson stage against rf peak at 0.28 uA
* ------------------------------------------------------------------------------
* rect_stage.sp  one stage, output against rf peak
* ------------------------------------------------------------------------------
.param vpk=0.95

* rf source, 50 ohm
Vrf   src  0    dc 0  sin(0 {vpk} {frf})
Rs    src  rf   50

* stage, lower plate on ground, 0.28 uA drawn from the top
Xd    rf   0    mid  hi   jab_dickson
Xq    0    mid  hi   sub  jab_substrate
Vsub  sub  0    0
Iload hi   0    dc 0.28u

* reference stage without the substrate PNPs, kit junctions back in
Vrf2  src2 0    dc 0  sin(0 {vpk} {frf})
Rs2   src2 rf2  50
Xref  rf2  0    hr   nopnp
Iref  hr   0    dc 0.28u

.subckt nopnp rf lo hi
XCp   rf   a    cap_cmim      w=20u   l=20u
XCh   hi   lo   cap_cmim      w=10u   l=10u
XM1   a    a    lo   a        sg13_hv_pmos  w=5u   l=0.45u  ng=2
XM2   hi   hi   a    hi       sg13_hv_pmos  w=5u   l=0.45u  ng=2
.ends nopnp

.ic v(hi)=0.6 v(hr)=0.6
.option method=gear reltol=1e-4
.tran 20p 3u 0 20p
.csparam frf={frf}

.control
set noaskquit
foreach pk 0.75 0.85 0.95 1.10
  alterparam vpk=$pk
  reset
  run
  meas tran vmean avg v(hi) from=2.5u to=3u
  meas tran vprev avg v(hi) from=2.0u to=2.5u
  let ii = -i(vrf)
  let pw = v(rf)*ii
  meas tran pin avg pw from=2.5u to=3u
  let iq = ii*cos(2*pi*frf*time)
  meas tran iqav avg iq from=2.5u to=3u
  let tag = floor($pk*100+0.5)
  let drift = (vmean-vprev)*1e3
  let cin = 2*iqav/(2*pi*frf*$pk)*1e15
  let pin_uw = pin*1e6
  meas tran vref avg v(hr) from=2.5u to=3u
  meas tran isub avg i(vsub) from=2.5u to=3u
  let isub_na = isub*1e9
  echo "vhi_pk{$&tag} = $&vmean"
  echo "vhi_nopnp_pk{$&tag} = $&vref"
  echo "isub_na_pk{$&tag} = $&isub_na"
  echo "drift_mv_pk{$&tag} = $&drift"
  echo "pin_uw_pk{$&tag} = $&pin_uw"
  echo "cin_ff_pk{$&tag} = $&cin"
end
.endc
.end
