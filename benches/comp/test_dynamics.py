#!/usr/bin/env python3
# Known-answer tests of the pull dynamics measurements: python3 benches/comp/test_dynamics.py

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dynamics  # noqa: E402

VDD = 0.7
PS = 1e-12
TAIL = 3.4e-3

# 1/e time of a step through two equal first-order lags, in units of one lag
TWO_POLE_1E = 2.146193


def ramp(t, at, width, low, high):
    """Linear edge from low to high centred on at."""
    if t <= at - width / 2:
        return low
    if t >= at + width / 2:
        return high
    return low + (high - low) * (t - at + width / 2) / width


def decay(t, middle, initial, final, tau, poles=1):
    if t <= middle:
        return initial
    x = (t - middle) / tau
    shape = math.exp(-x) * (1 + x if poles == 2 else 1)
    return final + (initial - final) * shape


def step_wave(tau, poles=1, initial=40e-6, final=5e-6, length=1.5e-9, ringing=0.0, dt=1 * PS):
    """A pull step at 0.5 ns (midpoint 0.5 ns + EDGE/2) and its times."""
    step = 0.5e-9
    times = [i * dt for i in range(int((step + length) / dt) + 1)]
    values = [decay(t, step + dynamics.EDGE / 2, initial, final, tau, poles) for t in times]
    values = [v + ringing * initial * (1 if i % 2 else -1) for i, v in enumerate(values)]
    return times, values, step, times[-1]


class StepTime(unittest.TestCase):

    def test_exponential(self):
        times, values, step, stop = step_wave(70 * PS)
        found = dynamics.step_time(times, values, step, stop, "test")
        self.assertAlmostEqual(found / (70 * PS), 1.0, delta=0.02)

    def test_two_lags(self):
        times, values, step, stop = step_wave(30 * PS, poles=2)
        found = dynamics.step_time(times, values, step, stop, "test")
        self.assertAlmostEqual(found / (TWO_POLE_1E * 30 * PS), 1.0, delta=0.02)

    def test_factor_of_two(self):
        short = dynamics.step_time(*step_wave(40 * PS), "short")
        long = dynamics.step_time(*step_wave(80 * PS), "long")
        self.assertAlmostEqual(long / short, 2.0, delta=0.04)

    def test_ringing_is_removed(self):
        times, values, step, stop = step_wave(70 * PS, ringing=0.02, dt=2.5 * PS)
        with self.assertRaises(dynamics.BenchError):
            dynamics.step_time(times, values, step, stop, "test")
        values = dynamics.smooth(times, values)
        found = dynamics.step_time(times, values, step, stop - dynamics.GUARD, "test")
        self.assertAlmostEqual(found / (70 * PS), 1.0, delta=0.02)

    def test_ringing_on_an_uneven_grid(self):
        times = [0.0]
        while times[-1] < 2e-9:
            times.append(times[-1] + (1.0 if len(times) % 3 else 2.5) * PS)
        step = 0.5e-9
        values = [decay(t, step + dynamics.EDGE / 2, 40e-6, 5e-6, 70 * PS) + 0.8e-6 * (1 if i % 2 else -1)
                  for i, t in enumerate(times)]
        values = dynamics.smooth(times, values)
        found = dynamics.step_time(times, values, step, times[-1] - dynamics.GUARD, "test")
        self.assertAlmostEqual(found / (70 * PS), 1.0, delta=0.02)

    def test_smoothing_keeps_a_line(self):
        times = [0.0, 1.0, 1.5, 4.0, 4.2, 7.0]
        values = [3 * t - 1 for t in times]
        for got, want in zip(dynamics.smooth(times, values), values):
            self.assertAlmostEqual(got, want, places=12)

    def test_unsettled_fails(self):
        times, values, step, stop = step_wave(0.6e-9)
        with self.assertRaises(dynamics.BenchError):
            dynamics.step_time(times, values, step, stop, "test")

    def test_rising_step_fails(self):
        times, values, step, stop = step_wave(70 * PS, initial=5e-6, final=40e-6)
        with self.assertRaises(dynamics.BenchError):
            dynamics.step_time(times, values, step, stop, "test")


