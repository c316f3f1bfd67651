stage  one Dickson stage tabulated for the real-number model
* ------------------------------------------------------------------------------
* stage.sp  bottom and raised stage currents over rf peak and output
* ------------------------------------------------------------------------------
.param vp      = 1.0
.param rsrc    = 1
.param cbyp    = 10n
.param vdrop   = 'vdd > 1.26 ? 0.25 : 0.4'

* Raised stages sit from about 0.4 V (second stage of 2x4 at -10 dBm) to above 3 V.
* 1.0 V is the middle of the raised stages at -10 dBm, where the rf node's
* capacitance matters most. The well junction under mid loads the pump less as lo
* rises, which moves the stage's input capacitance by about 2 fF per volt.
.param loraise = 1.0

* Mean of the eight mid-to-vss wiring capacitances in the merged extraction of the
* drawn core (10.2 to 20.6 fF). The schematic stage has none of its own.
* The stages are the drawn ones: tools/model_bench.py cuts stage 4 out of the
* core's extraction, with the wiring on its mid node, and adds it to this deck
* as stage_bottom and stage_raised. The schematic stage
* gave up to 1.45 times the current of the drawn core in 2x4 at a 1.3 V peak at
* ss_cold, where the drawn devices carry their junctions and mid its wiring.

* ------------------------------------------------------------------------------
* one grid point
* ------------------------------------------------------------------------------
* Every point has its own drive and supplies, so each current is read from its own
* source. A bottom point ties sub to lo, so the PNP collectors return through vlo.
* Both supplies are bypassed at the stage so that their sources carry dc alone.
* Read straight across a source, the rf current left an averaging error of about
* 1e-4 of its peak, tens of nA near the knee.
* The pump starts near its settled charge to shorten the run. Below the knee mid
* sits halfway between lo and hi, above it the lower diode holds mid about vdrop
* under the rf peak (0.4 V, and 0.25 V when fast and hot).
.subckt stage_point_b lo sub params: vlo=0 vout=0
Vrf   src  0    dc 0  sin(0 {vp} {frf})
Rsrc  src  rf   {rsrc}
Vlo   slo  0    dc {vlo}
Rlo   slo  lo   {rsrc}
Clo   lo   0    {cbyp}
Vhi   shi  0    dc {vlo+vout}
Rhi   shi  hi   {rsrc}
Chi   hi   0    {cbyp}
Xd    rf   lo   mid  hi   stage_bottom
Xq    lo   mid  hi   sub  jab_substrate
.ic v(mid)={vlo + max(0, min(vout/2, 0.95*vp - vdrop))}
.ends stage_point_b

.subckt stage_point_r lo sub params: vlo=0 vout=0
Vrf   src  0    dc 0  sin(0 {vp} {frf})
Rsrc  src  rf   {rsrc}
Vlo   slo  0    dc {vlo}
Rlo   slo  lo   {rsrc}
Clo   lo   0    {cbyp}
Vhi   shi  0    dc {vlo+vout}
Rhi   shi  hi   {rsrc}
Chi   hi   0    {cbyp}
Xd    rf   lo   mid  hi   stage_raised
Xq    lo   mid  hi   sub  jab_substrate
.ic v(mid)={vlo + max(0, min(vout/2, 0.95*vp - vdrop))}
.ends stage_point_r

* ------------------------------------------------------------------------------
* bottom stages, lo on vss
* ------------------------------------------------------------------------------
Xb0   lb0   lb0   stage_point_b  vlo=0  vout=0
Xb1   lb1   lb1   stage_point_b  vlo=0  vout=0.1
Xb2   lb2   lb2   stage_point_b  vlo=0  vout=0.2
Xb3   lb3   lb3   stage_point_b  vlo=0  vout=0.3
Xb4   lb4   lb4   stage_point_b  vlo=0  vout=0.4
Xb5   lb5   lb5   stage_point_b  vlo=0  vout=0.5
Xb6   lb6   lb6   stage_point_b  vlo=0  vout=0.6
Xb7   lb7   lb7   stage_point_b  vlo=0  vout=0.9
Xb8   lb8   lb8   stage_point_b  vlo=0  vout=1.3
Xb9   lb9   lb9   stage_point_b  vlo=0  vout=1.8
Xb10  lb10  lb10  stage_point_b  vlo=0  vout=2.6

