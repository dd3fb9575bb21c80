#!/usr/bin/env python3
# Known-answer tests of the comp bench's mismatch seeds: python3 benches/comp/test_seeds.py

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import seeds  # noqa: E402
from benchlib import BenchError  # noqa: E402

VDD = 0.7


def ramp_wave(plan, thresholds, delay=120e-12, step=5e-12, width=40e-6):
    """trip_p and trip_n of amplifiers with the given thresholds at each vc1 (p above zero, n below)
    and a delay, driven by the ramp plan."""
    line = plan["line"]
    times = [i * step for i in range(int(plan["tstop"] / step) + 1)]

    def source(name, t):
        points = line.points[name]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]

    wave = {"time": times, "v(vctrl)": [], "v(vc1)": [], "v(trip_p)": [], "v(trip_n)": []}
    for t in times:
        vc1 = source("force_c1", t)
        diff = source("force_diff", max(t - delay, 0.0))
        near = min(thresholds, key=lambda level: abs(level - vc1))
        thr_p, thr_n = thresholds[near]
        wave["v(vctrl)"].append(source("force_c1", t) + source("force_diff", t))
        wave["v(vc1)"].append(vc1)
        wave["v(trip_p)"].append(VDD / 2 * (1 + math.tanh((diff - thr_p) / width)))
        wave["v(trip_n)"].append(VDD / 2 * (1 - math.tanh((diff - thr_n) / width)))
    return wave


class Codes(unittest.TestCase):
    def test_threshold_code(self):
        self.assertEqual(seeds.threshold_code(28), 34)
        self.assertEqual(seeds.threshold_code(57), 63)
        self.assertEqual(seeds.threshold_code(58), 63)
        self.assertEqual(seeds.threshold_code(0), 6)

    def test_code_ends(self):
        self.assertEqual([seeds.at_code_end(code) for code in (0, 1, 28, 57, 58, 63)],
                         [True, False, False, False, True, True])


