# ------------------------------------------------------------------------------
# test_shift_low.py  tests of the cold-start line measurement
# ------------------------------------------------------------------------------
# Each test runs benches/common/shift_low.spice, which coldstart includes, on
# tests/cases/shift_toy.spice: six PWL lines with known peaks.
import shutil
import unittest
from pathlib import Path

from ngspice_deck import run_deck

ROOT = Path(__file__).resolve().parents[2]
TOY = ROOT / "tests/cases/shift_toy.spice"
MEASURE = ROOT / "benches/common/shift_low.spice"


def run(peaks, tp="1u", toy=None):
    params = [f".param p{k + 1} = {p}" for k, p in enumerate(peaks)] + [f".param tp = {tp}"]
    toy_text = toy if toy is not None else TOY.read_text()
    deck = "\n".join(["* shift_low measurement test", *params, toy_text,
                      ".control", "tran 10n 2u", ".endc",
                      f".include {MEASURE}", ".end", ""])
    return run_deck(deck)


class ShiftLowTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH; the line tests cannot run")

    def test_known_answer(self):
        # one line ends at 0.8 V, the others at 0.4 V or below
        _, v = run([0.1, 0.2, 0.8, 0.4, 0.05, 0.0])
        self.assertAlmostEqual(v["shift_out_end_v"], 0.8, delta=0.005)

    def test_end_not_peak(self):
        # the first line peaks at 2 V early on but ends at 0.1 V
        text, v = run([0.1, 0.3, 0.2, 0.2, 0.2, 0.2], tp="0.5u")
        self.assertAlmostEqual(v["shift_out_end_v"], 0.3, delta=0.005)
        self.assertIn("peaks at 2", text)

    def test_worst_line_in_both_orders(self):
        # the highest line wins whether it is read first or last
        _, v = run([1.5, 0.3, 0.3, 0.3, 0.3, 0.7])
        self.assertAlmostEqual(v["shift_out_end_v"], 1.5, delta=0.005)
        _, v = run([0.7, 0.3, 0.3, 0.3, 0.3, 1.5])
        self.assertAlmostEqual(v["shift_out_end_v"], 1.5, delta=0.005)

    def test_sign(self):
        # lines below ground give the highest, not the deepest, level
        _, v = run([-0.6, -0.6, 0.02, -0.6, -0.6, -0.6])
        self.assertAlmostEqual(v["shift_out_end_v"], 0.02, delta=0.005)

    def test_missing_line_fails(self):
        # with one line gone there must be no figure
        toy = TOY.read_text().replace("Vp26   parh26", "Vp26   other26")
        text, v = run([0.1, 0.1, 0.1, 0.1, 0.1, 0.1], toy=toy)
        self.assertNotIn("shift_out_end_v", v)
        self.assertIn("no vector for xdut.xshift.parh26", text)

    def test_no_run_fails(self):
        # a deck whose tran never ran gives no figure
        toy = TOY.read_text()
        for name in ("{tp}", "{p1}", "{p2}", "{p3}", "{p4}", "{p5}", "{p6}"):
            toy = toy.replace(name, "0.5u" if name == "{tp}" else "0")
        _, v = run_deck("\n".join(["* shift_low without a run", toy, f".include {MEASURE}", ".end", ""]))
        self.assertNotIn("shift_out_end_v", v)


if __name__ == "__main__":
    unittest.main()
