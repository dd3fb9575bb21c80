#!/usr/bin/env python3
# BORET case: dcdet's input offset, nominal and over seeded threshold mismatch, and its duty error on the output path
# usage: offset.py RUN_FOLDER HEADER [--netlist analog/dcdet.sp] [--seeds 20] | offset.py --self-test

import argparse
import math
import random
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
DECK = Path(__file__).with_name("offset.sp")
DUTY_DECK = Path(__file__).with_name("duty.sp")
DUTIES = (0.41, 0.44, 0.47)  # source duty cycles, which the corrector at code 16 lifts by 7 to 7.5 %
PERIOD = 125e-12
TSTOP = 80e-9
WINDOW = 40                  # whole periods averaged at the end of each run
SIGMA_ONE_FIN = 0.030        # threshold sigma of a 1-fin device (V), over sqrt(nfin) for larger ones
PROBE_SHIFT = 0.010          # delvtrand step for each device's sensitivity (V)
SEEDS = 20


class CheckError(Exception):
    pass


# netlist

def parse_netlist(text):
    """The dcdet subcircuit's lines and its devices as (name, gate, nfin), in file order."""
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if re.match(r"\s*\.subckt\s+dcdet\s", line, re.I)]
    ends = [k for k, line in enumerate(lines) if re.match(r"\s*\.ends\b", line, re.I)]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise CheckError("no single .subckt dcdet ... .ends in the netlist")
    body = lines[starts[0]:min(k for k in ends if k > starts[0]) + 1]
    devices = []
    for line in body:
        if not re.match(r"N\w+\s", line):
            continue
        fields = line.split("$")[0].split()
        found = re.search(r"\bnfin=(\d+)\b", line)
        if len(fields) < 6 or not found:
            raise CheckError(f"unreadable device line: {line.strip()}")
        devices.append((fields[0], fields[2], int(found.group(1))))
    if not devices:
        raise CheckError("the dcdet subcircuit has no devices")
    return body, devices


def variant(body, name, shifts):
    """The subcircuit renamed to name, with delvtrand on the devices in shifts (V)."""
    out = []
    for line in body:
        if re.match(r"\s*\.subckt\s+dcdet\s", line, re.I):
            line = re.sub(r"dcdet", name, line, count=1, flags=re.I)
        elif re.match(r"\s*\.ends\b", line, re.I):
            line = f".ends {name}"
        elif re.match(r"N\w+\s", line):
            device = line.split()[0]
            code = line.split("$")[0].rstrip()
            line = code + (f" delvtrand={shifts[device]:.6e}" if device in shifts else "")
        out.append(line)
    return out


def seed_shifts(devices, seed):
    generator = random.Random(seed)
    return {name: generator.gauss(0.0, SIGMA_ONE_FIN / math.sqrt(nfin)) for name, _, nfin in devices}


# ngspice ascii raw file

