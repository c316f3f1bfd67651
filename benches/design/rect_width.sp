rect_width  bottom stage output against diode width
* ------------------------------------------------------------------------------
* rect_width.sp  three diode widths side by side, bottom stage
* ------------------------------------------------------------------------------
* The stage below is jab_dickson with jab_substrate, its width and PNP areas as
* parameters. The 5 um column is the first cut, 10 um the second stage.
.param vpk = 0.95
.param il  = 1u
.csparam vpk = {vpk}
.csparam il  = {il}
.csparam frf = {frf}

.subckt stg rf lo hi vss w=5u ng=2 a=1.7p p=11.4u ac=12p pc=13.9u
XCp   rf   mid  cap_cmim      w=20u   l=20u
XCh   hi   lo   cap_cmim      w=10u   l=10u
XM1   mid  mid  lo   mid      sg13_hv_pmos  w={w}   l=0.45u  ng={ng}  as=1e-18 ad=1e-18 ps=0 pd=0
XM2   hi   hi   mid  hi       sg13_hv_pmos  w={w}   l=0.45u  ng={ng}  as=1e-18 ad=1e-18 ps=0 pd=0
XQ1   vss  mid  lo            pnpMPA  a={a}  p={p}  ac={ac}  pc={pc}
XQ2   vss  hi   mid           pnpMPA  a={a}  p={p}  ac={ac}  pc={pc}
.ends
* three widths, substrate probed
Vr1 s1 0 sin(0 {vpk} {frf})
R1 s1 rf1 50
X1 rf1 0 h1 q1 stg w=5u ng=2 a=1.7p p=11.4u ac=12p pc=13.9u
Vq1 q1 0 0
I1 h1 0 {il}
Vr2 s2 0 sin(0 {vpk} {frf})
R2 s2 rf2 50
X2 rf2 0 h2 q2 stg w=10u ng=4 a=2.92p p=20u ac=18.2p pc=17.2u
Vq2 q2 0 0
I2 h2 0 {il}
Vr3 s3 0 sin(0 {vpk} {frf})
R3 s3 rf3 50
X3 rf3 0 h3 q3 stg w=15u ng=6 a=4.14p p=29u ac=24.4p pc=20.5u
Vq3 q3 0 0
I3 h3 0 {il}
.ic v(h1)=0.6 v(h2)=0.6 v(h3)=0.6
.option method=gear reltol=1e-4
.control
set noaskquit
* cases: -10 dBm light load, -5 dBm 2x4 load, start-up, -10 dBm at 0.3 uA
foreach c 1 2 3 4
  if $c = 1
    alterparam vpk=0.95
    alterparam il=1u
  end
  if $c = 2
    alterparam vpk=1.05
    alterparam il=12u
  end
  if $c = 3
    alterparam vpk=0.8
    alterparam il=10u
  end
  if $c = 4
    alterparam vpk=1.1
    alterparam il=0.3u
  end
  reset
  tran 20p 2u 0 20p
  foreach k 1 2 3
    meas tran vh avg v(h$k) from=1.5u to=2u
    let pw = -v(s$k)*i(vr$k) - 50*i(vr$k)*i(vr$k)
    meas tran pin avg pw from=1.5u to=2u
    meas tran iq avg i(vq$k) from=1.5u to=2u
    let iqq = -i(vr$k)*cos(2*pi*frf*time)
    meas tran iqav avg iqq from=1.5u to=2u
    let cin = 2*iqav/(2*pi*frf*vpk)*1e15
    let pu = pin*1e6
    let iqn = iq*1e9
    echo "vhi_c{$c}_w{$k} = $&vh"
    echo "pin_uw_c{$c}_w{$k} = $&pu"
    echo "isub_na_c{$c}_w{$k} = $&iqn"
    echo "cin_ff_c{$c}_w{$k} = $&cin"
  end
end
.endc
.end
