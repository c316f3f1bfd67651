#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py  generates the datasheet plots from the records
# ------------------------------------------------------------------------------
"""Make the datasheet's plots: the model's output and efficiency curves at tt with
the transistor rows on them, and the whole-circuit run's trace. Every PNG says
in its caption and metadata that this script generated it."""
import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_BIN = ROOT / "build" / "model" / "Vjab_model_bench"
GENERATOR = "tools/datasheet_plots.py"
GROUPING = ["8x1", "4x2", "2x4", "1x8"]
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]

# ---- transistor figures from the records ---------------------------------------
# Typed in from the records named in each entry, all on the extracted core with
# the other blocks from their schematics.
CI_RUN = "clean-clone CI run of 26942a5, 24 December 2026"
SENS15_RUN = "signoff sim sens15 --corner tt, 23 December 2026"

# (label, dBm, grouping, Vout) into 1 Mohm at tt, from the CI run
VOUT_POINTS = [
    ("sens_2x4", -10.0, 2, 1.586),
    ("sens_m15", -15.0, 1, 0.456),
    ("model bench, forced", -10.0, 2, 1.589),
]
# every grouping of sens15 at tt, the run behind sens_m15
SENS15_GROUPINGS = [0.410, 0.456, 0.346, 0.206]

# eff_m5 in 2x4, the best grouping at each corner
EFF_POINTS = [("tt", 19.5), ("ss_cold", 17.2), ("ff_hot", 22.7)]

# logic rail at tt
VDD_TT = 1.2

# whole run at tt in the CI run, for the comparison
WHOLE_RECORD = {"t_pgood_us": 7.05, "kept_steps": 1.0, "probe_err_pct": 1.80}
WHOLE_TOLERANCE = {"t_pgood_us": 0.005, "kept_steps": 0.0, "probe_err_pct": 0.005}

# ---- model runs ----------------------------------------------------------------
# Simulated microseconds of a forced run at each load; a run that has not settled
# is repeated with twice the time, at most TRIES times.
TEND_US = {1e6: 200.0, 47e3: 60.0}
TRIES = 3
RUN_LIMIT_S = 600


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text, names):
    """The values printed as "name = number", for every name asked for."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)", text)
        if not hits:
            raise DatasheetError(f"{name} not printed")
        if not re.fullmatch(NUMBER, hits[-1]):
            raise DatasheetError(f"{name} = {hits[-1]} is not a number")
        value = float(hits[-1])
        if not math.isfinite(value):
            raise DatasheetError(f"{name} = {hits[-1]} is not finite")
        found[name] = value
    return found


def read_whole_trace(path):
    """The wrdata trace of the whole run: time, Vout, pgood and the sum of the
    three series lines, each vector with its own copy of the time."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    time_us, vout, pgood, series = [], [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        cells = line.split()
        if len(cells) != 6:
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, not 6")
        try:
            values = [float(c) for c in cells]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: garbled line") from None
        if not all(math.isfinite(v) for v in values):
            raise DatasheetError(f"{path}:{number}: value not finite")
        if values[0] != values[2] or values[0] != values[4]:
            raise DatasheetError(f"{path}:{number}: the vectors' times differ")
        if time_us and values[0] * 1e6 < time_us[-1]:
            raise DatasheetError(f"{path}:{number}: time runs backwards")
        time_us.append(values[0] * 1e6)
        vout.append(values[1])
        pgood.append(values[3])
        series.append(values[5])
    if len(time_us) < 2:
        raise DatasheetError(f"{path}: no trace")
    return time_us, vout, pgood, series


def grouping(series_sum, vdd):
    """Grouping index from the sum of the three series lines: each split class has
    its series line high, so 0 is 8x1 and 3 is 1x8."""
    if vdd <= 0:
        raise DatasheetError(f"logic rail {vdd} V is not positive")
    return [min(3, max(0, int(math.floor(v / vdd + 0.5)))) for v in series_sum]


def first_rise_us(time_us, level, threshold):
    """Time at which level first rises through threshold, interpolated."""
    for k in range(1, len(level)):
        if level[k - 1] < threshold <= level[k]:
            t0, t1 = time_us[k - 1], time_us[k]
            return t0 + (t1 - t0) * (threshold - level[k - 1]) / (level[k] - level[k - 1])
    return None


def whole_differences(found, record=WHOLE_RECORD, tolerance=WHOLE_TOLERANCE):
    """Names whose figure differs from the record by more than its tolerance."""
    return [(name, found[name], record[name]) for name in record
            if abs(found[name] - record[name]) > tolerance[name]]


