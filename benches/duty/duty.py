#!/usr/bin/env python3
# duty bench: clk_out's duty cycle after trim over mismatch seeds, and the corrector's range

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import BenchError, mismatch, need, ngspice, retried_runs, run, values  # noqa: E402

DECKS = Path(__file__).resolve().parent
ROOT = DECKS.parents[1]
MEASURE = ROOT / "build" / "bin" / "loopmeas"

SEEDS = range(1, 21)
MISMATCHED = ("dcc", "obuf", "dcdet")
PERIOD = 125e-12
BITS = 5
CODES = 1 << BITS
MID_CODE = CODES // 2

# The seeds run the output path alone (design review, R23). The ring runs once a corner on its
# 8 GHz band with its loads as in the loop, and two periods of its last stage, scaled to exactly
# 125 ps a period, then drive a copy of the ring's output buffer, so the corrector sees ring_out's
# own edges and duty cycle. That driver carries div2 and the corrector as ring_out does in the loop,
# and divm behind div2 is left off.
#
# dc_hi is the detector's settled decision on the average of clk_out at each code, read from a .dc
# sweep of the same mismatched detector. The logic waits 32 reference cycles a decision, of which
# the synchroniser leaves 30 (120 ns) from a code change to the sample that decides. That is about
# 20 time constants of the detector's average and tap (6.1 ns) and three times the 37 ns that the
# detector needs at 0.2 % of duty past its trip, so only a code within about 0.2 % of the trip can
# be decided otherwise in the product.

# The ring's band and vctrl for 8.0 GHz at each corner. The bands are where the band search below
# ends at these vctrl values with junction geometry on every device, so one ring run a corner does.
RING_8G = {"tt": (114, 0.308), "ss": (124, 0.361), "ff": (93, 0.317)}
RING_TSTOP = 3e-9
RING_SETTLE = 1.5e-9
RING_TOLERANCE = 0.03
RING_RUNS = 6                # ring runs at most in the band search away from the three corners
RING_PROBE = 8               # codes between the corner's band and the second band tried

# The first code window is longer, because the run starts from zero with uic. Each window skips two
# cycles after the code change and averages the next two, one of each of div2's alternate loads.
# The third cycle agrees with the fifth within 0.01 % at tt and ff. At ss the codes from 16 up still
# settle there, by up to 0.12 % from the third cycle to the fifth.
# A window holds five cycles, because the pair's last rising edge at clk_out trails the fourth cycle
# by the path's delay. That edge still comes 55 ps (tt) and 35 ps (ss) ahead of the next code's ramp.
LEAD = 1e-9
WINDOW_CYCLES = 5
SKIP_CYCLES = 2
MEASURE_CYCLES = 2
EDGE = 10e-12
SHAPE_POINTS = 50

# time steps: the nominal run gives the range and steps, the seeds only their decisions and final duty
TMAX_NOMINAL = "1p"
TMAX_SEED = "2.5p"

# The detector sweep spans the whole supply, so the average at every code lies inside it, even where
# a detector drives the search to an end of the trim.
SWEEP_STEP = 0.1e-3

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|failed!", re.I | re.M)


# measurement

