"""Tests of the logic bench's reading of testbench output."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import run_logic  # noqa: E402

CASES = os.path.join(HERE, "cases")
ENDS = "typical chip search with keep after power-up ends at the best code or its neighbour"
SETTLES = "typical chip search with keep after power-up settles within 2% of 100 kHz"
PRESET = "low-end chip run falls with en during the preset"


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class TestRunLogic(unittest.TestCase):

    def test_clean_run(self):
        listed, unlisted, unknown = run_logic.judge(case("logic_trim_pass.log"), case("logic_reset_pass.log"), {})
        self.assertEqual((listed, unlisted, unknown), ([], [], 0))

    def test_failed_checks_in_order(self):
        names = run_logic.failed_checks(case("logic_trim_fail.log"))
        self.assertEqual(names, [ENDS, SETTLES, PRESET])

    def test_listed_miss_split(self):
        known = {run_logic.key(PRESET): "a reason"}
        listed, unlisted, _ = run_logic.judge(case("logic_trim_fail.log"), case("logic_reset_pass.log"), known)
        self.assertEqual(listed, [PRESET])
        self.assertEqual(unlisted, [ENDS, SETTLES])

    def test_unknown_outputs(self):
        _, _, unknown = run_logic.judge(case("logic_trim_pass.log"), case("logic_reset_unknown.log"), {})
        self.assertEqual(unknown, 2)

    def test_figures_not_swapped(self):
        text = case("logic_trim_fail.log")
        self.assertEqual(run_logic.figure(text, "failures"), 3)
        self.assertEqual(run_logic.figure(text, "checks"), 5)

    def test_miscount_fails(self):
        with self.assertRaises(run_logic.BenchError):
            run_logic.failed_checks(case("logic_trim_miscount.log"))

    def test_truncated_output_fails(self):
        with self.assertRaises(run_logic.BenchError):
            run_logic.failed_checks(case("logic_trim_truncated.log"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(run_logic.BenchError):
            run_logic.failed_checks(case("logic_trim_garbled.log"))

    def test_fail_line_without_detail_fails(self):
        with self.assertRaises(run_logic.BenchError):
            run_logic.failed_checks(case("logic_trim_no_detail.log"))

    def test_missing_reset_figure_fails(self):
        with self.assertRaises(run_logic.BenchError):
            run_logic.judge(case("logic_trim_pass.log"), case("logic_trim_pass.log"), {})

    def test_repeated_figure_fails(self):
        text = case("logic_reset_pass.log") + case("logic_reset_unknown.log")
        with self.assertRaises(run_logic.BenchError):
            run_logic.figure(text, "reset_unknown_outputs")


if __name__ == "__main__":
    unittest.main()
