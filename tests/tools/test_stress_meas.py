# ------------------------------------------------------------------------------
# test_stress_meas.py  tests of the stress bench's per-edge measurement
# ------------------------------------------------------------------------------
# Each test runs ngspice on tests/cases/stress_meas_toy.spice, PWL sources on
# the nodes that the stress bench reads, through the same stress_meas.spice
# that benches/stress.sp includes, and reads what it prints.
import re
import shutil
import unittest
from pathlib import Path

from ngspice_deck import run_toy

ROOT = Path(__file__).resolve().parents[2]
TOY = ROOT / "tests/cases/stress_meas_toy.spice"
MEAS = ROOT / "benches/common/stress_meas.spice"

STEPS = {"t1": 1e-6, "t2": 2e-6, "t3": 3e-6, "t4": 4e-6, "t5": 5e-6, "t6": 6e-6, "tend": 7e-6,
         "dead": 200e-9}
FEATURES = {"s4": 1.4, "s2": 1.0, "dipa": 0.3, "dipb": 0.4, "dipc": 0.15, "rise": 0.5}

VB = 3.0
HI = {j: 0.25 * j + 0.02 for j in range(1, 8)}
LO = {j + 1: 0.25 * j for j in range(1, 8)}
CLASS = {1: "1357", 2: "26", 3: "1357", 4: "4", 5: "1357", 6: "26", 7: "1357"}
# split step and join step of each class
STEP_OF = {"4": (1, 6), "26": (2, 5), "1357": (3, 4)}

EDGE = re.compile(r"^step (\d) line (\d): junction (\d) open, gate ([-+0-9.e]+) V, "
                  r"PMOS gate to lo ([-+0-9.e]+) V$", re.M)


def run(drop=(), tstop=None, **overrides):
    """Run the toy through the measurement and return (text, figures, edge lines)."""
    steps = {**STEPS, **{k: v for k, v in overrides.items() if k in STEPS}}
    features = {**FEATURES, **{k: v for k, v in overrides.items() if k in FEATURES}}
    text, values = run_toy("stress measurement test", TOY.read_text(), {**steps, **features},
                           steps, "2n", tstop or steps["tend"], MEAS, drop=drop,
                           drop_pattern=r"^{name}\s.*\n(\+.*\n)*")
    edges = {(int(k), int(n), int(j)): (float(g), float(p)) for k, n, j, g, p in EDGE.findall(text)}
    return text, values, edges


def expected_edges(s4=FEATURES["s4"], s2=FEATURES["s2"]):
    """Per-edge figures of the toy, by hand. A class is open from its split's ser
    window to its join's ser window, and those two windows also hold the closed
    state. A spike adds a second (hi, lo) pair to its own window."""
    spikes = {(1, 3, 4): (0.0, s4), (4, 1, 2): (s2, 0.0)}
    out = {}
    for j, cls in CLASS.items():
        split, join = STEP_OF[cls]
        for k in range(1, 7):
            for n in (1, 2, 3):
                if not (split, 2) <= (k, n) <= (join, 2):
                    continue
                states = [(VB, 0.0)]
                if (k, n) in ((split, 2), (join, 2)):
                    states.append((0.0, VB))
                pairs = [(HI[j], LO[j + 1])]
                if (k, n, j) in spikes:
                    down_hi, down_lo = spikes[(k, n, j)]
                    pairs.append((HI[j] - down_hi, LO[j + 1] - down_lo))
                gate = max(max(abs(s - lo), abs(s - hi), abs(b - hi), abs(b - lo))
                           for s, b in states for hi, lo in pairs)
                pgl = max(abs(s - lo) for s, _ in states for _, lo in pairs)
                out[(k, n, j)] = (gate, pgl)
    return out


class StressMeasTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH; the stress measurement tests cannot run")

    def assertFails(self, text, values, message):
        for name in ("vout_max_v", "gate_max", "vout_dip_v", "dip_step"):
            self.assertNotIn(name, values)
        self.assertIn(message, text)

    def test_known_answer(self):
        text, v, edges = run()
        self.assertAlmostEqual(v["vout_max_v"], 2.5, delta=1e-3)
        self.assertAlmostEqual(v["gate_max"], 3.48, delta=1e-3)
        self.assertAlmostEqual(v["vout_dip_v"], 0.4, delta=1e-3)
        self.assertEqual(v["dip_step"], 4)
        self.assertIn("step 5 Vout dip 0.1498 V from 2.0998 V", text)
        self.assertIn("step 3 Vout dip 0 V from 2 V", text)

    def test_every_edge_window(self):
        # each spike shows in its own window only, gate and PMOS gate to lo apart
        _, _, edges = run()
        want = expected_edges()
        self.assertEqual(sorted(edges), sorted(want))
        for key, (gate, pgl) in want.items():
            self.assertAlmostEqual(edges[key][0], gate, delta=1e-3, msg=key)
            self.assertAlmostEqual(edges[key][1], pgl, delta=1e-3, msg=key)
        self.assertAlmostEqual(edges[(1, 3, 4)][0], 3.4, delta=1e-3)
        self.assertAlmostEqual(edges[(2, 1, 4)][0], 2.0, delta=1e-3)
        self.assertAlmostEqual(edges[(4, 1, 2)][0], 3.48, delta=1e-3)
        self.assertAlmostEqual(edges[(4, 1, 2)][1], 2.5, delta=1e-3)

    def test_worst_gate_in_both_orders(self):
        _, v, _ = run(s4=1.6, s2=1.0)
        self.assertAlmostEqual(v["gate_max"], 3.6, delta=1e-3)
        _, v, _ = run(s4=1.0, s2=1.2)
        self.assertAlmostEqual(v["gate_max"], 3.68, delta=1e-3)

    def test_worst_dip_in_both_orders(self):
        _, v, _ = run(dipa=0.4, dipb=0.3)
        self.assertAlmostEqual(v["vout_dip_v"], 0.4, delta=1e-3)
        self.assertEqual(v["dip_step"], 2)
        _, v, _ = run(dipa=0.3, dipb=0.35)
        self.assertAlmostEqual(v["vout_dip_v"], 0.35, delta=1e-3)
        self.assertEqual(v["dip_step"], 4)

    def test_rise_is_no_dip(self):
        # Vout above its level before step 3 counts as no dip, not as a dip of 0.5 V
        _, v, _ = run(dipa=0.0, dipb=0.0, dipc=0.0, rise=0.5)
        self.assertAlmostEqual(v["vout_dip_v"], 0.0, delta=1e-3)
        self.assertAlmostEqual(v["vout_max_v"], 2.5, delta=1e-3)

    def test_missing_vector_fails(self):
        text, v, _ = run(drop=["Vlo5"])
        self.assertFails(text, v, "open-gate measure failed")
        text, v, _ = run(drop=["Vvout"])
        self.assertFails(text, v, "Vout peak measure failed")
        text, v, _ = run(drop=["Vboost"])
        self.assertFails(text, v, "vboost measure failed")

    def test_steps_out_of_order_fail(self):
        text, v, _ = run(t6=4.9e-6)
        self.assertFails(text, v, "out of order")
        text, v, _ = run(dead=0.6e-6)
        self.assertFails(text, v, "out of order")

    def test_short_run_fails(self):
        text, v, _ = run(tstop=6.5e-6)
        self.assertFails(text, v, "before the last step ended")


if __name__ == "__main__":
    unittest.main()
