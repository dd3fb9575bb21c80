#!/usr/bin/env python3
# Known-answer tests of the div bench's measurements: python3 benches/div/test_div.py

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import div  # noqa: E402

VDD = 0.7
EDGE = 2e-12


def pulses(edges, start_low=True):
    """PWL breakpoints of a logic signal toggling at the given times."""
    points, level = [(0.0, 0.0 if start_low else VDD)], 0.0 if start_low else VDD
    for t in edges:
        points += [(t - EDGE / 2, level), (t + EDGE / 2, VDD - level)]
        level = VDD - level
    return points


def wave(signals, stop):
    """A wrdata-like record holding every signal on the union of their breakpoints."""
    grid = sorted({0.0, stop} | {t for points in signals.values() for t, _ in points if 0 <= t <= stop})
    record = {"time": grid}
    for name, points in signals.items():
        values, index = [], 0
        for t in grid:
            while index + 1 < len(points) and points[index + 1][0] <= t:
                index += 1
            if index + 1 == len(points):
                values.append(points[index][1])
            else:
                (t0, v0), (t1, v1) = points[index], points[index + 1]
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
        record[name] = values
    return record


def chain_wave(ratio, period, div2_delay, divm_delay, slip_at=None, start_up=True):
    """Ring, div2 and fb as the chain deck gives them; with start_up, fb first rises at 17 ps from the
    zero state and falls two ring periods before its first counted edge."""
    ring = [k * period / 2 + 7e-12 for k in range(1, 2 * 2 * ratio * 6)]
    rises = ring[::2]
    div2 = []
    for k, t in enumerate(rises[::2]):
        div2 += [t + div2_delay, rises[2 * k + 1] + div2_delay if 2 * k + 1 < len(rises) else t + period]
    div2_rises = div2[::2]
    fb, count = [], 0
    for k, t in enumerate(div2_rises):
        count += 1
        target = ratio + (1 if slip_at is not None and len(fb) == slip_at else 0)
        if count >= target:
            fb += [t + divm_delay, t + divm_delay + 2 * period]
            count = 0
    if start_up:
        fb = [17e-12, fb[0] - 2 * period] + fb
    stop = ring[-1]
    return wave({"v(ring_out)": pulses(ring), "v(div2_out)": pulses(div2), "v(fb)": pulses(fb)}, stop)


class Follow(unittest.TestCase):
    def test_regular(self):
        found = div.follow(chain_wave(10, 80e-12, 15e-12, 30e-12), 10, VDD)
        self.assertAlmostEqual(found["frequency"], 12.5e9, delta=1e6)
        self.assertFalse(found["miss"])
        self.assertTrue(all(abs(error) < 1e-6 for error in found["errors"]))
        self.assertAlmostEqual(found["delay"], 45e-12, delta=0.1e-12)

    def test_slip(self):
        found = div.follow(chain_wave(10, 80e-12, 15e-12, 30e-12, slip_at=4), 10, VDD)
        self.assertTrue(found["miss"])
        self.assertAlmostEqual(max(found["errors"]), 2.0, delta=1e-6)

    def test_other_delays(self):
        found = div.follow(chain_wave(9, 100e-12, 25e-12, 60e-12), 9, VDD)
        self.assertAlmostEqual(found["delay"], 85e-12, delta=0.1e-12)
        self.assertAlmostEqual(found["frequency"], 10e9, delta=1e6)

    def test_start_up_edge_left_out(self):
        for slip_at in (None, 2, 4):
            with_edge = div.follow(chain_wave(10, 80e-12, 15e-12, 30e-12, slip_at), 10, VDD)
            without = div.follow(chain_wave(10, 80e-12, 15e-12, 30e-12, slip_at, start_up=False), 10, VDD)
            self.assertEqual(with_edge, without)

    def test_first_counted_period_compared(self):
        found = div.follow(chain_wave(10, 80e-12, 15e-12, 30e-12, slip_at=2), 10, VDD)
        self.assertTrue(found["miss"])
        self.assertAlmostEqual(found["errors"][0], 2.0, delta=1e-6)

    def test_stop_time_holds_the_edges(self):
        ratio, period, start = 8, 110e-12, 0.33e-9
        last = start + (div.FB_PERIODS + 1) * 2 * ratio * period
        self.assertGreater(div.chain_tstop(ratio, 1 / period) - last, 0.1 * 2 * ratio * period)

    def test_too_few_edges(self):
        record = chain_wave(10, 80e-12, 15e-12, 30e-12)
        record["v(fb)"] = [0.0] * len(record["time"])
        with self.assertRaises(div.BenchError):
            div.follow(record, 10, VDD)


