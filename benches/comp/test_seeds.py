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


def sweep_rows(low, high, thr_p, thr_n, vc1, step=50e-6, width=40e-6):
    """A sweep of vctrl - vc1 with trip_p rising at thr_p and trip_n falling at thr_n, both through
    vdd / 2 with a tanh of the given width."""
    rows = []
    count = round((high - low) / step)
    for k in range(count + 1):
        x = low + k * step
        p = VDD / 2 * (1 + math.tanh((x - thr_p) / width))
        n = VDD / 2 * (1 - math.tanh((x - thr_n) / width))
        rows.append((x, p, n, vc1))
    return rows


def write_sweep(path, rows):
    text = " v-sweep v(trip_p) v-sweep v(trip_n) v-sweep v(vc1)\n"
    text += "".join(f" {x:.12e} {p:.12e} {x:.12e} {n:.12e} {x:.12e} {c:.12e}\n" for x, p, n, c in rows)
    Path(path).write_text(text)


def trial_log(decisions_p, decisions_n, trip_p=None, trip_n=None, lines=None, vref=0.325, drift=0.0):
    """The echo lines of a trimmed run whose trials decide as given, MSB first."""
    text = []
    for bit, (p, n) in zip(range(5, -1, -1), zip(decisions_p, decisions_n)):
        text += [f"trial{bit}_input = 5.55112E-17", f"trial{bit}_vref = {vref + (drift if bit == 2 else 0)}",
                 f"trial{bit}_p = {0.699 if p else 1.2e-6}", f"trial{bit}_n = {0.699 if n else 1.2e-6}"]
    code_p = sum(1 << bit for bit, p in zip(range(5, -1, -1), decisions_p) if p)
    code_n = sum(1 << bit for bit, n in zip(range(5, -1, -1), decisions_n) if n)
    text += [f"trip_code_p = {code_p if trip_p is None else trip_p}",
             f"trip_code_n = {code_n if trip_n is None else trip_n}"]
    lines = lines or {"p": seeds.threshold_code(code_p), "n": seeds.threshold_code(code_n)}
    for side in "pn":
        text += [f"line_{side}{bit} = {VDD if (lines[side] >> bit) & 1 else 0}" for bit in range(6)]
    text += [f"vref_run = {vref}", "seed_done = 1"]
    return "\n".join(text) + "\n"


class Search(unittest.TestCase):
    def test_codes(self):
        trips = {5: False, 4: True, 3: True, 2: True, 1: False, 0: False}
        self.assertEqual(seeds.search(trips), 28)
        self.assertEqual(seeds.search({bit: True for bit in range(6)}), 63)
        self.assertEqual(seeds.search({bit: False for bit in range(6)}), 0)
        self.assertEqual(seeds.search({5: True, 4: False, 3: False, 2: False, 1: False, 0: True}), 33)

    def test_missing_bit(self):
        with self.assertRaises(BenchError):
            seeds.search({5: True, 4: True, 3: True, 2: True, 1: True})

    def test_threshold_code(self):
        self.assertEqual(seeds.threshold_code(28), 34)
        self.assertEqual(seeds.threshold_code(57), 63)
        self.assertEqual(seeds.threshold_code(58), 63)
        self.assertEqual(seeds.threshold_code(0), 6)

    def test_code_ends(self):
        self.assertEqual([seeds.at_code_end(code) for code in (0, 1, 28, 57, 58, 63)],
                         [True, False, False, False, True, True])


class Control(unittest.TestCase):
    def test_trim_deck(self):
        text = seeds.control(VDD)
        self.assertEqual(text.count("dc vforce -0.08 0 0.001"), 6)
        self.assertEqual(text.count("dc vforce -0.015 0.015 5e-05"), 2)
        self.assertIn("if trial_p > 0.35", text)
        self.assertIn("let next = $code_p + 32", text)
        self.assertIn("let left = $code_n + 6", text)
        self.assertLess(text.index("alter vtp5 dc = 0.7"), text.index("alter vtp4 dc = 0.7"))
        self.assertTrue(text.startswith(".control") and text.endswith(".endc\n"))

    def test_fixed_codes(self):
        text = seeds.control(VDD, {"p": 34, "n": 5}, seeds.SWEEP_WIDE)
        self.assertNotIn("trial", text)
        for bit, level in enumerate((0, 1, 0, 0, 0, 1)):
            self.assertIn(f"alter vtp{bit} dc = {0.7 if level else 0}\n", text)
        for bit, level in enumerate((1, 0, 1, 0, 0, 0)):
            self.assertIn(f"alter vtn{bit} dc = {0.7 if level else 0}\n", text)
        self.assertIn("dc vforce -0.08 0.08 5e-05", text)


