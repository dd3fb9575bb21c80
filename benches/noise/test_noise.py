#!/usr/bin/env python3
# tests of the noise bench's own routines: python3 benches/noise/test_noise.py

import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise  # noqa: E402

RING = """* cells
.subckt inv a y vdd vss
.ends inv
.subckt ring vctrl b0 b1 b2 b3 b4 b5 b6 en out vdd vss
Nn1 s1 s3 tail vss nmos_lvt l=70n nfin=330
Nn2 s2 s1 tail vss nmos_lvt l=70n nfin=330
Nn3 s3 s2 tail vss nmos_lvt l=70n nfin=330
.ends ring
"""


def clock(frequency, stop, step=0.5e-12, vdd=0.7, edge=10e-12):
    """Trapezoid clock starting low, first rise at one period."""
    period = 1 / frequency
    times, values = [], []
    for index in range(int(stop / step) + 1):
        t = index * step
        phase = t % period
        if phase < edge:
            level = phase / edge
        elif phase < period / 2:
            level = 1.0
        elif phase < period / 2 + edge:
            level = 1 - (phase - period / 2) / edge
        else:
            level = 0.0
        times.append(t)
        values.append(vdd * level if t >= period else 0.0)
    return times, values


class Netlist(unittest.TestCase):
    def test_ring_nodes(self):
        cell = noise.ring_with_nodes(RING)
        self.assertTrue(cell.startswith(".subckt ring_nodes vctrl b0 b1 b2 b3 b4 b5 b6 en out vdd vss s1 s2 s3\n"))
        self.assertIn("Nn3 s3 s2 tail vss", cell)
        self.assertTrue(cell.rstrip().endswith(".ends ring"))
        self.assertNotIn("inv", cell)

    def test_ring_missing(self):
        with self.assertRaises(noise.BenchError):
            noise.ring_with_nodes(RING.replace(".subckt ring ", ".subckt nokit "))
        with self.assertRaises(noise.BenchError):
            noise.ring_with_nodes(RING.replace("s3", "s4"))

    def test_plates(self):
        lines = [f"Cb{stage}_{bit} s{stage} plate{stage}_{bit} {{7.9f*cscale}}" for stage in (1, 2, 3) for bit in range(7)]
        plates = noise.band_plates("\n".join(lines))
        self.assertEqual(len(plates), 21)
        self.assertIn(("plate2_5", 5), plates)
        with self.assertRaises(noise.BenchError):
            noise.band_plates("\n".join(lines[:-1]))

    def test_temperature(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "hot.spice").write_text(".include models\n.temp 125\n.param vdd=0.665\n")
        (folder / "none.spice").write_text(".param vdd=0.7\n")
        self.assertEqual(noise.header_temperature(folder / "hot.spice"), 125.0)
        with self.assertRaises(noise.BenchError):
            noise.header_temperature(folder / "none.spice")


class Kicks(unittest.TestCase):
    def test_charge_of_pulse(self):
        line = noise.kick_source("s2", [(1e-9, 2e-15), (2e-9, -1e-15)])
        self.assertTrue(line.startswith("Ikick_s2 0 s2 PWL("))
        numbers = [float(value) for value in re.findall(r"[-+0-9.e]+", line.split("PWL(")[1])]
        points = list(zip(numbers[0::2], numbers[1::2]))
        charge = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
        self.assertAlmostEqual(charge / 1e-15, 1.0, places=6)
        first = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points[:4], points[1:4]))
        self.assertAlmostEqual(first / 1e-15, 2.0, places=6)

    def test_zero_charge_keeps_breakpoints(self):
        kicked = noise.kick_source("s1", [(1e-9, 2e-15)])
        twin = noise.kick_source("s1", [(1e-9, 0.0)])
        def times(line):
            return line.split("PWL(")[1].rstrip(")").split()[0::2]
        self.assertEqual(times(kicked), times(twin))
        self.assertNotEqual(kicked, twin)

    def test_schedule(self):
        period = 125e-12
        schedule = noise.kick_schedule(1e-9, period)
        self.assertEqual(len(schedule), len(noise.NODES) * noise.PHASES)
        for node in noise.NODES:
            times = [time for time, at in schedule if at == node]
            phases = sorted(((time - 1e-9) / period) % 1 for time in times)
            expected = [(index + 0.5) / noise.PHASES for index in range(noise.PHASES)]
            for found, wanted in zip(phases, expected):
                self.assertAlmostEqual(found, wanted, places=9)
        gaps = [b[0] - a[0] for a, b in zip(schedule, schedule[1:])]
        self.assertTrue(all(abs(gap - noise.SPACING * period) < 1e-18 for gap in gaps))


class LockPoint(unittest.TestCase):
    levels = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45)

    def test_interpolation(self):
        frequencies = [7.0e9, 7.4e9, 7.8e9, 8.2e9, 8.5e9, 8.8e9]
        self.assertAlmostEqual(noise.lock_vctrl(self.levels, frequencies, 8.0e9), 0.325, places=9)
        self.assertAlmostEqual(noise.lock_vctrl(self.levels, frequencies, 7.0e9), 0.20, places=9)

    def test_bad_staircase(self):
        with self.assertRaises(noise.BenchError):
            noise.lock_vctrl(self.levels, [7.0e9, 7.4e9, 7.3e9, 8.2e9, 8.5e9, 8.8e9], 8.0e9)
        with self.assertRaises(noise.BenchError):
            noise.lock_vctrl(self.levels, [8.1e9, 8.2e9, 8.3e9, 8.4e9, 8.5e9, 8.6e9], 8.0e9)
        with self.assertRaises(noise.BenchError):
            noise.lock_vctrl(self.levels, [7.0e9, None, 7.8e9, 8.2e9, 8.5e9, 8.8e9], 8.0e9)

    def test_frequency(self):
        times, values = clock(8e9, 2e-9)
        self.assertAlmostEqual(noise.frequency_after(times, values, 0.35, 0.3e-9, 2, 3) / 8e9, 1.0, places=6)
        self.assertIsNone(noise.frequency_after(times, values, 0.35, 1.7e-9, 2, 3))
        times, values = clock(4e9, 2e-9)
        self.assertAlmostEqual(noise.frequency_after(times, values, 0.35, 0.3e-9, 0, 3) / 4e9, 1.0, places=6)

    def test_bias_points(self):
        times = [index * 1e-12 for index in range(400)]
        columns = {f"v({node})": [0.1 * (k + 1) + t * 1e9 for t in times] for k, node in enumerate(noise.NODES)}
        points = noise.bias_points(times, columns, 100e-12, 160e-12)
        self.assertEqual(len(points), noise.PHASES)
        phase, volts = points[4]
        self.assertAlmostEqual(phase, 0.25)
        self.assertAlmostEqual(volts[2], 0.3 + 0.140, places=9)


if __name__ == "__main__":
    unittest.main()
