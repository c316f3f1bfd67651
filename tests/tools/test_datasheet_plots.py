# ------------------------------------------------------------------------------
# test_datasheet_plots.py  datasheet plot records and model runs
# ------------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots as dp  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
FAKE_MODEL = CASES / "fake_model.py"


class Figures(unittest.TestCase):

    def test_whole_log(self):
        found = dp.figures((CASES / "whole_log_toy.log").read_text(), list(dp.WHOLE_RECORD))
        self.assertEqual(found, {"t_pgood_us": 7.05, "kept_steps": 1.0, "probe_err_pct": 1.8})

    def test_model_log(self):
        found = dp.figures((CASES / "model_forced_toy.log").read_text(),
                           ["model_vout_v", "model_vp_v", "model_pload_uw"])
        self.assertEqual(found, {"model_vout_v": 1.428, "model_vp_v": 0.903, "model_pload_uw": 2.0392})

    def test_missing(self):
        text = (CASES / "whole_log_toy.log").read_text().replace("kept_steps", "kept")
        with self.assertRaises(dp.DatasheetError):
            dp.figures(text, ["kept_steps"])

    def test_garbled(self):
        for value in ("7.0.5", "abc", "nan", ""):
            with self.assertRaises(dp.DatasheetError):
                dp.figures(f"t_pgood_us = {value}\n", ["t_pgood_us"])


class WholeTrace(unittest.TestCase):

    def test_known(self):
        time_us, vout, pgood, series = dp.read_whole_trace(CASES / "whole_trace_toy.txt")
        self.assertEqual(len(time_us), 9)
        self.assertAlmostEqual(time_us[3], 6.0)
        self.assertAlmostEqual(vout[4], 1.80)
        self.assertEqual(pgood[4], 1.2)
        self.assertEqual(series[5], 2.4)

    def test_first_rise(self):
        time_us, _, pgood, _ = dp.read_whole_trace(CASES / "whole_trace_toy.txt")
        self.assertAlmostEqual(dp.first_rise_us(time_us, pgood, 0.6), 6.5)
        self.assertIsNone(dp.first_rise_us([0.0, 1.0], [1.2, 0.0], 0.6))

    def test_grouping(self):
        _, _, _, series = dp.read_whole_trace(CASES / "whole_trace_toy.txt")
        self.assertEqual(dp.grouping(series, 1.2), [0, 0, 0, 1, 1, 2, 3, 0, 1])
        with self.assertRaises(dp.DatasheetError):
            dp.grouping(series, 0.0)

    def test_missing(self):
        with self.assertRaises(dp.DatasheetError):
            dp.read_whole_trace(CASES / "no_such_trace.txt")

    def test_garbled(self):
        lines = (CASES / "whole_trace_toy.txt").read_text().splitlines()
        cases = {
            "columns": lines[:3] + [" ".join(lines[3].split()[:5])] + lines[4:],
            "text": lines[:3] + [lines[3].replace("1.60000000e+00", "1.6O")] + lines[4:],
            "times": lines[:3] + [lines[3].replace("6.00000000e-06   1.20", "6.10000000e-06   1.20")] + lines[4:],
            "order": [lines[1], lines[0]] + lines[2:],
            "empty": [],
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, body in cases.items():
                path = Path(folder) / f"{name}.txt"
                path.write_text("\n".join(body) + "\n")
                with self.subTest(name), self.assertRaises(dp.DatasheetError):
                    dp.read_whole_trace(path)


class Comparison(unittest.TestCase):

    def test_equal(self):
        self.assertEqual(dp.whole_differences(dict(dp.WHOLE_RECORD)), [])

    def test_both_directions(self):
        for t_pgood in (6.85, 7.25):
            found = dict(dp.WHOLE_RECORD, t_pgood_us=t_pgood)
            self.assertEqual(dp.whole_differences(found), [("t_pgood_us", t_pgood, 7.05)])
        for kept in (0.0, 2.0):
            found = dict(dp.WHOLE_RECORD, kept_steps=kept)
            self.assertEqual([d[0] for d in dp.whole_differences(found)], ["kept_steps"])


class Efficiency(unittest.TestCase):

    def test_known(self):
        self.assertAlmostEqual(dp.efficiency_pct(61.66, -5.0), 19.498, places=2)
        self.assertAlmostEqual(dp.efficiency_pct(1.0, -10.0), 1.0)
        self.assertAlmostEqual(dp.efficiency_pct(10.0, 0.0), 1.0)


class ModelPoint(unittest.TestCase):

    def test_retry_doubles(self):
        with tempfile.TemporaryDirectory() as folder:
            found = dp.model_point("params.txt", folder, 2, -10.0, 1e6, 200.0, binary=FAKE_MODEL)
        self.assertEqual(found["tend_us"], 400.0)
        self.assertAlmostEqual(found["model_vout_v"], 1.0)

    def test_never_settled(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(dp.DatasheetError):
                dp.model_point("params.txt", folder, 0, -10.0, 1e6, 50.0, binary=FAKE_MODEL)

    def test_missing_binary(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(dp.DatasheetError):
                dp.model_point("params.txt", folder, 0, -10.0, 1e6, 400.0,
                               binary=CASES / "no_such_model")


if __name__ == "__main__":
    unittest.main()
