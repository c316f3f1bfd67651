#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_bench.py  controller through the kit's flow, with its figures
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"

CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(drc_text, route_log_text):
    """DRC violations left by the detailed router, from its report and its log."""
    entries = sum(1 for line in drc_text.splitlines()
                  if line.strip().startswith("violation type:"))
    if drc_text.strip() and entries == 0:
        raise FlowError("the router's DRC report has text but no violation entries")

    # An empty report is only trusted when the router's last pass agrees.
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", route_log_text)
    if not counts:
        raise FlowError("the route log has no final violation count (DRT-0199)")
    if int(counts[-1]) != entries:
        raise FlowError(f"the route log ends with {counts[-1]} violations, "
                        f"the DRC report lists {entries}")
    return entries


def worst_slacks(sta_text):
    """Worst setup and hold slack (ns) from report_worst_slack -max and -min."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", sta_text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst slack {kind} is not a timed figure: {found[0]}")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def power_groups(power_text):
    """Total power (W) of each group of report_power."""
    if "Power (Watts)" not in power_text:
        raise FlowError("the power report has no '(Watts)' header")
    groups = {}
    for line in power_text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in POWER_GROUPS:
            continue
        if len(fields) < 5 or not all(re.fullmatch(NUMBER, f) for f in fields[1:5]):
            raise FlowError(f"unparsed power row: {line.strip()}")
        if fields[0] in groups:
            raise FlowError(f"power group {fields[0]} appears twice")
        internal, switching, leakage, total = (float(f) for f in fields[1:5])
        if min(internal, switching, leakage, total) < 0:
            raise FlowError(f"negative power in row {fields[0]}")
        if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
            raise FlowError(f"power row {fields[0]} does not add up")
        groups[fields[0]] = total
    for name in ("Clock", "Total"):
        if name not in groups:
            raise FlowError(f"the power report has no {name} row")
    parts = sum(value for name, value in groups.items() if name != "Total")
    if abs(parts - groups["Total"]) > 1e-3 * groups["Total"] + 1e-12:
        raise FlowError("the power groups do not add up to the total")
    return groups


def cell_power(instances_text):
    """Total power (W) and count of cells, grouped by the leading name of each
    instance of report_power -instances. Numbered cells of the synthesised
    logic (_123_) form one group, "logic"."""
    groups = {}
    rows = 0
    for line in instances_text.splitlines():
        fields = line.split()
        if not fields or set(line.strip()) <= set("-") or fields[0] in ("Internal", "Power"):
            continue
        if len(fields) != 5 or not all(re.fullmatch(NUMBER, f) for f in fields[:4]):
            raise FlowError(f"unparsed cell power row: {line.strip()}")
        internal, switching, leakage, total = (float(f) for f in fields[:4])
        if min(internal, switching, leakage, total) < 0:
            raise FlowError(f"negative power for {fields[4]}")
        if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-15:
            raise FlowError(f"cell power row {fields[4]} does not add up")
        name = fields[4].replace("\\", "")
        match = re.match(r"[A-Za-z][A-Za-z_]*[A-Za-z]|[A-Za-z]", name)
        key = match[0] if match and not name.startswith("_") else "logic"
        count, power = groups.get(key, (0, 0.0))
        groups[key] = (count + 1, power + total)
        rows += 1
    if rows == 0:
        raise FlowError("the cell power report lists no cell")
    return groups


def figures(text):
    """'name = number' lines, each name once."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise FlowError(f"unparsed figure line: {line.strip()}")
        if match[1] in values:
            raise FlowError(f"figure {match[1]} appears twice")
        values[match[1]] = float(match[2])
    return values


def worse(by_corner):
    """The lowest slack of several corners, with its corner."""
    if not by_corner:
        raise FlowError("no corner to compare")
    for corner, value in by_corner.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"slack at {corner} is not a number: {value}")
    corner = min(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"{command[0]} failed with status {status}, see {log}")


def openroad(script, log, cwd, **variables):
    env = dict(os.environ)
    env.update({f"JAB_{name.upper()}": str(value) for name, value in variables.items()})
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
        log, cwd, env)


def main(argv=None):
    parser = argparse.ArgumentParser(description="jab_ctrl through the kit's flow")
    parser.add_argument("--out", help="output folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)

    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    liberty = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

    # ---- stock flow, synthesis to detailed routing and finish ------------------

    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=1", "finish"], out / "flow.log", work)
    wall_min = (time.monotonic() - start_wall) / 60
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (usage.ru_utime + usage.ru_stime - start_cpu.ru_utime - start_cpu.ru_stime) / 60

    stem = "ihp-sg13g2/jab_ctrl/base"
    results = work / "results" / stem
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    violations = route_violations(read_report(work / "reports" / stem / "5_route_drc.rpt"),
                                  read_report(work / "logs" / stem / "5_2_route.log"))

    # ---- timing, one corner a session ----------------------------------------

    setup, hold, checks = {}, {}, {}
    for corner, name in CORNER_LIBERTY.items():
        report = out / f"sta_{corner}.rpt"
        openroad(FLOW / "sta_corner.tcl", out / f"sta_{corner}.log", out,
                 liberty=liberty / name, odb=odb, spef=spef,
                 sdc=FLOW / "jab_ctrl.sdc", report=report, checks=out / f"checks_{corner}.txt")
        setup[corner], hold[corner] = worst_slacks(read_report(report))
        for check, count in figures(read_report(out / f"checks_{corner}.txt")).items():
            checks[check] = max(checks.get(check, 0), int(count))

    # ---- power at the typical corner -----------------------------------------

    report = out / "power.rpt"
    counts = out / "cells.txt"
    instances = out / "power_cells.rpt"
    openroad(FLOW / "power.tcl", out / "power.log", out,
             liberty=liberty / TYPICAL_LIBERTY, odb=odb, spef=spef,
             sdc=FLOW / "jab_ctrl.sdc", report=report, counts=counts, cells=instances)
    power = power_groups(read_report(report))
    cells = figures(read_report(counts))
    by_cell = cell_power(read_report(instances))

    # ---- figures --------------------------------------------------------------

    setup_corner, setup_slack = worse(setup)
    hold_corner, hold_slack = worse(hold)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"power_uw = {power['Total'] * 1e6:.4f}")
    print(f"clock_power_uw = {power['Clock'] * 1e6:.4f}")
    print(f"sequential_power_uw = {power['Sequential'] * 1e6:.4f}")
    for corner in CORNER_LIBERTY:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    for name, value in checks.items():
        print(f"{name} = {value}")
    for name, value in cells.items():
        print(f"{name} = {value:g}")
    print(f"flow_wall_min = {wall_min:.2f}")
    print(f"flow_cpu_min = {cpu_min:.2f}")
    print(f"# worse setup at {setup_corner}, worse hold at {hold_corner}", file=sys.stderr)
    for name, (count, value) in sorted(by_cell.items(), key=lambda item: -item[1][1]):
        if value >= 0.01 * power["Total"]:
            print(f"# {value * 1e6:7.3f} uW in {count:3d} cells {name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        sys.exit(1)
