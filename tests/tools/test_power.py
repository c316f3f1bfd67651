# ------------------------------------------------------------------------------
# test_power.py  tests of the power-flow measurement
# ------------------------------------------------------------------------------
# Each test runs ngspice on tests/cases/power_toy.spice, a resistor network with
# the probes of benches/design/rect_power.spice, through the same
# rect_power_meas.spice that the rect_power benches include.
import shutil
import unittest
from pathlib import Path

from ngspice_deck import run_deck

ROOT = Path(__file__).resolve().parents[2]
TOY = ROOT / "tests/cases/power_toy.spice"
MEAS = ROOT / "benches/design/rect_power_meas.spice"



def par(*rs):
    return 1 / sum(1 / r for r in rs)


def expected(pdbm, rload):
    """Shares of the available power for the toy network, by hand."""
    pav = 1e-3 * 10 ** (pdbm / 10)
    vemf = (8 * 50 * pav) ** 0.5
    r_vout = par(rload, 4e3, 4e3, 5e3)
    r_core = 500 + r_vout
    r_pnp = par(24e3, 48e3, 48e3) / 8
    r_sw = 14e3 / 3 / 7
    r_rc = par(r_pnp, r_sw, r_core)
    r_rf = par(1e3, 2e3, r_rc)
    i_in = vemf / (50 + 10 + r_rf)                      # peak
    v_rf = i_in * r_rf
    v_out = v_rf * r_vout / r_core
    p = {
        "in": i_in ** 2 * (10 + r_rf) / 2,
        "ind": i_in ** 2 * 10 / 2,
        "lim": v_rf ** 2 / 2e3,
        "brf": v_rf ** 2 / 4e3,
        "bo": v_out ** 2 / 10e3,
        "pnp": v_rf ** 2 / (2 * r_pnp),
        "sw": v_rf ** 2 / (2 * r_sw),
        "core": v_rf ** 2 / (2 * r_core) * 500 / r_core,
        "load": v_out ** 2 / (2 * rload) + v_out ** 2 / 8e3,
        "clamp": v_out ** 2 / 8e3,
    }
    s = 100 / pav
    return {
        "share_reflected_pct": (pav - p["in"]) * s,
        "share_inductor_pct": p["ind"] * s,
        "share_limiter_pct": p["lim"] * s,
        "share_boost_rf_pct": p["brf"] * s,
        "share_boost_pct": (p["brf"] + p["bo"]) * s,
        "share_pnp_pct": p["pnp"] * s,
        "share_switch_pct": p["sw"] * s,
        "share_channel_pct": p["core"] * s,
        "share_core_pct": (p["core"] + p["pnp"] + p["sw"]) * s,
        "share_load_pct": p["load"] * s,
        "share_clamp_pct": p["clamp"] * s,
        "rf_balance_pct": 0.0,
    }


def run(pdbm=-10, rload="1k", tstop="30n", tw0="20n", drop_limiter_probe=False, drop_rload=False,
        drop_pnp_probe=False, nsw="7"):
    toy = TOY.read_text()
    if drop_limiter_probe:
        toy = toy.replace("Vlim   rf     rl     0\n", "Rlink  rf     rl     1m\n")
    if drop_pnp_probe:
        toy = toy.replace("Vh     hi    h      0\nRl     l     vss    24k", "Rh0    hi    h      1m\nRl     l     vss    24k")
    params = [f".param pdbm = {pdbm}", f".param tstop = {tstop}", f".param tw0 = {tw0}"]
    if not drop_rload:
        params.append(f".param rload = {rload}")
    if nsw is not None:
        params.append(f".csparam nsw = {nsw}")
    deck = "\n".join(["* power measurement test", *params, toy, f".include {MEAS}", ".end", ""])
    return run_deck(deck)


class PowerTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH; the power tests cannot run")

    def check(self, pdbm, rload):
        _, v = run(pdbm=pdbm, rload=rload, tstop="1.5u", tw0="0.3u")
        want = expected(pdbm, float(rload.replace("k", "e3")))
        for name, value in want.items():
            self.assertIn(name, v)
            self.assertAlmostEqual(v[name], value, delta=0.01 + 0.002 * abs(value), msg=name)
        self.assertEqual(v["window_cycles"], 915)

    def test_known_answer(self):
        self.check(-10, "1k")

    def test_known_answer_other_load(self):
        # the core, load and clamp shares move the other way with a heavier load
        self.check(0, "3k")

    def test_known_answer_switches_with_channels(self):
        # nsw = 0: the switch networks are not probed apart and count with the channels
        _, v = run(pdbm=-10, rload="1k", tstop="1.5u", tw0="0.3u", nsw="0")
        want = expected(-10, 1e3)
        both = want["share_channel_pct"] + want["share_switch_pct"]
        self.assertAlmostEqual(v["share_channel_switch_pct"], both, delta=0.01 + 0.002 * both)
        self.assertAlmostEqual(v["share_pnp_pct"], want["share_pnp_pct"],
                               delta=0.01 + 0.002 * want["share_pnp_pct"])
        self.assertNotIn("share_switch_pct", v)
        self.assertNotIn("share_channel_pct", v)

    def test_missing_switch_count_fails(self):
        text, v = run(tstop="1.5u", tw0="0.3u", nsw=None)
        self.assertNotIn("share_load_pct", v)
        self.assertIn("nsw must be 0 or 7", text)

    def test_other_switch_count_fails(self):
        text, v = run(tstop="1.5u", tw0="0.3u", nsw="3")
        self.assertNotIn("share_load_pct", v)
        self.assertIn("nsw must be 0 or 7", text)

    def test_missing_probe_fails(self):
        text, v = run(drop_limiter_probe=True, tstop="1.5u", tw0="0.3u")
        self.assertNotIn("share_limiter_pct", v)
        self.assertNotIn("share_load_pct", v)
        self.assertRegex(text, r"(?i)error")

    def test_missing_pnp_probe_fails(self):
        text, v = run(drop_pnp_probe=True, tstop="1.5u", tw0="0.3u")
        self.assertNotIn("share_pnp_pct", v)
        self.assertRegex(text, r"(?i)error")

    def test_missing_load_fails(self):
        text, v = run(drop_rload=True, tstop="1.5u", tw0="0.3u")
        self.assertNotIn("share_load_pct", v)
        self.assertRegex(text, r"(?i)error")

    def test_window_past_the_run_fails(self):
        text, v = run(tstop="1u", tw0="0.3u")
        self.assertNotIn("share_load_pct", v)
        self.assertIn("window ends after the run", text)


if __name__ == "__main__":
    unittest.main()
