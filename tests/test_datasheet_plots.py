"""Tests of the datasheet plot script's readers"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import datasheet_plots  # noqa: E402

TABLE = """# Crossings

## range

| figure | cold | hot |
|---|---|---|
| f_code0_khz | 70.5 | 58.6 |

## system

| figure | cold | hot |
|---|---|---|
| amp_mv | 89.07 | failed |
| thd_pct | 0.2237 | - |
"""


class CrossingTable(unittest.TestCase):
    def test_reads_its_own_section(self):
        print("datasheet: crossing table")
        table = datasheet_plots.crossing_table(TABLE, "system")
        self.assertEqual(table["amp_mv"], {"cold": 89.07, "hot": None})
        self.assertIsNone(table["thd_pct"]["hot"])
        self.assertAlmostEqual(datasheet_plots.crossing_table(TABLE, "range")["f_code0_khz"]["hot"], 58.6)

    def test_missing_section_fails(self):
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.crossing_table(TABLE, "model")

    def test_garbled_cell_fails(self):
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.crossing_table(TABLE.replace("89.07", "89,07 mV"), "system")

    def test_short_row_fails(self):
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.crossing_table(TABLE.replace("| 0.2237 | - |", "| 0.2237 |"), "system")


class ModelCurve(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_64_codes(self):
        print("datasheet: model curve")
        path = self.write("code,dac_current_ua,frequency_khz\n" + "".join(f"{code},1.0,{70 + code * 0.8}\n" for code in range(64)))
        codes, freq = datasheet_plots.model_curve(path)
        self.assertEqual(codes[-1], 63)
        self.assertAlmostEqual(freq[32], 95.6)

    def test_missing_code_fails(self):
        path = self.write("code,dac_current_ua,frequency_khz\n" + "".join(f"{code},1.0,{70 + code}\n" for code in range(63)))
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.model_curve(path)

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.model_curve("/nonexistent/frequency.csv")


if __name__ == "__main__":
    unittest.main()
