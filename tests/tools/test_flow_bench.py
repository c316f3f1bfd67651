# ------------------------------------------------------------------------------
# test_flow_bench.py  tests of the flow bench's parsers and corner pick
# ------------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "tools"))

from flow_bench import (FlowError, cell_power, figures, power_groups,  # noqa: E402
                        read_report, route_violations, worse, worst_slacks)


def case(name):
    return read_report(CASES / name)


# ------------------------------------------------------------------------------
# Router's DRC report
# ------------------------------------------------------------------------------

class RouteViolationsTest(unittest.TestCase):
    def test_two_entries(self):
        self.assertEqual(route_violations(case("drc_two.rpt"), case("route_two.log")), 2)

    def test_clean_route(self):
        self.assertEqual(route_violations(case("drc_empty.rpt"), case("route_clean.log")), 0)

    def test_last_pass_counts(self):
        # An earlier pass of the log with 50 violations must not be read.
        with self.assertRaises(FlowError):
            route_violations(case("drc_two.rpt"), case("route_clean.log"))

    def test_empty_report_against_dirty_log(self):
        with self.assertRaises(FlowError):
            route_violations(case("drc_empty.rpt"), case("route_two.log"))

    def test_cut_log(self):
        with self.assertRaises(FlowError):
            route_violations(case("drc_empty.rpt"), case("route_cut.log"))

    def test_garbled_report(self):
        with self.assertRaises(FlowError):
            route_violations(case("drc_garbled.rpt"), case("route_clean.log"))

    def test_missing_report(self):
        with self.assertRaises(FlowError):
            case("drc_absent.rpt")


# ------------------------------------------------------------------------------
# Worst slacks
# ------------------------------------------------------------------------------

class WorstSlackTest(unittest.TestCase):
    def test_met(self):
        setup, hold = worst_slacks(case("sta_met.rpt"))
        self.assertAlmostEqual(setup, 77.2281, places=6)
        self.assertAlmostEqual(hold, 0.2913, places=6)

    def test_negative_hold_keeps_its_sign(self):
        setup, hold = worst_slacks(case("sta_hold_missed.rpt"))
        self.assertAlmostEqual(setup, 78.846, places=6)
        self.assertAlmostEqual(hold, -0.035, places=6)

    def test_missing_hold_line(self):
        with self.assertRaises(FlowError):
            worst_slacks(case("sta_no_hold.rpt"))

    def test_unconstrained(self):
        with self.assertRaises(FlowError):
            worst_slacks(case("sta_unconstrained.rpt"))

    def test_missing_report(self):
        with self.assertRaises(FlowError):
            case("sta_absent.rpt")


# ------------------------------------------------------------------------------
# Power report
# ------------------------------------------------------------------------------

class PowerTest(unittest.TestCase):
    def test_groups(self):
        groups = power_groups(case("power.rpt"))
        self.assertAlmostEqual(groups["Total"] * 1e6, 27.712, places=6)
        self.assertAlmostEqual(groups["Clock"] * 1e6, 8.7593, places=6)
        self.assertAlmostEqual(groups["Sequential"] * 1e6, 15.134, places=6)

    def test_cut_report(self):
        with self.assertRaises(FlowError):
            power_groups(case("power_cut.rpt"))

    def test_no_unit(self):
        text = case("power.rpt").replace("(Watts)", "")
        with self.assertRaises(FlowError):
            power_groups(text)

    def test_total_must_add_up(self):
        text = case("power.rpt").replace("2.7712e-05 100.0%", "5.5424e-05 100.0%")
        with self.assertRaises(FlowError):
            power_groups(text)

    def test_missing_report(self):
        with self.assertRaises(FlowError):
            case("power_absent.rpt")


# ------------------------------------------------------------------------------
# Power by cell
# ------------------------------------------------------------------------------

class CellPowerTest(unittest.TestCase):
    def test_groups(self):
        groups = cell_power(case("power_cells.rpt"))
        self.assertEqual(groups["phase"][0], 2)
        self.assertAlmostEqual(groups["phase"][1] * 1e6, 1.252, places=9)
        self.assertEqual(groups["clkbuf"][0], 2)
        self.assertAlmostEqual(groups["clkbuf"][1] * 1e9, 70.0, places=6)
        self.assertEqual(groups["logic"][0], 2)
        self.assertAlmostEqual(groups["logic"][1] * 1e9, 8.0, places=6)
        self.assertEqual(groups["FILLER"], (1, 0.0))

    def test_row_must_add_up(self):
        text = case("power_cells.rpt").replace("7.010000000e-07 phase", "1.402000000e-06 phase")
        with self.assertRaises(FlowError):
            cell_power(text)

    def test_garbled_row(self):
        text = case("power_cells.rpt").replace("5.510000000e-07 phase", "5.51e-07x phase")
        with self.assertRaises(FlowError):
            cell_power(text)

    def test_no_cell(self):
        text = "\n".join(case("power_cells.rpt").splitlines()[:3])
        with self.assertRaises(FlowError):
            cell_power(text)

    def test_missing_report(self):
        with self.assertRaises(FlowError):
            case("power_cells_absent.rpt")


# ------------------------------------------------------------------------------
# Cell counts
# ------------------------------------------------------------------------------

class FiguresTest(unittest.TestCase):
    def test_counts(self):
        values = figures(case("cells.txt"))
        self.assertEqual(values["cells"], 612)
        self.assertEqual(values["registers"], 84)
        self.assertAlmostEqual(values["cell_area_um2"], 9843.2)

    def test_garbled_line(self):
        with self.assertRaises(FlowError):
            figures("cells = 612\nregisters: 84\n")

    def test_repeated_name(self):
        with self.assertRaises(FlowError):
            figures("cells = 612\ncells = 611\n")


# ------------------------------------------------------------------------------
# Worse of two corners
# ------------------------------------------------------------------------------

class WorseTest(unittest.TestCase):
    def test_slow_worse(self):
        self.assertEqual(worse({"slow": 0.12, "fast": 0.29}), ("slow", 0.12))

    def test_fast_worse(self):
        self.assertEqual(worse({"slow": 0.29, "fast": 0.12}), ("fast", 0.12))

    def test_negative_beats_positive(self):
        self.assertEqual(worse({"slow": 0.05, "fast": -0.05}), ("fast", -0.05))
        self.assertEqual(worse({"slow": -0.05, "fast": 0.05}), ("slow", -0.05))

    def test_no_corner(self):
        with self.assertRaises(FlowError):
            worse({})

    def test_not_a_number(self):
        with self.assertRaises(FlowError):
            worse({"slow": float("nan"), "fast": 0.1})


if __name__ == "__main__":
    unittest.main()
