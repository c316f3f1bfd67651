# ------------------------------------------------------------------------------
# test_overhead_meas.py  tests of the overhead bench's measurement
# ------------------------------------------------------------------------------
# Each test runs ngspice on tests/cases/overhead_meas_toy.spice, resistors and
# one current pulse behind the bench's sense sources, through the same
# overhead_meas.spice that benches/overhead.sp includes, and reads what it prints.
import shutil
import unittest
from pathlib import Path

from ngspice_deck import run_toy

ROOT = Path(__file__).resolve().parents[2]
TOY = ROOT / "tests/cases/overhead_meas_toy.spice"
MEAS = ROOT / "benches/common/overhead_meas.spice"

WINDOWS = {"tstat": 1.0e-6, "tprb": 2.6e-6, "tend": 4.2e-6, "tprobe": 837e-6,
           "vsettled": 2.2, "vbsettled": 2.9, "vband": 0.15}
LOADS = {"vo": 2.2, "rse": 10e6, "rsh": 20e6, "rd": 5e6, "ip": 100e-6, "tw": 0.5e-6,
         "tpulse": 2.8e-6}


def run(drop=(), tstop=None, **overrides):
    """Run the toy through the measurement and return (printed text, figures)."""
    windows = {**WINDOWS, **{k: v for k, v in overrides.items() if k in WINDOWS}}
    loads = {**LOADS, **{k: v for k, v in overrides.items() if k in LOADS}}
    return run_toy("overhead measurement test", TOY.read_text(), {**windows, **loads}, windows,
                   "5n", tstop or windows["tend"], MEAS, drop=drop)


def expected(vo=LOADS["vo"], rse=LOADS["rse"], rsh=LOADS["rsh"], rd=LOADS["rd"],
             ip=LOADS["ip"], tw=LOADS["tw"], tprobe=WINDOWS["tprobe"]):
    """Static power (W), probe energy (J) and mean power (W) of the toy, by hand."""
    vb = vo + 0.7
    static = vo ** 2 / rse + vb ** 2 / rsh + 1.2 ** 2 / rd * (1 + 1 / 2 + 1 / 4)
    probe = vb * ip * tw
    return static, probe, static + probe / tprobe


class OverheadMeasTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH; the overhead measurement tests cannot run")

    def assertFails(self, text, values, message):
        for name in ("analog_uw", "static_uw", "probe_pj"):
            self.assertNotIn(name, values)
        self.assertIn(message, text)

    def test_known_answer(self):
        # 1.41 uW static and 145 pJ a probe, 1.58 uW on average
        _, v = run()
        static, probe, mean = expected()
        self.assertAlmostEqual(v["vout_mean"], 2.2, delta=1e-4)
        self.assertAlmostEqual(v["vboost_mean"], 2.9, delta=1e-4)
        self.assertAlmostEqual(v["static_uw"], static * 1e6, delta=0.002)
        self.assertAlmostEqual(v["probe_pj"], probe * 1e12, delta=0.5)
        self.assertAlmostEqual(v["analog_uw"], mean * 1e6, delta=0.002)

    def test_static_by_supply(self):
        # 0.484 uW from Vout, 0.4205 uW from vboost and 0.504 uW from the logic rail
        _, v = run()
        self.assertAlmostEqual(v["static_vout_uw"], 2.2 ** 2 / 10e6 * 1e6, delta=0.001)
        self.assertAlmostEqual(v["static_vboost_uw"], 2.9 ** 2 / 20e6 * 1e6, delta=0.001)
        self.assertAlmostEqual(v["static_rail_uw"], 1.2 ** 2 / 5e6 * 1.75 * 1e6, delta=0.001)
        _, v = run(rse=20e6, rsh=10e6)
        self.assertAlmostEqual(v["static_vout_uw"], 2.2 ** 2 / 20e6 * 1e6, delta=0.001)
        self.assertAlmostEqual(v["static_vboost_uw"], 2.9 ** 2 / 10e6 * 1e6, delta=0.001)

    def test_probe_rate(self):
        # halving the probe period doubles the probe's share and leaves the static part
        _, v = run(tprobe=418.5e-6, ip=1e-3)
        static, probe, mean = expected(ip=1e-3, tprobe=418.5e-6)
        self.assertAlmostEqual(v["static_uw"], static * 1e6, delta=0.002)
        self.assertAlmostEqual(v["analog_uw"], mean * 1e6, delta=0.01)
        self.assertGreater(v["analog_uw"] - v["static_uw"], 2 * 0.95 * probe / 837e-6 * 1e6)

    def test_pulse_in_static_window_counts_as_static(self):
        # the same pulse moved into the static window raises the static power by its
        # energy over 1.6 us, and the probe's energy above static turns negative
        _, v = run(tpulse=1.5e-6)
        static, probe, _ = expected()
        self.assertAlmostEqual(v["static_uw"], (static + probe / 1.6e-6) * 1e6, delta=0.5)
        self.assertAlmostEqual(v["probe_pj"], -probe * 1e12, delta=1.0)

    def test_vout_off_its_level_fails(self):
        text, v = run(vo=2.0, vsettled=2.2, vbsettled=2.7)
        self.assertFails(text, v, "Vout not settled")
        text, v = run(vo=2.4, vsettled=2.2, vbsettled=3.1)
        self.assertFails(text, v, "Vout not settled")
        _, v = run(vo=2.1, vsettled=2.2, vbsettled=2.8)
        self.assertIn("analog_uw", v)

    def test_vboost_off_its_level_fails(self):
        text, v = run(vbsettled=2.7)
        self.assertFails(text, v, "vboost not settled")
        text, v = run(vbsettled=3.1)
        self.assertFails(text, v, "vboost not settled")

    def test_vout_below_floor_fails(self):
        text, v = run(vo=1.45, vsettled=1.5, vbsettled=2.15)
        self.assertFails(text, v, "Vout not settled")

    def test_vout_at_lowest_clamp_knee_passes(self):
        # 1.75 V, where 0 dBm in 8x1 settles at ff_pwcs, is above the floor
        _, v = run(vo=1.75, vsettled=1.75, vbsettled=2.45)
        static, _, _ = expected(vo=1.75)
        self.assertAlmostEqual(v["vout_mean"], 1.75, delta=1e-4)
        self.assertAlmostEqual(v["static_uw"], static * 1e6, delta=0.002)

    def test_missing_supply_fails(self):
        for name in ("Vib_sh", "Vid_st", "Vio_se", "Vvbst"):
            text, v = run(drop=[name])
            self.assertFails(text, v, "overhead measure failed")

    def test_windows_out_of_order_fail(self):
        text, v = run(tprb=0.9e-6)
        self.assertFails(text, v, "windows out of order")
        text, v = run(tprobe=1e-6)
        self.assertFails(text, v, "windows out of order")

    def test_short_run_fails(self):
        text, v = run(tstop=4.0e-6)
        self.assertFails(text, v, "before the probe window ended")


if __name__ == "__main__":
    unittest.main()
