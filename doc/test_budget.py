#!/usr/bin/env python3
"""Known-answer tests of doc/budget.py on run folders written here with set file times."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget  # noqa: E402

START = 1_000_000.0


def write(path, text, minute):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (START + 60 * minute, START + 60 * minute))


class Budget(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.run = Path(self.dir.name)

    def tearDown(self):
        self.dir.cleanup()

    def test_start_wall_and_cpu(self):
        folder = self.run / "spec" / "loop" / "tt"
        write(folder / "header.spice", "*", 2)
        write(folder / "a" / "cpu_seconds", "120\n", 10)
        write(folder / "b" / "cpu_seconds", "60\n", 20)
        write(folder / "command.log", "cpu_s = 30\ncpu_total_s = 240\n", 32)
        begin, wall, printed, ngspice = budget.row(folder, START)
        self.assertAlmostEqual(begin, 2.0)
        self.assertAlmostEqual(wall, 30.0)     # last file minus first, not minus START
        self.assertEqual(printed, "4.0")       # cpu_total_s is taken before cpu_s
        self.assertAlmostEqual(ngspice, 3.0)

    def test_printed_missing(self):
        folder = self.run / "spec" / "cp" / "ss"
        write(folder / "command.log", "gain = 3\n", 5)
        self.assertEqual(budget.row(folder, START)[2], "not printed")

    def test_stages_listed(self):
        write(self.run / "spec" / "cp" / "tt" / "command.log", "x = 1\n", 1)
        write(self.run / "faults" / "lpf_c2_decade" / "log", "x\n", 90)
        found = [(stage, bench, corner) for stage, bench, corner, _ in budget.command_folders(self.run)]
        self.assertEqual(found, [("spec", "cp", "tt"), ("faults", "lpf_c2_decade", "all")])

    def test_missing_run_fails(self):
        done = subprocess.run([sys.executable, str(Path(__file__).parent / "budget.py"), str(self.run / "none"), "0"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_empty_folder_fails(self):
        (self.run / "spec" / "cp" / "tt").mkdir(parents=True)
        with self.assertRaises(SystemExit):
            budget.row(self.run / "spec" / "cp" / "tt", START)


if __name__ == "__main__":
    unittest.main()
