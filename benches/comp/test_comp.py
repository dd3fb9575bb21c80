#!/usr/bin/env python3
# Known-answer tests of the comp bench's measurements: python3 benches/comp/test_comp.py

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comp  # noqa: E402

VDD = 0.7


class Source:
    """A PWL source read at increasing times."""

    def __init__(self, points):
        self.points, self.index = points, 0

    def __call__(self, t):
        points = self.points
        while self.index + 1 < len(points) and points[self.index + 1][0] < t:
            self.index += 1
        if self.index + 1 == len(points) or t <= points[0][0]:
            return points[self.index][1]
        (t0, v0), (t1, v1) = points[self.index], points[self.index + 1]
        return v1 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)


class Model:
    """A compensator with known thresholds, hysteresis, delays, tail and pull, driven by the plan."""

    def __init__(self, sign_swap=False):
        self.thr_p = {0.20: 4.6e-3, 0.325: 5.1e-3, 0.45: 5.6e-3}
        self.thr_n = {0.20: -5.3e-3, 0.325: -4.9e-3, 0.45: -4.4e-3}
        self.hysteresis = {"p": 3.0e-3, "n": 2.5e-3}
        self.delay_on, self.delay_off, self.tail = 90e-12, 60e-12, 110e-12
        self.sign_swap = sign_swap

    def pull(self, tag, dv):
        return (40e-6 if tag == "p" else 30e-6) * min(dv, 0.05) / 0.05

    def wave(self, plan, step=2e-12):
        line = plan["line"]
        start, stop = 0.5e-9, plan["tstop"]
        count = int((stop - start) / step) + 1
        time = [start + i * step for i in range(count)]
        names = ["v(vctrl)", "v(vc1)", "v(vref)", "v(trip_p)", "v(trip_n)", "v(fire_p)", "v(fire_n)",
                 "v(up)", "v(dn)", "i(vforce)", "v(code_p)", "v(code_n)"]
        names += [f"v(t{side}{bit})" for side in "pn" for bit in range(6)]
        wave = {name: [] for name in ["time"] + names}
        trips = {"p": False, "n": False}
        trip_since = {"p": -1.0, "n": -1.0}
        fires = {"p": False, "n": False}
        last_pump = -1.0
        sources = {name: Source(line.points[name]) for name in ("force_c1", "force_diff", "arm_src", "up_src", "dn_src")}
        for t in time:
            vc1 = sources["force_c1"](t)
            diff = sources["force_diff"](t)
            armed = sources["arm_src"](t) > VDD / 2
            up = sources["up_src"](t)
            dn = sources["dn_src"](t)
            if up > VDD / 2 or dn > VDD / 2:
                last_pump = t
            near = min(self.thr_p, key=lambda v: abs(v - vc1))
            for tag, sign, table in (("p", 1, self.thr_p), ("n", -1, self.thr_n)):
                level = sign * table[near]
                if fires[tag]:
                    level -= self.hysteresis[tag]
                state = sign * diff > level
                if state != trips[tag]:
                    trips[tag], trip_since[tag] = state, t
                on = trips[tag] and t - trip_since[tag] >= self.delay_on
                off = not trips[tag] and t - trip_since[tag] < self.delay_off
                quiet = last_pump < 0 or t - last_pump >= self.tail
                fires[tag] = armed and quiet and (on or off)
            current = -diff / 13.4e3
            if fires["p"]:
                current -= self.pull("p", diff)
            if fires["n"]:
                current += self.pull("n", -diff)
            if self.sign_swap:
                current = -current
            values = [vc1 + diff, vc1, 0.325, VDD * trips["p"], VDD * trips["n"], VDD * fires["p"],
                      VDD * fires["n"], up, dn, current, 30, 27]
            values += [VDD * ((36 >> bit) & 1) for bit in range(6)] + [VDD * ((33 >> bit) & 1) for bit in range(6)]
            wave["time"].append(t)
            for name, value in zip(names, values):
                wave[name].append(value)
        return wave


