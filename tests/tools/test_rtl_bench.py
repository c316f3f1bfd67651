# ------------------------------------------------------------------------------
# test_rtl_bench.py  figures of the controller's bench from its logs
# ------------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import rtl_bench as rb  # noqa: E402

FINISH = "benches/rtl/x_tb.sv:600: $finish called at 569711000 (1ps)\n"


def model_log(checks, failed, finish=True):
    text = "model: loaded params_tt.txt\npass 0.551 us: reset\n"
    text += f"model bench: {checks} checks, {failed} failed\n"
    return text + (FINISH if finish else "")


def reset_log(checks, failed, unknowns, looks=2414, finish=True):
    text = "model: loaded params_tt.txt\n"
    text += f"reset test: {checks} checks, {failed} failed, {unknowns} unknown outputs in {looks} looks\n"
    return text + (FINISH if finish else "")


class Figures(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(rb.figures(model_log(58, 0), reset_log(16, 0, 0)), (0, 0))
        self.assertEqual(rb.figures(model_log(58, 3), reset_log(16, 1, 7)), (4, 7))

    def test_each_bench_counts_in_both_orders(self):
        self.assertEqual(rb.figures(model_log(58, 5), reset_log(16, 0, 2)), (5, 2))
        self.assertEqual(rb.figures(model_log(58, 0), reset_log(16, 5, 0)), (5, 0))

    def test_unfinished_run_fails(self):
        with self.assertRaises(rb.BenchError):
            rb.figures(model_log(58, 0, finish=False), reset_log(16, 0, 0))
        with self.assertRaises(rb.BenchError):
            rb.figures(model_log(58, 0), reset_log(16, 0, 0, finish=False))

    def test_fatal_or_time_out_fails(self):
        with self.assertRaises(rb.BenchError):
            rb.figures("bench: time-out, 3000 us of simulated time\n" + model_log(58, 0), reset_log(16, 0, 0))
        with self.assertRaises(rb.BenchError):
            rb.figures(model_log(58, 0), "FATAL: x.sv:5: model: parameter file\n" + reset_log(16, 0, 0))

    def test_missing_garbled_or_doubled_summary_fails(self):
        with self.assertRaises(rb.BenchError):
            rb.figures(FINISH, reset_log(16, 0, 0))
        with self.assertRaises(rb.BenchError):
            rb.figures(model_log(58, 0).replace("0 failed", "none failed"), reset_log(16, 0, 0))
        with self.assertRaises(rb.BenchError):
            rb.figures(model_log(58, 0) + model_log(58, 0), reset_log(16, 0, 0))
        with self.assertRaises(rb.BenchError):
            rb.figures(model_log(58, 0), reset_log(16, 0, 0).replace(" unknown outputs", ""))
        with self.assertRaises(rb.BenchError):
            rb.figures(model_log(0, 0), reset_log(16, 0, 0))
        with self.assertRaises(rb.BenchError):
            rb.figures(model_log(58, 0), reset_log(16, 0, 0, looks=0))
        with self.assertRaises(rb.BenchError):
            rb.figures(model_log(58, 0), "")


if __name__ == "__main__":
    unittest.main()
