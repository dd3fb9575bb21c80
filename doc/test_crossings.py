#!/usr/bin/env python3
# Known-answer tests of the crossings table's reading of signoff's runs

import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402

CONFIG = {
    "corner": [{"name": "ss", "process": "ss", "vdd": 0.665, "temp": 125,
                "params": {"rscale": 1.2, "cscale": 1.2, "wscale": 1.0}},
               {"name": "ff", "process": "ff", "vdd": 0.735, "temp": -40,
                "params": {"rscale": 0.8, "cscale": 0.8, "wscale": 1.0}}],
    "bench": [{"name": "cp"}, {"name": "ring"}],
    "spec": [{"name": "static_phase", "about": "Static offset | at zero charge", "figure": "cp.static_offset_ps",
              "max": 1.0, "unit": "ps"},
             {"name": "pump_window", "about": "Pump error", "figure": "cp.icp_err_pct", "max": 10, "unit": "%"},
             {"name": "range_high", "about": "Highest ring frequency", "figure": "ring.fmax_ghz", "min": 8.0,
              "unit": "GHz", "at": {"temp": [-40, 125]}}],
}

HEADING = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
TABLE = HEADING + (
    "| Static offset \\| at zero charge | at most 1 | 1.6 | ps | ss temp=-40.0 | 1.6 | 1.6 | missed on the schematic |\n"
    "| Pump error | at most 10 | 2.5 | % | ss temp=-40.0 | 2.5 | 2.5 | met on the schematic |\n")


def header(models="SS", temp="-40.0", vdd="0.665", rscale="1.2", cscale="1.2"):
    return (f"* ss\n.include /pdk/asap7/models/ngspice/7nm_{models}.pm\n.option seed=1\n.temp {temp}\n"
            f".param vdd={vdd}\n.param rscale={rscale}\n.param cscale={cscale}\n.param wscale=1.0\n")


def make_run(folder, status=0, table=TABLE, headers=(("ss_temp_-40.0", header()),), log="signoff sim ...\n"):
    (folder / "signoff" / "spec").mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"commit": "abc1234", "status": status, "cpu_s": 60, "wall_s": 90}))
    (folder / "sim.log").write_text(log)
    if table is not None:
        (folder / "signoff" / "spec" / "table.md").write_text(table)
    for point, text in headers:
        (folder / "signoff" / "spec" / "cp" / point).mkdir(parents=True)
        (folder / "signoff" / "spec" / "cp" / point / "header.spice").write_text(text)


class Crossings(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = Path(self.work.name) / "ss_cold" / "cp"

    def tearDown(self):
        self.work.cleanup()

    def read(self, condition="ss_cold"):
        return crossings.read_run(self.folder, CONFIG, condition, "cp")

    def test_rows_and_verdicts_as_signoff_wrote_them(self):
        make_run(self.folder)
        run = self.read()
        self.assertEqual(run["state"], "ran")
        self.assertEqual(run["rows"]["static_phase"], ("1.6", "ps", "ss temp=-40.0", "missed on the schematic"))
        self.assertEqual(run["rows"]["pump_window"][3], "met on the schematic")
        row = CONFIG["spec"][0]
        self.assertEqual(crossings.cell(run, row, "ss_cold"), "1.6 ps, missed")
        self.assertEqual(crossings.cell(run, CONFIG["spec"][1], "ss_cold"), "2.5 %, met")

    def test_missed_row_exits_one_and_is_still_a_run(self):
        make_run(self.folder, status=1)
        self.assertEqual(self.read()["state"], "ran")

    def test_missing_run_and_stopped_run(self):
        row = CONFIG["spec"][0]
        self.assertEqual(crossings.cell(self.read(), row, "ss_cold"), "no run")
        self.folder.mkdir(parents=True)
        (self.folder / "run.json").write_text(json.dumps({"commit": "abc1234", "status": None}))
        self.assertEqual(crossings.cell(self.read(), row, "ss_cold"), "unfinished")

    def test_garbled_inputs_are_unreadable(self):
        make_run(self.folder, table=TABLE + "| Pump error | at most 10 | 2.5 |\n")
        self.assertEqual(self.read()["state"], "unreadable")
        self.work.cleanup()
        self.work = tempfile.TemporaryDirectory()
        self.folder = Path(self.work.name) / "ss_cold" / "cp"
        make_run(self.folder, table=TABLE.replace("Greatest", "Largest"))
        self.assertEqual(self.read()["state"], "unreadable")

    def test_zero_exit_without_table_is_unreadable(self):
        make_run(self.folder, table=None)
        run = self.read()
        self.assertEqual(run["state"], "unreadable")
        self.assertEqual(crossings.cell(run, CONFIG["spec"][1], "ss_cold"), "unreadable")

    def test_failed_run_keeps_signoff_reason(self):
        log = (f"signoff sim ...\ncp ss temp=-40.0: the command exited with 1: ngspice failed in "
               f"{self.folder}/signoff/spec/cp/ss_temp_-40.0/start; see build/x/command.log\n"
               "row pump_window, not measured: the command exited with 1\n")
        table = HEADING + "| Pump error | at most 10 |  | % |  |  |  | not measured |\n"
        make_run(self.folder, status=1, table=table, log=log)
        run = self.read()
        self.assertEqual(run["state"], "failed")
        self.assertEqual(run["reasons"][0], "ss temp=-40.0: the command exited with 1: ngspice failed in ss_temp_-40.0/start")
        self.assertEqual(crossings.cell(run, CONFIG["spec"][1], "ss_cold"), "not measured")
        self.assertEqual(crossings.cell(run, CONFIG["spec"][0], "ss_cold"), "no figure")

    def test_header_at_another_condition(self):
        for wrong in (header(temp="125.0"), header(vdd="0.735"), header(models="FF"), header(rscale="0.8")):
            with self.subTest(wrong=wrong):
                self.work.cleanup()
                self.work = tempfile.TemporaryDirectory()
                self.folder = Path(self.work.name) / "ss_cold" / "cp"
                make_run(self.folder, headers=(("ss_temp_-40.0", wrong),))
                self.assertEqual(self.read()["state"], "unreadable")
        self.work.cleanup()
        self.work = tempfile.TemporaryDirectory()
        self.folder = Path(self.work.name) / "ss_cold" / "cp"
        make_run(self.folder, headers=())
        self.assertEqual(self.read()["state"], "unreadable")

    def test_temperatures_of_the_rows_where_the_condition_sets_none(self):
        wanted, temps = crossings.wanted_settings(CONFIG, "ss_passives_low", "ring")
        self.assertEqual((wanted["rscale"], wanted["cscale"], wanted["vdd"], wanted["models"]), (0.8, 0.8, 0.665, "SS"))
        self.assertEqual(temps, {-40.0, 125.0})
        wanted, temps = crossings.wanted_settings(CONFIG, "ff_hot_low_supply", "ring")
        self.assertEqual((wanted["vdd"], wanted["rscale"], temps), (0.665, 0.8, {125.0}))
        _, temps = crossings.wanted_settings(CONFIG, "ss_passives_low", "cp")
        self.assertEqual(temps, {125.0})

    def test_worse_temperature_is_named(self):
        run = {"state": "ran", "rows": {"range_high": ("7.9", "GHz", "ss temp=125.0 rscale=0.8", "missed")}}
        self.assertEqual(crossings.cell(run, CONFIG["spec"][2], "ss_passives_low"), "7.9 GHz at 125 C, missed")
        self.assertEqual(crossings.cell(run, CONFIG["spec"][2], "ss_cold"), "7.9 GHz, missed")


if __name__ == "__main__":
    unittest.main()
