#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rtl_bench.py  controller's bench and reset test around the model
# ------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model" / "params_tt.txt"
DESIGN = ["rtl/jab_ctrl.sv", "model/jab_model.sv"]
BENCHES = [
    ("model", "jab_ctrl_model_tb", "benches/rtl/jab_ctrl_model_tb.sv"),
    ("reset", "jab_ctrl_reset_tb", "benches/rtl/jab_ctrl_reset_tb.sv"),
]

MODEL_SUMMARY = re.compile(r"model bench: (\d+) checks, (\d+) failed")
RESET_SUMMARY = re.compile(r"reset test: (\d+) checks, (\d+) failed, (\d+) unknown outputs in (\d+) looks")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def summary(text, prefix, pattern, what):
    """Numbers of the one summary line of a simulation that ran to its $finish."""
    lines = [line.strip() for line in text.splitlines()]
    if any("FATAL" in line or "time-out" in line for line in lines):
        raise BenchError(f"{what}: the simulation stopped on a fatal error or its time-out")
    found = [line for line in lines if line.startswith(prefix)]
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} summary lines, not exactly one")
    match = pattern.fullmatch(found[0])
    if not match:
        raise BenchError(f"{what}: garbled summary line {found[0]!r}")
    if not any("$finish called" in line for line in lines):
        raise BenchError(f"{what}: the simulation did not reach its $finish")
    numbers = [int(g) for g in match.groups()]
    if numbers[0] == 0 or numbers[1] > numbers[0]:
        raise BenchError(f"{what}: summary line {found[0]!r} counts no checks or more failures than checks")
    return numbers


def figures(model_text, reset_text):
    """failures: failed checks of both benches; reset_unknowns: unknown output
    bits seen by the reset test after the power-up reset's fifth clk edge."""
    _, model_failed = summary(model_text, "model bench:", MODEL_SUMMARY, "model bench")
    _, reset_failed, unknowns, looks = summary(reset_text, "reset test:", RESET_SUMMARY, "reset test")
    if looks == 0:
        raise BenchError("reset test: no output was looked at")
    return model_failed + reset_failed, unknowns


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def compile_bench(out, top, bench):
    vvp = out / f"{top}.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "benches" / "rtl"), "-s", top,
           "-o", str(vvp), str(ROOT / bench)] + [str(ROOT / f) for f in DESIGN]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError(f"iverilog {top} failed:\n{res.stdout}{res.stderr}")
    return vvp


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl_bench"))
    out.mkdir(parents=True, exist_ok=True)
    if not PARAMS.is_file():
        raise BenchError(f"{PARAMS} is missing")

    # One simulation at a time, because signoff gives the bench one worker.
    texts = {}
    status = []
    for name, top, bench in BENCHES:
        vvp = compile_bench(out, top, bench)
        with open(out / f"{top}.log", "w") as log:
            code = subprocess.run(["vvp", "-n", str(vvp), f"+params={PARAMS}"], cwd=out,
                                  stdout=log, stderr=subprocess.STDOUT, text=True).returncode
        texts[name] = (out / f"{top}.log").read_text()
        print(f"---- {top} ----")
        print(texts[name], end="")
        if code != 0:
            status.append(f"vvp {top} exited with {code}")
    if status:
        raise BenchError("; ".join(status))

    failures, unknowns = figures(texts["model"], texts["reset"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"---- both simulations took {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU ----")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"rtl bench: {err}")
        sys.exit(1)
