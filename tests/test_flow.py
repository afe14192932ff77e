"""Tests of the trim logic flow's report readers."""

import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "flow"))
import trim_flow  # noqa: E402
from trim_flow import ReportError  # noqa: E402


def case(name):
    return trim_flow.read(CASES / name)


class RoutingDrc(unittest.TestCase):
    def test_three_entries(self):
        self.assertEqual(trim_flow.count_drc(case("flow_drc_three.rpt")), 3)

    def test_clean_report_is_empty(self):
        self.assertEqual(trim_flow.count_drc(case("flow_drc_clean.rpt")), 0)

    def test_entry_without_box_fails(self):
        with self.assertRaises(ReportError):
            trim_flow.count_drc(case("flow_drc_no_box.rpt"))

    def test_cut_report_fails(self):
        with self.assertRaises(ReportError):
            trim_flow.count_drc(case("flow_drc_cut.rpt"))


class Antenna(unittest.TestCase):
    def test_violated_nets_counted_once(self):
        self.assertEqual(trim_flow.count_antenna(case("flow_antenna_two.log")), 2)

    def test_clean_report_is_empty(self):
        self.assertEqual(trim_flow.count_antenna(case("flow_antenna_clean.log")), 0)

    def test_garbled_report_fails(self):
        with self.assertRaises(ReportError):
            trim_flow.count_antenna(case("flow_antenna_garbled.log"))


class RoutedViolations(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.reports, self.logs = self.folder / "reports", self.folder / "logs"
        self.reports.mkdir()
        self.logs.mkdir()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def place(self, drc, antenna, metrics):
        for name, target in ((drc, self.reports / "5_route_drc.rpt"), (antenna, self.reports / "drt_antennas.log"),
                             (metrics, self.logs / "5_2_route.json")):
            if name:
                shutil.copy(CASES / name, target)

    def test_sum_of_both_reports(self):
        self.place("flow_drc_three.rpt", "flow_antenna_two.log", "flow_route_metrics.json")
        self.assertEqual(trim_flow.routed_violations(self.reports, self.logs), 5)

    def test_clean_routing(self):
        self.place("flow_drc_clean.rpt", "flow_antenna_clean.log", "flow_route_metrics_clean.json")
        self.assertEqual(trim_flow.routed_violations(self.reports, self.logs), 0)

    def test_reports_against_metrics(self):
        self.place("flow_drc_three.rpt", "flow_antenna_two.log", "flow_route_metrics_disagree.json")
        with self.assertRaises(ReportError):
            trim_flow.routed_violations(self.reports, self.logs)

    def test_empty_reports_against_metrics(self):
        self.place("flow_drc_clean.rpt", "flow_antenna_clean.log", "flow_route_metrics.json")
        with self.assertRaises(ReportError):
            trim_flow.routed_violations(self.reports, self.logs)

    def test_missing_antenna_report(self):
        self.place("flow_drc_three.rpt", None, "flow_route_metrics.json")
        with self.assertRaises(ReportError):
            trim_flow.routed_violations(self.reports, self.logs)

    def test_missing_metrics(self):
        self.place("flow_drc_three.rpt", "flow_antenna_two.log", None)
        with self.assertRaises(ReportError):
            trim_flow.routed_violations(self.reports, self.logs)

    def test_garbled_metrics(self):
        self.place("flow_drc_three.rpt", "flow_antenna_two.log", "flow_route_metrics.json")
        (self.logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 3,')
        with self.assertRaises(ReportError):
            trim_flow.routed_violations(self.reports, self.logs)


class Derate(unittest.TestCase):
    def test_write_sdc_output(self):
        self.assertAlmostEqual(trim_flow.derate_pct(case("flow_applied.sdc")), 5.0, places=6)

    def test_least_early(self):
        self.assertAlmostEqual(trim_flow.derate_pct(case("flow_derate_early_least.sdc")), 3.0, places=6)

    def test_least_late(self):
        self.assertAlmostEqual(trim_flow.derate_pct(case("flow_derate_late_least.sdc")), 3.0, places=6)

    def test_data_paths_left_out(self):
        self.assertEqual(trim_flow.derate_pct(case("flow_derate_clock_only.sdc")), 0.0)

    def test_instance_below_global(self):
        self.assertAlmostEqual(trim_flow.derate_pct(case("flow_derate_instance.sdc")), 1.0, places=6)

    def test_no_derate(self):
        self.assertEqual(trim_flow.derate_pct(case("flow_derate_none.sdc")), 0.0)

    def test_garbled_line_fails(self):
        with self.assertRaises(ReportError):
            trim_flow.derate_pct(case("flow_derate_garbled.sdc"))

    def test_missing_readback_fails(self):
        with self.assertRaises(ReportError):
            trim_flow.read(CASES / "flow_no_such.sdc")

    def test_least_of_two_corners(self):
        for slow, fast in ((5.0, 3.0), (3.0, 5.0)):
            figures = {"slow": {"derate": slow}, "fast": {"derate": fast}}
            self.assertEqual(trim_flow.least_derate(figures), 3.0)


class Slack(unittest.TestCase):
    def test_setup_positive(self):
        self.assertEqual(trim_flow.worst_slack(case("flow_setup_positive.rpt"), "max"), 16.8969)

    def test_setup_negative(self):
        self.assertEqual(trim_flow.worst_slack(case("flow_setup_negative.rpt"), "max"), -0.421)

    def test_hold_positive(self):
        self.assertEqual(trim_flow.worst_slack(case("flow_hold_positive.rpt"), "min"), 0.1223)

    def test_hold_negative(self):
        self.assertEqual(trim_flow.worst_slack(case("flow_hold_negative.rpt"), "min"), -0.037)

    def test_hold_report_is_not_setup(self):
        with self.assertRaises(ReportError):
            trim_flow.worst_slack(case("flow_hold_positive.rpt"), "max")

    def test_unconstrained_fails(self):
        with self.assertRaises(ReportError):
            trim_flow.worst_slack(case("flow_setup_unconstrained.rpt"), "max")

    def test_two_figures_fail(self):
        with self.assertRaises(ReportError):
            trim_flow.worst_slack(case("flow_setup_twice.rpt"), "max")

    def test_empty_report_fails(self):
        with self.assertRaises(ReportError):
            trim_flow.worst_slack("", "max")


class Constraints(unittest.TestCase):
    def test_unconstrained_endpoints_fail(self):
        with self.assertRaises(ReportError):
            trim_flow.clean_setup(case("flow_check_setup_unconstrained.rpt"))

    def test_clean_setup_passes(self):
        trim_flow.clean_setup("")


if __name__ == "__main__":
    unittest.main()
