#!/usr/bin/env python3
# tests of the ring bench's measurement routines: python3 benches/ring/test_ring.py

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring  # noqa: E402


def wave(frequency, duty=0.5, stop=2e-9, step=0.5e-12, vdd=0.7, delay=0.0):
    """Trapezoid clock with 10 ps edges, high for duty of each period, first rise at delay."""
    period, edge = 1 / frequency, 10e-12
    high = duty * period
    times, values = [], []
    for index in range(int(stop / step) + 1):
        t = index * step
        phase = (t - delay) % period if t >= delay else period - edge
        if phase < edge:
            level = phase / edge
        elif phase < high:
            level = 1.0
        elif phase < high + edge:
            level = 1 - (phase - high) / edge
        else:
            level = 0.0
        times.append(t)
        values.append(vdd * level)
    return times, values


class ReadWave(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        path = folder / "ring_out.txt"
        path.write_text(text)
        return path

    def test_columns(self):
        times, values = ring.read_wave(self.write(" 0.0 0.1\n 1e-12 0.2\n\n 2e-12 0.3\n"))
        self.assertEqual(times, [0.0, 1e-12, 2e-12])
        self.assertEqual(values, [0.1, 0.2, 0.3])

    def test_missing_file(self):
        with self.assertRaises(ring.BenchError):
            ring.read_wave(Path(tempfile.mkdtemp()) / "none.txt")

    def test_garbled_line(self):
        with self.assertRaises(ring.BenchError):
            ring.read_wave(self.write("0 0.1\n1e-12 nan\n"))
        with self.assertRaises(ring.BenchError):
            ring.read_wave(self.write("0 0.1\n1e-12 0.2 x\n"))
        with self.assertRaises(ring.BenchError):
            ring.read_wave(self.write("0 0.1\n1e-12\n"))

    def test_time_backwards(self):
        with self.assertRaises(ring.BenchError):
            ring.read_wave(self.write("0 0.1\n2e-12 0.2\n1e-12 0.3\n"))

    def test_empty(self):
        with self.assertRaises(ring.BenchError):
            ring.read_wave(self.write("\n"))


class Edges(unittest.TestCase):
    def test_rising_only(self):
        # 30 % duty: rising edges 200 ps apart, each at 5 ps into the 10 ps ramp
        times, values = wave(5e9, duty=0.3, stop=1e-9, delay=20e-12)
        edges = ring.rising_edges(times, values, 0.35)
        self.assertEqual(len(edges), 5)
        for index, edge in enumerate(edges):
            self.assertAlmostEqual(edge, 20e-12 + 5e-12 + index * 200e-12, delta=0.01e-12)

    def test_frequency_known(self):
        times, values = wave(7.3e9, stop=3e-9)
        edges = ring.rising_edges(times, values, 0.35)
        frequency = ring.window_frequency(edges, 0.5e-9, 3e-9, skip=1)
        self.assertAlmostEqual(frequency / 7.3e9, 1.0, delta=1e-4)

    def test_skip_and_window(self):
        edges = [0.0, 1.0, 2.0, 3.0, 4.5, 6.0]
        self.assertAlmostEqual(ring.window_frequency(edges, 0.5, 10, skip=0), 2 / 2.0)
        self.assertAlmostEqual(ring.window_frequency(edges, 0.5, 10, skip=2), 2 / 3.0)
        self.assertIsNone(ring.window_frequency(edges, 0.5, 3.5, skip=1))
        self.assertIsNone(ring.window_frequency([], 0, 1, skip=0))


class Figures(unittest.TestCase):
    def bands(self, slow_at_high):
        """Every pair's fast side at 10 GHz at the bottom of the window, slow sides as given."""
        bands = {0: {0.2: 1.7e9, 0.45: 1.9e9}, 127: {0.2: 10e9, 0.45: 11.5e9}}
        for slow, fast in ring.PAIRS:
            bands.setdefault(fast, {})[0.2] = 10e9
            bands[fast].setdefault(0.45, 11e9)
            bands.setdefault(slow, {0.2: 9e9})[0.45] = slow_at_high.get(slow, 10.8e9)
        return bands

    def test_overlap_sign(self):
        self.assertAlmostEqual(ring.overlap_pct(10.5e9, 10e9), 5.0)
        self.assertAlmostEqual(ring.overlap_pct(9.5e9, 10e9), -5.0)

    def test_worst_pair_both_orders(self):
        figures = ring.band_figures(self.bands({126: 10.2e9, 63: 10.4e9}))
        self.assertAlmostEqual(figures["overlap_min_pct"], 2.0)
        self.assertEqual(figures["overlap_min_band"], 126)
        figures = ring.band_figures(self.bands({126: 10.4e9, 63: 10.2e9}))
        self.assertAlmostEqual(figures["overlap_min_pct"], 2.0)
        self.assertEqual(figures["overlap_min_band"], 63)

    def test_range(self):
        figures = ring.band_figures(self.bands({}))
        self.assertAlmostEqual(figures["fmin_ghz"], 1.7)
        self.assertAlmostEqual(figures["fmax_ghz"], 11.5)

    def test_missing_band(self):
        bands = self.bands({})
        del bands[95]
        with self.assertRaises(ring.BenchError):
            ring.band_figures(bands)


class Fit(unittest.TestCase):
    grid = ring.grid_points(0.7)
    cap0 = 1300e-15
    bits = [-(2 ** bit) * 8.5e-15 for bit in range(7)]

    def drive(self, v):
        return 2.5e-3 * (1 + 0.5 * v + 0.3 * v * v)

    def frequency(self, code, v):
        return self.drive(v) / (self.cap0 + sum(c for bit, c in enumerate(self.bits) if code >> bit & 1))

    def bands(self, reference, chain):
        bands = {reference: {v: self.frequency(reference, v) for v in self.grid}}
        for code in chain:
            bands.setdefault(code, {}).update({v: self.frequency(code, v) for v in ring.WINDOW})
        return bands

    def test_recovers_model(self):
        chain = [127] + ring.fit_chain(10.4e9)
        bands = self.bands(104, chain)
        drive, cap0, bits, error = ring.fit_ring(self.grid, bands, 127 * 8.5e-15, 104)
        self.assertLess(error, 1e-6)
        self.assertAlmostEqual(cap0 / self.cap0, 1.0, delta=1e-6)
        for fitted, drawn in zip(bits, self.bits):
            self.assertAlmostEqual(fitted / drawn, 1.0, delta=1e-6)
        for v, value in zip(self.grid, drive):
            self.assertAlmostEqual(value / self.drive(v), 1.0, delta=1e-6)

    def test_error_reported(self):
        chain = [127] + ring.fit_chain(10.4e9)
        bands = self.bands(104, chain)
        bands[chain[3]][0.45] *= 1.03
        _, _, _, error = ring.fit_ring(self.grid, bands, 127 * 8.5e-15, 104)
        self.assertGreater(error, 1.0)
        self.assertLess(error, 3.0)

    def test_weights_exclude_from_error(self):
        chain = [127] + ring.fit_chain(10.4e9)
        bands = self.bands(104, chain)
        bands[0][0.2] *= 1.10
        weights = {0: ring.OUTSIDE_WEIGHT}
        _, _, _, error = ring.fit_ring(self.grid, bands, 127 * 8.5e-15, 104, weights)
        self.assertLess(error, 0.5)

    def test_reference_off_grid(self):
        bands = self.bands(104, [127, 96])
        del bands[104][0.35]
        with self.assertRaises(ring.BenchError):
            ring.fit_ring(self.grid, bands, 127 * 8.5e-15, 104)

    def test_chain_clears_one_bit_a_step(self):
        for fastest in (8e9, 10.4e9, 13.6e9):
            chain = [127] + ring.fit_chain(fastest)
            self.assertEqual(chain[-1], 0)
            self.assertEqual(len(chain), 8)
            self.assertEqual(len(set(chain)), 8)
            for upper, lower in zip(chain, chain[1:]):
                self.assertEqual(upper & lower, lower)
                self.assertEqual(bin(upper ^ lower).count("1"), 1)


class Gain(unittest.TestCase):
    levels = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45)

    def test_lock_point(self):
        frequencies = [7.5e9, 7.7e9, 8.0e9 + 1e8, 8.3e9, 8.5e9, 8.6e9]
        vctrl, gain, highest, lowest = ring.lock_gain(self.levels, frequencies, 8.0e9)
        self.assertAlmostEqual(vctrl, 0.25 + 0.05 * (0.3 / 0.4), delta=1e-9)
        self.assertAlmostEqual(gain / 8e9, 1.0)
        self.assertAlmostEqual(highest / 8e9, 1.0)
        self.assertAlmostEqual(lowest / 2e9, 1.0)

    def test_outside(self):
        with self.assertRaises(ring.BenchError):
            ring.lock_gain(self.levels, [7e9, 7.1e9, 7.2e9, 7.3e9, 7.4e9, 7.5e9], 8e9)

    def test_falling_band(self):
        with self.assertRaises(ring.BenchError):
            ring.lock_gain(self.levels, [8.6e9, 8.5e9, 8.3e9, 8.0e9, 7.7e9, 7.5e9], 8e9)


class Netlist(unittest.TestCase):
    def test_bank(self):
        folder = Path(tempfile.mkdtemp())
        lines = [f"Cb1_{bit} s1 plate1_{bit} {{{8.5 * 2 ** bit:g}f*cscale}}" for bit in range(7)]
        lines.append("Cb2_0 s2 plate2_0 {8.5f*cscale}")
        (folder / "cells.spice").write_text("\n".join(lines) + "\n")
        self.assertAlmostEqual(ring.bank_capacitance(folder / "cells.spice"), 127 * 8.5e-15)
        (folder / "short.spice").write_text("\n".join(lines[:6]) + "\n")
        with self.assertRaises(ring.BenchError):
            ring.bank_capacitance(folder / "short.spice")


if __name__ == "__main__":
    unittest.main()
