# ------------------------------------------------------------------------------
# test_model_bench.py  model bench parsing, deck building and figures
# ------------------------------------------------------------------------------
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as mb  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


class SpiceNumber(unittest.TestCase):

    def test_known(self):
        self.assertAlmostEqual(mb.spice_number("70n"), 70e-9, delta=1e-15)
        self.assertAlmostEqual(mb.spice_number("26.8"), 26.8)
        self.assertAlmostEqual(mb.spice_number("1Meg"), 1e6)
        self.assertAlmostEqual(mb.spice_number("1m"), 1e-3)
        self.assertAlmostEqual(mb.spice_number("4.9p"), 4.9e-12, delta=1e-18)
        self.assertAlmostEqual(mb.spice_number("10k"), 1e4)

    def test_garbled(self):
        for text in ("abc", "7x", "", "1..2"):
            with self.assertRaises(mb.BenchError):
                mb.spice_number(text)


class StageTables(unittest.TestCase):

    def test_order(self):
        out = mb.stage_tables((CASES / "stage_toy.txt").read_text())
        self.assertEqual(out["grid_vp"], [0.5, 1.0])
        self.assertEqual(out["grid_v"], [0.0, 0.2])
        # rf peak outer, stage voltage inner
        self.assertEqual(out["bottom_iout"], [3.0e-6, 1.0e-6, 9.0e-6, 7.0e-6])
        self.assertEqual(out["raised_iout"], [2.5e-6, 2.0e-6, 8.0e-6, 6.0e-6])
        self.assertEqual(out["bottom_irf_re"], [4.0e-6, 2.0e-6, 1.1e-5, 9.0e-6])
        self.assertEqual(out["raised_irf_im"], [2.2e-6, 4.0e-6, 5.1e-6, 5.6e-6])

    def test_missing_point(self):
        text = (CASES / "stage_toy.txt").read_text()
        text = "\n".join(l for l in text.splitlines() if not l.startswith("stage 1 1.0 0.2"))
        with self.assertRaises(mb.BenchError):
            mb.stage_tables(text)

    def test_garbled_and_empty(self):
        with self.assertRaises(mb.BenchError):
            mb.stage_tables("stage 0 0.5 0.0 3e-6 3e-6 4e-6\n")
        with self.assertRaises(mb.BenchError):
            mb.stage_tables("stage 0 0.5 0.0 3e-6 3e-6 4e-6 nan 0.1\n")
        with self.assertRaises(mb.BenchError):
            mb.stage_tables("nothing here\n")


class RfNode(unittest.TestCase):

    def test_known(self):
        frf = 1e9
        im = 2 * math.pi * frf * 400e-15 * 1.2
        (grp, vp, vout, g, c, iout, vb), = mb.rfnode_points(
            f"rfnode 2 1.2 1.5 1.2e-5 {im:.9e} 2e-6 2.1\n", frf)
        self.assertEqual((grp, vp, vout, iout, vb), (2, 1.2, 1.5, 2e-6, 2.1))
        self.assertAlmostEqual(g, 10e-6, delta=1e-9)
        self.assertAlmostEqual(c, 400e-15, delta=1e-18)

    def test_garbled(self):
        with self.assertRaises(mb.BenchError):
            mb.rfnode_points("rfnode 2 1.2 1.5 1e-5\n", 1e9)
        with self.assertRaises(mb.BenchError):
            mb.rfnode_points("rfnode 2 0 1.5 1e-5 1e-5 1e-6 2.0\n", 1e9)