class Repeats(unittest.TestCase):
    ABORT = ("Error: Transient op failed, timestep too small\n"
             "Error: The operating point could not be simulated successfully.\n"
             "    Any of the following steps may fail.!\n"
             'doAnalyses: DC:  Timestep too small;  vforce = -0.0062: trouble with node "vc1"\n'
             "dc simulation(s) aborted\n")

    def test_ladder(self):
        lines = seeds.sweep(-15e-3, 15e-3, (50e-6, 10e-6, 2e-6), "sweep_045")
        self.assertEqual(lines[1], "dc vforce -0.015 0.015 5e-05")
        self.assertIn("if points < 601", lines)
        self.assertIn('  echo "sweep_045_repeat1 = 1"', lines)
        self.assertIn("  dc vforce -0.015 0.015 1e-05", lines)
        self.assertIn("  if points < 3001", lines)
        self.assertIn("    dc vforce -0.015 0.015 2e-06", lines)
        self.assertEqual(lines[-2:], ["  end", "end"])
        self.assertEqual(sum(line.strip() == "destroy all" for line in lines), 3)

    def test_repeated_abort_passes(self):
        text = "a = 1\n" + self.ABORT + 'sweep_045_repeat1 = 1\n' + "seed_done = 1\n"
        self.assertEqual(seeds.check_log(text, "f"), text)

    def test_unrepeated_abort_fails(self):
        for text in (self.ABORT + "seed_done = 1\n", self.ABORT * 2 + "trial3_repeat1 = 1\n",
                     "trial3_repeat1 = 1\nError: no such vector points\n"):
            with self.assertRaises(BenchError):
                seeds.check_log(text, "f")


class Log(unittest.TestCase):
    def test_trimmed(self):
        found = seeds.read_run(trial_log([False, True, True, True, False, False],
                                         [True, False, False, False, False, True]), VDD, True)
        self.assertEqual((found["trip_code_p"], found["trim_p"]), (28, 34))
        self.assertEqual((found["trip_code_n"], found["trim_n"]), (33, 39))
        self.assertEqual(found["lines"], {"p": 34, "n": 39})

    def test_held_at_full_scale(self):
        found = seeds.read_run(trial_log([True] * 5 + [False], [False] * 6), VDD, True)
        self.assertEqual((found["trip_code_p"], found["trim_p"]), (62, 63))
        self.assertEqual((found["trip_code_n"], found["trim_n"]), (0, 6))

    def test_inconsistent(self):
        decisions = ([False, True, True, True, False, False], [True, False, False, False, False, True])
        bad = [trial_log(*decisions, trip_p=29), trial_log(*decisions, lines={"p": 35, "n": 39}),
               trial_log(*decisions, drift=2e-3), trial_log(*decisions).replace("seed_done = 1", ""),
               trial_log(*decisions).replace("trial3_n = 1.2e-06\n", ""),
               trial_log(*decisions).replace("trial1_input = 5.55112E-17", "trial1_input = -0.004"),
               trial_log(*decisions).replace("line_p1 = 0.7", "line_p1 = 0.35"),
               trial_log(*decisions).replace("vref_run = 0.325", "vref_run = 0.7")]
        for text in bad:
            with self.assertRaises(BenchError):
                seeds.read_run(text, VDD, True)

    def test_fixed_codes(self):
        text = "\n".join(f"line_{side}{bit} = {VDD if (code >> bit) & 1 else 0}"
                         for side, code in (("p", 40), ("n", 3)) for bit in range(6))
        found = seeds.read_run(text + "\nvref_run = 0.31\nseed_done = 1\n", VDD, False)
        self.assertEqual(found["lines"], {"p": 40, "n": 3})