class Window(unittest.TestCase):
    def test_unequal_sides(self):
        samples = [(s * w * 1e-12, w < limit) for s, limit in ((1, 9.6), (-1, 11.2)) for w in range(5, 16)]
        widths = div.window_width(samples)
        self.assertAlmostEqual(widths[0], 9.5e-12)
        self.assertAlmostEqual(widths[1], 11.5e-12)
        widths = div.window_width(list(reversed(samples)))
        self.assertAlmostEqual(widths[0], 9.5e-12)

    def test_not_monotonic(self):
        samples = [(w * 1e-12, w < 9 or w == 12) for w in range(5, 16)] + [(-w * 1e-12, w < 9) for w in range(5, 16)]
        with self.assertRaises(div.BenchError):
            div.window_width(samples)

    def test_edge_outside(self):
        samples = [(w * 1e-12, True) for w in range(5, 16)] + [(-w * 1e-12, w < 9) for w in range(5, 16)]
        with self.assertRaises(div.BenchError):
            div.window_width(samples)


class PfdWindow(unittest.TestCase):
    """PFD with known delay and reset, window with known width and settling, on the bench's plan."""

    delay, reset, width, rise, fall = 12e-12, 40e-12, 9.7e-12, 45e-12, 20e-12

    def record(self, skew=0.0, width=None, rise=None, fall=None):
        width = self.width if width is None else width
        rise = self.rise if rise is None else rise
        fall = self.fall if fall is None else fall
        plan = div.pfdwin_plan()
        first = 1e-9
        ref, fb, up, dn, inwin = [], [], [], [], []
        inside = None
        for k, (offset, _) in enumerate(plan):
            t_ref = first + k * div.PERIOD
            t_fb = t_ref + offset + skew
            ref += [t_ref, t_ref + div.PERIOD / 2]
            fb += [t_fb, t_fb + div.PERIOD / 2]
            up_rise, dn_rise = t_ref + self.delay, t_fb + self.delay
            end = max(up_rise, dn_rise) + self.reset
            up += [up_rise, end]
            dn += [dn_rise, end]
            now = abs(t_fb - t_ref) < width
            if (inside is None and now) or (inside is not None and now != inside):
                inwin.append(max(t_ref, t_fb) + (rise if now else fall))
            inside = now
        stop = first + len(plan) * div.PERIOD
        signals = {"v(ref)": pulses(ref), "v(fb)": pulses(fb), "v(up)": pulses(up), "v(dn)": pulses(dn),
                   "v(inwin)": pulses(inwin)}
        return wave(signals, stop), plan, first

    def test_known_answers(self):
        record, plan, first = self.record()
        found = div.pfdwin_measure(record, plan, first, VDD)
        for value in found["delay"]:
            self.assertAlmostEqual(value, self.delay, delta=0.05e-12)
        for value in found["reset"]:
            self.assertAlmostEqual(value, self.reset, delta=0.05e-12)
        for value in found["width"]:
            self.assertAlmostEqual(value, self.width, delta=0.13e-12)
        self.assertEqual(len(found["settle"]), 8)
        self.assertEqual(len(found["miss"]), 4)
        for value in found["miss"]:
            self.assertAlmostEqual(value, self.fall, delta=0.05e-12)
        rises = [value for value in found["settle"] if abs(value - self.fall) > 1e-12]
        self.assertEqual(len(rises), 4)
        for value in rises:
            self.assertAlmostEqual(value, self.rise, delta=0.05e-12)

    def test_miss_delay_either_order(self):
        for rise, fall in ((45e-12, 20e-12), (20e-12, 45e-12)):
            record, plan, first = self.record(rise=rise, fall=fall)
            found = div.pfdwin_measure(record, plan, first, VDD)
            self.assertAlmostEqual(max(found["settle"]), max(rise, fall), delta=0.05e-12)
            self.assertAlmostEqual(max(found["miss"]), fall, delta=0.05e-12)

    def test_widths_across_the_sweep(self):
        for width in (6.3e-12, 13.3e-12, 16.3e-12, 21.6e-12):
            record, plan, first = self.record(width=width)
            for value in div.pfdwin_measure(record, plan, first, VDD)["width"]:
                self.assertAlmostEqual(value, width, delta=0.26e-12)

    def test_width_past_the_sweep(self):
        record, plan, first = self.record(width=max(div.WINDOW_STEPS) + 1e-12)
        with self.assertRaises(div.BenchError):
            div.pfdwin_measure(record, plan, first, VDD)

    def test_skew_moves_sides(self):
        record, plan, first = self.record(skew=1e-12)
        widths = div.pfdwin_measure(record, plan, first, VDD)["width"]
        self.assertAlmostEqual(widths[0], self.width, delta=0.13e-12)
        self.assertAlmostEqual(widths[1], self.width, delta=0.13e-12)

    def test_missing_pulse(self):
        record, plan, first = self.record()
        record["v(dn)"] = [0.0] * len(record["time"])
        with self.assertRaises(div.BenchError):
            div.pfdwin_measure(record, plan, first, VDD)


if __name__ == "__main__":
    unittest.main()