def switch_wave(on, off, level=45e-6):
    """Blanking pulse on up from 0.1 to 0.6 ns; fire falls at 0.13 ns and rises at 0.7 ns."""
    times = [i * 0.5 * PS for i in range(int(1.6e-9 / (0.5 * PS)) + 1)]
    fall, end, rise = 0.13e-9, 0.6e-9, 0.7e-9
    up = [ramp(t, 0.1e-9, 20 * PS, 0, VDD) if t < 0.35e-9 else ramp(t, end, 20 * PS, VDD, 0) for t in times]
    fire = [ramp(t, fall, 10 * PS, VDD, 0) if t < 0.4e-9 else ramp(t, rise, 10 * PS, 0, VDD) for t in times]
    pull = [ramp(t, fall + off, 8 * PS, level, 0.1e-6) if t < 0.4e-9 else ramp(t, rise + on, 8 * PS, 0.1e-6, level)
            for t in times]
    return times, pull, fire, up, (0.09e-9, times[-1])


class SwitchTimes(unittest.TestCase):

    def test_known_delays(self):
        times, pull, fire, up, window = switch_wave(45 * PS, 3 * PS)
        on, off = dynamics.switch_times(times, pull, fire, up, window, VDD, "test")
        self.assertAlmostEqual(on / PS, 45, delta=0.5)
        self.assertAlmostEqual(off / PS, 3, delta=0.5)

    def test_edges_not_swapped(self):
        times, pull, fire, up, window = switch_wave(8 * PS, 30 * PS)
        on, off = dynamics.switch_times(times, pull, fire, up, window, VDD, "test")
        self.assertAlmostEqual(on / PS, 8, delta=0.5)
        self.assertAlmostEqual(off / PS, 30, delta=0.5)

    def test_current_ahead_of_fire(self):
        times, pull, fire, up, window = switch_wave(20 * PS, -4 * PS)
        _, off = dynamics.switch_times(times, pull, fire, up, window, VDD, "test")
        self.assertAlmostEqual(off / PS, -4, delta=0.5)

    def test_pull_that_never_returns_fails(self):
        times, pull, fire, up, window = switch_wave(45 * PS, 3 * PS)
        pull = [p if t < 0.4e-9 else 0.1e-6 for t, p in zip(times, pull)]
        with self.assertRaises(dynamics.BenchError):
            dynamics.switch_times(times, pull, fire, up, window, VDD, "test")

    def test_fire_that_stays_high_fails(self):
        times, pull, _, up, window = switch_wave(45 * PS, 3 * PS)
        with self.assertRaises(dynamics.BenchError):
            dynamics.switch_times(times, pull, [VDD] * len(times), up, window, VDD, "test")


def full_wave(plan, tau, on, off, tau_low=None, kick=None, fire_drop=None, release=True):
    """The run's waveform for a compensator whose pulls have the given 1/e times, switch delays and
    release kicks (dicts by side). Both runs of each step carry the same displacement spike, which
    the baseline must remove, and the source current rings by 0.8 uA from point to point as trap
    leaves it."""
    tau_low = tau_low or {"p": 90 * PS, "n": 120 * PS}
    kick = kick or {"p": 0.12e-15, "n": 0.13e-15}
    windows = plan.windows
    times = [i * 1 * PS for i in range(int(plan.now / PS) + 1)]
    high, low, tail = {"p": 40e-6, "n": 32e-6}, {"p": 5e-6, "n": 4e-6}, {"p": 0.4e-6, "n": 0.6e-6}
    current, fire = {"p": [], "n": []}, {"p": [], "n": []}
    up = []
    for t in times:
        pump = 0.0
        for side, sign in (("p", 1), ("n", -1)):
            pull, level = 0.0, VDD
            step_start, step_stop = windows[f"step_{side}_armed"]
            tail_start, tail_stop = windows[f"tail_{side}_armed"]
            release_start, release_stop = windows[f"release_{side}"]
            switch_start, switch_stop = windows[f"switch_{side}"]
            if step_start - 1e-9 <= t < step_stop:
                pull = decay(t, step_start + dynamics.EDGE / 2, high[side], low[side], tau[side])
            elif tail_start <= t < tail_stop:
                pull = decay(t, tail_start + dynamics.EDGE / 2, low[side], tail[side], tau_low[side])
            elif release_start <= t < release_stop:
                fall = release_start + 0.7e-9
                if release:
                    level = ramp(t, fall, 10 * PS, VDD, 0)
                    pull = ramp(t, fall + off[side], 2 * PS, tail[side], 0.0)
                    if t > fall:
                        pull += kick[side] / (40 * PS) * math.exp(-(t - fall) / (40 * PS))
                else:
                    pull = tail[side]
            elif release_stop <= t <= switch_stop:
                fall, end = switch_start + 30 * PS, switch_start + 0.53e-9
                rise = end + 0.1e-9
                if t < switch_start + 0.3e-9:
                    pump = ramp(t, switch_start + 10 * PS, 20 * PS, 0, VDD)
                    level = ramp(t, fall, 10 * PS, VDD, 0)
                    pull = ramp(t, fall + off[side], 8 * PS, high[side], 0.0)
                elif t >= switch_start:
                    pump = ramp(t, end, 20 * PS, VDD, 0)
                    level = ramp(t, rise, 10 * PS, 0, VDD)
                    pull = ramp(t, rise + on[side], 8 * PS, 0.0, high[side])
            if fire_drop == side and step_start + 0.7e-9 <= t < step_start + 0.8e-9:
                level = 0.0
            spike = 0.0
            for step in ("step", "tail"):
                for state in ("armed", "disarmed"):
                    start = windows[f"{step}_{side}_{state}"][0]
                    if start <= t < start + 30 * PS:
                        spike = -sign * 20e-6 * math.sin(math.pi * (t - start) / (30 * PS))
            current[side].append(sign * pull + spike)
            fire[side].append(level)
        up.append(pump)
    ringing = [0.8e-6 * (1 if i % 2 else -1) for i in range(len(times))]
    return {"time": times, "i(vsense)": [a + b + c for a, b, c in zip(current["p"], current["n"], ringing)],
            "v(fire_p)": fire["p"], "v(fire_n)": fire["n"], "v(up)": up}


