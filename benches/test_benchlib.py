#!/usr/bin/env python3
# tests of the benches' shared pieces: python3 benches/test_benchlib.py

import io
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402


class Values(unittest.TestCase):
    def test_echo_and_meas_lines(self):
        text = ("tend = 2.59103E-07\n"
                "ring_a              =  1.234500e-09 at=  1.2345e-09\n"
                "  trip_p = 0.401516\n"
                "Note: Simulation executed from .control section\n")
        found = benchlib.values(text)
        self.assertAlmostEqual(found["tend"], 2.59103e-7)
        self.assertAlmostEqual(found["ring_a"], 1.2345e-9)
        self.assertAlmostEqual(found["trip_p"], 0.401516)
        self.assertEqual(len(found), 3)

    def test_garbled_number_is_left_out(self):
        found = benchlib.values("fb_1 = 1.2.3e-9\nfb_2 = failed\n")
        self.assertNotIn("fb_1", found)
        self.assertNotIn("fb_2", found)

    def test_last_of_two_wins(self):
        self.assertEqual(benchlib.values("x = 1\nx = 2\n")["x"], 2.0)


class Need(unittest.TestCase):
    def test_missing_and_empty_fail(self):
        os.environ.pop("BENCHLIB_TEST_NAME", None)
        with self.assertRaises(benchlib.BenchError):
            benchlib.need("BENCHLIB_TEST_NAME")
        os.environ["BENCHLIB_TEST_NAME"] = ""
        with self.assertRaises(benchlib.BenchError):
            benchlib.need("BENCHLIB_TEST_NAME")
        os.environ["BENCHLIB_TEST_NAME"] = "tt"
        self.assertEqual(benchlib.need("BENCHLIB_TEST_NAME"), "tt")


RAW = """Title: state
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(vctrl)	voltage
	2	xdut.xcp.n1#dnode	voltage
	3	i(varm)	current
	4	fb	voltage
Values:
 0	0.000000e+00
	1.000000e-01
	2.000000e-01
	3.000000e-06
	0.000000e+00
 1	1.000000e-09
	3.250000e-01
	4.000000e-01
	5.000000e-06
	7.000000e-01
"""


class State(unittest.TestCase):
    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "state.raw"
        path.write_text(text)
        return path

    def test_last_point_voltages_only(self):
        self.assertEqual(benchlib.read_state(self.write(RAW)), {"vctrl": 0.325, "fb": 0.7})

    def test_skipped_nodes(self):
        self.assertEqual(benchlib.read_state(self.write(RAW), {"fb"}), {"vctrl": 0.325})

    def test_broken_files_fail(self):
        for text in (RAW.rsplit("\n", 3)[0] + "\n", RAW.replace("3.250000e-01", "3.25x"),
                     RAW.replace("\t4\tfb\tvoltage", "\t4\tfb"), "no header\n"):
            with self.assertRaises(benchlib.BenchError):
                benchlib.read_state(self.write(text))


class Run(unittest.TestCase):
    def test_bench_error_exits_nonzero(self):
        def main():
            raise benchlib.BenchError("no waveform")
        with self.assertRaises(SystemExit) as stop:
            benchlib.run(main, "test bench")
        self.assertEqual(stop.exception.code, 1)

    def test_other_errors_pass_through(self):
        def main():
            raise KeyError("x")
        with self.assertRaises(KeyError):
            benchlib.run(main, "test bench")


# Prints the deck it is given and exits with the code on the deck's '* exit' line
FAKE_NGSPICE = """#!/bin/sh
test "$1" = -b || exit 9
cat "$2"
code=$(sed -n 's/^[*] exit //p' "$2")
exit "${code:-0}"
"""


