* ------------------------------------------------------------------------------
* probe_err.spice  hold and tap-lag errors at each probe
* ------------------------------------------------------------------------------
* Runs after the deck's tran. The deck sets half (the logic threshold) and the
* controller's strobe counts as vectors: probe_skip_first and probe_skip are the
* strobes a first and a later probe ignore after the hold opens, probe_window
* the strobes that decide. A probe's decision edges are the strobe's rising
* edges after those it ignores, up to the window, while the hold is still open.
*
* hold error: held 0.22 tap 50 ns after the hold opens against the tap at that
* edge, in % of the tap. lag error: |t20/0.20 - t22/0.22| at each decision edge,
* in % of Vout. probe_err_pct is the worst of both over every probe. A missing
* vector, a tap or Vout at or below zero, or a run with no probe prints no
* figure.

.control
let pe_ok = 1
let pe_worst = -1

* inputs
let pe_hold = -100
let pe_strobe = -100
let pe_vout = -100
let pe_t20 = -100
let pe_t22 = -100
let pe_h22 = -100
let pe_hold = v(hold)
let pe_strobe = v(strobe)
let pe_vout = v(vout)
let pe_t20 = v(xdut.xsense.t20)
let pe_t22 = v(xdut.xsense.t22)
let pe_h22 = v(xdut.xsense.h22)
foreach pe_name pe_hold pe_strobe pe_vout pe_t20 pe_t22 pe_h22
  if length($pe_name) < 2
    echo "probe_err: no vector for $pe_name"
    let pe_ok = 0
  end
end
let pe_counts = -1
let pe_counts = probe_skip_first + probe_skip + probe_window
if pe_counts < 1
  echo "probe_err: strobe counts not set"
  let pe_ok = 0
end

if pe_ok = 1
  let pe_n = length(pe_hold)
  let pe_t = time[1,pe_n-1]
  let pe_run_end = time[pe_n-1]
  let pe_hold_lvl = pe_hold gt half
  let pe_hold_edges = pe_hold_lvl[1,pe_n-1] - pe_hold_lvl[0,pe_n-2]
  let pe_probes = floor(mean(pe_hold_edges gt 0.5) * length(pe_hold_edges) + 0.5)
  let pe_ends = floor(mean(pe_hold_edges lt -0.5) * length(pe_hold_edges) + 0.5)
  let pe_str_lvl = pe_strobe gt half
  let pe_str_edges = pe_str_lvl[1,pe_n-1] - pe_str_lvl[0,pe_n-2]
  let pe_rises = floor(mean(pe_str_edges gt 0.5) * length(pe_str_edges) + 0.5)
  if pe_probes < 1
    echo "probe_err: no probe in the run"
    let pe_ok = 0
  end
end

if pe_ok = 1
  let pe_k = 1
  while pe_k <= pe_probes
    * sampling edge
    let pe_on = -1
    meas tran pe_on when v(hold)=half rise=$&pe_k
    let pe_off = pe_run_end
    if pe_k <= pe_ends
      meas tran pe_off when v(hold)=half fall=$&pe_k
    end
    let pe_held_at = pe_on + 50n
    meas tran pe_tap_on find v(xdut.xsense.t22) at=$&pe_on
    meas tran pe_held find v(xdut.xsense.h22) at=$&pe_held_at
    if pe_tap_on <= 0
      echo "probe_err: 0.22 tap at or below zero at probe $&pe_k"
      let pe_ok = 0
    end
    let pe_hold_pct = abs(pe_held - pe_tap_on) / abs(pe_tap_on) * 100
    if pe_hold_pct > pe_worst
      let pe_worst = pe_hold_pct
    end

    * decision edges
    let pe_before = floor(mean((pe_str_edges gt 0.5) * (pe_t lt pe_on)) * length(pe_str_edges) + 0.5)
    let pe_skip = probe_skip
    if pe_k = 1
      let pe_skip = probe_skip_first
    end
    let pe_lag_worst = -1
    let pe_edges = 0
    let pe_j = 1
    while pe_j <= probe_window
      let pe_idx = pe_before + pe_skip + pe_j
      if pe_idx <= pe_rises
        let pe_ts = -1
        meas tran pe_ts when v(strobe)=half rise=$&pe_idx
        if pe_ts > 0
          if pe_ts < pe_off
            meas tran pe_v20 find v(xdut.xsense.t20) at=$&pe_ts
            meas tran pe_v22 find v(xdut.xsense.t22) at=$&pe_ts
            meas tran pe_vo find v(vout) at=$&pe_ts
            if pe_vo <= 0
              echo "probe_err: Vout at or below zero at probe $&pe_k"
              let pe_ok = 0
            end
            let pe_lag_pct = abs(pe_v20 / 0.20 - pe_v22 / 0.22) / abs(pe_vo) * 100
            let pe_ts_us = pe_ts * 1e6
            echo "probe $&pe_k decision edge at $&pe_ts_us us: lag error $&pe_lag_pct % of Vout $&pe_vo V"
            let pe_edges = pe_edges + 1
            if pe_lag_pct > pe_lag_worst
              let pe_lag_worst = pe_lag_pct
            end
          end
        end
      end
      let pe_j = pe_j + 1
    end
    if pe_lag_worst > pe_worst
      let pe_worst = pe_lag_worst
    end
    let pe_on_us = pe_on * 1e6
    meas tran pe_vout_on find v(vout) at=$&pe_on
    if pe_edges > 0
      echo "probe $&pe_k opens at $&pe_on_us us with Vout $&pe_vout_on V: hold error $&pe_hold_pct % of the tap, worst lag error $&pe_lag_worst % of Vout over $&pe_edges decision edges"
    else
      echo "probe $&pe_k opens at $&pe_on_us us with Vout $&pe_vout_on V: hold error $&pe_hold_pct % of the tap, no decision edge in the run"
    end
    let pe_k = pe_k + 1
  end
end

if pe_ok = 1
  let probe_err_pct = pe_worst
  print probe_err_pct
else
  echo "probe_err: no figure"
end
.endc