def efficiency_pct(pload_uw, pdbm):
    """Load power over the available power of the source, in percent."""
    available_uw = 1e3 * 10.0 ** (pdbm / 10.0)
    return 100.0 * pload_uw / available_uw


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_point(params, folder, grp, pdbm, rload, tend_us, binary=MODEL_BIN):
    """One forced model run, repeated with twice the time while Vout has not settled."""
    for attempt in range(TRIES):
        args = [str(binary), f"+params={params}", "+mode=forced", f"+grp={grp}",
                f"+pdbm={pdbm:g}", f"+rload={rload:g}", f"+tend_us={tend_us:g}"]
        try:
            done = subprocess.run(args, cwd=folder, capture_output=True, text=True,
                                  timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise DatasheetError(f"model {' '.join(args[1:])} ran past {RUN_LIMIT_S} s") from None
        except OSError as err:
            raise DatasheetError(f"model binary {binary}: {err}") from None
        out = done.stdout + done.stderr
        if "not settled" in out and attempt < TRIES - 1:
            tend_us *= 2
            continue
        if done.returncode != 0 or "%Fatal" in out or "%Error" in out:
            raise DatasheetError(f"model {' '.join(args[1:])} failed:\n{out[-800:]}")
        found = figures(out, ["model_vout_v", "model_vp_v", "model_pload_uw", "model_drift_pct"])
        found["tend_us"] = tend_us
        return found
    raise DatasheetError(f"model {grp} at {pdbm} dBm into {rload:g} ohm never settled")


def model_curves(params, folder, powers, rload, say):
    folder.mkdir(parents=True, exist_ok=True)
    curves = {}
    for grp in range(4):
        for pdbm in powers:
            point = model_point(params, folder, grp, pdbm, rload, TEND_US[rload])
            curves[(grp, pdbm)] = point
            say(f"model {GROUPING[grp]} {pdbm:6.1f} dBm {rload:8g} ohm: Vout {point['model_vout_v']:.4f} V, "
                f"rf peak {point['model_vp_v']:.4f} V, load {point['model_pload_uw']:.3f} uW "
                f"({point['tend_us']:g} us)")
    return curves


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, path, caption):
    fig.text(0.01, 0.01, f"Generated by {GENERATOR}. {caption}", fontsize=6, ha="left", va="bottom",
             wrap=True)
    fig.savefig(path, dpi=90, metadata={"Software": GENERATOR, "Description": caption})
    size = Path(path).stat().st_size
    if size > 150_000:
        raise DatasheetError(f"{path} is {size} bytes, over 150 kB")


def power_axes(fig, ax, powers, ylabel, limit):
    """Axes against input power, with the row's limit dashed."""
    ax.axhline(limit, color="grey", lw=0.6, ls="--")
    ax.set_xlabel("available input power (dBm)", fontsize=8)
    ax.set_ylabel(ylabel, fontsize=8)
    ax.set_xlim(min(powers) - 0.5, max(powers) + 0.5)
    ax.tick_params(labelsize=7)
    ax.grid(lw=0.3)
    ax.legend(fontsize=6, loc="upper left", ncol=2)
    fig.tight_layout(rect=(0, 0.06, 1, 1))


def plot_vout(curves, powers, path, params):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.0, 3.6))
    for grp in range(4):
        ax.plot(powers, [curves[(grp, p)]["model_vout_v"] for p in powers], color=COLOURS[grp],
                lw=1.2, label=f"model, {GROUPING[grp]}")
    ax.scatter([-15.0] * 4, SENS15_GROUPINGS, c=COLOURS, marker="x", s=22, zorder=3,
               label="sens15 groupings (extracted core)")
    markers = {"sens_2x4": "o", "sens_m15": "s", "model bench, forced": "^"}
    for label, pdbm, grp, vout in VOUT_POINTS:
        ax.scatter([pdbm], [vout], facecolors="none", edgecolors=COLOURS[grp], marker=markers[label],
                   s=40, zorder=4, label=f"{label} (extracted core)")
    power_axes(fig, ax, powers, "Vout (V), 1 Mohm and divider", 1.0)
    ax.set_ylim(0, 3.0)
    save(fig, path, f"Lines: model at tt ({params}). Markers: transistors at tt on the extracted core "
                    f"with schematic blocks ({CI_RUN}; groupings from {SENS15_RUN}).")
    plt.close(fig)


def plot_efficiency(curves, powers, path, params):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.0, 3.6))
    for grp in range(4):
        ax.plot(powers, [efficiency_pct(curves[(grp, p)]["model_pload_uw"], p) for p in powers],
                color=COLOURS[grp], lw=1.2, label=f"model, {GROUPING[grp]}")
    for (corner, pct), marker in zip(EFF_POINTS, ("o", "v", "^")):
        ax.scatter([-5.0], [pct], facecolors="none", edgecolors=COLOURS[2], marker=marker, s=40,
                   zorder=4, label=f"eff_m5, 2x4, {corner} (extracted core)")
    power_axes(fig, ax, powers, "efficiency into 47 kohm (%)", 10.0)
    ax.set_ylim(bottom=0)
    save(fig, path, f"Lines: model at tt ({params}). Markers: eff_m5 on the extracted core with "
                    f"schematic blocks ({CI_RUN}).")
    plt.close(fig)


