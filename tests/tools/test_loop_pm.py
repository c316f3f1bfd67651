# ------------------------------------------------------------------------------
# test_loop_pm.py  tests of the loop phase-margin measurement
# ------------------------------------------------------------------------------
# Each test runs ngspice on tests/cases/loop_pm_toy.spice, a two-pole loop with
# a known margin, through benches/common/loop_pm.spice as the clamp bench does.
import cmath
import math
import shutil
import unittest
from pathlib import Path

from ngspice_deck import run_deck

ROOT = Path(__file__).resolve().parents[2]
TOY = ROOT / "tests/cases/loop_pm_toy.spice"
LOOP_PM = ROOT / "benches/common/loop_pm.spice"


def margin(a0, f1, f2):
    """Phase margin of a0 / ((1 + jf/f1)(1 + jf/f2)) by bisection on |L| = 1."""
    gain = lambda f: a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    lo, hi = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(gain(mid)) > 1 else (lo, mid)
    return 180 + math.degrees(cmath.phase(gain(lo)))


def run(loops, probe="lp_s"):
    """Run one ac analysis per (a0, f1, f2, sign) and return (text, values).

    probe renames the toy's driven node, to stand for a bench whose break is
    not wired as the measurement expects."""
    toy = TOY.read_text().replace("lp_s", probe)
    lines = ["* loop margin test", ".param a0 = 1", ".param f1 = 1k", ".param f2 = 1Meg",
             ".param fbsign = 1", ".include toy.spice", ".control", "set pm_plots = ( )"]
    for a0, f1, f2, sign in loops:
        lines += [f"alterparam a0 = {a0}", f"alterparam f1 = {f1}", f"alterparam f2 = {f2}",
                  f"alterparam fbsign = {sign}", "reset", "ac dec 40 1 10g",
                  "set pm_plots = ( $pm_plots $curplot )"]
    lines += [".endc", f".include {LOOP_PM}", ".end", ""]
    return run_deck("\n".join(lines), files={"toy.spice": toy}, timeout=120)


class LoopMarginTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH; the loop margin tests cannot run")

    def test_known_answer(self):
        # 40 dB with poles at 1 kHz and 100 kHz: about 52 degrees
        expected = margin(100, 1e3, 1e5)
        _, v = run([(100, "1k", "100k", 1)])
        self.assertAlmostEqual(v["pm_deg"], expected, delta=0.5)
        self.assertGreater(expected, 45)
        self.assertLess(expected, 60)

    def test_second_pole_lower_gives_less(self):
        # the same gain with the second pole at 20 kHz: about 27 degrees
        expected = margin(100, 1e3, 2e4)
        _, v = run([(100, "1k", "20k", 1)])
        self.assertAlmostEqual(v["pm_deg"], expected, delta=0.5)

    def test_worst_in_both_orders(self):
        low = margin(100, 1e3, 2e4)
        for order in ([(100, "1k", "100k", 1), (100, "1k", "20k", 1)],
                      [(100, "1k", "20k", 1), (100, "1k", "100k", 1)]):
            _, v = run(order)
            self.assertAlmostEqual(v["pm_deg"], low, delta=0.5, msg=str(order))

    def test_positive_feedback_gives_no_figure(self):
        text, v = run([(100, "1k", "100k", -1)])
        self.assertNotIn("pm_deg", v)
        self.assertIn("not negative feedback", text)

    def test_gain_below_one_gives_no_figure(self):
        text, v = run([(0.5, "1k", "100k", 1), (100, "1k", "100k", 1)])
        self.assertNotIn("pm_deg", v)
        self.assertIn("no margin", text)

    def test_missing_probe_fails(self):
        text, v = run([(100, "1k", "100k", 1)], probe="lp_out")
        self.assertNotIn("pm_deg", v)

    def test_no_loop_fails(self):
        text, v = run([])
        self.assertNotIn("pm_deg", v)
        self.assertIn("not measured", text)


if __name__ == "__main__":
    unittest.main()
