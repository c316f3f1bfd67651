* ------------------------------------------------------------------------------
* rect_power_meas.spice  branch powers as shares of the available power
* ------------------------------------------------------------------------------
* Needs the probes of rect_power.spice and the .csparam values frf, pavail,
* tstop, tw0, rl and nsw. nsw is the number of probed switch networks: 7 where
* the deck builds the core from its stages, 0 where it simulates the drawn core,
* whose switch networks sit inside the extraction and are then counted with the
* rectifier channels (share_channel_switch_pct). Every power is averaged over
* whole rf cycles, as many as fit in 1 us from tw0. A measurement that fails keeps the sentinel 1e99, and
* then no share is printed.

.control
set noaskquit
save v(rfin) i(vsrc) v(rf) i(vmo) i(vlim) i(vbrf) i(vcrf) v(vout) i(vbo) i(vco) i(vclp) i(vdv)
+    v(vboost)
foreach k 1 2 3 4 5 6 7 8
  save v(xq{$k}.l) v(xq{$k}.m) v(xq{$k}.h) i(v.xq{$k}.vl) i(v.xq{$k}.vm) i(v.xq{$k}.vh)
end
let nsw_ok = 0
if nsw = 0
  let nsw_ok = 1
end
if nsw = 7
  let nsw_ok = 1
end
if nsw_ok = 0
  echo "error: nsw must be 0 or 7"
  quit 1
end
if nsw = 7
  foreach k 1 2 3 4 5 6 7
    save v(xj{$k}.h) v(xj{$k}.l) v(xj{$k}.o) i(v.xj{$k}.vh) i(v.xj{$k}.vl) i(v.xj{$k}.vo)
  end
end
tran 70p $&tstop 0 70p
rusage time

* window of whole cycles
let ncyc = floor(1e-6 * frf)
let tw1 = tw0 + ncyc / frf
if tw1 > tstop
  echo "error: the averaging window ends after the run"
  quit 1
end

* branch powers
* Each starts at the sentinel, so that a missing vector leaves it there.
foreach q pin pmo plim pbrf pbo pcrf pco pclp pdiv pload ppnp psw
  let $q = 1e99
end
let pin  = -v(rfin) * i(vsrc)
let pmo  = v(rf) * i(vmo)
let plim = v(rf) * i(vlim)
let pbrf = v(rf) * i(vbrf)
let pbo  = v(vout) * i(vbo)
let pcrf = v(rf) * i(vcrf)
let pco  = v(vout) * i(vco)
let pclp = v(vout) * i(vclp)
let pdiv = v(vout) * i(vdv)
let pload = v(vout) * v(vout) / rl
let ppnp = 0 * time
foreach k 1 2 3 4 5 6 7 8
  let term = 1e99
  let term = v(xq{$k}.l) * i(v.xq{$k}.vl) + v(xq{$k}.m) * i(v.xq{$k}.vm) + v(xq{$k}.h) * i(v.xq{$k}.vh)
  let ppnp = ppnp + term
end
let psw = 0 * time
if nsw = 7
  foreach k 1 2 3 4 5 6 7
    let term = 1e99
    let term = v(xj{$k}.h) * i(v.xj{$k}.vh) + v(xj{$k}.l) * i(v.xj{$k}.vl) + v(xj{$k}.o) * i(v.xj{$k}.vo)
    let psw = psw + term
  end
end

* averages
* A power left at the sentinel is one value long, and meas would average it to
* zero, so the length is checked first.
let bad = 0
foreach q pin pmo plim pbrf pbo pcrf pco pclp pdiv pload ppnp psw
  if length($q) < length(time)
    let bad = 1
  end
  let a_$q = 1e99
  meas tran a_$q avg $q from=$&tw0 to=$&tw1
  if a_$q > 1e98
    let bad = 1
  end
end
let a_vout = 1e99
meas tran a_vout avg v(vout) from=$&tw0 to=$&tw1
let a_vboost = 1e99
meas tran a_vboost avg v(vboost) from=$&tw0 to=$&tw1
let a_rfpk = 1e99
meas tran a_rfpk max v(rf) from=$&tw0 to=$&tw1
if a_vout > 1e98
  let bad = 1
end
if a_vboost > 1e98
  let bad = 1
end
if a_rfpk > 1e98
  let bad = 1
end
if bad = 1
  echo "error: a branch power could not be measured, no share is printed"
  quit 1
end

* shares of the available power
let s = 100 / pavail
let share_reflected_pct = (pavail - a_pin) * s
let share_inductor_pct  = (a_pin - a_pmo) * s
let share_limiter_pct   = a_plim * s
let share_boost_rf_pct  = a_pbrf * s
let share_boost_pct     = (a_pbrf + a_pbo) * s
let share_core_pct      = (a_pcrf - a_pco) * s
let share_pnp_pct       = a_ppnp * s
let share_switch_pct    = a_psw * s
let share_channel_pct   = (a_pcrf - a_pco - a_ppnp - a_psw) * s
let share_core_out_pct  = a_pco * s
let share_load_pct      = (a_pload + a_pdiv) * s
let share_clamp_pct     = a_pclp * s
let rf_balance_pct      = (a_pmo - a_plim - a_pbrf - a_pcrf) * s
let window_cycles       = ncyc
let vout_v              = a_vout
let vboost_v            = a_vboost
let rf_peak_v           = a_rfpk
echo "share_reflected_pct = $&share_reflected_pct"
echo "share_inductor_pct = $&share_inductor_pct"
echo "share_limiter_pct = $&share_limiter_pct"
echo "share_boost_rf_pct = $&share_boost_rf_pct"
echo "share_boost_pct = $&share_boost_pct"
echo "share_core_pct = $&share_core_pct"
echo "share_pnp_pct = $&share_pnp_pct"
if nsw = 7
  echo "share_switch_pct = $&share_switch_pct"
  echo "share_channel_pct = $&share_channel_pct"
else
  let share_channel_switch_pct = (a_pcrf - a_pco - a_ppnp) * s
  echo "share_channel_switch_pct = $&share_channel_switch_pct"
end
echo "share_core_out_pct = $&share_core_out_pct"
echo "share_load_pct = $&share_load_pct"
echo "share_clamp_pct = $&share_clamp_pct"
echo "rf_balance_pct = $&rf_balance_pct"
echo "window_cycles = $&window_cycles"
echo "vout_v = $&vout_v"
echo "vboost_v = $&vboost_v"
echo "rf_peak_v = $&rf_peak_v"
.endc