class Ramps(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.plan = seeds.ramp_plan()

    def test_plan(self):
        line = self.plan["line"]
        for vc1 in seeds.THRESHOLD_VC1:
            up, down = line.windows[f"up_{vc1}"], line.windows[f"down_{vc1}"]
            self.assertAlmostEqual(up[1] - up[0], 2 * seeds.RAMP_SPAN / seeds.RAMP_RATE)
            self.assertLess(up[1], down[0])
        for name in line.points:
            times = [t for t, _ in line.points[name]]
            self.assertEqual(times, sorted(times))

    def test_sources(self):
        cards = seeds.ramp_sources(self.plan, {"p": 34, "n": 5})
        self.assertIn("Vtp1 tp1 0 PWL(0 0 3.000e-10 0 1.300e-09 {vdd*1})", cards)
        self.assertIn("Vtp0 tp0 0 PWL(0 0 3.000e-10 0 1.300e-09 {vdd*0})", cards)
        self.assertIn("Vtn2 tn2 0 PWL(0 0 3.000e-10 0 1.300e-09 {vdd*1})", cards)
        self.assertEqual(sum(card.startswith("Vt") for card in cards), 12)

    def test_thresholds_in_both_orders(self):
        for levels in ({0.2: (5.13e-3, -4.71e-3), 0.45: (4.71e-3, -5.13e-3)},
                       {0.2: (3.02e-3, -8.97e-3), 0.45: (8.97e-3, -3.02e-3)}):
            found = seeds.ramp_thresholds(ramp_wave(self.plan, levels), self.plan, VDD)
            for vc1, (thr_p, thr_n) in levels.items():
                self.assertAlmostEqual(found[vc1]["p"], thr_p, delta=3e-6)
                self.assertAlmostEqual(found[vc1]["n"], -thr_n, delta=3e-6)

    def test_delay_cancels(self):
        levels = {0.2: (5e-3, -5e-3), 0.45: (5e-3, -5e-3)}
        found = seeds.ramp_thresholds(ramp_wave(self.plan, levels, delay=300e-12), self.plan, VDD)
        self.assertAlmostEqual(found[0.2]["p"], 5e-3, delta=3e-6)
        self.assertAlmostEqual(found[0.45]["n"], 5e-3, delta=3e-6)

    def test_wrong_side_and_beyond(self):
        levels = {0.2: (5e-3, 1e-3), 0.45: (25e-3, -5e-3)}
        found = seeds.ramp_thresholds(ramp_wave(self.plan, levels), self.plan, VDD)
        self.assertAlmostEqual(found[0.2]["n"], -1e-3, delta=3e-6)
        self.assertIsNone(found[0.45]["p"])
        self.assertFalse(seeds.complete(found))

    def test_swapped_outputs(self):
        wave = ramp_wave(self.plan, {0.2: (5e-3, -5e-3), 0.45: (5e-3, -5e-3)})
        wave["v(trip_p)"], wave["v(trip_n)"] = wave["v(trip_n)"], wave["v(trip_p)"]
        found = seeds.ramp_thresholds(wave, self.plan, VDD)
        self.assertFalse(seeds.complete(found))

    def test_switching_twice_fails(self):
        wave = ramp_wave(self.plan, {0.2: (5e-3, -5e-3), 0.45: (5e-3, -5e-3)})
        up = self.plan["line"].windows["up_0.2"]
        middle = (up[0] + up[1]) / 2
        wave["v(trip_p)"] = [0.0 if middle < t < middle + 0.5e-9 else value
                             for t, value in zip(wave["time"], wave["v(trip_p)"])]
        wave["v(trip_p)"] = [VDD if middle - 1e-9 < t < middle - 0.5e-9 else value
                             for t, value in zip(wave["time"], wave["v(trip_p)"])]
        with self.assertRaises(BenchError):
            seeds.ramp_thresholds(wave, self.plan, VDD)


class Retries(unittest.TestCase):
    """simulate with ngspice replaced by a stand-in that fails a given number of times."""

    def setUp(self):
        self.saved = seeds.comp.simulate
        self.calls = []

    def tearDown(self):
        seeds.comp.simulate = self.saved

    def stand_in(self, failures):
        def simulate(folder, header, netlist, vdd, deck, cards, tstop, tmax):
            self.calls.append((folder.name, cards[-1], tmax))
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cpu_seconds").write_text("4.0\n")
            if len(self.calls) <= failures:
                raise BenchError("ngspice reported 'simulation(s) aborted'")
            return {"cpu": 4.0}
        seeds.comp.simulate = simulate

    ATTEMPTS = [(["a"], "10p"), (["a", "b"], "10p"), (["c"], "2.5p")]

    def test_first_run_serves(self):
        self.stand_in(0)
        folder = Path(tempfile.mkdtemp()) / "ramps"
        self.assertEqual(seeds.simulate(folder, "h", "n", VDD, "char.sp", self.ATTEMPTS, 1e-9), (folder, 0))

    def test_tries_in_order(self):
        self.stand_in(2)
        folder = Path(tempfile.mkdtemp()) / "ramps"
        found, count = seeds.simulate(folder, "h", "n", VDD, "char.sp", self.ATTEMPTS, 1e-9)
        self.assertEqual((found.name, count), ("ramps_retry2", 2))
        self.assertEqual([call[1:] for call in self.calls], [("a", "10p"), ("b", "10p"), ("c", "2.5p")])
        self.assertEqual(len(list(folder.parent.glob("*/cpu_seconds"))), 3)

    def test_all_fail(self):
        self.stand_in(3)
        with self.assertRaises(BenchError):
            seeds.simulate(Path(tempfile.mkdtemp()) / "ramps", "h", "n", VDD, "char.sp", self.ATTEMPTS, 1e-9)

    def test_steps_fall_back_to_the_bench_step(self):
        self.assertEqual(seeds.trim_steps(), (seeds.TRIM_TMAX, seeds.comp.TMAX))
        self.assertEqual([seeds.RAMP_TMAX, seeds.FALLBACK_TMAX, seeds.comp.TMAX], ["20p", "10p", "2.5p"])

    def test_ramps_from_their_start(self):
        plan = seeds.ramp_plan(at_start=True)
        line = plan["line"]
        self.assertEqual(line.points["force_c1"][0], (0.0, seeds.THRESHOLD_VC1[0]))
        self.assertEqual(line.points["force_diff"][0], (0.0, -seeds.RAMP_SPAN))
        self.assertEqual(line.windows, seeds.ramp_plan()["line"].windows)


def result(thresholds, trip_p=28, trip_n=28, cpu=9.0):
    return {"thresholds": {0.2: {"p": thresholds[0], "n": thresholds[1]},
                           0.45: {"p": thresholds[2], "n": thresholds[3]}},
            "trip_code_p": trip_p, "trip_code_n": trip_n, "trim_p": seeds.threshold_code(trip_p),
            "trim_n": seeds.threshold_code(trip_n), "cpu": cpu}


class Summary(unittest.TestCase):
    def test_worst_in_both_orders(self):
        one = result((5.1e-3, 4.9e-3, 5.3e-3, 5.0e-3))
        two = result((4.2e-3, 5.0e-3, 5.1e-3, 6.8e-3), trip_n=0, cpu=11.0)
        three = result((5.0e-3, 3.9e-3, 5.2e-3, 5.1e-3), trip_p=60)
        for order in ((1, 2, 3), (3, 2, 1), (2, 3, 1)):
            results = {seed: {1: one, 2: two, 3: three}[seed] for seed in order}
            figures = seeds.summary(results)
            self.assertAlmostEqual(figures["thr_mc_min_mv"], 3.9)
            self.assertAlmostEqual(figures["thr_mc_max_mv"], 6.8)
            self.assertEqual(figures["thr_mc_worst_seed_low"], 3)
            self.assertEqual(figures["thr_mc_worst_seed_high"], 2)
            self.assertAlmostEqual(figures["thr_mc_p_min_mv"], 4.2)
            self.assertAlmostEqual(figures["thr_mc_n_max_mv"], 6.8)
            self.assertEqual(figures["thr_mc_code_end_seeds"], 2)
            self.assertEqual(figures["thr_mc_trip_code_min"], 0)
            self.assertEqual(figures["thr_mc_trip_code_max"], 60)
            self.assertEqual(figures["thr_mc_retried_runs"], 0)
            self.assertAlmostEqual(figures["thr_mc_cpu_s"], 29.0)

    def test_negative_threshold_is_lowest(self):
        figures = seeds.summary({4: result((5e-3, 5e-3, 5e-3, 5e-3)), 9: result((5e-3, -0.4e-3, 5e-3, 5e-3))})
        self.assertAlmostEqual(figures["thr_mc_min_mv"], -0.4)
        self.assertEqual(figures["thr_mc_worst_seed_low"], 9)

    def test_spread(self):
        figures = seeds.summary({1: result((4e-3, 5e-3, 6e-3, 5e-3)), 2: result((6e-3, 5e-3, 4e-3, 5e-3))})
        self.assertAlmostEqual(figures["thr_mc_p_sd_mv"], math.sqrt(4 / 3), places=6)
        self.assertAlmostEqual(figures["thr_mc_n_sd_mv"], 0.0)

    def test_empty_or_missing(self):
        with self.assertRaises(BenchError):
            seeds.summary({})
        with self.assertRaises(BenchError):
            seeds.summary({1: result((5e-3, None, 5e-3, 5e-3))})

    def test_table(self):
        text = seeds.table({2: result((5.1e-3, 4.9e-3, 5.3e-3, 5.0e-3)), 1: result((4.2e-3, 5e-3, 5.1e-3, 6.8e-3))})
        rows = text.strip().split("\n")
        self.assertEqual(len(rows), 4)
        self.assertTrue(rows[2].startswith("| 1 | 28 | 28 | 34 | 34 | 4.200 |"))


class Netlist(unittest.TestCase):
    CELL = (".subckt comp a b vdd vss\nNm1 a b vss vss nmos_lvt l=20n nfin=4 $ pair\n.ends comp\n"
            ".subckt bias x vdd vss\nNb1 x x vss vss nmos_lvt l=40n nfin=4\n.ends bias\n")

    def test_nominal_and_seeded(self):
        self.assertEqual(seeds.seed_netlist(self.CELL, 0), self.CELL)
        text = seeds.seed_netlist(self.CELL, 3)
        self.assertIn("delvtrand=", text.split(".ends comp")[0])
        self.assertNotIn("delvtrand", text.split(".ends comp")[1])
        self.assertNotEqual(text, seeds.seed_netlist(self.CELL, 4))
        both = seeds.seed_netlist(self.CELL, 3, ("comp", "bias"))
        self.assertIn("delvtrand", both.split(".ends comp")[1])

    def test_no_jobs(self):
        with self.assertRaises(BenchError):
            seeds.run_seeds(tempfile.mkdtemp(), "h", "missing.sp", VDD, jobs=0)


if __name__ == "__main__":
    unittest.main()
