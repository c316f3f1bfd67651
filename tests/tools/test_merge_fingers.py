# ------------------------------------------------------------------------------
# test_merge_fingers.py  tests of the finger merge of the core's extraction
# ------------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools/merge_fingers.py"
TOY = ROOT / "tests/cases/merge_toy.spice"


def merge(text):
    with tempfile.TemporaryDirectory() as tmp:
        src = Path(tmp) / "in.spice"
        out = Path(tmp) / "out.spice"
        src.write_text(text)
        res = subprocess.run([sys.executable, str(TOOL), str(src), "--out", str(out)],
                             capture_output=True, text=True)
        return res, (out.read_text() if out.exists() else "")


def device(text, name):
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    return line.split()[:6], dict(item.split("=") for item in line.split()[6:])


class MergeFingersTest(unittest.TestCase):
    def test_fingers_in_either_order_merge(self):
        # X0 and X1 share gate, bulk, l and the net pair, with drain and source swapped
        res, out = merge(TOY.read_text())
        self.assertEqual(res.returncode, 0, res.stderr)
        nodes, params = device(out, "X0")
        self.assertEqual(nodes, ["X0", "a", "g", "b", "vss", "sg13_hv_nmos"])
        self.assertEqual(params["w"], "4u")
        self.assertEqual(params["ng"], "2")
        # X1's drain is b, so its source area (5p) joins X0's drain side (1p)
        self.assertAlmostEqual(float(params["ad"]), 6e-12)
        self.assertAlmostEqual(float(params["as"]), 5e-12)
        self.assertAlmostEqual(float(params["pd"]), 16e-6)
        self.assertNotIn("X1 ", out)

    def test_other_gate_or_length_stays(self):
        res, out = merge(TOY.read_text())
        self.assertEqual(device(out, "X2")[1]["ng"], "1")
        self.assertEqual(device(out, "X3")[1]["l"], "1u")
        self.assertIn("X4 a b cap_cmim", out)
        self.assertIn("C0 a vss 1.5f", out)
        self.assertIn("4 fingers into 3 devices", res.stdout)

    def test_no_transistor_fails(self):
        res, out = merge("* no devices\nC0 a 0 1f\n")
        self.assertNotEqual(res.returncode, 0)
        self.assertEqual(out, "")

    def test_garbled_width_fails(self):
        res, _ = merge(TOY.read_text().replace("w=3u", "w=three"))
        self.assertNotEqual(res.returncode, 0)


if __name__ == "__main__":
    unittest.main()
