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
        self.assertAlmostEqual(cp.value_at([0, 1, 2], [0, 10, 30], 1.5), 20)

    def test_outside_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.value_at([0, 1], [0, 1], 1.5)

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


class ZeroCrossing(unittest.TestCase):
    def test_known_answer(self):
        # 40 uA of pump current: 0.04 fC a ps, zero at +3 ps
        points = [(-4e-12, -0.28e-15), (8e-12, 0.2e-15)]
        self.assertAlmostEqual(cp.zero_crossing(points) * 1e12, 3.0, places=6)

    def test_order_does_not_matter(self):
        points = [(-4e-12, -0.28e-15), (2e-12, -0.04e-15), (8e-12, 0.2e-15)]
        self.assertAlmostEqual(cp.zero_crossing(points) * 1e12, 3.0, places=6)
        self.assertAlmostEqual(cp.zero_crossing(points[::-1]) * 1e12, 3.0, places=6)

    def test_negative_offset(self):
        self.assertAlmostEqual(cp.zero_crossing([(0.0, 0.1e-15), (-5e-12, -0.1e-15)]) * 1e12, -2.5, places=6)

    def test_bracketing_pair_is_used(self):
        # a bend between the outer points: the answer comes from the pair around zero
        points = [(-10e-12, -0.5e-15), (0.0, -0.1e-15), (10e-12, 0.3e-15)]
        self.assertAlmostEqual(cp.zero_crossing(points) * 1e12, 2.5, places=6)

    def test_no_crossing_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.zero_crossing([(0.0, 0.1e-15), (5e-12, 0.3e-15)])

    def test_falling_charge_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.zero_crossing([(0.0, 0.1e-15), (5e-12, -0.1e-15)])

    def test_one_point_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.zero_crossing([(0.0, 0.1e-15)])

    def test_nan_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.zero_crossing([(0.0, float("nan")), (5e-12, 0.1e-15)])

    def test_repeated_offset_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.zero_crossing([(1e-12, -0.1e-15), (1e-12, 0.1e-15)])


def clock(times, edges, vdd, rise=20e-12):
    """Square wave with linear edges: high for half a period after each edge."""
    values = []
    for time in times:
        level = 0.0
        for edge in edges:
            if edge <= time < edge + rise:
                level = vdd * (time - edge) / rise
            elif edge + rise <= time < edge + cp.PERIOD / 2:
                level = vdd
            elif edge + cp.PERIOD / 2 <= time < edge + cp.PERIOD / 2 + rise:
                level = vdd * (1 - (time - edge - cp.PERIOD / 2) / rise)
        values.append(level)
    return values


class CycleCharges(unittest.TestCase):
    times = [k * 1e-12 for k in range(12401)]
    ref_edges = [1e-9, 5e-9, 9e-9]

    def run_case(self, lag, width, current):
        """fb lags ref by lag; the current flows for width from each ref edge."""
        ref = clock(self.times, self.ref_edges, 0.7)
        fb = clock(self.times, [edge + lag for edge in self.ref_edges], 0.7)
        flow = [current if any(edge <= time < edge + width for edge in self.ref_edges) else 0.0
                for time in self.times]
        return cp.cycle_charges(self.times, ref, fb, flow, 0.35)

    def test_known_charge_and_offset(self):
        # 40 uA for 50 ps is 2 fC; the last edge lacks a whole period of data
        cycles = self.run_case(5e-12, 50e-12, 40e-6)
        self.assertEqual(len(cycles), 2)
        for edge, offset, charge in cycles:
            self.assertAlmostEqual(offset * 1e12, 5.0, places=3)
            self.assertAlmostEqual(charge * 1e15, 2.0, delta=0.05)
        self.assertAlmostEqual(cycles[0][0] * 1e9, 1.01, places=3)

    def test_early_fb_and_negative_charge(self):
        cycles = self.run_case(-7e-12, 25e-12, -40e-6)
        self.assertAlmostEqual(cycles[0][1] * 1e12, -7.0, places=3)
        self.assertAlmostEqual(cycles[0][2] * 1e15, -1.0, delta=0.05)

    def test_missing_fb_fails(self):
        ref = clock(self.times, self.ref_edges, 0.7)
        with self.assertRaises(cp.BenchError):
            cp.cycle_charges(self.times, ref, [0.0] * len(self.times), [0.0] * len(self.times), 0.35)

    def test_rising_edges(self):
        self.assertEqual(cp.crossings([0, 1, 2, 3, 4], [0, 1, 0, 0.5, 1], 0.5, 1, 0, 4), [0.5, 3])


class State(unittest.TestCase):
    raw = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	time	time
	1	vbn	voltage
	2	xcp.nupon#dnode	voltage
	3	vctrl	voltage
Values:
 0	0.000000e+00
	1.000000e-01
	2.000000e-01
	3.000000e-01
 1	1.000000e-09
	2.500000e-01
	2.600000e-01
	3.250000e-01
"""

    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        (folder / "state.raw").write_text(text)
        return folder / "state.raw"

    def test_last_point(self):
        self.assertEqual(cp.read_state(self.write(self.raw), cp.HELD_NODES), {"vbn": 0.25})

    def test_short_values_fail(self):
        with self.assertRaises(cp.BenchError):
            cp.read_state(self.write(self.raw.rsplit("\n", 2)[0] + "\n"), cp.HELD_NODES)

    def test_garbled_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.read_state(self.write(self.raw.replace("2.500000e-01", "2.5x")), cp.HELD_NODES)

    def test_not_raw_fails(self):
        with self.assertRaises(cp.BenchError):
            cp.read_state(self.write("no header here\n"), cp.HELD_NODES)


if __name__ == "__main__":
    unittest.main()
