"""Tests of the model bench's fitting and measurements against known answers."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "model"))
import bench  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
from fit import BadInput  # noqa: E402

CASES = os.path.join(HERE, "cases")


def cubic_curve(g1, g3, step=0.005, span=0.15):
    voltage = np.arange(-span, span + step / 2, step)
    return voltage, g1 * voltage + g3 * voltage ** 3


class DescribingFunction(unittest.TestCase):
    def test_known_cubic(self):
        voltage, current = cubic_curve(15e-6, 40e-6)
        gm = fit.describing_gm(voltage, current, 0.1)
        self.assertAlmostEqual(gm / (15e-6 + 0.75 * 40e-6 * 0.01), 1, delta=2e-4)

    def test_rise_grows_with_the_square_of_amplitude(self):
        voltage, current = cubic_curve(15e-6, 40e-6)
        rise_50 = fit.describing_gm(voltage, current, 0.05) - 15e-6
        rise_100 = fit.describing_gm(voltage, current, 0.1) - 15e-6
        self.assertAlmostEqual(rise_100 / rise_50, 4, delta=0.02)

    def test_compressive_cubic_reads_low(self):
        voltage, current = cubic_curve(15e-6, -40e-6)
        self.assertLess(fit.describing_gm(voltage, current, 0.1), 15e-6 * 0.985)

    def test_small_signal_slope(self):
        voltage, current = cubic_curve(15e-6, 40e-6)
        self.assertAlmostEqual(fit.small_signal_gm(voltage, current) / 15e-6, 1, delta=1e-4)

    def test_cubic_round_trip(self):
        voltage, current = cubic_curve(12e-6, 30e-6)
        g1 = fit.small_signal_gm(voltage, current)
        g3 = fit.cubic(g1, fit.describing_gm(voltage, current, 0.09), 0.09)
        self.assertAlmostEqual(g3 / 30e-6, 1, delta=0.01)

    def test_factor_of_two_and_sign_are_seen(self):
        voltage, current = cubic_curve(15e-6, 40e-6)
        right = fit.describing_gm(voltage, current, 0.1)
        self.assertGreater(fit.describing_gm(voltage, 2 * current, 0.1) / right, 1.9)
        self.assertLess(fit.describing_gm(voltage, -current, 0.1), 0)

    def test_amplitude_outside_sweep_fails(self):
        voltage, current = cubic_curve(15e-6, 40e-6)
        with self.assertRaises(BadInput):
            fit.describing_gm(voltage, current, 0.2)


class TwoPort(unittest.TestCase):
    def test_lossless_pair_of_integrators(self):
        frequency = np.array([100e3])
        omega = 2 * math.pi * frequency
        c1, c2, gm_f, gm_s = 25e-12, 24e-12, 15e-6, 16e-6
        ports = fit.two_port(frequency, 1j * omega * c1, gm_s, -gm_f, 1j * omega * c2)
        self.assertAlmostEqual(ports["c1"][0] / c1, 1, delta=1e-9)
        self.assertAlmostEqual(ports["c2"][0] / c2, 1, delta=1e-9)
        self.assertAlmostEqual(ports["gm_forward"][0] / gm_f, 1, delta=1e-9)
        self.assertAlmostEqual(ports["gm_feedback"][0] / gm_s, 1, delta=1e-9)
        self.assertAlmostEqual(ports["growth"][0], 0, delta=1e-12)
        expected = math.sqrt(gm_f * gm_s / (c1 * c2)) / (2 * math.pi)
        self.assertAlmostEqual(ports["frequency"][0] / expected, 1, delta=1e-9)

    def test_negative_conductance_grows(self):
        frequency = np.array([100e3])
        omega = 2 * math.pi * frequency
        ports = fit.two_port(frequency, -1e-6 + 1j * omega * 25e-12, 15e-6, -15e-6, 1j * omega * 25e-12)
        self.assertAlmostEqual(ports["growth"][0] / 1e-6, 1, delta=1e-6)

    def test_bridging_capacitor(self):
        frequency = np.array([100e3])
        omega = 2 * math.pi * frequency
        c1, c2, bridge = 20e-12, 20e-12, 2e-12
        ports = fit.two_port(frequency, 1j * omega * (c1 + bridge), 15e-6 - 1j * omega * bridge,
                             -15e-6 - 1j * omega * bridge, 1j * omega * (c2 + bridge))
        self.assertAlmostEqual(ports["c1"][0] * ports["c2"][0] / (c1 * c2 + bridge * (c1 + c2)), 1, delta=1e-9)

    def test_negative_capacitance_fails(self):
        frequency = np.array([100e3])
        with self.assertRaises(BadInput):
            fit.two_port(frequency, -1j * 1e-6, 15e-6, -15e-6, 1j * 1e-6)


class Steps(unittest.TestCase):
    def test_rise_then_fall(self):
        step, code = measure.largest_step([100, 101, 102, 90, 91])
        self.assertAlmostEqual(step, 100 * 12 / 102, delta=1e-9)
        self.assertEqual(code, 2)

    def test_fall_then_rise(self):
        step, code = measure.largest_step([100, 99, 98, 110, 111])
        self.assertAlmostEqual(step, 100 * 12 / 98, delta=1e-9)
        self.assertEqual(code, 2)

    def test_larger_rise_before_smaller_fall(self):
        self.assertEqual(measure.largest_step([100, 105, 104, 104.5]), (5.000000000000004, 0))

    def test_larger_fall_after_smaller_rise(self):
        step, code = measure.largest_step([100, 101, 95, 96])
        self.assertEqual(code, 1)
        self.assertAlmostEqual(step, 100 * 6 / 101, delta=1e-9)

    def test_no_frequency_fails(self):
        with self.assertRaises(BadInput):
            measure.largest_step([100, 0, 101])


class Crossings(unittest.TestCase):
    def test_frequency_of_a_sine(self):
        time = np.arange(0, 200e-6, 50e-9)
        value = 0.1 * np.sin(2 * math.pi * 98.7e3 * time + 0.3)
        edges = measure.rising_crossings(time, value)
        self.assertAlmostEqual(measure.frequency_in(edges, 20e-6, 180e-6) / 98.7e3, 1, delta=1e-5)

    def test_falling_edges_are_not_counted(self):
        time = np.arange(0, 200e-6, 50e-9)
        edges = measure.rising_crossings(time, -0.1 * np.cos(2 * math.pi * 50e3 * time))
        self.assertTrue(np.allclose(np.diff(edges), 20e-6, rtol=1e-4))

    def test_amplitude_of_a_growing_sine(self):
        time = np.arange(0, 200e-6, 50e-9)
        envelope = 0.08 + 0.1 * time / 200e-6
        value = envelope * np.sin(2 * math.pi * 100e3 * time)
        amplitude = measure.amplitude_in(time, value, 45e-6, 155e-6)
        self.assertAlmostEqual(amplitude, 0.08 + 0.1 * 0.5, delta=1e-3)

    def test_too_few_periods_fail(self):
        with self.assertRaises(BadInput):
            measure.frequency_in(np.array([1e-5, 2e-5, 3e-5]), 0, 1e-4)


class Inputs(unittest.TestCase):
    def test_garbled_sweep_fails(self):
        with self.assertRaises(BadInput):
            fit.read_sweep(os.path.join(CASES, "model_sweep_garbled.dat"))

    def test_short_sweep_fails(self):
        with self.assertRaises(BadInput):
            fit.read_sweep(os.path.join(CASES, "model_sweep_short.dat"))

    def test_missing_output_fails(self):
        with self.assertRaises(BadInput):
            fit.read_sweep(os.path.join(CASES, "model_no_such_sweep.dat"))

    def test_good_sweep_reads(self):
        voltage, current = fit.read_sweep(os.path.join(CASES, "model_sweep.dat"), negate=True)
        self.assertEqual(len(voltage), 61)
        self.assertAlmostEqual(fit.small_signal_gm(voltage, current) / 15e-6, 1, delta=1e-3)

    def test_unfinished_model_run_fails(self):
        with self.assertRaises(BadInput):
            measure.read_edges(os.path.join(CASES, "model_edges_cut.txt"))

    def test_model_edges_read(self):
        edges = measure.read_edges(os.path.join(CASES, "model_edges.txt"))
        self.assertAlmostEqual(measure.frequency_in(edges[5], 0, 1) / 100e3, 1, delta=1e-6)

    def test_wave_without_column_fails(self):
        with self.assertRaises(BadInput):
            measure.read_waves(os.path.join(CASES, "model_wave_no_vd.dat"), ["vd"])

    def test_parameter_file_needs_every_code(self):
        names = {name: 1.0 for name in fit.NAMES}
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BadInput):
            fit.write_parameters(os.path.join(folder, "p"), names, [(code, 1, 1, 1, 1, 1, 1) for code in range(63)])


class Simulations(unittest.TestCase):
    """ngspice runs side by side, each judged on its own exit, log and outputs."""

    GOOD = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nwrdata {out} v(b)\n.endc\n.end\n"

    def test_runs_side_by_side_each_write_their_output(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = bench.Path(folder)
            runs = [bench.Simulation(folder, f"good{n}", self.GOOD.format(out=f"out{n}.dat"), [f"out{n}.dat"])
                    for n in range(2)]
            for n, run in enumerate(runs):
                run.wait()
                self.assertAlmostEqual(float((folder / f"out{n}.dat").read_text().split()[1]), 0.5, delta=1e-6)

    def test_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = bench.Simulation(bench.Path(folder), "quiet", self.GOOD.format(out="other.dat"), ["wanted.dat"])
            with self.assertRaises(BadInput):
                run.wait()

    def test_broken_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = bench.Simulation(bench.Path(folder), "broken", "* broken\nv1 a 0 1\nr1 a\n.control\nop\n.endc\n.end\n", [])
            with self.assertRaises(BadInput):
                run.wait()


class ModelRun(unittest.TestCase):
    """The parameter file as the bench writes it, read by the model in Icarus."""

    def chip(self, folder, g3=0.0, growth=None):
        capacitance = 25e-12
        names = {"vcm_v": 0.9, "amp_v": 0.1, "c1_f": capacitance, "c2_f": capacitance, "gx_s": 1.5e-6,
                 "gl_preset_s": 1.5e-6, "gl_max_s": 3e-6, "loop_kp_s_v": 7e-6, "loop_ki_s_vs": 0.03,
                 "hysteresis_v": 0.01}
        rows = []
        for code in range(64):
            g1 = 2 * math.pi * capacitance * 1e3 * (70 + code)
            rows.append((code, 1e-6 * (1 + code / 50), g1, g3, g1, g3, (growth or {}).get(code, 1.5e-6)))
        path = os.path.join(folder, "chip.params")
        fit.write_parameters(path, names, rows)
        return path

    def test_frequency_follows_the_table(self):
        with tempfile.TemporaryDirectory() as folder:
            edges = bench.run_model(bench.Path(folder), self.chip(folder), 0.3e-3)
            for code in (0, 30, 63):
                frequency = measure.frequency_in(edges[code], 0.1e-3, 0.3e-3)
                self.assertAlmostEqual(frequency / (1e3 * (70 + code)), 1, delta=1e-3)

    def test_describing_function_raises_the_frequency(self):
        with tempfile.TemporaryDirectory() as folder:
            g1 = 2 * math.pi * 25e-12 * 100e3
            edges = bench.run_model(bench.Path(folder), self.chip(folder, g3=g1 * 4), 0.3e-3)
            frequency = measure.frequency_in(edges[30], 0.1e-3, 0.3e-3)
            self.assertAlmostEqual(frequency / 100e3, 1.03, delta=2e-3)

    def test_each_code_has_its_own_growth(self):
        with tempfile.TemporaryDirectory() as folder:
            bench.run_model(bench.Path(folder), self.chip(folder, growth={10: 0.5e-6}), 0.2e-3)
            envelopes = measure.read_edges(os.path.join(folder, "edges.txt"), envelope=True)
            self.assertLess(envelopes[10][1][-1], 0.095)
            self.assertAlmostEqual(envelopes[11][1][-1], 0.1, delta=1e-4)

    def test_line_without_growth_takes_gx(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.chip(folder, growth={10: 0.5e-6})
            with open(path) as handle:
                lines = [line.rsplit(" ", 1)[0] if line.startswith("dac ") else line for line in handle]
            with open(path, "w") as handle:
                handle.write("\n".join(line.rstrip("\n") for line in lines) + "\n")
            bench.run_model(bench.Path(folder), path, 0.2e-3)
            envelopes = measure.read_edges(os.path.join(folder, "edges.txt"), envelope=True)
            self.assertAlmostEqual(envelopes[10][1][-1], 0.1, delta=1e-4)

    def test_garbled_parameter_file_stops_the_model(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.chip(folder)
            with open(path, "a") as handle:
                handle.write("dac 12 1e-6 garbled\n")
            with self.assertRaises(BadInput):
                bench.run_model(bench.Path(folder), path, 0.1e-3)


if __name__ == "__main__":
    unittest.main()
