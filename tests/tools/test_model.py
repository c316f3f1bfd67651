# ------------------------------------------------------------------------------
# test_model.py  real-number model against closed-form answers
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as mb  # noqa: E402

FRF = 915e6
W = 2 * math.pi * FRF
I_ZERO = 1e-9           # the model's offset for its log tables
A_STAGE = 10e-6         # stage current at 0 V, less I_ZERO
V0_STAGE = 0.4          # stage current falls e-fold per V0
B_RF, K_RF = 2e-6, 1.5  # in-phase rf current B exp(K vp) - I_ZERO
C_STAGE = 40e-15        # per stage, F
G_OUTSIDE = 12e-6
C_OUTSIDE = 110e-15
L_MATCH = 70e-9
R_MATCH = 26.8
R_DIV = 10e6


def stage_i(v):
    return A_STAGE * math.exp(-v / V0_STAGE) - I_ZERO


def stage_g(vp):
    return (B_RF * math.exp(K_RF * vp) - I_ZERO) / vp


def params(path, r_ser=0.0, r_parl=0.0, r_parh=0.0):
    """Stages whose current is exponential in their voltage and whose in-phase rf
    current is exponential in the peak, so that the model's log tables hold them
    exactly and each grouping has a closed form."""
    grid_vp = [0.5, 1.5, 2.5]
    grid_v = [0.0, 2.0]
    iout = [stage_i(v) for vp in grid_vp for v in grid_v]
    g = [stage_g(vp) * vp for vp in grid_vp for v in grid_v]
    c = [W * C_STAGE * vp for vp in grid_vp for v in grid_v]
    tables = {"grid_vp": grid_vp, "grid_v": grid_v}
    for kind in ("bottom", "raised"):
        tables[f"{kind}_iout"] = iout
        tables[f"{kind}_irf_re"] = g
        tables[f"{kind}_irf_im"] = c
    scalars = {"frf": FRF, "l_match": L_MATCH, "r_match": R_MATCH, "r_source": 50.0,
               "c_out": 6e-12, "r_div": R_DIV, "v_ref": 0.6,
               "tau40": 0.7e-6, "tau22": 0.9e-6, "tau20": 0.9e-6}
    # measured rf node at a 1.0 V peak: eight stages plus what lies outside them
    points = [(2, 1.0, 1.5, 8 * stage_g(1.0) + G_OUTSIDE, 8 * C_STAGE + C_OUTSIDE, 1e-6, 2.1)]
    clamp = [[0.0, 0.0], [5.0, 0.0]]
    switches = {"r_parl": r_parl, "ser_vout": [1.0, 3.0], "ser_frac": [0.0, 1.0],
                "ser_r": [r_ser] * 4, "parh_r": [r_parh] * 2}
    mb.write_params(path, scalars, tables, points, clamp, switches)


def bisect(f, lo, hi):
    """Root of a function that falls from lo to hi."""
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if f(mid) > 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def group_current(vout, n, r_switch):
    """Current of n stages in series behind r_switch at Vout."""
    return bisect(lambda i: n * -V0_STAGE * math.log((i + I_ZERO) / A_STAGE) - i * r_switch - vout,
                  -0.5e-9, A_STAGE)


def settled_vout(n, r_groups, g_load):
    return bisect(lambda v: sum(group_current(v, n, r) for r in r_groups) - v * g_load, 0.0, 5.0)


def rf_peak(pdbm):
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (pdbm / 10))
    zs = complex(50 + R_MATCH, W * L_MATCH)

    def excess(vp):
        y = complex(8 * stage_g(vp) + G_OUTSIDE, W * (8 * C_STAGE + C_OUTSIDE))
        return emf * abs(1 / (1 + zs * y)) - vp

    return bisect(excess, 0.5, 2.5)


def run(folder, *args):
    if not mb.MODEL_BIN.is_file():
        raise AssertionError(f"{mb.MODEL_BIN} is missing: run make model-bin")
    res = subprocess.run([str(mb.MODEL_BIN), "+params=p.txt"] + list(args), cwd=folder,
                         capture_output=True, text=True, timeout=300)
    if res.returncode != 0:
        raise AssertionError(res.stdout + res.stderr)
    return res.stdout


class Model(unittest.TestCase):

    G_1M = 1 / 1e6 + 1 / R_DIV

    def test_2x4_thevenin_and_rf_peak(self):
        with tempfile.TemporaryDirectory() as tmp:
            params(Path(tmp) / "p.txt")
            out = run(tmp, "+mode=forced", "+grp=2", "+pdbm=-10", "+rload=1e6", "+tend_us=300")
        vout = settled_vout(2, [0.0] * 4, self.G_1M)
        i = group_current(vout, 2, 0.0)
        r_th = 2 * V0_STAGE / (i + I_ZERO) / 4
        self.assertAlmostEqual(mb.figure(out, "model_vout_v"), vout, delta=1e-3)
        self.assertAlmostEqual(mb.figure(out, "model_rth_ohm"), r_th, delta=r_th * 2e-3)
        self.assertAlmostEqual(mb.figure(out, "model_voc_v"), vout + 4 * i * r_th, delta=2e-3)
        self.assertAlmostEqual(mb.figure(out, "model_vp_v"), rf_peak(-10), delta=rf_peak(-10) * 1e-3)

    def test_switches_in_each_group(self):
        # 2x4: one series switch a group; the first group has no parallel NMOS
        # and the last no parallel PMOS
        r_ser, r_parl, r_parh = 10e3, 5e3, 7e3
        with tempfile.TemporaryDirectory() as tmp:
            params(Path(tmp) / "p.txt", r_ser, r_parl, r_parh)
            out = run(tmp, "+mode=forced", "+grp=2", "+pdbm=0", "+rload=1e4", "+tend_us=40")
        r_groups = [r_ser + r_parh, r_ser + r_parl + r_parh, r_ser + r_parl + r_parh, r_ser + r_parl]
        vout = settled_vout(2, r_groups, 1 / 1e4 + 1 / R_DIV)
        self.assertAlmostEqual(mb.figure(out, "model_vout_v"), vout, delta=vout * 1e-3)

    def test_8x1_and_1x8(self):
        with tempfile.TemporaryDirectory() as tmp:
            params(Path(tmp) / "p.txt")
            low = run(tmp, "+mode=forced", "+grp=0", "+pdbm=-10", "+rload=1e6", "+tend_us=300")
            high = run(tmp, "+mode=forced", "+grp=3", "+pdbm=-10", "+rload=1e6", "+tend_us=80")
        self.assertAlmostEqual(mb.figure(low, "model_vout_v"), settled_vout(8, [0.0], self.G_1M),
                               delta=2e-3)
        self.assertAlmostEqual(mb.figure(high, "model_vout_v"), settled_vout(1, [0.0] * 8, self.G_1M),
                               delta=1e-3)

    def test_missing_and_garbled_file(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(AssertionError):
                run(tmp, "+mode=forced", "+grp=2")
            params(Path(tmp) / "p.txt")
            text = (Path(tmp) / "p.txt").read_text()
            garbled = text.replace("raised_iout 6 ", "raised_iout 7 ")
            self.assertNotEqual(garbled, text)
            (Path(tmp) / "p.txt").write_text(garbled)
            with self.assertRaises(AssertionError):
                run(tmp, "+mode=forced", "+grp=2")


if __name__ == "__main__":
    unittest.main()