def loopmeas(*args):
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing (make tools)")
    done = subprocess.run([str(MEASURE), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"loopmeas {args[0]} failed: {done.stderr.strip()}")
    return values(done.stdout)


def read_columns(path, names):
    """Columns of a wrdata file with vector names, whatever its scale is called."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or any(name not in lines[0] for name in names):
        raise BenchError(f"{path} lacks {', '.join(names)}")
    columns = {name: [] for name in lines[0]}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(lines[0]):
            raise BenchError(f"{path}:{number}: {len(fields)} fields for {len(lines[0])} names")
        try:
            for name, field in zip(lines[0], fields):
                columns[name].append(float(field))
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable line") from None
    if len(columns[names[0]]) < 2:
        raise BenchError(f"{path} holds fewer than two points")
    return columns


def rising_crossings(times, values_, level):
    found = []
    for k in range(1, len(times)):
        low, high = values_[k - 1], values_[k]
        if low < level <= high:
            found.append(times[k - 1] + (level - low) * (times[k] - times[k - 1]) / (high - low))
    return found


def periodic_shape(times, values_, level, start, periods, points):
    """The last `periods` whole periods after start, resampled at `points` even steps, with the
    measured period. The shape starts at a rising crossing of level."""
    rises = [t for t in rising_crossings(times, values_, level) if t >= start]
    if len(rises) < periods + 1:
        raise BenchError(f"{len(rises)} rising edges after {start:.3g} s, fewer than {periods + 1}")
    first, last = rises[-periods - 1], rises[-1]
    shape, k = [], 1
    for n in range(points):
        t = first + (last - first) * n / points
        while times[k] < t:
            k += 1
        share = (t - times[k - 1]) / (times[k] - times[k - 1])
        shape.append(values_[k - 1] + share * (values_[k] - values_[k - 1]))
    return shape, (last - first) / periods


def detector_high(inputs, outputs, vdd):
    """dc_hi against the input level from a .dc sweep, as a function; the output must cross
    mid-supply exactly once, in either sense, and the input must stay inside the sweep.
    Returns the function, the trip level and the sense (+1 when hi rises with the input)."""
    level = vdd / 2
    trips = []
    for k in range(1, len(inputs)):
        low, high = outputs[k - 1] - level, outputs[k] - level
        if (low < 0 <= high) or (low >= 0 > high):
            trips.append((inputs[k - 1] + low * (inputs[k] - inputs[k - 1]) / (low - high), 1 if high > low else -1))
    if len(trips) != 1:
        raise BenchError(f"the detector's output crosses mid-supply {len(trips)} times in its sweep, not once")
    trip, sense = trips[0]

    def high(level_in):
        if not inputs[0] <= level_in <= inputs[-1]:
            raise BenchError(f"an average of {level_in:.4f} V lies outside the detector's sweep")
        return (level_in > trip) == (sense > 0)

    return high, trip, sense


def trim_search(high):
    """The trim code as rtl/dcc_trim.sv finds it: MSB first from the mid code, a trial bit kept while
    dc_hi stays low, and after bit 0 the code without its trial bit if dc_hi was high. Returns the code
    and the (code, dc_hi) decisions in order."""
    code, trim, decisions = 0, MID_CODE, []
    for bit in reversed(range(BITS)):
        trial = 1 << bit
        hi = high(trim)
        decisions.append((trim, hi))
        code = code if hi else code | trial
        trim = code if bit == 0 else code | trial >> 1
    return trim, decisions


def trip_duty(curve, level):
    """Duty cycle at which the average of clk_out meets level, linear between codes and beyond the
    end codes along their end steps; curve is [(duty, average)] by code."""
    for (d0, m0), (d1, m1) in zip(curve, curve[1:]):
        if min(m0, m1) <= level <= max(m0, m1) and m1 != m0:
            return d0 + (level - m0) * (d1 - d0) / (m1 - m0)
    (d0, m0), (d1, m1) = (curve[0], curve[1]) if level < curve[0][1] else (curve[-2], curve[-1])
    if m1 == m0:
        raise BenchError("the average of clk_out does not move between the end codes")
    return d0 + (level - m0) * (d1 - d0) / (m1 - m0)


def seed_result(number, detector, cpu_detector, curve, cpu_path):
    """A seed's trim replayed on its detector's decisions, and the duty cycle at the code it ends on,
    an end code included."""
    high, trip, sense = detector
    code, decisions = trim_search(lambda trial: high(curve[trial]["mean"]))
    target = trip_duty([(point["duty"], point["mean"]) for point in curve], trip)
    return {"seed": number, "code": code, "decisions": decisions, "curve": curve, "trip_v": trip,
            "sense": sense, "target": target, "duty": curve[code]["duty"], "cpu": cpu_detector + cpu_path}


# runs

def simulate(folder, deck, setup, tstop=None):
    """One ngspice run in its own folder; returns the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    text, cpu = ngspice(folder, DECKS / deck, tstop, ERRORS)
    (folder / "cpu_seconds").write_text(f"{cpu:.2f}\n")
    if tstop is None and values(text).get("sweep_done") != 1:
        raise BenchError(f"the sweep in {folder} did not finish")
    return cpu


def buffer_fins(netlist):
    """Fins of the ring's output buffer (Nb1n, Nb1p, Nb2n, Nb2p), which the bench's driver copies."""
    inside, fins = False, {}
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ring"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() in ("nb1n", "nb1p", "nb2n", "nb2p"):
            found = re.search(r"\snfin=(\d+)", line)
            if not found or "l=20n" not in line:
                raise BenchError(f"unexpected ring buffer line: {line.strip()}")
            fins[words[0].lower()] = int(found.group(1))
    if len(fins) != 4:
        raise BenchError(f"the ring's output buffer Nb1n, Nb1p, Nb2n, Nb2p not found (found {sorted(fins)})")
    return fins


class Bench:
    def __init__(self):
        self.work = Path(need("SIGNOFF_DIR"))
        self.header = Path(need("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(need("SIGNOFF_NETLIST")).resolve()
        self.vdd = float(need("SIGNOFF_VDD"))
        self.corner = need("SIGNOFF_CORNER")
        self.jobs = max(1, int(os.environ.get("BORET_JOBS", "2")))
        if self.corner not in RING_8G:
            raise BenchError(f"no 8 GHz band known for corner {self.corner}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.text = self.netlist.read_text()
        self.cpu = 0.0

    def ring_run(self, folder, band, vctrl):
        setup = [f".include {self.header}", f".include {self.netlist}", f"Vctrl vctrl 0 {vctrl}"]
        setup += [f"Vb{bit} b{bit} 0 {self.vdd if band >> bit & 1 else 0}" for bit in range(7)]
        setup.append(f".tran 1p {RING_TSTOP:.4e} 0 1p uic")
        self.cpu += simulate(folder, "ring.sp", setup, RING_TSTOP)
        return loopmeas("duty", "--wave", folder / "ring.txt", "--signal", "v(ring_out)", "--level", self.vdd / 2,
                        "--from", RING_SETTLE, "--min-cycles", 8, "--vdd", self.vdd)

    def ring_band(self):
        """The band nearest 8 GHz at the run's own condition, with its folder and duty figures. The
        corner's band is kept when it lies within RING_TOLERANCE, which it does at the three corners.
        Elsewhere (another temperature, supply or passives) the band follows a secant of the period
        against the code until it comes back to a code it has run, and the nearest band is taken."""
        band, vctrl = RING_8G[self.corner]
        runs = {}
        folder = self.work / "ring"
        while len(runs) < RING_RUNS:
            found = self.ring_run(folder, band, vctrl)
            runs[band] = (1e-12 * found["period_ps"] / PERIOD - 1, folder, found)
            if len(runs) == 1 and abs(runs[band][0]) <= RING_TOLERANCE:
                break
            ordered = sorted(runs, key=lambda code: abs(runs[code][0]))
            if len(ordered) == 1:
                # a higher code leaves more of the band capacitance floating, so the ring is faster
                guess = band + (RING_PROBE if runs[band][0] > 0 else -RING_PROBE)
            else:
                first, second = ordered[:2]
                slope = (runs[second][0] - runs[first][0]) / (second - first)
                if slope >= 0:
                    raise BenchError(f"the ring's period does not fall from band {min(first, second)} to "
                                     f"{max(first, second)}")
                guess = round(first - runs[first][0] / slope)
            guess = min(max(guess, 0), 2 ** 7 - 1)
            if guess in runs:
                break
            band, folder = guess, self.work / f"ring_{guess}"
        band = min(runs, key=lambda code: abs(runs[code][0]))
        error, folder, found = runs[band]
        if abs(error) > RING_TOLERANCE:
            raise BenchError(f"band {band} at {vctrl} V runs at {1e3 / found['period_ps']:.3f} GHz, the nearest to "
                             f"8.0 of {len(runs)} bands run")
        return band, vctrl, folder, found, len(runs)

    def ring_shape(self):
        """The ring's last stage over two periods at 8 GHz, and ring_out's duty cycle and edges."""
        band, vctrl, folder, found, count = self.ring_band()
        found = dict(found, band=band, band_runs=count)
        wave = read_columns(folder / "ring.txt", ("time", "v(xring.s3)"))
        shape, period = periodic_shape(wave["time"], wave["v(xring.s3)"], self.vdd / 2, RING_SETTLE, 2,
                                       SHAPE_POINTS)
        return shape, period, found

    def path_run(self, folder, netlist, shape, fins, tmax):
        """The output path under every code in turn, 0 first; returns the per-code measurements."""
        window = WINDOW_CYCLES * PERIOD
        tstop = LEAD + CODES * window
        step = 2 * PERIOD / len(shape)
        repeats = int(tstop / (2 * PERIOD)) + 2
        points = [f"{(n * len(shape) + k) * step:.6e} {value:.6f}" for n in range(repeats)
                  for k, value in enumerate(shape)]
        setup = [f".include {self.header}", f".include {netlist}",
                 ".param " + " ".join(f"drv{name[2:]}={count}" for name, count in fins.items()),
                 "Vs3 s3 0 PWL(" + " ".join(points) + ")"]
        for bit in range(BITS):
            steps = []
            for code in range(CODES):
                level = self.vdd if code >> bit & 1 else 0.0
                begin = 0.0 if code == 0 else LEAD + code * window
                steps += [f"{begin:.6e} {level:.6g}", f"{LEAD + (code + 1) * window - EDGE:.6e} {level:.6g}"]
            setup.append(f"Vt{bit} t{bit} 0 PWL(" + " ".join(steps) + ")")
        setup.append(f".tran 0.5p {tstop:.6e} 0 {tmax} uic")
        cpu = simulate(folder, "path.sp", setup, tstop)
        results = []
        for code in range(CODES):
            begin = LEAD + code * window + SKIP_CYCLES * PERIOD
            end = LEAD + (code + 1) * window
            common = ["--level", self.vdd / 2, "--from", begin, "--to", end, "--cycles", MEASURE_CYCLES]
            out = loopmeas("duty", "--wave", folder / "path.txt", "--signal", "v(clk_out)", *common)
            into = loopmeas("duty", "--wave", folder / "path.txt", "--signal", "v(drv)", *common)
            results.append({"duty": out["duty_pct"], "mean": out["mean_v"], "input": into["duty_pct"]})
        return results, cpu

    def edges(self, folder, code):
        """clk_out's 10 to 90 % edge times at one code of a staircase run."""
        window = WINDOW_CYCLES * PERIOD
        begin = LEAD + code * window + SKIP_CYCLES * PERIOD
        return loopmeas("duty", "--wave", folder / "path.txt", "--signal", "v(clk_out)", "--level", self.vdd / 2,
                        "--from", begin, "--to", LEAD + (code + 1) * window, "--cycles", MEASURE_CYCLES,
                        "--vdd", self.vdd)

    def detector_run(self, folder, netlist):
        setup = [f".include {self.header}", f".include {netlist}", f".dc Vin 0 {self.vdd:.6f} {SWEEP_STEP:.6g}"]
        cpu = simulate(folder, "detector.sp", setup)
        sweep = read_columns(folder / "detector.txt", ("v(in)", "v(hi)"))
        return detector_high(sweep["v(in)"], sweep["v(hi)"], self.vdd), cpu

    def seed_netlist(self, number):
        folder = self.work / f"seed{number:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "netlist.spice"
        netlist.write_text(mismatch(self.text, number, MISMATCHED))
        return folder, netlist

    def main(self):
        fins = buffer_fins(self.text)
        seeds = {number: self.seed_netlist(number) for number in SEEDS}
        with ThreadPoolExecutor(self.jobs) as pool:
            try:
                # the detector sweeps need no ring waveform, so they take the other workers during the ring run
                ring_run = pool.submit(self.ring_shape)
                detectors = {number: pool.submit(self.detector_run, folder / "detector", netlist)
                             for number, (folder, netlist) in seeds.items()}
                shape, period, ring = ring_run.result()
                nominal_run = pool.submit(self.path_run, self.work / "nominal", self.netlist, shape, fins,
                                          TMAX_NOMINAL)
                paths = {number: pool.submit(self.path_run, folder / "path", netlist, shape, fins, TMAX_SEED)
                         for number, (folder, netlist) in seeds.items()}
                nominal, cpu = nominal_run.result()
                self.cpu += cpu
                seeds = [seed_result(number, *detectors[number].result(), *paths[number].result())
                         for number in SEEDS]
            except BaseException:
                # a failed run ends the bench without starting the runs still queued
                pool.shutdown(cancel_futures=True)
                raise
        edges = self.edges(self.work / "nominal", MID_CODE)
        self.cpu += sum(result["cpu"] for result in seeds)
        self.write_table(seeds)

        duties = [point["duty"] for point in nominal]
        steps = [b - a for a, b in zip(duties, duties[1:])]
        errors = [result["duty"] - 50 for result in seeds]
        worst = max(range(len(seeds)), key=lambda k: abs(errors[k]))
        # each seed's shift from its own mid code to the duty at which its detector trips
        needs = [result["target"] - result["curve"][MID_CODE]["duty"] for result in seeds]
        reserve_low = min(result["target"] - result["curve"][0]["duty"] for result in seeds)
        reserve_high = min(result["curve"][-1]["duty"] - result["target"] for result in seeds)
        figures = {
            "dc_err_pct": abs(errors[worst]),
            "dc_err_worst_seed": seeds[worst]["seed"],
            "dc_err_signed_pct": errors[worst],
            "dc_min_pct": 50 + min(errors),
            "dc_max_pct": 50 + max(errors),
            "code_min": min(result["code"] for result in seeds),
            "code_max": max(result["code"] for result in seeds),
            "range_low_pct": duties[0] - 50,
            "range_high_pct": duties[-1] - 50,
            "range_down_pct": duties[MID_CODE] - duties[0],
            "range_up_pct": duties[-1] - duties[MID_CODE],
            "mid_code_pct": duties[MID_CODE],
            "step_max_pct": max(steps),
            "step_min_pct": min(steps),
            "need_low_pct": min(needs),
            "need_high_pct": max(needs),
            "reserve_low_pct": reserve_low,
            "reserve_high_pct": reserve_high,
            "detector_trip_min_pct": min(result["target"] for result in seeds),
            "detector_trip_max_pct": max(result["target"] for result in seeds),
            "input_pct": sum(point["input"] for point in nominal) / len(nominal),
            "ring_out_pct": ring["duty_pct"],
            "ring_out_rise_ps": ring["rise_ps"],
            "ring_out_fall_ps": ring["fall_ps"],
            "ring_period_ps": 1e12 * period,
            "ring_band": ring["band"],
            "ring_band_runs": ring["band_runs"],
            "clk_out_rise_ps": edges["rise_ps"],
            "clk_out_fall_ps": edges["fall_ps"],
            "cpu_s": self.cpu,
            "retried_runs": retried_runs(),
        }
        if any(step <= 0 for step in steps):
            figures["range_nonmonotonic_codes"] = sum(step <= 0 for step in steps)
        with open(self.work / "nominal.txt", "w") as table:
            table.write("code input_pct clk_out_pct clk_out_mean_v\n")
            for code, point in enumerate(nominal):
                table.write(f"{code} {point['input']:.4f} {point['duty']:.4f} {point['mean']:.6f}\n")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")

    def write_table(self, seeds):
        with open(self.work / "seeds.txt", "w") as table:
            table.write("seed code clk_out_pct trip_v trip_duty_pct decisions (code:dc_hi)\n")
            for result in seeds:
                decisions = " ".join(f"{code}:{int(hi)}" for code, hi in result["decisions"])
                table.write(f"{result['seed']} {result['code']} {result['duty']:.4f} {result['trip_v']:.6f} "
                            f"{result['target']:.4f} {decisions}\n")


if __name__ == "__main__":
    run(lambda: Bench().main(), "duty bench")
