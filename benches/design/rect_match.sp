rect_match  match Thevenin at rf with the array and limiter attached, -10 dBm
* ------------------------------------------------------------------------------
* rect_match.sp  open-circuit rf voltage and source resistance
* ------------------------------------------------------------------------------
.param pdbm=-10
.param vemf={2*sqrt(2*50*1e-3*10**(pdbm/10))}
.param rtest=1e12

.include circuits/jab_array.spice

* 50 ohm source
Vsrc  emf  0    dc 0  sin(0 {vemf} {frf})
Rsrc  emf  rfin 50

* match, sense, limiter, boosted rail and core in 2x4
Xm    rfin rfm  0    jab_match
Vsns  rfm  rf   0
Xlim  rf   0    jab_limiter
Xbst  rf   vout vbst 0  jab_boost
Xc    rf   vout 0
+     s4 sb4 s26 sb26 s1357 sb1357 pb4 pb26 pb1357 p4 p26 p1357  jab_array
Rt    rf   0    {rtest}

* lines tied for 2x4, classes 4 and 26 split
Rs4     s4     vout  10k
Rsb4    sb4    0     10k
Rs26    s26    vout  10k
Rsb26   sb26   0     10k
Rs1357  s1357  0     10k
Rsb1357 sb1357 vout  10k
Rp4     p4     vout  10k
Rpb4    pb4    0     10k
Rp26    p26    vout  10k
Rpb26   pb26   0     10k
Rp1357  p1357  0     10k
Rpb1357 pb1357 vout  10k

* load
Rl    vout 0    1meg
Cl    vout 0    2p

* Vout is pre-charged to 1.0 V through a switch for the first microsecond. An .ic
* on Vout was lost in the operating point of the extracted core, whose gmin and
* source stepping fail, and Vout started near 0 V.
Vpre   vpre  0    1.0
Vprec  prec  0    pwl(0 1 1u 1 1.001u 0)
Spre   vpre  vout prec 0  sw_pre
.model sw_pre sw(vt=0.5 vh=0.1 ron=100 roff=1e13)
.option method=gear reltol=1e-4
.tran 25p 2.5u 0 25p
.csparam frf={frf}

.control
set noaskquit
* run 1 as is, run 2 with a 20 kohm test load
foreach rt 1e12 20e3
  alterparam rtest=$rt
  reset
  run
  let w = 2*pi*frf
  let vc = 2*v(rf)*cos(w*time)
  let vs = 2*v(rf)*sin(w*time)
  let ic = 2*i(vsns)*cos(w*time)
  let is = 2*i(vsns)*sin(w*time)
  meas tran vcos avg vc from=1.5u to=2.5u
  meas tran vsin avg vs from=1.5u to=2.5u
  meas tran icos avg ic from=1.5u to=2.5u
  meas tran isin avg is from=1.5u to=2.5u
  meas tran vpk max v(rf) from=1.5u to=2.5u
  meas tran vnk min v(rf) from=1.5u to=2.5u
  meas tran vo avg v(vout) from=1.5u to=2.5u
  if $rt > 1e9
    set v1r = "$&vcos"
    set v1i = "$&vsin"
    set i1r = "$&icos"
    set i1i = "$&isin"
    set vrfpk = "$&vpk"
    set vrfnk = "$&vnk"
    set vout1 = "$&vo"
  else
    set v2r = "$&vcos"
    set v2i = "$&vsin"
    set i2r = "$&icos"
    set i2i = "$&isin"
  end
end

* phasors are conjugated (cos real, sin imaginary), so the load susceptance flips sign
let v1r = $v1r
let v1i = $v1i
let i1r = $i1r
let i1i = $i1i
let v2r = $v2r
let v2i = $v2i
let i2r = $i2r
let i2i = $i2i
let vrf_pk = $vrfpk
let vrf_nk = $vrfnk
let vout1 = $vout1
let w = 2*pi*frf

* Thevenin of the match, Z = (V1 - V2)/(I2 - I1), Voc = V1 + Z I1
let nr = v1r - v2r
let ni = v1i - v2i
let dr = i2r - i1r
let di = i2i - i1i
let dd = dr*dr + di*di
let zr = (nr*dr + ni*di)/dd
let zi = (ni*dr - nr*di)/dd
let ocr = v1r + zr*i1r - zi*i1i
let oci = v1i + zr*i1i + zi*i1r
* source admittance, with the load susceptance moved into it
let zz = zr*zr + zi*zi
let ytr = zr/zz
let yti = -zi/zz
let vv1 = v1r*v1r + v1i*v1i
let ylr = (i1r*v1r + i1i*v1i)/vv1
let yli = (i1i*v1r - i1r*v1i)/vv1
let iscr = ocr*ytr - oci*yti
let isci = ocr*yti + oci*ytr
let yr = ytr
let yi = yti + yli
let voc_pk = sqrt((iscr*iscr + isci*isci)/(yr*yr + yi*yi))
let rs_kohm = 1e-3/ytr
let rload_kohm = 1e-3/ylr
let cload_ff = -yli/w*1e15
let detune = abs(yi/yr)
let vrf_amp = sqrt(vv1)
echo "vrf_amp = $&vrf_amp"
echo "vrf_pk = $&vrf_pk"
echo "vrf_nk = $&vrf_nk"
echo "voc_pk = $&voc_pk"
echo "rs_kohm = $&rs_kohm"
echo "rload_kohm = $&rload_kohm"
echo "cload_ff = $&cload_ff"
echo "detune = $&detune"
echo "vout_v = $&vout1"
.endc
.end
