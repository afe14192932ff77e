"""Tests of the waveform measurements against signals with known answers."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import system  # noqa: E402
import waves  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.8
FIRST_CHANGE = 250e-6


def sine(freq, amplitude, phase=0.0, span=200e-6, step=50e-9, third=0.0):
    time = np.arange(0, span, step)
    omega = 2 * math.pi * freq
    value = 0.9 + amplitude * np.cos(omega * time + phase) + third * np.cos(3 * omega * time)
    return time, value


def system_wave(first_bump=0.0, again_bump=0.0, code=26, fail=0, freq=100.4e3, lag=90.0,
                first_freq=95e3, second=0.0, third=0.0, start_code=32):
    """A synthetic system-bench record: enable, code 32 counted at first_freq, done, disable and
    re-enable, with envelope bumps and harmonics given as fractions of the fundamental."""
    step = 0.1e-6
    time = np.arange(0, 2.3e-3, step)
    en = np.where((time > 20e-6) & (time < 1.65e-3) | (time > 1.70e-3), VDD, 0.0)
    done = np.where((time > 1.06e-3) & (time < 1.65e-3), VDD, 0.0)
    run_first, run_again = 55e-6, 1.735e-3
    envelope = np.zeros_like(time)
    for start, bump in ((run_first, first_bump), (run_again, again_bump)):
        stop = 1.65e-3 if start == run_first else time[-1] + 1
        inside = (time >= start) & (time < stop)
        age = time[inside] - start
        envelope[inside] = 0.1 * (1 + bump * np.exp(-((age - 100e-6) / 40e-6) ** 2))
    first = time < FIRST_CHANGE
    phase = 2 * math.pi * np.where(first, first_freq * time, first_freq * FIRST_CHANGE + freq * (time - FIRST_CHANGE))
    wave = {
        "time": time,
        "vi": 0.9 + envelope * (np.cos(phase) + second * np.cos(2 * phase) + third * np.cos(3 * phase)),
        "vq": 0.9 + envelope * np.cos(phase - math.radians(lag)),
        "vcm": np.full_like(time, 0.9),
        "en": en,
        "done": done,
        "fail": np.full_like(time, VDD * fail),
        "idd": np.full_like(time, 40e-6),
    }
    for bit in range(6):
        wave[f"code{bit}"] = np.where(first, VDD * ((32 >> bit) & 1), VDD * ((code >> bit) & 1))
        # the disabled code, held until a few microseconds after en rises
        wave[f"code{bit}"] = np.where(time < 23e-6, VDD * ((start_code >> bit) & 1), wave[f"code{bit}"])
    return wave


def figures(wave):
    return dict(system.measure(wave, VDD))


class Harmonics(unittest.TestCase):
    def test_amplitude_and_thd(self):
        time, value = sine(100e3, 0.1, third=0.002)
        amplitudes, _ = waves.harmonics(time, value, 100e3)
        self.assertAlmostEqual(amplitudes[0], 0.1, delta=1e-5)
        self.assertAlmostEqual(waves.thd_percent(amplitudes), 2.0, delta=0.01)

    def test_half_amplitude_reads_half(self):
        time, value = sine(100e3, 0.05)
        amplitudes, _ = waves.harmonics(time, value, 100e3)
        self.assertAlmostEqual(amplitudes[0], 0.05, delta=1e-5)

    def test_lag_sign(self):
        time, lead = sine(100e3, 0.1)
        _, lag = sine(100e3, 0.1, phase=-math.pi / 2)
        _, lead_phase = waves.harmonics(time, lead, 100e3)
        _, lag_phase = waves.harmonics(time, lag, 100e3)
        self.assertAlmostEqual(waves.lag_degrees(lead_phase[0], lag_phase[0]), 90.0, delta=0.01)
        self.assertAlmostEqual(waves.lag_degrees(lag_phase[0], lead_phase[0]), -90.0, delta=0.01)

    def test_lag_wraps(self):
        self.assertAlmostEqual(waves.lag_degrees(math.radians(170), math.radians(-100)), -90.0)
        self.assertAlmostEqual(waves.lag_degrees(math.radians(-170), math.radians(100)), 90.0)


class Frequency(unittest.TestCase):
    def test_known_frequency(self):
        time, value = sine(98.7e3, 0.1)
        freq, first, last = waves.frequency(time, value)
        self.assertAlmostEqual(freq, 98.7e3, delta=5)
        self.assertLess(first, 11e-6)
        self.assertGreater(last, 189e-6)

    def test_double_frequency_reads_double(self):
        time, value = sine(197.4e3, 0.1)
        freq, _, _ = waves.frequency(time, value)
        self.assertAlmostEqual(freq, 197.4e3, delta=10)

    def test_flat_line_fails(self):
        time = np.arange(0, 1e-4, 1e-7)
        with self.assertRaises(waves.MeasureError):
            waves.frequency(time, np.full_like(time, 0.9))

    def test_rising_and_falling_edges_differ(self):
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
        self.assertEqual(list(waves.crossings(time, value, 0.5)), [0.5, 2.5])
        self.assertEqual(list(waves.crossings(time, value, 0.5, rising=False)), [1.5, 3.5])


class Settling(unittest.TestCase):
    def test_t90_and_overshoot(self):
        ends = np.arange(1, 41) * 10e-6
        amplitudes = np.concatenate([[0.045, 0.055, 0.065, 0.075, 0.085, 0.095, 0.11, 0.12], np.full(32, 0.1)])
        t90, overshoot, settled = waves.settling(ends, amplitudes, 0.0, 300e-6)
        self.assertAlmostEqual(settled, 0.1)
        self.assertAlmostEqual(overshoot, 20.0, delta=1e-6)
        self.assertAlmostEqual(t90, 60e-6, delta=1e-9)

    def test_dip_after_the_first_rise_counts(self):
        ends = np.arange(1, 41) * 10e-6
        amplitudes = np.concatenate([[0.095, 0.1, 0.07, 0.06, 0.08, 0.092, 0.088, 0.095], np.full(32, 0.1)])
        t90, overshoot, _ = waves.settling(ends, amplitudes, 0.0, 300e-6)
        self.assertAlmostEqual(t90, 80e-6, delta=1e-9)
        self.assertEqual(overshoot, 0.0)
        # the same dip in a later order of cycles moves t90 with it
        t90, _, _ = waves.settling(ends, np.roll(amplitudes, 3), 35e-6, 300e-6)
        self.assertAlmostEqual(t90, 75e-6, delta=1e-9)

    def test_never_settling_fails(self):
        ends = np.arange(1, 11) * 10e-6
        with self.assertRaises(waves.MeasureError):
            waves.settling(ends, np.full(10, 0.1), 0.0, 1.0)


class SystemFigures(unittest.TestCase):
    def test_clean_record(self):
        found = figures(system_wave())
        self.assertAlmostEqual(found["trim_done_us"], 1040.0, delta=0.2)
        self.assertAlmostEqual(found["freq_khz"], 100.4, delta=0.01)
        self.assertAlmostEqual(found["phase_deg"], 90.0, delta=0.05)
        self.assertAlmostEqual(found["amp_mv"], 100.0, delta=0.1)
        self.assertLess(found["thd_pct"], 0.05)
        self.assertAlmostEqual(found["idd_ua"], 40.0, delta=0.01)
        self.assertLess(found["env_overshoot_pct"], 0.1)
        self.assertLess(found["t90_us"], 60.0)
        self.assertEqual(found["trim_code"], 26)

    def test_phase_off_quadrature(self):
        self.assertAlmostEqual(figures(system_wave(lag=84.0))["phase_deg"], 84.0, delta=0.05)
        self.assertAlmostEqual(figures(system_wave(lag=-90.0))["phase_deg"], -90.0, delta=0.05)

    def test_worst_overshoot_in_both_orders(self):
        self.assertAlmostEqual(figures(system_wave(first_bump=0.3, again_bump=0.1))["env_overshoot_pct"], 30.0, delta=1.5)
        self.assertAlmostEqual(figures(system_wave(first_bump=0.1, again_bump=0.3))["env_overshoot_pct"], 30.0, delta=1.5)

    def test_code_out_of_range_gives_no_done_time(self):
        self.assertNotIn("trim_done_us", figures(system_wave(code=63)))
        self.assertNotIn("trim_done_us", figures(system_wave(code=0)))
        self.assertIn("trim_done_us", figures(system_wave(code=62)))

    def test_first_count_frequency(self):
        self.assertAlmostEqual(figures(system_wave())["f_first_count_khz"], 95.0, delta=0.1)
        self.assertAlmostEqual(figures(system_wave(first_freq=110e3))["f_first_count_khz"], 110.0, delta=0.1)

    def test_first_count_starts_where_the_code_reads_32(self):
        self.assertAlmostEqual(figures(system_wave(start_code=0))["f_first_count_khz"], 95.0, delta=0.1)
        self.assertAlmostEqual(figures(system_wave(start_code=0, first_freq=104e3))["f_first_count_khz"],
                               104.0, delta=0.1)

    def test_code_that_never_reads_32_fails(self):
        wave = system_wave(start_code=5)
        for bit in range(6):
            wave[f"code{bit}"] = np.full_like(wave["time"], VDD * ((5 >> bit) & 1))
        with self.assertRaises(waves.MeasureError):
            system.measure(wave, VDD)

    def test_code_that_never_leaves_32_fails(self):
        wave = system_wave(code=32)
        with self.assertRaises(waves.MeasureError):
            system.measure(wave, VDD)

    def test_second_and_third_harmonics_apart(self):
        found = figures(system_wave(second=0.02, third=0.005))
        self.assertAlmostEqual(found["h2_mv"], 2.0, delta=0.02)
        self.assertAlmostEqual(found["h3_mv"], 0.5, delta=0.02)
        found = figures(system_wave(second=0.005, third=0.02))
        self.assertAlmostEqual(found["h2_mv"], 0.5, delta=0.02)
        self.assertAlmostEqual(found["h3_mv"], 2.0, delta=0.02)
        self.assertAlmostEqual(found["thd_pct"], 100 * math.hypot(0.005, 0.02), delta=0.02)

    def test_fail_gives_no_done_time(self):
        self.assertNotIn("trim_done_us", figures(system_wave(fail=1)))

    def test_no_done_fails(self):
        wave = system_wave()
        wave["done"][:] = 0.0
        with self.assertRaises(waves.MeasureError):
            system.measure(wave, VDD)


class Inputs(unittest.TestCase):
    def run_post(self, path):
        script = os.path.join(HERE, "..", "benches", "post", "system.py")
        return subprocess.run([sys.executable, script, path], capture_output=True, text=True)

    def test_missing_file_fails(self):
        result = self.run_post(os.path.join(CASES, "no_such_file.dat"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_garbled_file_fails(self):
        result = self.run_post(os.path.join(CASES, "system_garbled.dat"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not numbers", result.stderr)

    def test_missing_column_fails(self):
        result = self.run_post(os.path.join(CASES, "system_no_vq.dat"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no column vq", result.stderr)

    def test_written_record_reads_back(self):
        wave = system_wave()
        names = ["time", *system.COLUMNS]
        with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, np.column_stack([wave[name] for name in names]), fmt="%.9e")
        try:
            result = self.run_post(handle.name)
        finally:
            os.unlink(handle.name)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("freq_khz = 100.4", result.stdout)


if __name__ == "__main__":
    unittest.main()
