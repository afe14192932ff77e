"""Tests of the amplitude step measurement against envelopes with a known damping."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import amp_step  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
KICK = 500e-6


def step_wave(zeta, size=-0.1, natural=2e3, freq=100e3, hold=10e-6, flat=False):
    """A 100 mV sine whose envelope is knocked by size at KICK, held there for one period (the
    peak detector samples once a period), and brought back by a type-2 loop:
    e(t) = size (p1 exp(p1 t) - p2 exp(p2 t)) / (p1 - p2), poles of s^2 + 2 zeta wn s + wn^2."""
    time = np.arange(0, 1.2e-3, 50e-9)
    age = np.clip(time - KICK - hold, 0, None)
    wn = 2 * math.pi * natural
    root = np.sqrt(complex(zeta**2 - 1.0))
    p1, p2 = wn * (-zeta + root), wn * (-zeta - root)
    error = size * ((p1 * np.exp(p1 * age) - p2 * np.exp(p2 * age)) / (p1 - p2)).real
    if flat:
        error = size * np.exp(-age / 60e-6)
    envelope = 0.1 * (1 + np.where(time >= KICK, error, 0.0))
    return {
        "time": time,
        "vi": 0.9 + envelope * np.cos(2 * math.pi * freq * time),
        "vcm": np.full_like(time, 0.9),
        "kick": np.where(time >= KICK, VDD, 0.0),
    }


def figures(wave):
    return dict(amp_step.measure(wave, VDD))


class Damping(unittest.TestCase):
    def test_light_damping(self):
        found = figures(step_wave(0.2))
        self.assertAlmostEqual(found["damping"], 0.2, delta=0.02)
        self.assertAlmostEqual(found["pm_deg"], 22.6, delta=2.0)
        self.assertAlmostEqual(found["kick_pct"], -10.0, delta=0.3)

    def test_good_damping(self):
        found = figures(step_wave(0.6))
        self.assertAlmostEqual(found["damping"], 0.6, delta=0.03)
        self.assertAlmostEqual(found["pm_deg"], 59.2, delta=2.0)

    def test_overdamped(self):
        found = figures(step_wave(1.5))
        self.assertAlmostEqual(found["damping"], 1.5, delta=0.1)
        self.assertAlmostEqual(found["pm_deg"], 83.7, delta=1.0)

    def test_kick_up_reads_as_kick_down(self):
        down = figures(step_wave(0.3, size=-0.1))
        up = figures(step_wave(0.3, size=0.1))
        self.assertAlmostEqual(up["kick_pct"], 10.0, delta=0.3)
        self.assertAlmostEqual(up["damping"], down["damping"], delta=0.01)
        self.assertAlmostEqual(up["damping"], 0.3, delta=0.02)

    def test_half_kick_same_damping(self):
        self.assertAlmostEqual(figures(step_wave(0.3, size=-0.05))["damping"], 0.3, delta=0.02)

    def test_pull_back_in_the_first_cycle_reads_low(self):
        # with no hold, the loop pulls back within the first cycle: the margin may only read low
        self.assertLess(figures(step_wave(0.6, hold=0.0))["pm_deg"], 59.2)

    def test_no_swing_back_fails(self):
        with self.assertRaises(waves.MeasureError):
            figures(step_wave(0.5, flat=True))

    def test_swing_and_margin_of_the_type2_loop(self):
        self.assertAlmostEqual(waves.type2_swing(0.5), 0.2984, delta=0.001)
        # at zeta = 1, e / e0 = (1 - wn t) exp(-wn t), whose least value is -exp(-2) at wn t = 2
        self.assertAlmostEqual(waves.type2_swing(1.0), math.exp(-2.0), delta=0.001)
        self.assertAlmostEqual(waves.damping_from_swing(waves.type2_swing(0.45)), 0.45, delta=1e-6)
        self.assertAlmostEqual(waves.type2_margin(0.2), 22.6, delta=0.1)
        self.assertAlmostEqual(waves.type2_margin(1.0), 76.3, delta=0.1)

    def test_growing_swing_fails(self):
        with self.assertRaises(waves.MeasureError):
            waves.damping_from_swing(1.2)

    def creeping(self, zeta, per_second):
        """The envelope creeps on a straight line through the whole record, kick and all."""
        wave = step_wave(zeta)
        wave["vi"] = 0.9 + (wave["vi"] - 0.9) * (1 + per_second * (wave["time"] - KICK))
        return wave

    def test_envelope_creeping_fast_fails(self):
        # 1.5% over the 200 us before the kick, three times the drift allowed
        with self.assertRaises(waves.MeasureError):
            figures(self.creeping(0.6, 75.0))

    def test_creep_up_and_down_read_the_same_damping(self):
        # 0.2% over the span, as the slow corner creeps, in both directions
        up = figures(self.creeping(0.6, 10.0))
        down = figures(self.creeping(0.6, -10.0))
        self.assertAlmostEqual(up["damping"], 0.6, delta=0.03)
        self.assertAlmostEqual(down["damping"], 0.6, delta=0.03)

    def test_no_kick_fails(self):
        wave = step_wave(0.3)
        wave["kick"][:] = 0.0
        with self.assertRaises(waves.MeasureError):
            amp_step.measure(wave, VDD)

    def test_record_ending_before_the_swing_peaks_fails(self):
        wave = step_wave(0.6)
        keep = wave["time"] < KICK + 150e-6
        with self.assertRaises(waves.MeasureError):
            figures({name: column[keep] for name, column in wave.items()})

    def test_kick_before_the_given_time_is_not_read(self):
        with self.assertRaises(waves.MeasureError):
            waves.kick_figures(step_wave(0.3), VDD / 2, KICK + 1e-6)

    def test_kick_too_early_for_a_reference_fails(self):
        wave = step_wave(0.3)
        wave["kick"] = np.where(wave["time"] >= 120e-6, VDD, 0.0)
        wave["vi"][wave["time"] < 100e-6] = 0.9
        with self.assertRaises(waves.MeasureError):
            amp_step.measure(wave, VDD)


class Inputs(unittest.TestCase):
    def run_post(self, text):
        script = os.path.join(HERE, "..", "benches", "post", "amp_step.py")
        with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as handle:
            handle.write(text)
        try:
            return subprocess.run([sys.executable, script, handle.name], capture_output=True, text=True)
        finally:
            os.unlink(handle.name)

    def test_missing_file_fails(self):
        script = os.path.join(HERE, "..", "benches", "post", "amp_step.py")
        result = subprocess.run([sys.executable, script, "no_such_file.dat"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_column_fails(self):
        result = self.run_post("time v(vi) v(xdut.vcm)\n0 0.9 0.9\n1e-9 0.9 0.9\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no column kick", result.stderr)

    def test_garbled_row_fails(self):
        result = self.run_post("time v(vi) v(xdut.vcm) v(kick)\n0 0.9 0.9 0\n1e-9 0.9 nan? 0\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_written_record_reads_back(self):
        wave = step_wave(0.4)
        names = ["time", *amp_step.COLUMNS]
        lines = [" ".join(names)] + [" ".join(f"{wave[n][i]:.9e}" for n in names) for i in range(wave["time"].size)]
        result = self.run_post("\n".join(lines) + "\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        found = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(found["damping"]), 0.4, delta=0.02)


if __name__ == "__main__":
    unittest.main()