class Ngspice(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        tools = self.root / "tools"
        tools.mkdir()
        (tools / "ngspice").write_text(FAKE_NGSPICE)
        (tools / "ngspice").chmod(0o755)
        self.path = f"{tools}{os.pathsep}{os.environ.get('PATH', '')}"
        self.folder = self.root / "run"
        self.folder.mkdir()

    def simulate(self, text, path=None, **options):
        deck = self.root / "bench.sp"
        deck.write_text(text)
        with mock.patch.dict(os.environ, {"PATH": path or self.path}):
            return benchlib.ngspice(self.folder, deck, **options)

    def test_clean_run_returns_the_log(self):
        log, cpu = self.simulate("* bench\ntend = 2.0e-9\n", tstop=2e-9)
        self.assertIn("tend = 2.0e-9", log)
        self.assertEqual((self.folder / "run.log").read_text(), log)
        self.assertEqual((self.folder / "bench.sp").read_text(), "* bench\ntend = 2.0e-9\n")
        self.assertGreaterEqual(cpu, 0.0)

    def test_missing_ngspice_fails(self):
        with self.assertRaisesRegex(benchlib.BenchError, "not on the path"):
            self.simulate("* bench\n", path=str(self.root / "empty"))

    def test_nonzero_exit_fails(self):
        with self.assertRaisesRegex(benchlib.BenchError, "exited with 3"):
            self.simulate("* bench\n* exit 3\n")

    def test_error_lines_fail(self):
        for line in ("Error: unknown subckt: xring", "doAnalyses: TRAN:  Timestep too small",
                     "Warning: ic on non-existent node xring.s9", "simulation(s) aborted"):
            with self.assertRaisesRegex(benchlib.BenchError, "reported"):
                self.simulate(f"* bench\n{line}\n")

    def test_own_error_pattern(self):
        line = "Warning: ic on non-existent node xring.s9\n"
        log, _ = self.simulate(line, errors=re.compile(r"^\s*error\b", re.I | re.M))
        self.assertEqual(log, line)

    def test_short_analysis_fails(self):
        with self.assertRaisesRegex(benchlib.BenchError, "ended at 1.9e-09"):
            self.simulate("tend = 1.9e-9\n", tstop=2e-9)
        with self.assertRaisesRegex(benchlib.BenchError, "ended at None"):
            self.simulate("* no end\n", tstop=2e-9)
        self.assertEqual(self.simulate("* no end\n")[0], "* no end\n")


# Fails with a time step too small unless setup.spice holds the word on the deck's '* needs' line
FAKE_STUBBORN = """#!/bin/sh
cat "$2" setup.spice
word=$(sed -n 's/^[*] needs //p' "$2")
if [ -n "$word" ] && ! grep -q -- "$word" setup.spice; then
    echo "doAnalyses: TRAN:  Timestep too small"
    exit 1
fi
echo "tend = 2.0e-9"
"""


class Retries(unittest.TestCase):
    SETUP = "* setup\n.option chgtol=1e-16 klu\n.tran 1p 2n 0 0.1n uic\n"

    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        tools = self.root / "tools"
        tools.mkdir()
        (tools / "ngspice").write_text(FAKE_STUBBORN)
        (tools / "ngspice").chmod(0o755)
        self.path = f"{tools}{os.pathsep}{os.environ.get('PATH', '')}"
        self.folder = self.root / "run"
        self.folder.mkdir()

    def simulate(self, deck_text, setup=SETUP, **options):
        deck = self.root / "bench.sp"
        deck.write_text(deck_text)
        if setup is not None:
            (self.folder / "setup.spice").write_text(setup)
        before = benchlib.retried_runs()
        with mock.patch.dict(os.environ, {"PATH": self.path}), \
                mock.patch("sys.stderr", new_callable=io.StringIO) as notes:
            try:
                log, _ = benchlib.ngspice(self.folder, deck, tstop=2e-9, **options)
            finally:
                self.count = benchlib.retried_runs() - before
                self.notes = notes.getvalue()
        return log

    def test_first_try_runs_once(self):
        log = self.simulate("* bench\n")
        self.assertEqual(self.count, 0)
        self.assertEqual((self.folder / "setup.spice").read_text(), self.SETUP)
        self.assertFalse((self.folder / "run.log1").exists())
        self.assertIn("tend", log)

    def test_second_try_is_counted(self):
        self.simulate("* bench\n* needs rshunt=1e12\n")
        self.assertEqual(self.count, 1)
        self.assertEqual((self.folder / "setup.spice").read_text(), self.SETUP + ".option rshunt=1e12\n")
        self.assertIn("Timestep too small", (self.folder / "run.log1").read_text())
        self.assertEqual((self.folder / "setup.spice1").read_text(), self.SETUP)
        # signoff fails a bench whose output holds an ngspice message, so the note must not repeat it
        self.assertIn("rshunt retry", self.notes)
        self.assertNotRegex(self.notes, "(?i)timestep|error")

    def test_options_come_in_order_one_at_a_time(self):
        self.simulate("* bench\n* needs 0 1e-11 uic\n")
        self.assertEqual(self.count, 5)
        decks = [(self.folder / f"setup.spice{n}").read_text() for n in (2, 3, 4, 5)]
        self.assertEqual(decks[0], self.SETUP + ".option rshunt=1e12\n")
        self.assertEqual(decks[1], self.SETUP + ".option gmin=1e-15\n")
        self.assertEqual(decks[2], self.SETUP + ".option sparse\n")
        self.assertEqual(decks[3], self.SETUP + ".option method=gear\n")
        self.assertEqual((self.folder / "setup.spice").read_text(), self.SETUP.replace("0.1n uic", "1e-11 uic"))

    def test_solver_retry_turns_klu_on_where_it_was_off(self):
        self.simulate("* bench\n* needs option klu\n", setup="* setup\n.tran 1p 2n 0 0.1n\n")
        self.assertEqual(self.count, 3)

    def test_every_try_failing_raises(self):
        with self.assertRaisesRegex(benchlib.BenchError, "after 5 reruns"):
            self.simulate("* bench\n* needs never\n")
        self.assertEqual(self.count, 5)

    def test_step_retry_skipped_without_a_maximum_step(self):
        with self.assertRaisesRegex(benchlib.BenchError, "after 4 reruns"):
            self.simulate("* bench\n* needs never\n", setup="* setup\n.tran 1p 2n uic\n")

    def test_no_setup_no_rerun(self):
        with self.assertRaisesRegex(benchlib.BenchError, "Timestep too small"):
            self.simulate("* bench\n* needs never\n", setup=None)
        self.assertEqual(self.count, 0)

    def test_other_failures_are_not_rerun(self):
        with self.assertRaisesRegex(benchlib.BenchError, "reported .Error"):
            self.simulate("* bench\nError: unable to open cells.spice\n* needs never\n")
        self.assertEqual(self.count, 0)

    def test_own_retry_list(self):
        with self.assertRaisesRegex(benchlib.BenchError, "after 1 reruns"):
            self.simulate("* bench\n* needs never\n", retries=("gmin",))
        self.assertEqual(self.count, 1)

    def test_missing_expected_line(self):
        log = self.simulate("* bench\nWarning: gmin stepping failed\n", expect=r"^\.option rshunt")
        self.assertEqual(self.count, 1)
        with self.assertRaisesRegex(benchlib.BenchError, "no line"):
            self.simulate("* bench\n", expect=r"^trim_done = 1")
        self.assertEqual(self.count, 0)

    def test_command_line_prints_the_count(self):
        deck = self.root / "bench.sp"
        deck.write_text("* bench\n* needs gmin=1e-15\n")
        (self.folder / "setup.spice").write_text(self.SETUP)
        done = subprocess.run([sys.executable, str(Path(benchlib.__file__)), str(self.folder), str(deck),
                               "--tstop", "2e-9"], capture_output=True, text=True, env=dict(os.environ, PATH=self.path))
        self.assertEqual((done.returncode, done.stdout), (0, "2\n"))
        deck.write_text("* bench\n* needs never\n")
        (self.folder / "setup.spice").write_text(self.SETUP)
        done = subprocess.run([sys.executable, str(Path(benchlib.__file__)), str(self.folder), str(deck),
                               "--errors", "^never matches$"], capture_output=True, text=True,
                              env=dict(os.environ, PATH=self.path))
        self.assertEqual(done.returncode, 1)
        self.assertIn("after 5 reruns", done.stderr)

    def test_unreadable_step_fails(self):
        with self.assertRaisesRegex(benchlib.BenchError, "maximum step"):
            self.simulate("* bench\n* needs never\n", setup="* setup\n.tran 1p 2n 0 fast uic\n",
                          retries=("step",))


class Mismatch(unittest.TestCase):
    CELL = (".subckt amp a b vdd vss\n"
            "Nin1 a b vss vss nmos_lvt l=20n nfin=1 $ one fin\n"
            "Nin2 b a vss vss nmos_lvt l=20n nfin=100\n"
            "R1 a vdd {10k*rscale}\n"
            ".ends amp\n"
            ".subckt other x vss\nNo x x vss vss nmos_lvt l=20n nfin=4\n.ends other\n")

    @staticmethod
    def offsets(text):
        found = {}
        for line in text.split("\n"):
            if "delvtrand=" in line:
                found[line.split()[0]] = float(line.split("delvtrand=")[1].split()[0])
        return found

    def test_only_named_cells_and_comments_kept(self):
        text = benchlib.mismatch(self.CELL, 3, ["amp"])
        self.assertEqual(sorted(self.offsets(text)), ["Nin1", "Nin2"])
        self.assertIn("$ one fin", text)
        self.assertIn("R1 a vdd {10k*rscale}", text)

    def test_sigma_follows_the_fin_count(self):
        # 400 seeds: the one-fin device's spread is 30 mV and ten times the 100-fin device's
        one, hundred = [], []
        for seed in range(1, 401):
            found = self.offsets(benchlib.mismatch(self.CELL, seed, ["amp"]))
            one.append(found["Nin1"])
            hundred.append(found["Nin2"])
        rms = lambda xs: math.sqrt(sum(x * x for x in xs) / len(xs))
        self.assertAlmostEqual(rms(one), 0.030, delta=0.003)
        self.assertAlmostEqual(rms(hundred), 0.003, delta=0.0003)
        self.assertLess(abs(sum(one) / len(one)), 0.005)

    def test_a_seed_repeats_and_seeds_differ(self):
        a = self.offsets(benchlib.mismatch(self.CELL, 7, ["amp"]))
        self.assertEqual(a, self.offsets(benchlib.mismatch(self.CELL, 7, ["amp"])))
        self.assertNotEqual(a, self.offsets(benchlib.mismatch(self.CELL, 8, ["amp"])))
        # a device's draw does not move when another device is added to the cell
        grown = self.CELL.replace("R1 a", "Nextra a a vss vss nmos_lvt l=20n nfin=2\nR1 a")
        self.assertEqual(a["Nin2"], self.offsets(benchlib.mismatch(grown, 7, ["amp"]))["Nin2"])

    def test_multiplier_counts_as_fins(self):
        with_m = self.CELL.replace("nfin=1 $", "nfin=1 m=100 $")
        runs = [self.offsets(benchlib.mismatch(with_m, seed, ["amp"]))["Nin1"] for seed in range(1, 201)]
        self.assertLess(math.sqrt(sum(x * x for x in runs) / len(runs)), 0.0045)

    def test_bad_input_fails(self):
        for text, cells, seed in ((self.CELL, ["absent"], 1),
                                  (self.CELL.replace(" nfin=100", ""), ["amp"], 1),
                                  (self.CELL.replace("nfin=100", "nfin=100\n+ nf=2"), ["amp"], 1),
                                  (self.CELL.replace("nfin=100", "nfin=100 delvtrand=0.01"), ["amp"], 1),
                                  (".subckt amp a\nR1 a 0 1k\n.ends amp\n", ["amp"], 1),
                                  (self.CELL, ["amp"], 0),
                                  (self.CELL, [], 1)):
            with self.assertRaises(benchlib.BenchError):
                benchlib.mismatch(text, seed, cells)


if __name__ == "__main__":
    unittest.main()
