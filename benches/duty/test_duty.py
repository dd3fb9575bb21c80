#!/usr/bin/env python3
# Known-answer tests of the duty bench's own code, with its trim search against rtl/dcc_trim.sv

import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import duty  # noqa: E402
from benchlib import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def expect_error(what, action, fragment=""):
    try:
        action()
    except BenchError as error:
        if fragment not in str(error):
            raise AssertionError(f"{what}: error '{error}' does not mention '{fragment}'")
        return
    raise AssertionError(f"{what} passed")


def test_trim_search_matches_rtl(folder):
    """Every threshold and 200 random patterns of dc_hi by code, through the RTL in Icarus."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise AssertionError(f"{tool} not found")
    binary = folder / "trim_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "trim_tb", str(ROOT / "rtl" / "dcc_trim.sv"),
                    str(ROOT / "benches" / "duty" / "trim_tb.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                           text=True).stdout.splitlines()
    results = [line for line in lines if " = " in line]
    assert len(results) == 233, f"{len(results)} searches from the RTL, not 233"
    for line in results:
        left, final = line.split(" = ")
        words = left.split()
        pattern = int(words[0], 16)
        code, decisions = duty.trim_search(lambda trial: bool(pattern >> trial & 1))
        assert [trial for trial, _ in decisions] == [int(word) for word in words[1:]], line
        assert code == int(final), line


def test_trim_search_known_answers():
    # a duty cycle that rises with the code and a detector that trips between codes 10 and 11
    code, decisions = duty.trim_search(lambda trial: trial >= 11)
    assert code == 10 and decisions == [(16, True), (8, False), (12, True), (10, False), (11, True)]
    code, decisions = duty.trim_search(lambda trial: trial >= 21)
    assert code == 20 and decisions == [(16, False), (24, True), (20, False), (22, True), (21, True)]
    assert duty.trim_search(lambda trial: True)[0] == 0
    assert duty.trim_search(lambda trial: False)[0] == 31
    # a sense swapped by mistake drives the search to an end
    assert duty.trim_search(lambda trial: trial < 11)[0] == 31


def test_detector_high():
    vdd = 0.7
    inputs = [0.30 + 0.001 * k for k in range(101)]
    rising = [vdd / 2 + vdd / 2 * math.tanh((x - 0.3512) * 500) for x in inputs]
    high, trip, sense = duty.detector_high(inputs, rising, vdd)
    assert abs(trip - 0.3512) < 2e-5 and sense == 1
    assert high(0.352) and not high(0.350)
    high, trip, sense = duty.detector_high(inputs, [vdd - v for v in rising], vdd)
    assert abs(trip - 0.3512) < 2e-5 and sense == -1
    assert high(0.350) and not high(0.352)
    expect_error("an input outside the sweep", lambda: high(0.41), "outside")
    expect_error("no trip", lambda: duty.detector_high(inputs, [0.0] * len(inputs), vdd), "0 times")
    twice = [vdd if 0.32 < x < 0.36 else 0.0 for x in inputs]
    expect_error("two trips", lambda: duty.detector_high(inputs, twice, vdd), "2 times")


def test_swapped_detector_ends_at_a_code():
    # a sweep over the whole supply holds every average, and a detector of the wrong sense drives the
    # trim to code 31, whose duty cycle is read
    vdd = 0.7
    inputs = [0.001 * k for k in range(701)]
    falling = [vdd / 2 - vdd / 2 * math.tanh((x - 0.3512) * 500) for x in inputs]
    detector = duty.detector_high(inputs, falling, vdd)
    high, trip, sense = detector
    assert sense == -1 and high(0.0) and not high(0.5194)
    expect_error("an average above the supply", lambda: high(0.71), "outside")
    curve = [{"duty": 44.0 + 0.55 * code, "mean": vdd * (44.0 + 0.55 * code) / 100} for code in range(32)]
    result = duty.seed_result(7, detector, 1.0, curve, 2.0)
    assert result["code"] == 31 and result["duty"] == curve[31]["duty"], result
    assert [hi for _, hi in result["decisions"]] == [False] * 5
    assert abs(result["target"] - 100 * trip / vdd) < 1e-9 and result["cpu"] == 3.0
    rising = [vdd - value for value in falling]
    result = duty.seed_result(7, duty.detector_high(inputs, rising, vdd), 1.0, curve, 2.0)
    assert result["code"] == 11 and curve[11]["mean"] < trip < curve[12]["mean"], result


def test_trip_duty():
    curve = [(45.0 + 0.6 * code, 0.7 * (45.0 + 0.6 * code) / 100 + 0.001) for code in range(16)]
    assert abs(duty.trip_duty(curve, 0.7 * 0.50 + 0.001) - 50.0) < 1e-9
    assert abs(duty.trip_duty(curve, 0.7 * 0.44 + 0.001) - 44.0) < 1e-9
    assert abs(duty.trip_duty(curve, 0.7 * 0.56 + 0.001) - 56.0) < 1e-9
    assert abs(duty.trip_duty(list(reversed(curve)), 0.7 * 0.47 + 0.001) - 47.0) < 1e-9


def test_periodic_shape():
    period = 125e-12
    times = [k * 0.25e-12 for k in range(12001)]
    wave = [0.35 + 0.35 * math.sin(2 * math.pi * (t / period - 0.1)) for t in times]
    shape, measured = duty.periodic_shape(times, wave, 0.35, 1e-9, 2, 50)
    assert abs(measured - period) < 1e-15
    assert abs(shape[0] - 0.35) < 1e-4 and abs(shape[25] - 0.35) < 1e-4
    assert abs(shape[6] - (0.35 + 0.35 * math.sin(2 * math.pi * 6 / 25))) < 2e-4
    expect_error("too few periods", lambda: duty.periodic_shape(times, wave, 0.35, 2.8e-9, 2, 50), "fewer")


def test_read_columns(folder):
    path = folder / "sweep.txt"
    path.write_text(" v-sweep v(in) v(hi)\n 0.3 0.3 0.0\n 0.31 0.31 0.7\n")
    assert duty.read_columns(path, ("v(in)", "v(hi)"))["v(hi)"] == [0.0, 0.7]
    expect_error("a missing vector", lambda: duty.read_columns(path, ("v(out)",)), "lacks")
    path.write_text(" v-sweep v(in) v(hi)\n 0.3 0.3 0.0\n 0.31 0.31 0.7x\n")
    expect_error("a garbled line", lambda: duty.read_columns(path, ("v(in)",)), "unreadable")
    path.write_text(" v-sweep v(in) v(hi)\n 0.3 0.3\n")
    expect_error("a short line", lambda: duty.read_columns(path, ("v(in)",)), "fields")
    expect_error("a missing file", lambda: duty.read_columns(folder / "absent.txt", ("v(in)",)), "missing")


def test_buffer_fins():
    ring = (".subckt ring vctrl out vdd vss\nNb1n m s3 vss vss nmos_lvt l=20n nfin=2 $ a\n"
            "Nb1p m s3 vdd vdd pmos_lvt l=20n nfin=3\nNb2n out m vss vss nmos_lvt l=20n nfin=4\n"
            "Nb2p out m vdd vdd pmos_lvt l=20n nfin=5\n.ends ring\n")
    assert duty.buffer_fins(ring) == {"nb1n": 2, "nb1p": 3, "nb2n": 4, "nb2p": 5}
    expect_error("a missing stage", lambda: duty.buffer_fins(ring.replace("Nb2p", "Nx2p")), "not found")
    expect_error("a longer device", lambda: duty.buffer_fins(ring.replace("l=20n nfin=4", "l=40n nfin=4")),
                 "unexpected")


class RingModel(duty.Bench):
    """The band search against a ring whose period (ps) is a given function of the code."""

    def __init__(self, corner, period):
        self.corner, self.period, self.work, self.bands = corner, period, Path("/nonexistent"), []

    def ring_run(self, folder, band, vctrl):
        self.bands.append(band)
        return {"period_ps": self.period(band)}


def test_ring_band():
    # at a corner the table's band within 3 % is kept after one run, even when another is nearer
    bench = RingModel("ss", lambda code: 125 * (1 + 0.02) - 0.5 * (code - 124))
    band, vctrl, folder, found, count = bench.ring_band()
    assert (band, vctrl, count, folder.name) == (124, 0.361, 1, "ring") and bench.bands == [124]
    # ss at -40 C: the table's band runs at 9.44 GHz (106.0 ps), and about 1.2 ps a code
    bench = RingModel("ss", lambda code: 106.0 - 1.2 * (code - 124))
    band, _, folder, found, count = bench.ring_band()
    assert band == 108 and folder.name == "ring_108", (band, bench.bands)
    assert bench.bands[:2] == [124, 116] and count == len(bench.bands) <= duty.RING_RUNS
    # ff at 125 C and 0.665 V: 5.92 GHz, so the search goes up in code, and stops at the top code
    bench = RingModel("ff", lambda code: 168.9 - 1.5 * (code - 93))
    band, *_ = bench.ring_band()
    assert band == 122 and bench.bands[1] == 101, (band, bench.bands)
    bench = RingModel("ff", lambda code: 200.0 - 0.5 * (code - 93))
    expect_error("a ring too slow for 8 GHz", bench.ring_band, "nearest")
    assert max(bench.bands) == 127
    # a period that rises with the code is a swapped band bus
    expect_error("a swapped band", RingModel("tt", lambda code: 150 + 1.2 * (code - 116)).ring_band, "does not fall")


def main():
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        test_trim_search_matches_rtl(folder)
        test_trim_search_known_answers()
        test_detector_high()
        test_swapped_detector_ends_at_a_code()
        test_trip_duty()
        test_periodic_shape()
        test_read_columns(folder)
        test_buffer_fins()
        test_ring_band()
    print("duty bench tests passed")


if __name__ == "__main__":
    main()
