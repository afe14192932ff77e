"""Tests of the start-up measurement against envelopes with a known overshoot."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import startup  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
RUN = 53e-6
TARGET = 0.1


def start_wave(bumps=((0.15, 40e-6),), width=30e-6, stop=260e-6, ramp=0.0, freq=100e3):
    """A sine about 0.9 V whose envelope is TARGET times 1 plus a sum of bumps after run, each a
    size and the time after run where it peaks, plus a ramp per second after run. The ladder taps
    put vamp - vaml at twice the target."""
    time = np.arange(0, stop, 50e-9)
    age = np.clip(time - RUN, 0, None)
    envelope = np.ones_like(time)
    for size, peak in bumps:
        envelope += size * np.exp(-(((age - peak) / width) ** 2))
    envelope += ramp * age
    return {
        "time": time,
        "vi": 0.9 + TARGET * envelope * np.cos(2 * math.pi * freq * time),
        "vcm": np.full_like(time, 0.9),
        "vamp": np.full_like(time, 0.9 + TARGET),
        "vaml": np.full_like(time, 0.9 - TARGET),
        "run": np.where(time >= RUN, VDD, 0.0),
    }


def figures(wave):
    return dict(startup.measure(wave, VDD))


class Overshoot(unittest.TestCase):
    def test_known_overshoot(self):
        found = figures(start_wave())
        self.assertAlmostEqual(found["startup_overshoot_pct"], 15.0, delta=0.3)
        self.assertAlmostEqual(found["target_mv"], 100.0, delta=0.01)
        self.assertAlmostEqual(found["peak_us"], 40.0, delta=6.0)

    def test_target_follows_the_ladder_taps(self):
        # taps 5 mV further out put the target at 105 mV, 4.8% above the settled envelope
        wave = start_wave()
        wave["vamp"] = wave["vamp"] + 0.005
        wave["vaml"] = wave["vaml"] - 0.005
        found = figures(wave)
        self.assertAlmostEqual(found["target_mv"], 105.0, delta=0.01)
        self.assertAlmostEqual(found["startup_overshoot_pct"], 100 * (1.15 / 1.05 - 1), delta=0.3)

    def test_dip_reads_no_overshoot(self):
        found = figures(start_wave(bumps=((-0.3, 40e-6),)))
        self.assertEqual(found["startup_overshoot_pct"], 0.0)
        self.assertAlmostEqual(found["low_mv"], 70.0, delta=0.5)

    def test_larger_peak_wins_in_either_order(self):
        first = figures(start_wave(bumps=((0.18, 30e-6), (0.08, 120e-6))))
        second = figures(start_wave(bumps=((0.08, 30e-6), (0.18, 120e-6))))
        self.assertAlmostEqual(first["startup_overshoot_pct"], 18.0, delta=0.3)
        self.assertAlmostEqual(second["startup_overshoot_pct"], 18.0, delta=0.3)
        self.assertLess(first["peak_us"], 60.0)
        self.assertGreater(second["peak_us"], 100.0)

    def test_before_run_is_not_read(self):
        wave = start_wave()
        early = wave["time"] < RUN
        wave["vi"][early] = 0.9 + 1.5 * (wave["vi"][early] - 0.9)
        self.assertAlmostEqual(figures(wave)["startup_overshoot_pct"], 15.0, delta=0.3)

    def test_still_rising_below_the_target_fails(self):
        # a start from 70% that has reached only 85% of the target when the record ends
        wave = start_wave(bumps=(), ramp=0.0)
        age = np.clip(wave["time"] - RUN, 0, None)
        wave["vi"] = 0.9 + TARGET * (0.7 + 0.15 * age / age[-1]) * np.cos(2 * math.pi * 100e3 * wave["time"])
        with self.assertRaises(waves.MeasureError):
            figures(wave)

    def test_still_rising_above_the_target_fails(self):
        with self.assertRaises(waves.MeasureError):
            figures(start_wave(bumps=((0.06, 250e-6),), width=60e-6))

    def test_slow_fall_from_an_early_peak_reads_the_peak(self):
        # 18% at 45 us that decays to about 8% over the target by the end of the record
        found = figures(start_wave(bumps=((0.10, 45e-6), (0.08, 150e-6)), width=100e-6))
        self.assertGreater(found["end_error_pct"], 5.0)
        self.assertAlmostEqual(found["startup_overshoot_pct"], found["peak_mv"] / 1.0 - 100.0, delta=1e-6)
        self.assertLess(found["peak_us"], 150.0)

    def test_settled_wobble_at_the_end_passes(self):
        found = figures(start_wave(bumps=((0.15, 40e-6), (0.01, 250e-6)), width=30e-6))
        self.assertAlmostEqual(found["startup_overshoot_pct"], 15.0, delta=0.3)

    def test_run_never_rising_fails(self):
        wave = start_wave()
        wave["run"][:] = 0.0
        with self.assertRaises(waves.MeasureError):
            figures(wave)

    def test_too_short_a_record_fails(self):
        with self.assertRaises(waves.MeasureError):
            figures(start_wave(stop=RUN + 40e-6))


class Inputs(unittest.TestCase):
    SCRIPT = os.path.join(HERE, "..", "benches", "post", "startup.py")

    def run_post(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as handle:
            handle.write(text)
        try:
            return subprocess.run([sys.executable, self.SCRIPT, handle.name], capture_output=True, text=True)
        finally:
            os.unlink(handle.name)

    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, self.SCRIPT, "no_such_file.dat"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_column_fails(self):
        result = self.run_post("time v(vi) v(xdut.vcm) v(run)\n0 0.9 0.9 0\n1e-9 0.9 0.9 0\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no column vamp", result.stderr)

    def test_garbled_row_fails(self):
        result = self.run_post("time v(vi) v(xdut.vcm) v(xdut.vamp) v(xdut.vaml) v(run)\n0 0.9 0.9 1 0.8 0\n1e-9 0.9 x 1 0.8 0\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_written_record_reads_back(self):
        wave = start_wave()
        names = ["time", *startup.COLUMNS]
        lines = [" ".join(names)] + [" ".join(f"{wave[n][i]:.9e}" for n in names) for i in range(wave["time"].size)]
        result = self.run_post("\n".join(lines) + "\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        found = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(found["startup_overshoot_pct"]), 15.0, delta=0.3)


if __name__ == "__main__":
    unittest.main()
