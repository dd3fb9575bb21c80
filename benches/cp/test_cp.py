#!/usr/bin/env python3
# Known-answer tests of the cp bench's measurement routines: python3 benches/cp/test_cp.py

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import cp  # noqa: E402


class Sampling(unittest.TestCase):
    def test_interpolates(self):
        self.assertAlmostEqual(cp.sample([0, 1, 2], [0, 10, 30], 1.5), 20)

    def test_outside_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.sample([0, 1], [0, 1], 1.5)

    def test_average_of_ringing(self):
        times = [i * 1e-10 for i in range(101)]
        values = [40e-6 + (1e-6 if i % 2 else -1e-6) for i in range(101)]
        self.assertAlmostEqual(cp.average(times, values, 1e-9, 9e-9), 40e-6, delta=0.05e-6)

    def test_average_of_ramp(self):
        times = [0, 1, 2, 3, 4]
        self.assertAlmostEqual(cp.average(times, [0, 1, 2, 3, 4], 1, 3), 2)


class Window(unittest.TestCase):
    grid = [0.2, 0.225, 0.25, 0.275, 0.3, 0.325, 0.35, 0.375, 0.4, 0.425, 0.45, 0.5]

    def table(self, low_end, high_end):
        """40 uA at 0.325 V, straight lines to the given ratios at 0.20 and 0.45 V."""
        values = []
        for volts in self.grid:
            edge = low_end if volts < 0.325 else high_end
            values.append(40e-6 * (1 + (edge - 1) * abs(volts - 0.325) / 0.125))
        return values

    def test_up_worst(self):
        error, mismatch = cp.window_error(self.grid, self.table(1.02, 0.92), self.table(1.01, 0.97))
        self.assertAlmostEqual(error, 8.0, places=6)

    def test_dn_worst(self):
        error, _ = cp.window_error(self.grid, self.table(1.01, 0.97), self.table(1.06, 0.99))
        self.assertAlmostEqual(error, 6.0, places=6)

    def test_outside_window_ignored(self):
        up = self.table(1.0, 1.0)
        up[-1] = 10e-6
        error, _ = cp.window_error(self.grid, up, self.table(1.0, 1.0))
        self.assertAlmostEqual(error, 0.0, places=6)

    def test_mismatch(self):
        up = self.table(1.0, 1.0)
        dn = [value * 0.98 for value in up]
        _, mismatch = cp.window_error(self.grid, up, dn)
        self.assertAlmostEqual(mismatch, 2 * 0.02 / 1.98 * 100, places=6)

    def test_missing_nominal_fails(self):
        grid = [volts for volts in self.grid if volts != 0.325]
        with self.assertRaises(cp.BenchError):
            cp.window_error(grid, [40e-6] * len(grid), [40e-6] * len(grid))

    def test_wrong_sign_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.window_error(self.grid, [-40e-6] * len(self.grid), [40e-6] * len(self.grid))

    def test_unequal_lengths_fail(self):
        with self.assertRaises(cp.BenchError):
            cp.window_error(self.grid, [40e-6] * len(self.grid), [40e-6])


class Settling(unittest.TestCase):
    def test_exponential(self):
        tau, start = 20e-9, 100e-9
        times = [i * 0.1e-9 for i in range(6000)]
        values = [0.0 if t < start else 0.325 * (1 - math.exp(-(t - start) / tau)) for t in times]
        expected = tau * math.log(0.325 / 1e-3)
        self.assertAlmostEqual(cp.settle_time(times, values, start, 1e-3, final=0.325), expected, delta=0.2e-9)

    def test_late_excursion_counts(self):
        times = [i * 1e-9 for i in range(200)]
        values = [0.3] * 200
        values[150] = 0.31
        self.assertAlmostEqual(cp.settle_time(times, values, 10e-9, 1e-3), 140e-9)

    def test_falling_approach(self):
        times = [i * 1e-9 for i in range(300)]
        values = [0.2 + 0.1 * math.exp(-t / 10e-9) for t in times]
        self.assertAlmostEqual(cp.settle_time(times, values, 0, 1e-3, final=0.2), 10e-9 * math.log(100), delta=1e-9)

    def test_unsettled_fails(self):
        times = [i * 1e-9 for i in range(100)]
        with self.assertRaises(cp.BenchError):
            cp.settle_time(times, [t * 1e6 for t in times], 0, 1e-3, final=0.0)

    def test_start_outside_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.settle_time([0, 1], [0, 0], 2, 1e-3)


class Files(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "data.txt"
        path.write_text(text)
        return path

    def test_pairs(self):
        times, values = cp.columns(self.write(" 0 1 0 2\n 1 3 1 4\n"))
        self.assertEqual(times, [0, 1])
        self.assertEqual(values, [[1, 3], [2, 4]])

    def test_garbled_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.columns(self.write(" 0 1 0 2\n 1 nan? 1 4\n"))

    def test_nan_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.columns(self.write(" 0 nan 0 2\n"))

    def test_odd_count_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.columns(self.write(" 0 1 0\n"))

    def test_empty_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.columns(self.write(""))


class Staircase(unittest.TestCase):
    def test_plateaus(self):
        text, samples, tstop = cp.staircase([0.0, 0.05, 0.1])
        self.assertEqual(len(samples), 3)
        self.assertAlmostEqual(samples[0], cp.START + cp.PLATEAU)
        self.assertAlmostEqual(samples[2] - samples[1], cp.PLATEAU + 1e-9)
        self.assertGreater(tstop, samples[-1])
        self.assertIn("0.1", text)

    def test_grid(self):
        self.assertEqual(cp.grid(0.665, 0.05)[-1], 0.65)
        self.assertEqual(cp.grid(0.7, 0.05)[-1], 0.7)


if __name__ == "__main__":
    unittest.main()