class Measure(unittest.TestCase):

    def setUp(self):
        self.plan = dynamics.plan(VDD, TAIL)

    def check(self, tau, on, off, tau_low, kick):
        found = dynamics.measure(full_wave(self.plan, tau, on, off, tau_low, kick), self.plan.windows, VDD)
        for index, side in enumerate("pn"):
            self.assertAlmostEqual(found["comp.pull_tau"][index] / tau[side], 1.0, delta=0.02)
            self.assertAlmostEqual(found["comp.pull_tau_low"][index] / tau_low[side], 1.0, delta=0.02)
            self.assertAlmostEqual(found["comp.switch_on"][index] / PS, on[side] / PS, delta=1.0)
            self.assertAlmostEqual(found["comp.switch_off"][index] / PS, off[side] / PS, delta=1.0)
            self.assertAlmostEqual(found["comp.switch_kick"][index] / kick[side], 1.0, delta=0.05)

    def test_sides_in_order(self):
        self.check({"p": 72 * PS, "n": 50 * PS}, {"p": 45 * PS, "n": 15 * PS}, {"p": 3 * PS, "n": 11 * PS},
                   {"p": 90 * PS, "n": 160 * PS}, {"p": 0.06e-15, "n": 0.14e-15})

    def test_sides_in_reverse_order(self):
        self.check({"p": 50 * PS, "n": 72 * PS}, {"p": 15 * PS, "n": 45 * PS}, {"p": 11 * PS, "n": 3 * PS},
                   {"p": 160 * PS, "n": 90 * PS}, {"p": 0.14e-15, "n": 0.06e-15})

    def test_kick_against_the_pull(self):
        self.check({"p": 72 * PS, "n": 50 * PS}, {"p": 45 * PS, "n": 15 * PS}, {"p": 3 * PS, "n": 11 * PS},
                   {"p": 90 * PS, "n": 160 * PS}, {"p": -0.1e-15, "n": 0.2e-15})

    def test_fire_dropping_in_the_step_fails(self):
        wave = full_wave(self.plan, {"p": 70 * PS, "n": 60 * PS}, {"p": 40 * PS, "n": 15 * PS},
                         {"p": 3 * PS, "n": 11 * PS}, fire_drop="n")
        with self.assertRaises(dynamics.BenchError):
            dynamics.measure(wave, self.plan.windows, VDD)

    def test_no_release_fails(self):
        wave = full_wave(self.plan, {"p": 70 * PS, "n": 60 * PS}, {"p": 40 * PS, "n": 15 * PS},
                         {"p": 3 * PS, "n": 11 * PS}, release=False)
        with self.assertRaises(dynamics.BenchError):
            dynamics.measure(wave, self.plan.windows, VDD)