def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        data = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise CheckError(f"{path} has no raw header") from None
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    numbers = []
    for number, line in enumerate(lines[data:], data + 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise CheckError(f"{path}:{number}: unreadable value") from None
        if len(fields) == 2 and int(fields[0]) != len(numbers) // count:
            raise CheckError(f"{path}:{number}: point out of order")
    if len(numbers) != count * points or points < 2:
        raise CheckError(f"{path} holds {len(numbers)} values for {count} vectors of {points} points")
    return {name: numbers[k::count] for k, name in enumerate(names)}


# measurement

def rising_trip(sweep, output, level):
    """The sweep value where output rises through level, which it must do exactly once."""
    found = []
    for k in range(1, len(sweep)):
        low, high = output[k - 1], output[k]
        if (low - level) * (high - level) <= 0 and low != high:
            if high < low:
                raise CheckError(f"hi falls through {level} V at {sweep[k]:.5f} V: the sense is swapped")
            found.append(sweep[k - 1] + (level - low) * (sweep[k] - sweep[k - 1]) / (high - low))
    if len(found) != 1:
        raise CheckError(f"hi crosses {level} V {len(found)} times in the sweep, not once")
    return found[0]


def edges(times, values, level):
    """Rising and falling crossings of level, interpolated."""
    rises, falls = [], []
    for k in range(1, len(times)):
        low, high = values[k - 1] - level, values[k] - level
        if (low < 0 <= high) or (low >= 0 > high):
            t = times[k - 1] + (0 - low) * (times[k] - times[k - 1]) / (high - low)
            (rises if high > low else falls).append(t)
    return rises, falls


def duty_cycle(times, values, level, periods):
    """Mean high time over the last whole periods, each from a rising edge to the next."""
    rises, falls = edges(times, values, level)
    if len(rises) < periods + 1:
        raise CheckError(f"{len(rises)} rising edges, fewer than {periods + 1}")
    rises = rises[-periods - 1:]
    shares = []
    for start, stop in zip(rises, rises[1:]):
        fall = [t for t in falls if start < t < stop]
        if len(fall) != 1:
            raise CheckError(f"{len(fall)} falling edges between rising edges at {start:.4e} s")
        shares.append((fall[0] - start) / (stop - start))
    return statistics.mean(shares), rises[0], rises[-1]


def mean_between(times, values, start, stop):
    """Time average of a piecewise-linear wave from start to stop."""
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        slope = (values[k] - values[k - 1]) / (times[k] - times[k - 1])
        total += (right - left) * (values[k - 1] + slope * ((left + right) / 2 - times[k - 1]))
    return total / (stop - start)


def read_wave(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0][0] != "time" or any(name not in lines[0] for name in names):
        raise CheckError(f"{path} lacks the vectors {', '.join(names)}")
    columns = {name: [] for name in lines[0]}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(lines[0]):
            raise CheckError(f"{path}:{number}: {len(fields)} fields for {len(lines[0])} names")
        try:
            for name, field in zip(lines[0], fields):
                columns[name].append(float(field))
        except ValueError:
            raise CheckError(f"{path}:{number}: unreadable line") from None
    if len(columns["time"]) < 2:
        raise CheckError(f"{path} holds fewer than two points")
    return columns


def trip_duty(points, offset):
    """Duty cycle where the mean of avg - mid meets the detector's own offset, by a least-squares line
    through (duty, avg - mid) that must bracket it."""
    duties = [duty for duty, _ in points]
    differences = [difference for _, difference in points]
    if len(points) < 2 or max(duties) - min(duties) <= 0:
        raise CheckError("fewer than two distinct duty cycles")
    centre, level = statistics.mean(duties), statistics.mean(differences)
    slope = sum((d - centre) * (v - level) for d, v in points) / sum((d - centre) ** 2 for d in duties)
    if slope <= 0:
        raise CheckError("the average of clk_out does not rise with its duty cycle")
    trip = centre + (offset - level) / slope
    if not min(duties) <= trip <= max(duties):
        raise CheckError(f"the trip at {100 * trip:.2f} % lies outside the runs' duty cycles")
    return trip, slope


def spread(offsets):
    """Mean, sample standard deviation and the largest magnitude (signed)."""
    if len(offsets) < 2:
        raise CheckError("fewer than two seeds")
    worst = max(offsets, key=abs)
    return statistics.mean(offsets), statistics.stdev(offsets), worst


# run

def simulate(folder, header, lines):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(header, folder / "header.spice")
    shutil.copy(DECK, folder / DECK.name)
    (folder / "instances.spice").write_text("\n".join(lines) + "\n")
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=600).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0 or re.search(r"simulation\(s\) aborted|timestep too small|^error", text, re.I | re.M) \
            or "sweep_done = 1" not in text:
        raise CheckError(f"ngspice failed in {folder}")
    wave = read_raw(folder / "sweep.raw")
    missing = [name for name in ("v(in)", "v(hi)", "v(x_case.mid)", "i(vdd)") if name not in wave]
    if missing:
        raise CheckError(f"{folder}/sweep.raw lacks {', '.join(missing)}")
    return wave


