# ------------------------------------------------------------------------------
# test_probe_err.py  tests of the probe error measurement
# ------------------------------------------------------------------------------
# Each test runs benches/common/probe_err.spice, which whole includes, on
# tests/cases/probe_toy.spice: three probes with known hold and lag errors.
import shutil
import unittest
from pathlib import Path

from ngspice_deck import run_deck

ROOT = Path(__file__).resolve().parents[2]
TOY = ROOT / "tests/cases/probe_toy.spice"
MEASURE = ROOT / "benches/common/probe_err.spice"


def run(e1=0.0, e2=0.0, h1=0.0, h2=0.0, h3=0.0, toy=None, counts=(1, 2, 3), tstop="14.5u"):
    params = [f".param e1 = {e1}", f".param e2 = {e2}", f".param h1 = {h1}", f".param h2 = {h2}",
              f".param h3 = {h3}"]
    lets = ["let half = 0.6"]
    for name, value in zip(("probe_skip_first", "probe_skip", "probe_window"), counts):
        if value is not None:
            lets.append(f"let {name} = {value}")
    deck = "\n".join(["* probe_err measurement test", *params, toy if toy is not None else TOY.read_text(),
                      ".control", f"tran 5n {tstop}", *lets, ".endc",
                      f".include {MEASURE}", ".end", ""])
    return run_deck(deck)


class ProbeErrTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH; the probe tests cannot run")

    def test_known_answer(self):
        # t20 1% high in the first window: |1.01 - 1| x 1.5 / 1.5 = 1%, not 2% or 0.5%
        text, v = run(e1=0.01)
        self.assertAlmostEqual(v["probe_err_pct"], 1.0, delta=0.01)
        self.assertEqual(text.count("probe 1 decision edge"), 3)
        self.assertEqual(text.count("probe 2 decision edge"), 3)
        self.assertIn("probe 3 opens at 14", text)
        self.assertIn("no decision edge in the run", text)

    def test_skipped_edges_do_not_count(self):
        # t20 is 10% off at every strobe outside the decision windows
        _, v = run(e1=0.002, e2=0.003)
        self.assertAlmostEqual(v["probe_err_pct"], 0.3, delta=0.01)

    def test_swapped_tap_ratios(self):
        # exact shares give zero; either ratio on the wrong tap would give 9 to 19%
        _, v = run()
        self.assertLess(v["probe_err_pct"], 0.01)

    def test_hold_error_known_answer(self):
        # held tap 1.5% under its own tap at the first opening
        _, v = run(h1=-0.015)
        self.assertAlmostEqual(v["probe_err_pct"], 1.5, delta=0.01)

    def test_worst_lag_in_both_orders(self):
        _, v = run(e1=0.03, e2=0.01)
        self.assertAlmostEqual(v["probe_err_pct"], 3.0, delta=0.01)
        _, v = run(e1=0.01, e2=0.03)
        self.assertAlmostEqual(v["probe_err_pct"], 3.0, delta=0.01)

    def test_worst_of_hold_and_lag_in_both_orders(self):
        _, v = run(e1=0.01, h2=0.025)
        self.assertAlmostEqual(v["probe_err_pct"], 2.5, delta=0.01)
        _, v = run(e1=0.025, h2=0.01)
        self.assertAlmostEqual(v["probe_err_pct"], 2.5, delta=0.01)

    def test_probe_with_no_decision_edge_counts_its_hold(self):
        # the third probe opens at 14 us and the run ends before any decision
        _, v = run(e1=0.01, e2=0.01, h3=0.04)
        self.assertAlmostEqual(v["probe_err_pct"], 4.0, delta=0.01)

    def test_no_probe_prints_no_figure(self):
        text, v = run(tstop="0.9u")
        self.assertNotIn("probe_err_pct", v)
        self.assertIn("no probe in the run", text)

    def test_missing_node_fails(self):
        toy = TOY.read_text().replace("Bt20   t20", "Bt20   t20x")
        text, v = run(toy=toy)
        self.assertNotIn("probe_err_pct", v)
        self.assertIn("no vector for pe_t20", text)

    def test_missing_counts_fail(self):
        text, v = run(counts=(1, None, 3))
        self.assertNotIn("probe_err_pct", v)
        self.assertIn("strobe counts not set", text)

    def test_garbled_tap_fails(self):
        # a 0.22 tap at or below zero cannot give a relative error
        toy = TOY.read_text().replace("'0.22 * v(vout)'", "'-0.22 * v(vout)'")
        text, v = run(toy=toy)
        self.assertNotIn("probe_err_pct", v)
        self.assertIn("at or below zero", text)


if __name__ == "__main__":
    unittest.main()
