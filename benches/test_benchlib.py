#!/usr/bin/env python3
# tests of the benches' shared pieces: python3 benches/test_benchlib.py

import os
import sys
import tempfile
import unittest
from pathlib import Path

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


if __name__ == "__main__":
    unittest.main()