def check(folder, header, netlist, seeds):
    body, devices = parse_netlist(Path(netlist).read_text())
    inputs = {gate: [name for name, g, _ in devices if g == gate] for gate in ("avg", "mid")}
    if any(len(names) != 1 for names in inputs.values()):
        raise CheckError("the input pair is not one device on avg and one on mid")
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.M).group(1))

    cases = {"nominal": {}}
    for name, _, _ in devices:
        cases[f"probe_{name.lower()}"] = {name: PROBE_SHIFT}
    for seed in range(1, seeds + 1):
        cases[f"seed{seed}"] = seed_shifts(devices, seed)

    # one deck a case, because the operating point of many instances side by side fails at ff
    offsets, power = {}, {}
    for case, shifts in cases.items():
        lines = variant(body, "dcdet_case", shifts) + [
            "Vdd vdd 0 {vdd}", "x_case in hi vdd 0 dcdet_case", ".save v(in) v(hi) v(x_case.mid) i(vdd)"]
        wave = simulate(Path(folder) / case, header, lines)
        trip = rising_trip(wave["v(in)"], wave["v(hi)"], vdd / 2)
        k = min(range(len(wave["v(in)"])), key=lambda j: abs(wave["v(in)"][j] - trip))
        offsets[case] = trip - wave["v(x_case.mid)"][k]
        power[case] = -wave["i(vdd)"][k] * vdd

    nominal = offsets["nominal"]
    figures = {"vdd": vdd, "offset_nominal_mv": 1e3 * nominal,
               "offset_nominal_pct": 100 * nominal / vdd, "power_nominal_uw": 1e6 * power["nominal"]}

    contributions = []
    for name, gate, nfin in devices:
        gain = (offsets[f"probe_{name.lower()}"] - nominal) / PROBE_SHIFT
        share = gain * SIGMA_ONE_FIN / math.sqrt(nfin)
        contributions.append(share)
        figures[f"gain_{name.lower()}"] = gain
        figures[f"sigma_{name.lower()}_mv"] = 1e3 * abs(share)
    # delvtrand lowers the threshold's magnitude by its own value in both device types, so a
    # positive step on the avg device lowers the trip by that step and one on the mid device raises it
    for gate, sign in (("avg", -1), ("mid", 1)):
        gain = figures[f"gain_{inputs[gate][0].lower()}"]
        if not 0.85 <= sign * gain <= 1.15:
            raise CheckError(f"delvtrand on the {gate} device moves the trip by {gain:.3f} of itself, not {sign}")
    figures["sigma_linear_mv"] = 1e3 * math.sqrt(sum(share ** 2 for share in contributions))

    seeded = [offsets[f"seed{seed}"] for seed in range(1, seeds + 1)]
    mean, deviation, worst = spread(seeded)
    figures.update({"seeds": seeds, "offset_mean_mv": 1e3 * mean, "offset_std_mv": 1e3 * deviation,
                    "offset_mean_pct": 100 * mean / vdd, "offset_std_pct": 100 * deviation / vdd,
                    "offset_worst_mv": 1e3 * worst, "offset_worst_pct": 100 * worst / vdd})
    figures.update(duty_error(Path(folder) / "duty", header, netlist, body, vdd, nominal))
    with open(Path(folder) / "offsets.txt", "w") as table:
        table.write("# case offset_mV\n")
        for case, value in offsets.items():
            table.write(f"{case} {1e3 * value:.4f}\n")
    return figures


