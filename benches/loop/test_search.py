#!/usr/bin/env python3
# tests of the loop bench's band and lock point searches on made-up rings: python3 benches/loop/test_search.py

import importlib.util
import os
import random
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
WORK = tempfile.mkdtemp(prefix="loop_search_")
os.environ.update(SIGNOFF_DIR=WORK, SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice",
                  SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7")
sys.path.insert(0, str(HERE.parent))
spec = importlib.util.spec_from_file_location("loop_bench", HERE / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

TARGET = loop.F_TARGET


class Pool:
    """Runs each round in turn and counts the rounds."""

    def __init__(self):
        self.rounds = 0

    def map(self, function, items):
        items = list(items)
        if items:
            self.rounds += 1
        return [function(item) for item in items]


def made_up_ring(seed, top_ghz=None):
    """Frequency against band code: drive over a capacitance that falls with the code, with a ripple
    of up to 1 % from code to code (still rising), and None below half the target, as the bench's
    slow trials read."""
    rnd = random.Random(seed)
    top = (top_ghz or rnd.uniform(8.5, 16.0)) * 1e9
    ratio = rnd.uniform(1.8, 3.5)          # bottom band below the top band
    ripple = [1 + rnd.uniform(-1, 1) * rnd.choice([0, 0.002, 0.01]) for _ in range(128)]
    caps = [1 + (ratio - 1) * (127 - code) / 127 for code in range(128)]
    table = [top / cap * ripple[code] for code, cap in enumerate(caps)]
    for code in range(1, 128):             # the ripple never turns the curve down
        table[code] = max(table[code], table[code - 1] * 1.0001)

    def chain(folder, band, vctrl, cycles, f_low, slow_is_none=False):
        frequency = table[band]
        if frequency < f_low:
            if slow_is_none:
                return None
            raise loop.BenchError("slow")
        return frequency
    return table, chain


def serial_search(table):
    """The search as the logic runs it, one trial after another."""
    band = 0
    for bit in range(loop.BAND_BITS - 1, -1, -1):
        trial = band | (1 << bit)
        frequency = table[trial] if table[trial] >= TARGET / 2 else None
        if frequency is None or frequency <= TARGET:
            band = trial
    candidates = [band] + ([band + 1] if band < 127 else [])
    return min(((code, table[code]) for code in candidates), key=lambda pair: abs(pair[1] - TARGET))


class BandSearch(unittest.TestCase):
    def test_same_band_as_the_serial_search(self):
        rounds = []
        for seed in range(400):
            table, chain = made_up_ring(seed)
            loop.chain = chain
            pool = Pool()
            try:
                want = serial_search(table)
            except TypeError:
                continue
            self.assertEqual(loop.find_band(pool), want, f"seed {seed}")
            rounds.append(pool.rounds)
        self.assertGreater(len(rounds), 300)
        # two or three rounds where the serial search takes eight
        self.assertLessEqual(sorted(rounds)[len(rounds) // 2], 3)

    def test_top_band_below_the_target(self):
        table, chain = made_up_ring(7, top_ghz=7.5)
        loop.chain = chain
        self.assertEqual(loop.find_band(Pool()), serial_search(table))
        self.assertEqual(loop.find_band(Pool())[0], 127)

    def test_every_band_above_the_target(self):
        table, chain = made_up_ring(3, top_ghz=40.0)
        loop.chain = chain
        self.assertEqual(loop.find_band(Pool())[0], serial_search(table)[0])


class LockPoint(unittest.TestCase):
    @staticmethod
    def ring(gain_bend):
        """Frequency against vctrl through the target near 0.31 V, bent by gain_bend per volt."""
        def frequency(v):
            return TARGET * (1 + 0.55 * (v - 0.31) + gain_bend * (v - 0.31) ** 2)

        def chain(folder, band, vctrl, cycles, f_low, slow_is_none=False):
            return frequency(vctrl)
        return frequency, chain

    def test_lands_on_the_target(self):
        for bend in (-0.6, 0.0, 0.6):
            frequency, chain = self.ring(bend)
            loop.chain = chain
            pool = Pool()
            vctrl, nearer = loop.find_vctrl(pool, 64)
            self.assertLess(abs(frequency(vctrl) / TARGET - 1), 1e-5, f"bend {bend}")
            self.assertEqual(pool.rounds, 2)
            self.assertLess(abs(nearer / TARGET - 1), 0.55 * 2.5e-3)

    def test_band_that_misses_fails(self):
        loop.chain = lambda folder, band, vctrl, cycles, f_low, slow_is_none=False: TARGET * 0.9 * (1 + vctrl)
        with self.assertRaises(loop.BenchError):
            loop.find_vctrl(Pool(), 64)

    def test_ring_that_slows_with_vctrl_fails(self):
        loop.chain = lambda folder, band, vctrl, cycles, f_low, slow_is_none=False: TARGET * (1.2 - 0.8 * vctrl)
        with self.assertRaises(loop.BenchError):
            loop.find_vctrl(Pool(), 64)


class Anchor(unittest.TestCase):
    """The ring fit moved onto the chain's lock point."""

    @staticmethod
    def fit():
        # drive rising with vctrl, cap0 plus two bits of a made-up ring; band 3 has both bits
        return {"ring.vctrl": [0.0, 0.2, 0.4, 0.6], "ring.drive": [2e-4, 4e-4, 8e-4, 1.2e-3],
                "ring.cap0": 80e-15, "ring.cap_bits": [-5e-15, -10e-15], "ring.fit_err_pct": 0.5}

    def frequency(self, fit, band, vctrl):
        grid, drive = fit["ring.vctrl"], fit["ring.drive"]
        k = max(i for i in range(len(grid) - 1) if grid[i] <= vctrl)
        here = drive[k] + (vctrl - grid[k]) * (drive[k + 1] - drive[k]) / (grid[k + 1] - grid[k])
        return here / (fit["ring.cap0"] + sum(c for i, c in enumerate(fit["ring.cap_bits"]) if band >> i & 1))

    def test_band_in_use_runs_at_the_target_at_the_lock_point(self):
        for band, vctrl in ((3, 0.30), (1, 0.25), (0, 0.45), (2, 0.2)):
            moved = loop.anchored(self.fit(), band, vctrl)
            self.assertAlmostEqual(self.frequency(moved, band, vctrl) / TARGET, 1.0, places=9)

    def test_known_move_and_sign(self):
        # at 0.3 V the drive is 6e-4; band 3 needs 75 fF in all, so cap0 = 90 fF, 12.5 % above 80 fF
        moved = loop.anchored(self.fit(), 3, 0.3)
        self.assertAlmostEqual(moved["ring.cap0"], 6e-4 / TARGET + 15e-15, delta=1e-21)
        expected = ((6e-4 / TARGET + 15e-15) / 80e-15 - 1) * 100
        self.assertAlmostEqual(moved["ring.anchor_pct"], expected, places=6)
        # a fit already on the lock point does not move
        fit = self.fit()
        fit["ring.cap0"] = moved["ring.cap0"]
        self.assertAlmostEqual(loop.anchored(fit, 3, 0.3)["ring.anchor_pct"], 0.0, places=9)
        # a faster fit moves cap0 up and a slower one down
        slow = self.fit()
        slow["ring.cap0"] = moved["ring.cap0"] * 1.05
        self.assertLess(loop.anchored(slow, 3, 0.3)["ring.anchor_pct"], 0)
        self.assertGreater(loop.anchored(self.fit(), 3, 0.3)["ring.anchor_pct"], 0)

    def test_shape_and_original_kept(self):
        fit = self.fit()
        moved = loop.anchored(fit, 3, 0.3)
        self.assertEqual(moved["ring.drive"], fit["ring.drive"])
        self.assertEqual(moved["ring.cap_bits"], fit["ring.cap_bits"])
        self.assertEqual(fit["ring.cap0"], 80e-15)
        self.assertNotIn("ring.anchor_pct", fit)

    def test_lock_point_off_the_grid_fails(self):
        for vctrl in (-0.01, 0.61):
            with self.assertRaises(loop.BenchError):
                loop.anchored(self.fit(), 3, vctrl)

    def test_garbled_fit_fails(self):
        fit = self.fit()
        fit["ring.drive"] = fit["ring.drive"][:3]
        with self.assertRaises(loop.BenchError):
            loop.anchored(fit, 3, 0.3)
        fit = self.fit()
        fit["ring.cap_bits"] = [1e-12, 1e-12]
        with self.assertRaises(loop.BenchError):
            loop.anchored(fit, 3, 0.3)


if __name__ == "__main__":
    unittest.main()
