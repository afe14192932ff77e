"""Tests of the fast-sample record's reading and of its section in doc/crossings.md."""

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import fast_samples  # noqa: E402


class ReadFigures(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = pathlib.Path(folder) / "post.log"
        path.write_text(text)
        return path

    def test_known_figures(self):
        path = self.write("system: measured\nthd_pct = 0.34\nfreq_khz = 98.97\n")
        self.assertEqual(fast_samples.read_figures(path), {"thd_pct": 0.34, "freq_khz": 98.97})

    def test_missing_file_fails(self):
        with self.assertRaises(fast_samples.SampleError):
            fast_samples.read_figures(pathlib.Path(tempfile.mkdtemp()) / "post.log")

    def test_garbled_value_fails(self):
        with self.assertRaises(fast_samples.SampleError):
            fast_samples.read_figures(self.write("thd_pct = 0.3x4\n"))

    def test_no_figures_fails(self):
        with self.assertRaises(fast_samples.SampleError):
            fast_samples.read_figures(self.write("Traceback: the post crashed\n"))


class Section(unittest.TestCase):
    RUNS = {"fast": {"thd_pct": 0.34}, "fast_sample_1": {"thd_pct": 0.9}, "fast_sample_2": {"thd_pct": 0.2},
            "fast_sample_3": None}

    def test_added_at_the_end(self):
        text = fast_samples.replace_section("# Crossings\n\nbody\n", "## S\n\nnew\n")
        self.assertEqual(text, "# Crossings\n\nbody\n\n## S\n\nnew\n")

    def test_replaces_the_old_section(self):
        old = f"# Crossings\n\nbody\n\n{fast_samples.HEADING}\n\nold table\n"
        text = fast_samples.replace_section(old, f"{fast_samples.HEADING}\n\nnew table\n")
        self.assertEqual(text.count(fast_samples.HEADING), 1)
        self.assertIn("new table", text)
        self.assertNotIn("old table", text)
        self.assertIn("body", text)

    def test_split_keeps_the_section_whole(self):
        old = f"# Crossings\n\nbody\n\n{fast_samples.HEADING}\n\nold table\n"
        self.assertEqual(fast_samples.split_section(old), ("# Crossings\n\nbody\n", f"{fast_samples.HEADING}\n\nold table\n"))
        self.assertEqual(fast_samples.split_section("# Crossings\n"), ("# Crossings\n", ""))

    def test_range_and_failed_run(self):
        text = fast_samples.section(self.RUNS, "abc1234", "2026-12-27 00:00 UTC")
        # the nominal fast run is not a sample: the range is over samples 1 and 2 only, least first
        self.assertIn("0.2 to 0.9%", text)
        self.assertIn("| fast_sample_3 | failed |", text)

    def test_range_in_either_order(self):
        runs = {"fast_sample_1": {"thd_pct": 0.2}, "fast_sample_2": {"thd_pct": 0.9}}
        self.assertIn("0.2 to 0.9%", fast_samples.section(runs, "abc1234", "now"))


if __name__ == "__main__":
    unittest.main()