class Crossings(unittest.TestCase):
    def test_sine(self):
        times = [i * 1e-12 for i in range(4001)]
        values = [math.sin(2 * math.pi * 1e9 * t) for t in times]
        rising = comp.crossings(times, values, 0.5, 1, 0, times[-1])
        falling = comp.crossings(times, values, 0.5, -1, 0, times[-1])
        for k, t in enumerate(rising):
            self.assertAlmostEqual(t, (k + 1 / 12) * 1e-9, delta=0.05e-12)
        for k, t in enumerate(falling):
            self.assertAlmostEqual(t, (k + 5 / 12) * 1e-9, delta=0.05e-12)
        self.assertEqual(len(rising), 4)
        self.assertEqual(len(comp.crossings(times, values, 0.5, 1, 1.5e-9, 3.5e-9)), 2)

    def test_missing_crossing_fails(self):
        with self.assertRaises(comp.BenchError):
            comp.first_crossing([0, 1, 2], [0, 0.1, 0.2], 0.5, 1, 0, 2, "flat")

    def test_value_at(self):
        self.assertAlmostEqual(comp.value_at([0, 1, 3], [0, 2, 0], 2.5), 0.5)
        with self.assertRaises(comp.BenchError):
            comp.value_at([0, 1, 3], [0, 2, 0], 3.5)