class Kick(unittest.TestCase):

    def wave(self, charge, level=0.5e-6, off=5 * PS):
        times = [i * 0.5 * PS for i in range(int(3e-9 / (0.5 * PS)) + 1)]
        fall = 1e-9
        fire = [ramp(t, fall, 10 * PS, VDD, 0) for t in times]
        pull = [ramp(t, fall + off, 2 * PS, level, 0.0) + (charge / (60 * PS) * math.exp(-(t - fall) / (60 * PS))
                                                             if t > fall else 0.0) for t in times]
        return times, pull, fire, (0.5e-9, times[-1])

    def test_known_kick(self):
        times, pull, fire, window = self.wave(0.1e-15)
        found = dynamics.switch_kick(times, pull, fire, window, 5 * PS, VDD, "test")
        self.assertAlmostEqual(found / 0.1e-15, 1.0, delta=0.02)

    def test_factor_of_two(self):
        one = dynamics.switch_kick(*self.wave(0.08e-15), 5 * PS, VDD, "one")
        two = dynamics.switch_kick(*self.wave(0.16e-15), 5 * PS, VDD, "two")
        self.assertAlmostEqual(two / one, 2.0, delta=0.04)

    def test_no_kick(self):
        times, pull, fire, window = self.wave(0.0, level=2e-6, off=8 * PS)
        found = dynamics.switch_kick(times, pull, fire, window, 8 * PS, VDD, "test")
        self.assertLess(abs(found), 0.002e-15)

    def test_release_too_late_fails(self):
        times, pull, fire, _ = self.wave(0.1e-15)
        with self.assertRaises(dynamics.BenchError):
            dynamics.switch_kick(times, pull, fire, (0.5e-9, 1.5e-9), 5 * PS, VDD, "test")

    def test_pull_off_before_release_fails(self):
        times, pull, fire, window = self.wave(0.1e-15, level=0.0)
        with self.assertRaises(dynamics.BenchError):
            dynamics.switch_kick(times, pull, fire, window, 5 * PS, VDD, "test")


class ReadWave(unittest.TestCase):

    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "wave.txt"
        path.write_text(text)
        return path

    def test_reads_columns(self):
        path = self.write(" time v(up) i(vsense)\n 0 0.1 1e-6\n 1e-12 0.2 2e-6\n")
        wave = dynamics.read_wave(path, ["v(up)", "i(vsense)"])
        self.assertEqual(wave["i(vsense)"], [1e-6, 2e-6])

    def test_missing_file_fails(self):
        with self.assertRaises(dynamics.BenchError):
            dynamics.read_wave(Path(tempfile.mkdtemp()) / "wave.txt")

    def test_missing_signal_fails(self):
        path = self.write(" time v(up)\n 0 0.1\n 1e-12 0.2\n")
        with self.assertRaises(dynamics.BenchError):
            dynamics.read_wave(path, ["v(up)", "i(vsense)"])

    def test_garbled_line_fails(self):
        path = self.write(" time v(up)\n 0 0.1\n 1e-12 0.2x\n")
        with self.assertRaises(dynamics.BenchError):
            dynamics.read_wave(path)

    def test_short_line_fails(self):
        path = self.write(" time v(up)\n 0 0.1\n 1e-12\n")
        with self.assertRaises(dynamics.BenchError):
            dynamics.read_wave(path)


class Tail(unittest.TestCase):

    def test_above_the_higher_release_point(self):
        self.assertAlmostEqual(dynamics.tail_level(2.4e-3, -1.9e-3), 3.9e-3, delta=1e-9)
        self.assertAlmostEqual(dynamics.tail_level(1.9e-3, -2.4e-3), 3.9e-3, delta=1e-9)

    def test_plan_steps_to_the_tail(self):
        line = dynamics.plan(VDD, 4.2e-3)
        levels = [v for _, v in line.points["force_diff"]]
        self.assertIn(4.2e-3, levels)
        self.assertIn(-4.2e-3, levels)
        self.assertNotIn(3e-3, levels)

    def test_release_on_the_wrong_side_fails(self):
        for release in ((-2e-3, -2e-3), (2e-3, 2e-3), (0.0, -2e-3)):
            with self.assertRaises(dynamics.BenchError):
                dynamics.tail_level(*release)

    def test_release_too_near_the_first_step_fails(self):
        with self.assertRaises(dynamics.BenchError):
            dynamics.tail_level(5e-3, -2e-3)
        with self.assertRaises(dynamics.BenchError):
            dynamics.tail_level(2e-3, -5e-3)


class Codes(unittest.TestCase):

    def test_code_out_of_range_fails(self):
        with self.assertRaises(dynamics.BenchError):
            dynamics.sources(dynamics.plan(VDD, TAIL), VDD, {"tp": 64, "tn": 35})

    def test_code_bits(self):
        cards = dynamics.sources(dynamics.plan(VDD, TAIL), VDD, {"tp": 35, "tn": 2})
        high = sorted(card.split()[0] for card in cards if card.endswith("{vdd*1})"))
        self.assertEqual(high, ["Vtn1", "Vtp0", "Vtp1", "Vtp5"])


if __name__ == "__main__":
    unittest.main()