def duty_error(folder, header, netlist, body, vdd, offset):
    """clk_out's duty cycle at which hi trips, with the nominal detector on the real output path."""
    cells = [(ROOT / "analog" / f"{block}.sp").read_text() for block in ("dcc", "obuf")]
    cells.append("\n".join(body))
    points, states = [], []
    for duty in DUTIES:
        run = folder / f"duty_{round(1000 * duty)}"
        run.mkdir(parents=True, exist_ok=True)
        shutil.copy(header, run / "header.spice")
        shutil.copy(DUTY_DECK, run / DUTY_DECK.name)
        (run / "cells.spice").write_text("\n".join(cells) + "\n")
        tstart = TSTOP - (WINDOW + 2) * PERIOD
        (run / "run.spice").write_text(f".param duty={duty} tstop={TSTOP} tstart={tstart}\n")
        with open(run / "run.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", DUTY_DECK.name], cwd=run, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=1800).returncode
        text = (run / "run.log").read_text(errors="replace")
        found = re.findall(r"^tend = ([-+0-9.eE]+)", text, re.M)
        if code != 0 or re.search(r"simulation\(s\) aborted|timestep too small|^error", text, re.I | re.M) \
                or not found or float(found[-1]) < 0.999 * TSTOP:
            raise CheckError(f"ngspice failed in {run}")
        wave = read_wave(run / "wave.txt", ("v(clk_out)", "v(xdet.avg)", "v(xdet.mid)", "v(hi)"))
        measured, start, stop = duty_cycle(wave["time"], wave["v(clk_out)"], vdd / 2, WINDOW)
        difference = [a - m for a, m in zip(wave["v(xdet.avg)"], wave["v(xdet.mid)"])]
        points.append((measured, mean_between(wave["time"], difference, start, stop)))
        states.append((measured, wave["v(hi)"][-1] > vdd / 2))
    trip, slope = trip_duty(points, offset)
    for measured, high in states:
        if abs(measured - trip) > 0.002 and high != (measured > trip):
            raise CheckError(f"hi is {'high' if high else 'low'} at {100 * measured:.2f} % with the trip at {100 * trip:.2f} %")
    if not any(high for _, high in states) or all(high for _, high in states):
        raise CheckError("hi takes one state in every run")
    figures = {"duty_trip_pct": 100 * trip, "duty_error_pct": 100 * (trip - 0.5),
               "duty_slope_v": slope}
    for measured, difference in points:
        figures[f"duty_run_{round(100 * measured, 2):g}_avg_minus_mid_mv".replace(".", "p")] = 1e3 * difference
    return figures


# known answers

def expect_error(what, action):
    try:
        action()
    except CheckError:
        return
    raise AssertionError(f"{what} passed")