class Wave(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "wave.txt"
        path.write_text(text)
        return path

    def test_read(self):
        wave = comp.read_wave(self.write("time v(a) i(vb)\n0 1 2\n1e-9 3 -4\n"))
        self.assertEqual(wave["v(a)"], [1.0, 3.0])
        self.assertEqual(wave["i(vb)"], [2.0, -4.0])

    def test_garbled(self):
        for text in ("time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1\n1e-9\n", "time v(a)\n0 1\n", ""):
            with self.assertRaises(comp.BenchError):
                comp.read_wave(self.write(text))


class Stimulus(unittest.TestCase):
    def test_sources_go_forward(self):
        plan = comp.stimulus(VDD)
        for name in plan["line"].points:
            text = plan["line"].pwl(name)
            times = [float(x) for x in text[4:-1].split()[::2]]
            self.assertEqual(times, sorted(set(times)))
        trim = comp.trim_plan()
        self.assertGreater(trim["settle_stop"] - comp.CAL_AT, 0.19e-6)
        self.assertGreater(trim["tstop"], trim["trim_end"] + 1e-9)

    def test_trim_wait(self):
        plan = comp.trim_plan()
        cards = {card.split()[0]: card for card in comp.trim_sources(plan, VDD, None)}
        wait = 5 * comp.CYCLE
        self.assertAlmostEqual(plan["trim_end"] - plan["trim_start"], 6 * wait)
        for bit in range(6):
            begin = plan["trim_start"] + (5 - bit) * wait
            trial = [float(x) for x in cards[f"Vtrial{bit}"].split("PWL(")[1][:-1].split()]
            self.assertAlmostEqual(trial[2], begin)
            self.assertAlmostEqual(trial[6], begin + wait)
            sample = [float(x) for x in cards[f"Vsample{bit}"].split("PWL(")[1][:-1].split()]
            self.assertAlmostEqual(sample[2], begin + wait - 150e-12)

    def test_pull_ramp(self):
        self.assertEqual(comp.pull_time((1e-9, 0), 0.1), 1e-9)
        self.assertAlmostEqual(comp.pull_time((1e-9, 0), 0.01), 10e-9)
        self.assertAlmostEqual(comp.pull_time((1e-9, 0), 0.0), 15e-9)
        self.assertAlmostEqual(comp.pull_time((1e-9, 0), 0.055), 5.5e-9)
        self.assertAlmostEqual(comp.pull_time((1e-9, 0), 0.005), 12.5e-9)


class Measure(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.plan = comp.stimulus(VDD)
        cls.model = Model()
        cls.result = comp.measure(cls.model.wave(cls.plan), cls.plan, VDD)

    def test_thresholds(self):
        for vc1 in comp.THRESHOLD_VC1:
            self.assertAlmostEqual(self.result[f"thr_p_{vc1}"], self.model.thr_p[vc1], delta=0.02e-3)
            self.assertAlmostEqual(self.result[f"thr_n_{vc1}"], self.model.thr_n[vc1], delta=0.02e-3)

    def test_hysteresis(self):
        self.assertAlmostEqual(self.result["hysteresis_p"], 3.0e-3, delta=0.03e-3)
        self.assertAlmostEqual(self.result["hysteresis_n"], 2.5e-3, delta=0.03e-3)

    def test_delays_and_tails(self):
        for tag in "pn":
            self.assertAlmostEqual(self.result[f"delay_on_{tag}"], 90e-12, delta=3e-12)
            self.assertAlmostEqual(self.result[f"delay_off_{tag}"], 60e-12, delta=3e-12)
            for pump in ("up", "dn"):
                self.assertAlmostEqual(self.result[f"tail_{tag}_{pump}"], 110e-12, delta=3e-12)

    def test_pull(self):
        for tag in "pn":
            for dv, current in zip(comp.PULL_GRID, self.result[f"pull_{tag}"]):
                if dv > 0.008:
                    self.assertAlmostEqual(current, self.model.pull(tag, dv), delta=0.2e-6)
                if dv < 0.001:
                    self.assertAlmostEqual(current, 0.0, delta=0.1e-6)

    def test_current_sign(self):
        swapped = comp.measure(Model(sign_swap=True).wave(self.plan), self.plan, VDD)
        self.assertLess(swapped["pull_p"][comp.PULL_GRID.index(0.05)], 0)

    def test_trim_codes(self):
        plan = comp.trim_plan()
        time = [plan["trim_start"] - 1e-9 + i * 0.1e-9 for i in range(int((plan["tstop"] - plan["trim_start"]) / 0.1e-9) + 10)]
        wave = {"time": time, "v(vctrl)": [0.3252] * len(time), "v(vc1)": [0.3250] * len(time),
                "v(vref)": [0.3245] * len(time), "v(code_p)": [30.0] * len(time), "v(code_n)": [27.0] * len(time)}
        for side, code in (("p", 36), ("n", 33)):
            for bit in range(6):
                wave[f"v(t{side}{bit})"] = [VDD * ((code >> bit) & 1)] * len(time)
        found = comp.trim_result(wave, plan, VDD)
        self.assertEqual((found["trip_code_p"], found["trim_p"]), (30, 36))
        self.assertEqual((found["trip_code_n"], found["trim_n"]), (27, 33))
        wave["v(tn0)"] = [0.0] * len(time)
        with self.assertRaises(comp.BenchError):
            comp.trim_result(wave, plan, VDD)
        wave["v(code_p)"] = [30.4] * len(time)
        with self.assertRaises(comp.BenchError):
            comp.trim_result(wave, plan, VDD)


CELLS = """* The cells of bench comp
* bias
.subckt bias en vref vdd vss
Nb1 vref en vss vss nmos_lvt l=40n nfin=4
.ends bias
* lpf
.subckt lpf vctrl vc1 vref cal vdd vss
R1 vctrl vc1 {8k*rscale}
.ends lpf
* comp
.subckt comp vctrl vc1 trip vdd vss
xinv vctrl trip vdd vss
+ comp_inv
.ends comp
.subckt comp_inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=1
.ends comp_inv
"""

RING = """* ring
.subckt ring vctrl out vdd vss
Nr out vctrl vss vss nmos_lvt l=20n nfin=2
.ends ring
"""


class Kept(unittest.TestCase):
    """The characterisation kept under its key, with ngspice and the waveform replaced."""

    def setUp(self):
        self.saved = comp.KEPT, comp.simulate, comp.measure, comp.read_wave
        self.folder = Path(tempfile.mkdtemp())
        comp.KEPT = self.folder / "kept"
        self.runs = []

        def simulate(folder, header, netlist, vdd, deck, cards, tstop, tmax):
            self.runs.append(folder)
            return {"cpu": 12.5}
        comp.simulate = simulate
        comp.measure = lambda wave, plan, vdd: {"thr_p_0.2": 5e-3, "pull_p": [1e-6, 2e-6]}
        comp.read_wave = lambda path: {}
        (self.folder / "header.spice").write_text("* tt\n.temp 25\n")
        for name, text in (("comp.spice", CELLS), ("model.spice", CELLS.replace("comp\n* bias", "model\n* bias") + RING)):
            (self.folder / name).write_text(text)

    def tearDown(self):
        comp.KEPT, comp.simulate, comp.measure, comp.read_wave = self.saved

    def test_cells_reached(self):
        reached = comp.reached_cells(CELLS + RING, (Path(comp.__file__).parent / "core.sp").read_text())
        self.assertIn(".subckt comp_inv", reached)
        self.assertNotIn("ring", reached)
        self.assertNotIn("* bias", reached)
        self.assertEqual(reached, comp.reached_cells(CELLS, "xbias bias\nxlpf lpf\nxcomp comp"))
        with self.assertRaises(comp.BenchError):
            comp.reached_cells(".subckt open a b\nR1 a b 1k\n", "open")

    def test_run_once_for_both_netlists(self):
        plan, codes = comp.stimulus(VDD), {"p": 34, "n": 33}
        header = self.folder / "header.spice"
        first = comp.characterisation(self.folder / "a", header, self.folder / "comp.spice", VDD, plan, codes)
        second = comp.characterisation(self.folder / "b", header, self.folder / "model.spice", VDD, plan, codes)
        self.assertEqual(first, second)
        self.assertEqual(first["cpu"], 12.5)
        self.assertEqual(self.runs, [self.folder / "a"])
        self.assertEqual((self.folder / "b" / "measured_in").read_text().strip(), str((self.folder / "a").resolve()))

    def test_other_codes_or_cells_run_again(self):
        plan, header = comp.stimulus(VDD), self.folder / "header.spice"
        comp.characterisation(self.folder / "a", header, self.folder / "comp.spice", VDD, plan, {"p": 34, "n": 33})
        comp.characterisation(self.folder / "b", header, self.folder / "comp.spice", VDD, plan, {"p": 34, "n": 34})
        (self.folder / "comp.spice").write_text(CELLS.replace("nfin=4", "nfin=5"))
        comp.characterisation(self.folder / "c", header, self.folder / "comp.spice", VDD, plan, {"p": 34, "n": 33})
        self.assertEqual(len(self.runs), 3)

    def test_included_text_is_read(self):
        plan, header = comp.stimulus(VDD), self.folder / "header.spice"
        extracted = self.folder / "ring.extracted.spice"
        extracted.write_text(RING)
        (self.folder / "comp.spice").write_text(f'.include "{extracted}"\n' + CELLS)
        comp.characterisation(self.folder / "a", header, self.folder / "comp.spice", VDD, plan, {"p": 34, "n": 33})
        extracted.write_text(RING.replace("nfin=2", "nfin=3"))
        comp.characterisation(self.folder / "b", header, self.folder / "comp.spice", VDD, plan, {"p": 34, "n": 33})
        self.assertEqual(len(self.runs), 2)

    def test_failed_run_is_not_kept(self):
        def fails(*args):
            raise comp.BenchError("ngspice reported 'simulation(s) aborted'")
        comp.simulate = fails
        plan, header = comp.stimulus(VDD), self.folder / "header.spice"
        with self.assertRaises(comp.BenchError):
            comp.characterisation(self.folder / "a", header, self.folder / "comp.spice", VDD, plan, {"p": 34, "n": 33})
        self.assertEqual(list(comp.KEPT.glob("*/result.json")), [])


if __name__ == "__main__":
    unittest.main()