* ------------------------------------------------------------------------------
* raised stages, substrate on vss
* ------------------------------------------------------------------------------
Xr0   lr0   0     stage_point_r  vlo={loraise}  vout=0
Xr1   lr1   0     stage_point_r  vlo={loraise}  vout=0.1
Xr2   lr2   0     stage_point_r  vlo={loraise}  vout=0.2
Xr3   lr3   0     stage_point_r  vlo={loraise}  vout=0.3
Xr4   lr4   0     stage_point_r  vlo={loraise}  vout=0.4
Xr5   lr5   0     stage_point_r  vlo={loraise}  vout=0.5
Xr6   lr6   0     stage_point_r  vlo={loraise}  vout=0.6
Xr7   lr7   0     stage_point_r  vlo={loraise}  vout=0.9
Xr8   lr8   0     stage_point_r  vlo={loraise}  vout=1.3
Xr9   lr9   0     stage_point_r  vlo={loraise}  vout=1.8
Xr10  lr10  0     stage_point_r  vlo={loraise}  vout=2.6

.tran 40p 400n 0 40p
.csparam frf={frf}

* ------------------------------------------------------------------------------
* sweep and table
* ------------------------------------------------------------------------------
.control
set noaskquit
compose vgrid values 0 0.1 0.2 0.3 0.4 0.5 0.6 0.9 1.3 1.8 2.6
let nperiod = 100
let twin    = nperiod/frf
let ifloor  = 10n
let npoint  = 0
let nfail   = 0

* Below 1.5 V the knee points carry tens of nA and settle over about 100 ns, so
* they get 200 ns ahead of the two windows. Higher peaks settle far sooner.
foreach pk 0.2 0.3 0.45 0.6 0.8 1.0 1.3 1.7 2.2 2.7 3.0
  alterparam vp=$pk
  reset
  let tsettle = 200n
  if $pk gt 1.5
    let tsettle = 60n
  end
  let tstop = tsettle + 2*twin
  tran 40p $&tstop 0 40p

  let tend = time[length(time)-1]
  let tmid = tend - twin
  let tbeg = tend - 2*twin
  let sn = sin(2*pi*frf*time)
  let cs = cos(2*pi*frf*time)
  let short = tend lt tstop - 1p

  foreach kind 0 1
    if $kind = 0
      set tag = b
    else
      set tag = r
    end
    let k = 0
    while k lt length(vgrid)
      set inst = "x{$tag}{$&k}"
      let vo = vgrid[k]

      * A failed meas keeps its old value and a window outside the run gives
      * exactly 0, so each one starts from a sentinel and both are refused.
      let iout  = 1e30
      let iprev = 1e30
      let ilo   = 1e30
      let ire   = 1e30
      let iim   = 1e30
      meas tran iout avg i(v.{$inst}.vhi) from=$&tmid to=$&tend
      meas tran iprev avg i(v.{$inst}.vhi) from=$&tbeg to=$&tmid
      meas tran ilo avg i(v.{$inst}.vlo) from=$&tmid to=$&tend
      let irfs = -i(v.{$inst}.vrf)*sn
      let irfc = -i(v.{$inst}.vrf)*cs
      meas tran ire avg irfs from=$&tmid to=$&tend
      meas tran iim avg irfc from=$&tmid to=$&tend
      let bad = short or abs(iout) gt 1 or abs(iprev) gt 1 or abs(ilo) gt 1
      let bad = bad or abs(ire) gt 1 or abs(iim) gt 1
      let bad = bad or iout eq 0 or iprev eq 0 or ilo eq 0 or ire eq 0 or iim eq 0
      if bad
        echo "stage point failed: kind $kind, vp $pk, v $&vo"
        let nfail = nfail + 1
      else
        let ilo_a = -ilo
        let ire_a = 2*ire
        let iim_a = 2*iim
        * Points past cutoff average to a few nA of noise, so drift is taken
        * against at least ifloor.
        let drift = 100*(iout-iprev)/max(abs(iout), ifloor)
        echo "stage $kind $pk $&vo $&iout $&ilo_a $&ire_a $&iim_a $&drift"
        let npoint = npoint + 1
      end
      let k = k + 1
    end
  end
end
echo "stage_failed = $&nfail"
echo "stage_points = $&npoint"
.endc
.end
