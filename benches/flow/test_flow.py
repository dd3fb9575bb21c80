#!/usr/bin/env python3
"""Known-answer tests of the flow bench's parsing."""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_bench  # noqa: E402
from flow_bench import BenchError  # noqa: E402

SLOW = """\
read_liberty ...
flow_path slow max clk_to_clk setup 412.500 lock.arm$_DFF_PN0_/D
flow_path slow max fb_to_fb setup 88.250 search.fb_count[9]$_DFF_PN0_/D
flow_path slow max fire_p_to_clk setup 31.000 registers.fire_p_sync.meta[1]$_DFF_PN0_/D
flow_worst slow max 31.000
flow_path slow min clk_to_clk hold 12.750 registers.fires[0]$_DFF_PN0_/D
flow_path slow min fire_n_to_fire_n hold 240.000 lock.arm$_DFF_PN0_/RESETN
flow_worst slow min 12.750
flow_electrical slow max_slew 2
flow_electrical slow max_capacitance 0
flow_electrical slow max_fanout 1
flow_unconstrained_count slow 0
flow_design slow 2507 310.250 840.000
flow_sta_done slow
"""

FAST = """\
flow_path fast max clk_to_clk setup 2900.000 lock.arm$_DFF_PN0_/D
flow_worst fast max 2900.000
flow_path fast min fb_to_fb hold -4.500 search.snapshot[3]$_DFF_PN0_/D
flow_worst fast min -4.500
flow_electrical fast max_slew 0
flow_electrical fast max_capacitance 3
flow_electrical fast max_fanout 0
flow_unconstrained_count fast 0
flow_design fast 2507 310.250 840.000
flow_sta_done fast
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
Elapsed time: 0:41.20[h:]min:sec. CPU time: user 70.1 sys 1.2 (173%). Peak memory: 900000KB.
"""

DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>M1.S.1</name></category></categories>
 <cells><cell><name>boret_ctrl</name></cell></cells>
 <items>
  <item><category>'M1.S.1'</category><cell>boret_ctrl</cell><values><value>box: (0,0;1,1)</value></values></item>
  <item><category>'M1.S.1'</category><cell>boret_ctrl</cell><values><value>box: (2,2;3,3)</value></values></item>
 </items>
</report-database>
"""


class StaTest(unittest.TestCase):
    def test_known_answer(self):
        slow = flow_bench.parse_sta(SLOW, "slow")
        self.assertEqual(slow["setup_ps"], 31.0)
        self.assertEqual(slow["hold_ps"], 12.75)
        self.assertEqual(slow["electrical"], {"max_slew": 2, "max_capacitance": 0, "max_fanout": 1})
        self.assertEqual(slow["cells"], 2507)
        self.assertEqual(slow["core_area_um2"], 840.0)
        self.assertEqual(len(slow["paths"]["min"]), 2)

    def test_unfinished_run_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_sta(SLOW.replace("flow_sta_done slow\n", ""), "slow")

    def test_missing_worst_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_sta(SLOW.replace("flow_worst slow min 12.750\n", ""), "slow")

    def test_worst_unlike_its_groups_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_sta(SLOW.replace("flow_worst slow max 31.000", "flow_worst slow max 62.000"), "slow")

    def test_repeated_pair_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_sta(SLOW.replace("fire_n_to_fire_n hold", "clk_to_clk removal"), "slow")

    def test_garbled_line_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_sta(SLOW.replace("max_fanout 1", "max_fanout one"), "slow")

    def test_missing_electrical_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_sta(SLOW.replace("flow_electrical slow max_capacitance 0\n", ""), "slow")

    def test_other_library_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_sta(SLOW, "fast")
        with self.assertRaises(BenchError):
            flow_bench.parse_sta(SLOW.replace("flow_sta_done slow", "flow_sta_done slow\nflow_sta_done fast"), "fast")


class FiguresTest(unittest.TestCase):
    def combine(self, first, second):
        timing = {first: flow_bench.parse_sta(SLOW if first == "slow" else FAST, first),
                  second: flow_bench.parse_sta(SLOW if second == "slow" else FAST, second)}
        return flow_bench.figures_of(2, 3, timing)

    def test_worst_of_both_libraries_in_both_orders(self):
        for order in (("slow", "fast"), ("fast", "slow")):
            figures = self.combine(*order)
            self.assertAlmostEqual(figures["setup_slack_ns"], 0.031)
            self.assertAlmostEqual(figures["hold_slack_ns"], -0.0045)
            self.assertEqual(figures["electrical_violations"], 6)
            self.assertEqual(figures["route_violations"], 5)
            self.assertAlmostEqual(figures["hold_slack_fast_fb_to_fb_ns"], -0.0045)
            self.assertAlmostEqual(figures["setup_slack_slow_fire_p_to_clk_ns"], 0.031)


class RouteTest(unittest.TestCase):
    def test_router_last_count(self):
        self.assertEqual(flow_bench.parse_router(ROUTE_LOG), 2)

    def test_router_without_count_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_router("[INFO DRT-0195] Start 0th optimization iteration.\nElapsed time: 1\n")

    def test_router_cut_short_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_router(ROUTE_LOG.replace("Elapsed time", "Killed"))

    def test_klayout_count(self):
        self.assertEqual(flow_bench.parse_klayout("2\n", DATABASE), 2)

    def test_klayout_disagreeing_count_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_klayout("0\n", DATABASE)

    def test_klayout_garbled_fails(self):
        with self.assertRaises(BenchError):
            flow_bench.parse_klayout("2\n", DATABASE[:200])

    def test_klayout_parts_add_up(self):
        with tempfile.TemporaryDirectory() as work:
            files = [flow_bench.drc.part_files(work, part) for part in range(flow_bench.drc.PARTS)]
            files[0][0].parent.mkdir(parents=True)
            for part, (database, count) in enumerate(files):
                empty = "\n".join(line for line in DATABASE.split("\n") if "<item>" not in line)
                database.write_text(DATABASE if part == 1 else empty)
                count.write_text("2\n" if part == 1 else "0\n")
            self.assertEqual(flow_bench.klayout_total(Path(work)), 2)
            files[-1][0].unlink()
            with self.assertRaises(BenchError):
                flow_bench.klayout_total(Path(work))
        with self.assertRaises(BenchError):
            flow_bench.parse_klayout("two\n", DATABASE)
        with self.assertRaises(BenchError):
            flow_bench.parse_klayout("0\n", "<html></html>")


if __name__ == "__main__":
    unittest.main()
