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