class Sweep(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def read(self, rows, vc1=0.2, span=15e-3):
        write_sweep(self.folder / "sweep.txt", rows)
        return seeds.read_sweep(self.folder / "sweep.txt", vc1, span)

    def test_thresholds(self):
        for thr_p, thr_n in ((5.13e-3, -4.71e-3), (4.71e-3, -5.13e-3), (3.02e-3, -8.97e-3)):
            found = seeds.thresholds(*self.read(sweep_rows(-15e-3, 15e-3, thr_p, thr_n, 0.2)), VDD)
            self.assertAlmostEqual(found["p"], thr_p, delta=3e-6)
            self.assertAlmostEqual(found["n"], -thr_n, delta=3e-6)

    def test_wrong_side(self):
        # n tripping only above zero is a negative threshold on its own side
        found = seeds.thresholds(*self.read(sweep_rows(-15e-3, 15e-3, 5e-3, 1e-3, 0.2)), VDD)
        self.assertAlmostEqual(found["n"], -1e-3, delta=1e-6)

    def test_outside(self):
        found = seeds.thresholds(*self.read(sweep_rows(-15e-3, 15e-3, 20e-3, -4e-3, 0.2)), VDD)
        self.assertIsNone(found["p"])
        self.assertAlmostEqual(found["n"], 4e-3, delta=1e-6)

    def test_swapped_direction(self):
        rows = [(x, n, p, c) for x, p, n, c in sweep_rows(-15e-3, 15e-3, 5e-3, -5e-3, 0.2)]
        with self.assertRaises(BenchError):
            seeds.thresholds(*self.read(rows), VDD)

    def test_two_crossings(self):
        rows = [(x, p if x < 8e-3 else 0.0, n, c) for x, p, n, c in sweep_rows(-15e-3, 15e-3, 5e-3, -5e-3, 0.2)]
        with self.assertRaises(BenchError):
            seeds.thresholds(*self.read(rows), VDD)

    def test_garbled(self):
        rows = sweep_rows(-15e-3, 15e-3, 0, 0, 0.2)
        for text in ("", " v-sweep v(trip_p) v-sweep v(trip_n)\n 0 0 0 0\n",
                     " v-sweep v(trip_p) v-sweep v(trip_n) v-sweep v(vc1)\n 0 0 0 0 0\n",
                     " v-sweep v(trip_p) v-sweep v(trip_n) v-sweep v(vc1)\n 0 0 0 x 0 0.2\n 1 0 1 0 1 0.2\n 2 0 2 0 2 0.2\n",
                     " v-sweep v(trip_p) v-sweep v(trip_n) v-sweep v(vc1)\n 0 0 0 0 0 0.2\n 1 0 2 0 1 0.2\n 3 0 3 0 3 0.2\n",
                     " v-sweep v(trip_p) v-sweep v(trip_n) v-sweep v(vc1)\n 0 0 0 0 0 0.2\n 1 0 1 0 1 0.2\n"):
            (self.folder / "bad.txt").write_text(text)
            with self.assertRaises(BenchError):
                seeds.read_sweep(self.folder / "bad.txt", 0.2, 1)
        with self.assertRaises(BenchError):
            self.read(rows, vc1=0.45)
        with self.assertRaises(BenchError):
            self.read(rows[:400])
        with self.assertRaises(BenchError):
            self.read(rows, span=80e-3)
        with self.assertRaises(BenchError):
            seeds.read_sweep(self.folder / "missing.txt", 0.2, 15e-3)


def result(thresholds, trip_p=28, trip_n=28, wide=False, cpu=9.0):
    return {"thresholds": {0.2: {"p": thresholds[0], "n": thresholds[1]},
                           0.45: {"p": thresholds[2], "n": thresholds[3]}},
            "trip_code_p": trip_p, "trip_code_n": trip_n, "trim_p": seeds.threshold_code(trip_p),
            "trim_n": seeds.threshold_code(trip_n), "wide": wide, "cpu": cpu}


class Summary(unittest.TestCase):
    def test_worst_in_both_orders(self):
        one = result((5.1e-3, 4.9e-3, 5.3e-3, 5.0e-3))
        two = result((4.2e-3, 5.0e-3, 5.1e-3, 6.8e-3), trip_n=0, cpu=11.0)
        three = result((5.0e-3, 3.9e-3, 5.2e-3, 5.1e-3), trip_p=60, wide=True)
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
            self.assertEqual(figures["thr_mc_wide_sweeps"], 1)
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


class Fallback(unittest.TestCase):
    """measure_seed with ngspice replaced by a stand-in that writes the run's files."""

    DECISIONS = ([False, True, True, True, False, False], [True, False, False, False, False, True])

    def setUp(self):
        self.saved = seeds.simulate
        self.calls = []

    def tearDown(self):
        seeds.simulate = self.saved

    def stand_in(self, narrow, wide, applied=None, narrow_fails=False):
        def simulate(folder, header, netlist_text, vdd, codes, span, start):
            self.calls.append((folder.name, codes, span, start))
            folder.mkdir(parents=True, exist_ok=True)
            cpu = 5.0 if codes is None else 7.0
            (folder / "cpu_seconds").write_text(f"{cpu}\n")
            if narrow_fails and span == seeds.SWEEP_NARROW:
                raise BenchError("ngspice reported 'simulation(s) aborted'")
            plan = narrow if span == seeds.SWEEP_NARROW else wide
            for vc1 in seeds.THRESHOLD_VC1:
                write_sweep(folder / seeds.sweep_file(vc1), sweep_rows(-span, span, *plan, vc1, step=1e-4))
            if codes is None:
                return trial_log(*self.DECISIONS), cpu
            lines = applied or codes
            text = "\n".join(f"line_{side}{bit} = {VDD if (lines[side] >> bit) & 1 else 0}"
                             for side in "pn" for bit in range(6))
            return text + "\nvref_run = 0.325\nseed_done = 1\n", cpu
        seeds.simulate = simulate

    def test_narrow_serves(self):
        self.stand_in((5.2e-3, -4.8e-3), None)
        found = seeds.measure_seed(Path(tempfile.mkdtemp()), "h", "n", VDD)
        self.assertEqual([call[0] for call in self.calls], ["narrow"])
        self.assertFalse(found["wide"])
        self.assertEqual((found["trim_p"], found["trim_n"]), (34, 39))
        self.assertAlmostEqual(found["thresholds"][0.45]["n"], 4.8e-3, delta=3e-6)
        self.assertEqual(found["cpu"], 5.0)

    def test_wide_after_a_miss(self):
        self.stand_in((22e-3, -4.8e-3), (22e-3, -4.8e-3))
        found = seeds.measure_seed(Path(tempfile.mkdtemp()), "h", "n", VDD)
        self.assertEqual([call[0] for call in self.calls], ["narrow", "wide"])
        self.assertEqual(self.calls[1][1], {"p": 34, "n": 39})
        self.assertTrue(found["wide"])
        self.assertEqual((found["trip_code_p"], found["trim_n"]), (28, 39))
        self.assertAlmostEqual(found["thresholds"][0.2]["p"], 22e-3, delta=3e-6)
        self.assertEqual(found["cpu"], 12.0)

    def test_trim_again_after_a_failure(self):
        self.stand_in(None, (5.2e-3, -4.8e-3), narrow_fails=True)
        found = seeds.measure_seed(Path(tempfile.mkdtemp()), "h", "n", VDD)
        self.assertEqual([(call[0], call[1], call[3]) for call in self.calls],
                         [("narrow", None, seeds.TRIAL_FROM), ("wide", None, seeds.TRIAL_RETRY)])
        self.assertEqual((found["trip_code_n"], found["trim_p"]), (33, 34))
        self.assertEqual(found["cpu"], 10.0)

    def test_wide_miss_fails(self):
        self.stand_in((95e-3, -4.8e-3), (95e-3, -4.8e-3))
        with self.assertRaises(BenchError):
            seeds.measure_seed(Path(tempfile.mkdtemp()), "h", "n", VDD)

    def test_codes_not_applied(self):
        self.stand_in((5e-3, -5e-3), None, applied={"p": 33, "n": 40})
        with self.assertRaises(BenchError):
            seeds.measure_seed(Path(tempfile.mkdtemp()), "h", "n", VDD, codes={"p": 34, "n": 40})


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
