# ------------------------------------------------------------------------------
# test_gen_stress.py  tests of the stress-pair generator
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import gen_stress  # noqa: E402

CASE = "tests/cases/stress_toy.spice"

# Stand-ins for the kit devices, so the generated lines run without the kit.
STANDINS = """
.subckt sg13_hv_pmos d g s b w=1u l=1u
R1 d s 1Meg
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u
R1 d s 1Meg
.ends
.subckt cap_cmim plus minus w=1u l=1u
R1 plus minus 1Meg
.ends
.subckt cparasitic a b c=1f
R1 a b 1Meg
.ends
"""


def generate(out, nets="p q r 0", extra=()):
    return gen_stress.main(["--root", str(ROOT), "--top", CASE, "--cell", "toy_top",
                            "--instance", "xdut", "--nets", nets, "--out", str(out), *extra])


class GenStressTest(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def test_known_pairs(self):
        out = self.tmp / "pairs.spice"
        self.assertEqual(generate(out), 0)
        text = out.read_text()
        # each pmos has nets a b vss vss (3 distinct pairs), each cap 1 pair,
        # the nmos r r 0 0 one pair
        self.assertIn("5 rated devices, 9 terminal pairs", text)
        self.assertIn("vecmax(abs(v(p) - v(q))) / 3.3 * 100", text)
        self.assertIn("vecmax(abs(v(q) - v(r))) / 15.0 * 100", text)
        self.assertIn("vecmax(abs(v(r) - 0)) / 1.65 * 100", text)
        self.assertIn("xdut.xl2.xm1 d-g", text)
        self.assertIn("cparasitic", text)

    def worst(self, vp, vq, vr):
        out = self.tmp / "pairs.spice"
        self.assertEqual(generate(out), 0)
        deck = self.tmp / "deck.sp"
        deck.write_text(
            "toy deck\n" + STANDINS + f".include {ROOT / CASE}\n"
            f"Vp p 0 {vp}\nVq q 0 {vq}\nVr r 0 {vr}\n"
            "Xdut p q r 0 toy_top\n.control\nop\n.endc\n"
            f".include {out}\n"
            ".control\nprint peak_pct_of_rating\n.endc\n.end\n")
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                             cwd=self.tmp, timeout=60)
        self.assertEqual(run.returncode, 0, run.stderr)
        peak = [l for l in run.stdout.splitlines() if l.startswith("peak_pct_of_rating")]
        where = [l for l in run.stdout.splitlines() if l.startswith("worst device")]
        self.assertTrue(peak and where, run.stdout)
        return float(peak[-1].split("=")[1]), where

    def test_worst_in_both_orders(self):
        # the lv nmos at r sees 1.0 V of 1.65 (61%); p-q sees 3.0 V of 3.3 (91%)
        pct, where = self.worst(3.0, 0.0, 1.0)
        self.assertAlmostEqual(pct, 3.0 / 3.3 * 100, places=2)
        self.assertIn("xdut.xl1.xm1", where[0])
        # the other way round: the nmos at r now dominates with 1.5 V (91%) over q
        pct, where = self.worst(0.2, 0.0, 1.5)
        self.assertAlmostEqual(pct, 1.5 / 1.65 * 100, places=2)
        self.assertTrue(any("xdut.xn1" in w for w in where))

    def test_missing_file_fails(self):
        out = self.tmp / "pairs.spice"
        code = gen_stress.main(["--root", str(ROOT), "--top", "tests/cases/none.spice",
                                "--cell", "toy_top", "--instance", "xdut",
                                "--nets", "p q r 0", "--out", str(out)])
        self.assertNotEqual(code, 0)
        self.assertFalse(out.exists())

    def test_garbled_inputs_fail(self):
        garbled = self.tmp / "garbled.spice"
        garbled.write_text(".subckt toy_top p q r vss\nXl1 p q vss toy_leaf\n")
        code = gen_stress.main(["--root", "/", "--top", str(garbled), "--cell", "toy_top",
                                "--instance", "xdut", "--nets", "p q r 0",
                                "--out", str(self.tmp / "o.spice")])
        self.assertNotEqual(code, 0)
        # wrong node count for the top
        self.assertNotEqual(generate(self.tmp / "o2.spice", nets="p q 0"), 0)
        # unknown top cell
        self.assertNotEqual(gen_stress.main(["--root", str(ROOT), "--top", CASE, "--cell",
                                             "nothing", "--instance", "xdut", "--nets", "p",
                                             "--out", str(self.tmp / "o3.spice")]), 0)


if __name__ == "__main__":
    unittest.main()