class Taps(unittest.TestCase):

    TEXT = ("tap t40 0.6e-6\ntap t22 0.9e-6\ntap t20 1.0e-6\n"
            "tapdn t40 0.8e-6\ntapdn t22 1.1e-6\ntapdn t20 1.2e-6\n")

    def test_mean_of_both_steps(self):
        lags = mb.tap_lags(self.TEXT)
        self.assertAlmostEqual(lags["t40"], 0.7e-6, delta=1e-12)
        self.assertAlmostEqual(lags["t22"], 1.0e-6, delta=1e-12)
        self.assertAlmostEqual(lags["t20"], 1.1e-6, delta=1e-12)

    def test_missing_step(self):
        with self.assertRaises(mb.BenchError):
            mb.tap_lags(self.TEXT.replace("tapdn t22 1.1e-6\n", ""))


class Switches(unittest.TestCase):

    TEXT = ("switch ser 1.0 0.0 400\nswitch ser 1.0 1.0 600\n"
            "switch ser 2.0 0.0 300\nswitch ser 2.0 2.0 500\n"
            "switch parl 2000\nswitch parh 1.0 1500\nswitch parh 2.0 900\n")

    def test_grid(self):
        out = mb.switch_tables(self.TEXT)
        self.assertEqual(out["ser_vout"], [1.0, 2.0])
        self.assertEqual(out["ser_frac"], [0.0, 1.0])
        self.assertEqual(out["ser_r"], [400, 600, 300, 500])
        self.assertEqual(out["parh_r"], [1500, 900])
        self.assertEqual(out["r_parl"], 2000)

    def test_missing(self):
        with self.assertRaises(mb.BenchError):
            mb.switch_tables(self.TEXT.replace("switch ser 2.0 2.0 500\n", ""))
        with self.assertRaises(mb.BenchError):
            mb.switch_tables(self.TEXT.replace("switch parl 2000\n", ""))
        with self.assertRaises(mb.BenchError):
            mb.switch_tables(self.TEXT + "switch ser 1.0 x 3\n")


class Figures(unittest.TestCase):

    def test_error_both_orders(self):
        self.assertAlmostEqual(mb.error_pct(1.08, 1.0), 8.0, delta=1e-9)
        self.assertAlmostEqual(mb.error_pct(0.92, 1.0), 8.0, delta=1e-9)
        self.assertAlmostEqual(mb.error_pct(1.0, 1.25), 20.0, delta=1e-9)
        with self.assertRaises(mb.BenchError):
            mb.error_pct(1.0, 0.0)

    def test_last_figure(self):
        self.assertEqual(mb.figure("a = 1\nb = 2\na = 3\n", "a"), 3.0)
        with self.assertRaises(mb.BenchError):
            mb.figure("b = 2\n", "a")
        with self.assertRaises(mb.BenchError):
            mb.figure("a = nan\n", "a")

    def test_match(self):
        l, r = mb.match_lr(CASES / "netlist_toy.spice")
        self.assertAlmostEqual(l, 70e-9, delta=1e-15)
        self.assertAlmostEqual(r, 26.8)


class Deck(unittest.TestCase):

    def test_build(self):
        text = mb.build_deck("tests/cases/model/deck_toy.sp", "/h.spice",
                             str(CASES / "netlist_toy.spice"), groups=[0, 2])
        lines = text.splitlines()
        self.assertEqual(lines[0], "* toy deck for the deck builder")
        self.assertEqual(lines[1], ".include /h.spice")
        # the deck's own copy of a cell is dropped, the level above it kept
        self.assertNotIn("R1 a b 2k", text)
        self.assertIn(".subckt jab_upper a b", text)
        self.assertIn("set groups = ( 0 2 )", text)
        self.assertNotIn("( 0 1 2 3 )", text)

    def test_two_group_lines(self):
        path = CASES / "deck_toy.sp"
        text = path.read_text().replace(".endc", "set groups = ( 1 )\n.endc")
        tmp = CASES / "deck_toy_two.sp"
        tmp.write_text(text)
        try:
            with self.assertRaises(mb.BenchError):
                mb.build_deck("tests/cases/model/deck_toy_two.sp", "/h", str(CASES / "netlist_toy.spice"),
                              groups=[1])
        finally:
            tmp.unlink()


if __name__ == "__main__":
    unittest.main()
