# ------------------------------------------------------------------------------
# ngspice_deck.py  batch ngspice run for the measurement tests
# ------------------------------------------------------------------------------
import re
import subprocess
import tempfile
from pathlib import Path

NUM = r"([-+0-9.eE]+)"


def run_deck(deck, files=None, timeout=300):
    """Run a deck in a fresh folder, with extra files beside it, and return
    (printed text, dict of the 'name = value' lines)."""
    with tempfile.TemporaryDirectory() as tmp:
        for name, text in (files or {}).items():
            (Path(tmp) / name).write_text(text)
        (Path(tmp) / "t.sp").write_text(deck)
        res = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp, capture_output=True,
                             text=True, timeout=timeout)
    text = res.stdout + res.stderr
    values = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*" + NUM + r"\s*$", text, re.M):
        values[m.group(1)] = float(m.group(2))
    return text, values


def run_toy(title, toy, params, csparams, step, tstop, measure, drop=(),
            drop_pattern=r"^{name}\s.*\n"):
    """Run a toy circuit, less the elements named in drop, through a measurement
    include after one tran, and return what run_deck returns."""
    for name in drop:
        toy, count = re.subn(drop_pattern.format(name=name), "", toy, flags=re.M)
        assert count == 1, name
    lines = [f"* {title}"]
    lines += [f".param {k} = {v}" for k, v in params.items()]
    lines += [f".csparam {k} = {{{k}}}" for k in csparams]
    lines += [".include toy.spice", ".control", f"tran {step} {tstop} 0 {step}", ".endc",
              f".include {measure}", ".end", ""]
    return run_deck("\n".join(lines), files={"toy.spice": toy})