def plot_whole(trace, vdd, path, run_name):
    plt = pyplot()
    time_us, vout, pgood, series = trace
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 3.8), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1.2]})
    top.plot(time_us, vout, lw=0.8, color="tab:blue")
    top.set_ylabel("Vout (V)", fontsize=8)
    top.set_ylim(0, 2.6)
    top.axhline(1.5, color="grey", lw=0.6, ls="--")
    top.grid(lw=0.3)
    top.tick_params(labelsize=7)
    bottom.step(time_us, grouping(series, vdd), where="post", lw=0.9, color="tab:red", label="grouping")
    bottom.set_yticks(range(4))
    bottom.set_yticklabels(GROUPING, fontsize=6)
    bottom.set_ylim(-0.4, 3.4)
    twin = bottom.twinx()
    twin.plot(time_us, [p / vdd for p in pgood], lw=0.9, color="tab:green", label="pgood")
    twin.set_ylim(-0.1, 1.4)
    twin.set_yticks([0, 1])
    twin.set_yticklabels(["pgood 0", "1"], fontsize=6)
    bottom.set_xlabel("time (us)", fontsize=8)
    bottom.tick_params(labelsize=7)
    bottom.set_xlim(0, 10)
    bottom.grid(lw=0.3)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    save(fig, path, f"Whole circuit at tt, 0 dBm into 20 pF with 100 kohm ({run_name}, extracted core "
                    f"with schematic blocks). Grouping (red) from the series lines, pgood (green).")
    plt.close(fig)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def whole(folder, out, say):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    found = figures(log.read_text(), list(WHOLE_RECORD))
    trace = read_whole_trace(folder / "whole_trace.txt")
    vdd = VDD_TT
    rise = first_rise_us(trace[0], trace[2], vdd / 2)
    started = (folder / "run.sp").stat().st_mtime
    ended = log.stat().st_mtime
    stamp = time.strftime("%d %B %Y %H:%M UTC", time.gmtime(ended))
    run_name = f"make whole, ended {stamp}"
    say(f"whole: {run_name}, {(ended - started) / 60:.1f} minutes")
    for name, value in found.items():
        say(f"whole: {name} = {value:g} (record {WHOLE_RECORD[name]:g})")
    say(f"whole: pgood rises at {rise:.3f} us in the trace" if rise is not None
        else "whole: pgood does not rise in the trace")
    for name, value, recorded in whole_differences(found):
        say(f"whole: {name} differs from the CI record: {value:g} against {recorded:g}")
    plot_whole(trace, vdd, out / "datasheet_whole.png", run_name)


def staircase(folder, out):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "staircase_record.py"),
                           "--png", str(out / "model_staircase.png"),
                           "--record", str(ROOT / "build" / "model" / "staircase.txt"), str(folder)])
    if done.returncode != 0:
        raise DatasheetError("staircase_record.py failed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the model bench's parameter file at tt")
    parser.add_argument("--whole", required=True, help="the whole run's folder at tt")
    parser.add_argument("--staircase", help="the staircase bench's folder, to redraw its plot")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--work", default="build/datasheet/model")
    parser.add_argument("--record", default="build/datasheet/curves.txt")
    parser.add_argument("--step-db", type=float, default=0.5)
    args = parser.parse_args()

    lines = []

    def say(text):
        print(text, flush=True)
        lines.append(text)

    out = Path(args.out)
    params = Path(args.params).resolve()
    try:
        if not params.is_file():
            raise DatasheetError(f"{params} is missing")
        if not MODEL_BIN.is_file():
            raise DatasheetError(f"{MODEL_BIN} is missing (make model-bin)")
        count = int(round(15.0 / args.step_db))
        powers = [-15.0 + k * args.step_db for k in range(count + 1)]
        written = time.strftime("%d %B %Y %H:%M UTC", time.gmtime(params.stat().st_mtime))
        shown = f"model bench parameter file of {written}"
        vout = model_curves(params, Path(args.work), powers, 1e6, say)
        plot_vout(vout, powers, out / "datasheet_vout.png", shown)
        eff = model_curves(params, Path(args.work), powers, 47e3, say)
        for grp in range(4):
            say(f"model efficiency {GROUPING[grp]}: " + ", ".join(
                f"{p:g} dBm {efficiency_pct(eff[(grp, p)]['model_pload_uw'], p):.1f}%" for p in powers))
        plot_efficiency(eff, powers, out / "datasheet_efficiency.png", shown)
        whole(args.whole, out, say)
        if args.staircase:
            staircase(args.staircase, out)
    except DatasheetError as err:
        sys.exit(f"datasheet_plots: {err}")
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text(f"Generated by {GENERATOR}.\n" + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
