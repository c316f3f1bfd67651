#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  block benches, real-number model and forced transistor runs
# ------------------------------------------------------------------------------
"""The model bench of signoff (command bench model), and the staircase.

Run from the project's root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and the corner's SIGNOFF_* values. Every deck is written into
SIGNOFF_DIR and run there, one ngspice at a time.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_BIN = ROOT / "build" / "model" / "Vjab_model_bench"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}

# longest back-off, 32 << 5 strobes of 0.8 us
BACKOFF_MAX_US = 819.2


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE value with its scale suffix (70n, 26.8, 1Meg, 4.9p)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not m:
        raise BenchError(f"not a SPICE number: {text!r}")
    value = float(m.group(1))
    unit = m.group(2).lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if unit.startswith(suffix):
            return value * SUFFIX[suffix]
    if unit:
        raise BenchError(f"unknown scale in {text!r}")
    return value


def subckt_names(path, seen=None):
    """Names of the subcircuits defined in a netlist and the files it includes."""
    seen = set() if seen is None else seen
    names = set()
    path = Path(path)
    if path in seen:
        return names
    seen.add(path)
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            names.add(words[1].lower())
        elif words[0].lower() == ".include" and len(words) > 1:
            names |= subckt_names(words[1].strip("'\""), seen)
    return names


def flatten(path, root=ROOT, depth=0):
    """The deck's lines with every .include of a project file put in place."""
    if depth > 10:
        raise BenchError(f"includes nested too deep at {path}")
    lines = []
    for line in (root / path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) > 1:
            name = words[1].strip("'\"")
            if not name.startswith("/") and (root / name).is_file():
                lines += flatten(name, root, depth + 1)
                continue
        lines.append(line)
    return lines


def drop_subckts(lines, names):
    """The lines less every subcircuit whose name is in names."""
    out = []
    skipping = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if not skipping and head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
            continue
        if skipping:
            if head == ".ends":
                skipping = False
            continue
        out.append(line)
    if skipping:
        raise BenchError("a dropped subcircuit has no .ends")
    return out


def build_deck(deck, header, netlist, groups=None, extra=""):
    """A runnable deck: title, the corner's header, the cells, extra, then the
    deck's own lines with its copies of the cells dropped. groups rewrites the one
    line 'set groups = ( ... )' of a forced deck."""
    lines = flatten(deck)
    title = lines[0]
    body = drop_subckts(lines[1:], subckt_names(netlist))
    if groups is not None:
        hits = [k for k, line in enumerate(body) if re.match(r"\s*set\s+groups\s*=", line)]
        if len(hits) != 1:
            raise BenchError(f"{deck}: expected one 'set groups' line, found {len(hits)}")
        body[hits[0]] = "set groups = ( " + " ".join(str(g) for g in groups) + " )"
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {stdcell}", extra] + body) + "\n"


def spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi = sorted((pdk / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("no OSDI models under PDK_ROOT")
    text = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    text += [f"osdi {p}" for p in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(text) + "\n")


def run_ngspice(name, text, folder, limit_s):
    """Run one deck; any ngspice error or a missing end fails the bench."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        res = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {limit_s} s")
    out = res.stdout + res.stderr
    log.write_text(out)
    if res.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {res.returncode} (see {log})")
    for line in out.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line \
                or "Timestep too small" in line or "timestep too small" in line:
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    return out


# ------------------------------------------------------------------------------
# Parsing the block benches
# ------------------------------------------------------------------------------

def parse_rows(text, tag, width):
    """Rows 'tag v1 v2 ...' of numbers, each exactly width values long."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1:
            raise BenchError(f"garbled {tag} line: {line.strip()}")
        try:
            rows.append([float(w) for w in words[1:]])
        except ValueError:
            raise BenchError(f"garbled {tag} line: {line.strip()}")
        if any(math.isnan(x) or math.isinf(x) for x in rows[-1]):
            raise BenchError(f"{tag} line holds a non-number: {line.strip()}")
    if not rows:
        raise BenchError(f"no {tag} lines")
    return rows


def figure(text, name):
    """The last 'name = number' line."""
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not hits:
        raise BenchError(f"no figure {name}")
    value = float(hits[-1])
    if math.isnan(value) or math.isinf(value):
        raise BenchError(f"figure {name} is not a number")
    return value


def stage_tables(text):
    """Grids and the six tables, ordered by rf peak then stage voltage.
    Lines: stage kind vp v iout ilo irf_re irf_im drift_pct."""
    rows = parse_rows(text, "stage", 8)
    grid_vp = sorted({r[1] for r in rows})
    grid_v = sorted({r[2] for r in rows})
    table = {}
    for kind, vp, v, iout, ilo, re_, im, drift in rows:
        if kind not in (0, 1):
            raise BenchError(f"stage kind {kind}")
        if (kind, vp, v) in table:
            raise BenchError(f"stage point {kind} {vp} {v} twice")
        table[(int(kind), vp, v)] = (iout, re_, im)
    for kind in (0, 1):
        for vp in grid_vp:
            for v in grid_v:
                if (kind, vp, v) not in table:
                    raise BenchError(f"stage grid has no point {kind} {vp} {v}")
    out = {"grid_vp": grid_vp, "grid_v": grid_v}
    for kind, name in ((0, "bottom"), (1, "raised")):
        for k, field in enumerate(("iout", "irf_re", "irf_im")):
            out[f"{name}_{field}"] = [table[(kind, vp, v)][k] for vp in grid_vp for v in grid_v]
    return out


def rfnode_points(text, frf):
    """(grp, vp, vout, G, C, iout, vboost) of each rf-node point.
    Lines: rfnode grp vp vout irf_re irf_im iout vboost."""
    points = []
    for grp, vp, vout, re_, im, iout, vboost in parse_rows(text, "rfnode", 7):
        if vp <= 0:
            raise BenchError(f"rf-node point at rf peak {vp}")
        points.append((int(grp), vp, vout, re_ / vp, im / (2 * math.pi * frf * vp), iout, vboost))
    return points


def tap_lags(text):
    """Time constants of the three taps: the mean of the rising and falling steps."""
    up = {row: None for row in ("t40", "t22", "t20")}
    lags = {}
    for tag in ("tap", "tapdn"):
        for line in text.splitlines():
            words = line.split()
            if len(words) == 3 and words[0] == tag and words[1] in up:
                lags.setdefault(words[1], []).append(float(words[2]))
    for tap in up:
        if tap not in lags or len(lags[tap]) != 2:
            raise BenchError(f"tap {tap}: expected a rising and a falling lag")
        if min(lags[tap]) <= 0:
            raise BenchError(f"tap {tap}: lag not positive")
    return {tap: sum(v) / len(v) for tap, v in lags.items()}


def clamp_curve(text):
    rows = parse_rows(text, "clamp", 2)
    rows.sort()
    if len(rows) < 2:
        raise BenchError("clamp curve has fewer than two points")
    return rows


def switch_tables(text):
    """Series resistance on a grid of Vout and node level (as a share of Vout),
    the parallel NMOS, and the parallel PMOS against Vout."""
    ser, parl, parh = [], [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "switch":
            continue
        try:
            nums = [float(w) for w in words[2:]]
        except ValueError:
            raise BenchError(f"garbled switch line: {line.strip()}")
        if words[1] == "ser" and len(nums) == 3:
            ser.append(nums)
        elif words[1] == "parl" and len(nums) == 1:
            parl.append(nums[0])
        elif words[1] == "parh" and len(nums) == 2:
            parh.append(nums)
        else:
            raise BenchError(f"garbled switch line: {line.strip()}")
    if not ser or not parl or not parh:
        raise BenchError("switch bench: a series, parallel low or parallel high line is missing")
    vouts = sorted({r[0] for r in ser})
    fracs = sorted({round(r[1] / r[0], 6) for r in ser})
    grid = {(r[0], round(r[1] / r[0], 6)): r[2] for r in ser}
    for vo in vouts:
        for f in fracs:
            if (vo, f) not in grid:
                raise BenchError(f"series switch grid has no point at {vo} V, share {f}")
    parh_by = {r[0]: r[1] for r in parh}
    for vo in vouts:
        if vo not in parh_by:
            raise BenchError(f"parallel PMOS has no point at {vo} V")
    return {"ser_vout": vouts, "ser_frac": fracs,
            "ser_r": [grid[(vo, f)] for vo in vouts for f in fracs],
            "parh_r": [parh_by[vo] for vo in vouts], "r_parl": sum(parl) / len(parl)}


def subckt_text(netlist, name, seen=None):
    """The body lines of a subcircuit, looked for in a netlist and its includes."""
    seen = set() if seen is None else seen
    path = Path(netlist)
    if path in seen:
        return None
    seen.add(path)
    lines = path.read_text().splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            body = []
            for rest in lines[k + 1:]:
                if rest.split()[:1] and rest.split()[0].lower() == ".ends":
                    return body
                body.append(rest)
            raise BenchError(f"{name} has no .ends in {path}")
        if len(words) > 1 and words[0].lower() == ".include":
            found = subckt_text(words[1].strip("'\""), name, seen)
            if found is not None:
                return found
    return None


def drawn_stage(netlist, k, name):
    """Stage k of the drawn core as a subcircuit 'name rf lo mid hi': every element
    of the extraction on its mid node, and its hold capacitor. Other mid nodes
    swing with this one, so capacitance to them is left out; every other node is
    a dc node and is taken as ground."""
    body = subckt_text(netlist, "jab_core")
    if body is None:
        raise BenchError("the netlist has no jab_core")
    if any(line.startswith("+") for line in body):
        raise BenchError("jab_core: continuation lines are not read")
    lo = "vss" if k == 1 else f"lo{k}"
    hi = "vout" if k == 8 else f"hi{k}"
    port = {"rf": "rf", f"mid{k}": "mid", lo: "lo", hi: "hi"}
    others = {f"mid{j}" for j in range(1, 9)} - {f"mid{k}"}
    out = [f".subckt {name} rf lo mid hi"]
    counts = {"pump": 0, "diode": 0, "hold": 0, "wire": 0}
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0][0].upper()
        if head == "X":
            model = [w for w in words[1:] if "=" not in w][-1]
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            params = [w for w in words[1:] if "=" in w]
        elif head == "C":
            nodes, params = words[1:3], words[3:]
            model = None
        else:
            continue
        on_mid = f"mid{k}" in nodes
        is_hold = model == "cap_cmim" and set(nodes) == {lo, hi}
        if not (on_mid or is_hold):
            continue
        if any(n in others for n in nodes):
            continue
        mapped = [port.get(n, "0") for n in nodes]
        if head == "C":
            if mapped[0] == mapped[1]:
                continue
            counts["wire"] += 1
            out.append(f"C{words[0][1:]} {' '.join(mapped)} {' '.join(params)}")
        else:
            if model == "cap_cmim":
                counts["hold" if is_hold else "pump"] += 1
            elif "pmos" in model:
                counts["diode"] += 1
            out.append(f"X{words[0][1:]} {' '.join(mapped)} {model} {' '.join(params)}")
    out.append(f".ends {name}")
    if counts["pump"] < 1 or counts["diode"] != 2 or counts["hold"] != 1:
        raise BenchError(f"stage {k} of the drawn core: {counts['pump']} pump capacitors, "
                         f"{counts['diode']} diodes, {counts['hold']} hold capacitors")
    return "\n".join(out) + "\n", counts


def match_lr(netlist):
    """L and R of the match, read from its subcircuit in the netlist."""
    text = Path(netlist).read_text()
    m = re.search(r"^\.subckt\s+jab_match\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError("the netlist has no jab_match")
    ls = re.findall(r"^\s*L\w*\s+\S+\s+\S+\s+(\S+)", m.group(0), re.M)
    rs = re.findall(r"^\s*R\w*\s+\S+\s+\S+\s+(\S+)", m.group(0), re.M)
    if len(ls) != 1 or len(rs) != 1:
        raise BenchError("jab_match must hold one L and one R")
    return spice_number(ls[0]), spice_number(rs[0])


# ------------------------------------------------------------------------------
# The model's parameter file and runs
# ------------------------------------------------------------------------------

def write_params(path, scalars, tables, points, clamp, switches):
    lines = []

    def rec(key, values):
        lines.append(f"{key} {len(values)} " + " ".join(f"{x:.9e}" for x in values))

    for key in ("frf", "l_match", "r_match", "r_source", "c_out", "r_div", "v_ref",
                "tau40", "tau22", "tau20"):
        rec(key, [scalars[key]])
    rec("grid_vp", tables["grid_vp"])
    rec("grid_v", tables["grid_v"])
    for kind in ("bottom", "raised"):
        for field in ("iout", "irf_re", "irf_im"):
            rec(f"{kind}_{field}", tables[f"{kind}_{field}"])
    rec("rfnode", [x for p in points for x in p[:6]])
    rec("clamp", [x for row in clamp for x in row])
    rec("r_parl", [switches["r_parl"]])
    for key in ("ser_vout", "ser_frac", "ser_r", "parh_r"):
        rec(key, switches[key])
    rec("end", [0])
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, args, limit_s):
    if not MODEL_BIN.is_file():
        raise BenchError(f"{MODEL_BIN} is missing (make model-bin)")
    try:
        res = subprocess.run([str(MODEL_BIN)] + args, cwd=folder, capture_output=True,
                             text=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"model {' '.join(args)} ran past {limit_s} s")
    out = res.stdout + res.stderr
    if res.returncode != 0 or "%Fatal" in out or "%Error" in out:
        raise BenchError(f"model {' '.join(args)} failed:\n{out[-2000:]}")
    return out


def error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError(f"transistor Vout {transistors} is not positive")
    return 100.0 * abs(model - transistors) / transistors


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def characterise(folder, header, netlist, say):
    frf = float(os.environ["SIGNOFF_FRF"])
    vref = float(os.environ["SIGNOFF_VREF"])
    l_match, r_match = match_lr(netlist)

    def deck(name, groups=None, extra=""):
        return build_deck(f"benches/model/{name}.sp", header, netlist, groups, extra)

    # Stage 4 of the drawn core stands for every stage, bottom or raised. Stage 1's
    # mid carries 20.6 fF to vss against 10.3 to 13.1 fF on the others, and its
    # table put the model 3.0% under the transistors at -10 dBm in 2x4 at ss_cold,
    # against 0.2% with stage 4.
    bottom, _ = drawn_stage(netlist, 4, "stage_bottom")
    raised, _ = drawn_stage(netlist, 4, "stage_raised")
    text = run_ngspice("stage", deck("stage", extra=bottom + raised), folder, 1800)
    if figure(text, "stage_failed") != 0:
        raise BenchError(f"stage: {figure(text, 'stage_failed'):.0f} points failed")
    tables = stage_tables(text)
    say(f"stage tables: {len(tables['grid_vp'])} rf peaks by {len(tables['grid_v'])} voltages")

    text = run_ngspice("rfnode", deck("rfnode"), folder, 1800)
    points = rfnode_points(text, frf)
    if len(points) != figure(text, "rfnode_planned"):
        raise BenchError(f"rf node: {len(points)} of {figure(text, 'rfnode_planned'):.0f} points settled")

    text = run_ngspice("taps", deck("taps"), folder, 900)
    if figure(text, "tap_failures") != 0:
        raise BenchError("taps: a tap did not settle")
    lags = tap_lags(text)
    clamp = clamp_curve(text)

    text = run_ngspice("switch", deck("switch"), folder, 900)
    switches = switch_tables(text)

    text = run_ngspice("vout", deck("vout"), folder, 900)
    c_out = figure(text, "c_out_f")
    r_div = figure(text, "r_div_ohm")

    scalars = {"frf": frf, "l_match": l_match, "r_match": r_match, "r_source": 50.0,
               "c_out": c_out, "r_div": r_div, "v_ref": vref,
               "tau40": lags["t40"], "tau22": lags["t22"], "tau20": lags["t20"]}
    params = Path(folder) / "model_params.txt"
    write_params(params, scalars, tables, points, clamp, switches)
    return params, scalars, points


def bench(args):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    spiceinit(folder)
    say = lambda text: print(text, flush=True)

    params, scalars, points = characterise(folder, header, netlist, say)
    say(f"match: {scalars['l_match'] * 1e9:.2f} nH, {scalars['r_match']:.2f} ohm")
    say(f"tap lags: t40 {scalars['tau40'] * 1e6:.3f} us, t22 {scalars['tau22'] * 1e6:.3f} us, "
        f"t20 {scalars['tau20'] * 1e6:.3f} us")
    for grp, vp, vout, g, c, iout, vboost in points:
        say(f"rf node: grouping {grp}, peak {vp:.3f} V, Vout {vout:.3f} V: "
            f"{g * 1e6:.2f} uS, {c * 1e15:.1f} fF, array {iout * 1e6:.3f} uA, vboost {vboost:.3f} V")

    # model: every grouping at both row conditions, and the controller at 0 dBm
    p = f"+params={params.name}"
    names = ["8x1", "4x2", "2x4", "1x8"]
    forced = {}
    for pdbm, rload, tend in ((-10, 1e6, 150), (0, 1e4, 40)):
        for g in range(4):
            out = run_model(folder, [p, "+mode=forced", f"+grp={g}", f"+pdbm={pdbm}",
                                     f"+rload={rload:g}", f"+tend_us={tend}"], 600)
            (folder / f"model_forced_{pdbm}dbm_g{g}.log").write_text(out)
            forced[(pdbm, g)] = out
            say(f"model thevenin at {pdbm} dBm into {rload:g} ohm, {names[g]}: "
                f"Voc {figure(out, 'model_voc_v'):.4f} V, Rth {figure(out, 'model_rth_ohm'):.0f} ohm, "
                f"Vout {figure(out, 'model_vout_v'):.4f} V, rf peak {figure(out, 'model_vp_v'):.4f} V")
    ctrl = run_model(folder, [p, "+mode=ctrl", "+pdbm=0", "+rload=1e4",
                              f"+tend_us={8 * BACKOFF_MAX_US:.0f}"], 1200)
    (folder / "model_ctrl.log").write_text(ctrl)
    if figure(ctrl, "ctrl_settled") != 1:
        raise BenchError("the model's controller did not settle at 0 dBm into 10 kohm")
    settled = int(figure(ctrl, "ctrl_grouping"))
    m10 = forced[(-10, 2)]
    zero = forced[(0, settled)]
    say(f"model controller at 0 dBm into 10 kohm: settled in {names[settled]}, "
        f"probes {figure(ctrl, 'ctrl_probes_up'):.0f} up and {figure(ctrl, 'ctrl_probes_down'):.0f} down, "
        f"keeps {figure(ctrl, 'ctrl_keeps'):.0f}")

    # transistors, each from its own start level
    tr_m10 = run_ngspice("forced_m10", build_deck("benches/model/forced_m10.sp", header, netlist),
                         folder, 2400)
    groups = [0] if settled == 0 else [0, settled]
    tr_zero = {}
    for g in groups:
        tr_zero[g] = run_ngspice(f"forced_0dbm_g{g}",
                                 build_deck("benches/model/forced_0dbm.sp", header, netlist, [g]),
                                 folder, 2400)

    v_m10_model = figure(m10, "model_vout_v")
    v_m10_tr = figure(tr_m10, "m10_vout_v")
    v_zero_model = figure(zero, "model_vout_v")
    v_zero_tr = figure(tr_zero[settled], f"vout_g{settled}")
    p_settled = figure(tr_zero[settled], f"pload_uw_g{settled}")
    p_8x1 = figure(tr_zero[0], "pload_uw_g0")

    say(f"model_settled_grouping = {settled}")
    say(f"model_vout_m10_v = {v_m10_model:.5f}")
    say(f"tr_vout_m10_v = {v_m10_tr:.5f}")
    say(f"model_vp_m10_v = {figure(m10, 'model_vp_v'):.4f}")
    say(f"tr_vp_m10_v = {figure(tr_m10, 'rf_fund_v'):.4f}")
    say(f"tr_swing_m10_v = {figure(tr_m10, 'rf_peak_v'):.4f}")
    say(f"model_vout_0_v = {v_zero_model:.5f}")
    say(f"tr_vout_0_v = {v_zero_tr:.5f}")
    say(f"model_vp_0_v = {figure(zero, 'model_vp_v'):.4f}")
    say(f"tr_vp_0_v = {figure(tr_zero[settled], 'rf_fund_v'):.4f}")
    say(f"tr_swing_0_v = {figure(tr_zero[settled], 'rf_peak_v'):.4f}")
    say(f"tr_pload_settled_uw = {p_settled:.3f}")
    say(f"tr_pload_8x1_uw = {p_8x1:.3f}")
    say(f"power_ratio = {p_settled / p_8x1:.4f}")
    say(f"err_2x4_m10_pct = {error_pct(v_m10_model, v_m10_tr):.3f}")
    say(f"err_settled_0_pct = {error_pct(v_zero_model, v_zero_tr):.3f}")


def staircase(args):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    spiceinit(folder)
    say = lambda text: print(text, flush=True)
    params, scalars, points = characterise(folder, header, netlist, say)
    step_us = 3 * BACKOFF_MAX_US + 400.0
    for load in args.loads:
        rload = spice_number(load)
        out = run_model(folder, [f"+params={params.name}", "+mode=stair", f"+rload={rload:g}",
                                 f"+step_us={step_us:.0f}", "+lo=-10", "+hi=0", "+db=1",
                                 f"+trace=stair_{load}.trace"], 3600)
        (folder / f"stair_{load}.log").write_text(out)
        for line in out.splitlines():
            if line.startswith("stair"):
                say(f"load {load}: {line}")
        say(f"stair_alternations_{load} = {int(figure(out, 'stair_alternations'))}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--staircase", action="store_true", help="the staircase instead of the rows")
    parser.add_argument("--loads", nargs="+", default=["1Meg", "10k"])
    args = parser.parse_args()
    try:
        (staircase if args.staircase else bench)(args)
    except (BenchError, KeyError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
