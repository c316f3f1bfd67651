# ------------------------------------------------------------------------------
# test_settle.py  tests of the steady-state measurement (benches/common/settle.spice)
# ------------------------------------------------------------------------------
# Each test runs ngspice on tests/cases/settle_toy.spice, a Thevenin source in
# place of the array, through the same settle.spice that sens, sens15 and eff
# include, and reads what it prints.
import shutil
import unittest
from pathlib import Path

from ngspice_deck import run_deck

ROOT = Path(__file__).resolve().parents[2]
TOY = ROOT / "tests/cases/settle_toy.spice"
SETTLE = ROOT / "benches/common/settle.spice"



def run(groups, va=1.0, vb=1.0, da=0.0, db=0.0, rip=0.0, vinit=None, rload="1Meg", trun="6u",
        drop_rload=False, de=0.0, tau="1u"):
    """Run the toy deck and return (printed text, dict of name = value lines)."""
    if vinit is None:
        vinit = va / 1.02
    params = [f".param grp = {groups[0]}", f".param va = {va}", f".param vb = {vb}",
              f".param da = {da}", f".param db = {db}", f".param de = {de}", f".param tau = {tau}", f".param rip = {rip}", f".param vinit = {vinit}",
              f".param trun = {trun}"]
    if not drop_rload:
        params.append(f".param rload = {rload}")
    deck = "\n".join([
        "* settle measurement test", *params,
        f".include {TOY}",
        "Rload vout 0 {rload}",
        ".option method=trap",
        ".control", f"set groups = ( {' '.join(str(g) for g in groups)} )", ".endc",
        f".include {SETTLE}",
        ".control", "if bestok = 1", "  let vout_v = vbest", "  print vout_v", "  print gbest",
        "end", ".endc", ".end", ""])
    return run_deck(deck)


class SettleTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH; the settle tests cannot run")

    def test_known_answer(self):
        # 1.2 V behind 20 kohm into 1 Mohm settles at 1.17647 V; settled at the first check
        _, v = run([0], va=1.2)
        self.assertAlmostEqual(v["vout_v"], 1.2 / 1.02, delta=0.002)
        self.assertAlmostEqual(v["ran_us_g0"], 3.5, delta=0.01)
        self.assertAlmostEqual(v["pload_uw_g0"], (1.2 / 1.02) ** 2, delta=0.005)

    def test_best_in_both_orders(self):
        # the higher power wins whichever grouping runs first, and whichever grp it is
        for groups in ([0, 1], [1, 0]):
            _, v = run(groups, va=1.0, vb=1.5)
            self.assertEqual(v["gbest"], 1, groups)
            self.assertAlmostEqual(v["vout_v"], 1.5 / 1.02, delta=0.002)
            _, v = run(groups, va=1.5, vb=1.0)
            self.assertEqual(v["gbest"], 0, groups)
            self.assertAlmostEqual(v["vout_v"], 1.5 / 1.02, delta=0.002)

    def test_drift_just_under_and_over_one_percent(self):
        # a drift of 0.9% in 2 us settles; 1.1% in 2 us never does, so no figure is printed
        text, v = run([0], va=1.0, da=0.0045e6)
        self.assertIn("vout_v", v)
        self.assertLess(v["swing_pct_g0"], 1.0)
        self.assertGreater(v["swing_pct_g0"], 0.85)   # the 2/1.8 scale is applied
        text, v = run([0], va=1.0, da=0.0056e6)
        self.assertNotIn("vout_v", v)
        self.assertIn("did not settle", text)
        self.assertGreater(v["swing_pct_g0"], 1.0)
        self.assertAlmostEqual(v["ran_us_g0"], 6.0, delta=0.01)

    def test_falling_drift_counts_too(self):
        text, v = run([0], va=1.0, da=-0.0056e6)
        self.assertNotIn("vout_v", v)
        self.assertIn("did not settle", text)

    def test_one_unsettled_grouping_voids_the_best(self):
        # grouping 0 settles higher, grouping 1 drifts; no best figure, in either order
        for groups in ([0, 1], [1, 0]):
            text, v = run(groups, va=1.5, vb=1.0, db=0.02e6)
            self.assertIn("vout_g0", v, groups)
            self.assertNotIn("vout_g1", v, groups)
            self.assertNotIn("vout_v", v, groups)

    def test_ripple_is_not_movement(self):
        # 4% peak to peak at the rf period on a steady 1 V: settled, mean unchanged
        _, v = run([0], va=1.0, rip=0.02)
        self.assertIn("vout_v", v)
        self.assertAlmostEqual(v["vout_v"], 1.0 / 1.02, delta=0.003)
        self.assertLess(v["swing_pct_g0"], 0.5)

    def test_projection_of_an_unsettled_grouping(self):
        # 0.3 V decaying with 4 us on 1.2 V: unsettled at 6 us, projected to 1.2/1.02,
        # and the last mean is above it by the remaining tail
        text, v = run([0], va=1.2, de=0.3, tau="4u")
        self.assertNotIn("vout_v", v)
        self.assertIn("thirds_g0", text)
        self.assertAlmostEqual(v["vproj_g0"], 1.2 / 1.02, delta=0.01)
        self.assertGreater(v["vlast_g0"], v["vproj_g0"] + 0.05)
        # falling towards a higher start the other way: the projection sits below
        text, v = run([0], va=1.2, de=-0.3, tau="4u")
        self.assertAlmostEqual(v["vproj_g0"], 1.2 / 1.02, delta=0.01)
        self.assertLess(v["vlast_g0"], v["vproj_g0"] - 0.05)

    def test_linear_drift_has_no_projection(self):
        # a straight drift has no level to project to, so none is printed
        text, v = run([0], va=1.0, da=0.0056e6)
        self.assertIn("thirds_g0", text)
        self.assertNotIn("vproj_g0", v)

    def test_settled_grouping_prints_its_last_mean(self):
        _, v = run([0], va=1.2)
        self.assertAlmostEqual(v["vlast_g0"], v["vout_v"], delta=1e-5)
        self.assertNotIn("vproj_g0", v)

    def test_missing_load_fails(self):
        text, v = run([0], va=1.0, drop_rload=True)
        self.assertNotIn("vout_v", v)
        self.assertRegex(text, r"(?i)error")


if __name__ == "__main__":
    unittest.main()