def self_test(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    sweep = [0.3 + 0.001 * k for k in range(101)]
    step = [0.35 + 0.35 * math.tanh((x - 0.3437) * 400) for x in sweep]
    assert abs(rising_trip(sweep, step, 0.35) - 0.3437) < 2e-5
    assert abs(rising_trip(sweep, step, 0.35) - 0.3437 * 2) > 0.1
    expect_error("a falling hi", lambda: rising_trip(sweep, [0.7 - v for v in step], 0.35))
    expect_error("a hi that never trips", lambda: rising_trip(sweep, [0.1] * len(sweep), 0.35))
    expect_error("two trips", lambda: rising_trip(sweep, [0.7 if 0.32 < x < 0.34 else 0.0 for x in sweep], 0.35))

    times = [k * 1e-12 for k in range(1001)]
    square = [0.7 if (t % 100e-12) < 37e-12 else 0.0 for t in times]
    share, start, stop = duty_cycle(times, square, 0.35, 8)
    assert abs(share - 0.37) < 0.011 and abs(stop - start - 800e-12) < 2e-12
    expect_error("too few periods", lambda: duty_cycle(times, square, 0.35, 20))
    assert abs(mean_between(times, square, start, stop) - 0.7 * share) < 0.01
    assert abs(mean_between([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 0.5, 1.5) - 1.125) < 1e-12
    trip, slope = trip_duty([(0.48, -0.0141), (0.50, 0.0), (0.52, 0.0139)], 0.0007)
    assert abs(slope - 0.70) < 1e-9 and abs(trip - 0.501) < 1e-4
    trip, _ = trip_duty([(0.52, 0.0139), (0.48, -0.0141), (0.50, 0.0)], 0.0007)
    assert abs(trip - 0.501) < 1e-4
    expect_error("a falling average", lambda: trip_duty([(0.48, 0.014), (0.52, -0.014)], 0.0))
    expect_error("a trip outside the runs", lambda: trip_duty([(0.48, -0.014), (0.52, 0.014)], 0.03))
    (folder / "wave.txt").write_text("time v(a)\n0 0.1\n1e-12 0.2\n")
    assert read_wave(folder / "wave.txt", ("v(a)",))["v(a)"] == [0.1, 0.2]
    expect_error("a wave without its vector", lambda: read_wave(folder / "wave.txt", ("v(b)",)))
    (folder / "wave.txt").write_text("time v(a)\n0 0.1\n1e-12 0.2x\n")
    expect_error("a garbled wave", lambda: read_wave(folder / "wave.txt", ("v(a)",)))
    expect_error("a missing wave", lambda: read_wave(folder / "absent.txt", ("v(a)",)))

    mean, deviation, worst = spread([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5 and abs(deviation - 1.2909944) < 1e-6
    assert spread([3.0, -5.0])[2] == -5.0 and spread([-5.0, 3.0])[2] == -5.0
    assert spread([5.0, -3.0])[2] == 5.0 and spread([-3.0, 5.0])[2] == 5.0
    expect_error("one seed", lambda: spread([1.0]))

    raw = ["Title: t", "Plotname: DC transfer characteristic", "No. Variables: 2", "No. Points: 3",
           "Variables:", "\t0\tv(in)\tvoltage", "\t1\tv(hi_nominal)\tvoltage", "Values:",
           " 0\t0.1", "\t0.0", " 1\t0.2", "\t0.35", " 2\t0.3", "\t0.7", ""]
    (folder / "good.raw").write_text("\n".join(raw))
    wave = read_raw(folder / "good.raw")
    assert wave["v(in)"] == [0.1, 0.2, 0.3] and wave["v(hi_nominal)"] == [0.0, 0.35, 0.7]
    (folder / "garbled.raw").write_text("\n".join(raw).replace("0.35", "0.3x5"))
    expect_error("a garbled value", lambda: read_raw(folder / "garbled.raw"))
    (folder / "short.raw").write_text("\n".join(raw[:-3]))
    expect_error("a short sweep", lambda: read_raw(folder / "short.raw"))
    (folder / "headless.raw").write_text("\n".join(raw[4:]))
    expect_error("a raw file without header", lambda: read_raw(folder / "headless.raw"))
    expect_error("a missing raw file", lambda: read_raw(folder / "absent.raw"))

    cell = ".subckt dcdet in hi vdd vss\nNm1 d avg t vss nmos_lvt l=40n nfin=9 $ pair\n.ends dcdet\n"
    body, devices = parse_netlist(cell)
    assert devices == [("Nm1", "avg", 9)]
    assert variant(body, "dcdet_a", {"Nm1": 0.001})[1] == "Nm1 d avg t vss nmos_lvt l=40n nfin=9 delvtrand=1.000000e-03"
    assert variant(body, "dcdet_a", {})[0].startswith(".subckt dcdet_a ")
    expect_error("a device without nfin", lambda: parse_netlist(cell.replace("nfin=9", "")))
    expect_error("no dcdet subcircuit", lambda: parse_netlist(cell.replace("dcdet", "dcdx")))

    first, again = seed_shifts(devices, 3), seed_shifts(devices, 3)
    assert first == again and first != seed_shifts(devices, 4)
    draws = [seed_shifts([("N", "g", 4)], seed)["N"] for seed in range(1, 2001)]
    assert abs(statistics.stdev(draws) - SIGMA_ONE_FIN / 2) < 0.1 * SIGMA_ONE_FIN / 2
    print("dcdet offset self-test passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("header", nargs="?")
    parser.add_argument("--netlist", default=str(ROOT / "analog" / "dcdet.sp"))
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--self-test", action="store_true")
    options = parser.parse_args()
    try:
        if options.self_test:
            self_test(options.folder)
            return 0
        if not options.header or not Path(options.header).is_file():
            raise CheckError(f"no header {options.header}")
        figures = check(options.folder, options.header, options.netlist, options.seeds)
    except (CheckError, OSError, subprocess.TimeoutExpired, AttributeError) as error:
        print(f"dcdet offset check failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"dcdet_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
