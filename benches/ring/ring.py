#!/usr/bin/env python3
# ring bench: range, band overlap and gain of the banded ring with the loop's loads

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import BenchError, need, ngspice, retried_runs, run, values  # noqa: E402

DECKS = Path(__file__).resolve().parent

WINDOW = (0.20, 0.45)
GRID_STEP = 0.05
GAIN_LEVELS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45)
FASTEST = 127
TARGETS = (("8g", 8.0e9), ("4g", 4.0e9))
MID = 0.325

# Overlap is least at the fast end and at the carries of the upper bits: pair (k, k + 1) with
# k + 1 = 128 - 2^j. The upper sides form one chain in which every step switches one more bit's
# capacitor in, so the bands can share a run. Switching a capacitor out leaves its plate near vdd
# for the plate resistor's 4 ns, so every lower side gets a run of its own.
CHAIN = (126, 124, 120, 112, 96, 64, 0)
LOWER_SIDES = (125, 123, 119, 111, 95, 63)
PAIRS = tuple((128 - 2 ** j - 1, 128 - 2 ** j) for j in range(7))

# timing of a run
START = 0.15e-9              # the ring is kicked from s1 = 0 and needs two cycles to settle
SKIP_START = 2
SKIP_STEP = 0                # the first edge after a vctrl step closes the disturbed period
SKIP_BAND = 2                # a switched-in capacitor disturbs the next two periods
PERIODS = 2                  # an even count, because div2 loads alternate cycles unequally
EDGE = 10e-12                # vctrl and band bits move in 10 ps
SLACK = 1.25                 # dwells allow this much error in a band's estimate
FLOOR_HZ = 6.0e9             # below any corner's fastest band at the bottom of the window
SPREAD_TT = 6.3              # band 127 over band 0 at 0.20 V at tt, about inversely with band 127

# The fit is made where the loop locks: bands that reach 4.0 to 8.0 GHz inside the window carry
# the fit, the rest of the chain only fixes what those leave open (cap0 against bit 6, say).
LOCK_RANGE = (4.0e9, 8.0e9)
OUTSIDE_WEIGHT = 0.02
MID_OVER_LOW = 1.07          # a band at mid-window over the same band at 0.20 V
REFERENCE_HZ = 7.0e9         # the fit's drive comes from the chain's band nearest this at mid-window
TMAX = "2.5p"

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|failed!", re.I | re.M)


# measurement routines

def read_wave(path):
    """Time and value columns of a one-vector wrdata file."""
    times, values = [], []
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            pair = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise BenchError(f"{path}:{number}: expected one time and one value")
        if times and pair[0] < times[-1]:
            raise BenchError(f"{path}:{number}: time runs backwards")
        times.append(pair[0])
        values.append(pair[1])
    if len(times) < 2:
        raise BenchError(f"{path} holds no waveform")
    return times, values


def rising_edges(times, values, level):
    """Times at which the waveform rises through level, interpolated linearly."""
    edges = []
    for index in range(len(times) - 1):
        low, high = values[index], values[index + 1]
        if low < level <= high:
            share = (level - low) / (high - low)
            edges.append(times[index] + share * (times[index + 1] - times[index]))
    return edges


def window_frequency(edges, start, stop, skip, periods=PERIODS):
    """Frequency over the first `periods` whole periods in [start, stop) after dropping `skip` edges.
    Returns None when the window holds too few edges."""
    inside = [edge for edge in edges if start <= edge < stop][skip:]
    if len(inside) < periods + 1:
        return None
    return periods / (inside[periods] - inside[0])


def overlap_pct(slow_band_high, fast_band_low):
    """Overlap of band k and k + 1: band k at the top of the window over band k + 1 at its bottom."""
    return 100.0 * (slow_band_high - fast_band_low) / fast_band_low


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise BenchError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def interpolate(grid, table, at):
    if at < grid[0] - 1e-9 or at > grid[-1] + 1e-9:
        raise BenchError(f"vctrl {at} outside the drive grid")
    for index in range(len(grid) - 1):
        if at <= grid[index + 1] + 1e-12:
            share = (at - grid[index]) / (grid[index + 1] - grid[index])
            return table[index] + share * (table[index + 1] - table[index])
    return table[-1]


def fit_ring(grid, bands, bank_total, reference, weights=None):
    """Fit f = drive(v) / (cap0 + sum of cap_bits over the set bits) to {code: {vctrl: Hz}}.

    The reference band must be measured at every grid point, and every other point must lie on the
    grid. log f = log drive(v) - log C(code) is fitted by alternating least squares, then cap0 and
    the bits by linear least squares on C, each band weighted by weights[code] (default 1). Only
    frequency ratios can be measured, so the scale is set by taking the bits' capacitance together
    as bank_total (F), the bank's drawn value. Returns (drive on the grid, cap0, cap_bits, worst
    error in % over the bands of weight 1)."""
    keys = [round(v, 6) for v in grid]
    if reference not in bands or any(key not in bands[reference] for key in keys):
        raise BenchError(f"band {reference} is not measured at every grid point")
    weights = {code: (weights or {}).get(code, 1.0) for code in bands}
    points = []
    for code, found in bands.items():
        for v, f in found.items():
            if round(v, 6) not in keys:
                raise BenchError(f"band {code} at {v} V is off the grid")
            if not f > 0:
                raise BenchError(f"band {code} at {v} V has frequency {f}")
            points.append((code, round(v, 6), math.log(f)))
    log_drive = {key: math.log(bands[reference][key]) for key in keys}
    log_cap = {code: 0.0 for code in bands}
    for _ in range(200):
        for code in log_cap:
            terms = [log_drive[v] - value for c, v, value in points if c == code]
            log_cap[code] = sum(terms) / len(terms)
        shift = log_cap[reference]
        log_cap = {code: value - shift for code, value in log_cap.items()}
        for key in keys:
            terms = [(weights[c], value + log_cap[c]) for c, v, value in points if v == key]
            log_drive[key] = sum(w * t for w, t in terms) / sum(w for w, _ in terms)

    # cap0 and the bits from the relative capacitances
    matrix = [[0.0] * 8 for _ in range(8)]
    vector = [0.0] * 8
    for code, value in log_cap.items():
        row = [1.0] + [float(code >> bit & 1) for bit in range(7)]
        for i in range(8):
            vector[i] += weights[code] * row[i] * math.exp(value)
            for j in range(8):
                matrix[i][j] += weights[code] * row[i] * row[j]
    unknowns = solve(matrix, vector)
    bits_sum = -sum(unknowns[1:])
    if bits_sum <= 0:
        raise BenchError("the fitted bank removes no capacitance")
    scale = bank_total / bits_sum
    cap0 = unknowns[0] * scale
    cap_bits = [value * scale for value in unknowns[1:]]
    drive = [math.exp(log_drive[key]) * scale for key in keys]
    carried = {code: found for code, found in bands.items() if weights[code] >= 1.0}
    if not carried:
        raise BenchError("no band carries the fit")
    return drive, cap0, cap_bits, fit_error(grid, drive, cap0, cap_bits, carried)


def lock_gain(levels, frequencies, target):
    """Lock point and gain of one band: (vctrl, gain at the lock point, highest and lowest gain), gains
    in Hz/V from the segments between measured levels."""
    if len(levels) != len(frequencies) or len(levels) < 2:
        raise BenchError("lock_gain needs matching levels and frequencies")
    slopes = [(f1 - f0) / (v1 - v0) for v0, v1, f0, f1 in zip(levels, levels[1:], frequencies, frequencies[1:])]
    if any(slope <= 0 for slope in slopes):
        raise BenchError(f"the band's frequency does not rise with vctrl: {frequencies}")
    for v0, v1, f0, f1, slope in zip(levels, levels[1:], frequencies, frequencies[1:], slopes):
        if f0 <= target <= f1:
            return v0 + (target - f0) / slope, slope, max(slopes), min(slopes)
    raise BenchError(f"{target / 1e9:.3f} GHz is outside the band's {frequencies[0] / 1e9:.3f} to "
                     f"{frequencies[-1] / 1e9:.3f} GHz")


def bank_capacitance(netlist):
    """The first stage's band capacitors in the netlist, at cscale = 1 (F)."""
    found = {}
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"\s*cb1_(\d)\s+\S+\s+\S+\s+\{\s*([0-9.eE+-]+)f\s*\*\s*cscale\s*\}", line, re.I)
        if match:
            found[int(match.group(1))] = float(match.group(2)) * 1e-15
    if sorted(found) != list(range(7)):
        raise BenchError(f"expected Cb1_0 to Cb1_6 in {netlist}, found {sorted(found)}")
    return sum(found.values())


def header_cscale(header):
    match = re.search(r"^\s*\.param\s+cscale\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise BenchError(f"no cscale in {header}")
    return float(match.group(1))


# runs

class Step:
    """One dwell: band code, vctrl, and the lowest frequency expected there (Hz)."""

    def __init__(self, code, vctrl, expect):
        self.code, self.vctrl, self.expect = code, vctrl, expect


def skipped(steps, index):
    """Edges dropped at the start of a step's window."""
    if index == 0:
        return SKIP_START
    return SKIP_BAND if steps[index].code != steps[index - 1].code else SKIP_STEP


def dwell(steps, index, slack):
    step = steps[index]
    return (START if index == 0 else 0.0) + EDGE + (skipped(steps, index) + PERIODS + 1) * slack / step.expect


def simulate(folder, header, netlist, vdd, steps, slack):
    """Run one staircase of (code, vctrl) steps; returns [(Hz, W)] a step."""
    folder.mkdir(parents=True, exist_ok=True)
    spans, at = [], 0.0
    for index in range(len(steps)):
        length = dwell(steps, index, slack)
        spans.append((at, at + length))
        at += length
    tstop = at

    def pwl(values):
        points = []
        for (begin, end), value in zip(spans, values):
            points += [f"{begin:.6e} {value:.6g}", f"{end - EDGE:.6e} {value:.6g}"]
        return "PWL(" + " ".join(points[:-1] + [f"{tstop:.6e} {values[-1]:.6g}"]) + ")"

    lines = ["* ring run setup, written by the ring bench", f".include {header}", f".include {netlist}",
             ".option klu",
             f"Vctrl vctrl 0 {pwl([step.vctrl for step in steps])}"]
    for bit in range(7):
        lines.append(f"Vb{bit} b{bit} 0 {pwl([vdd * (step.code >> bit & 1) for step in steps])}")
    for index, (begin, end) in enumerate(spans):
        lines.append(f".meas tran supply{index} avg i(Vring) from={begin + EDGE:.6e} to={end - EDGE:.6e}")
    lines += [".ic v(xring.s1)=0", f".tran 1p {tstop:.6e} 0 {TMAX} uic"]
    (folder / "setup.spice").write_text("\n".join(lines) + "\n")
    for stale in ("ring_out.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    text, cpu = ngspice(folder, DECKS / "band.sp", tstop=tstop, errors=ERRORS)
    found = values(text)

    times, volts = read_wave(folder / "ring_out.txt")
    edges = rising_edges(times, volts, vdd / 2)
    results = []
    for index, (begin, end) in enumerate(spans):
        frequency = window_frequency(edges, begin + EDGE, end, skipped(steps, index))
        supply = found.get(f"supply{index}")
        if supply is None:
            raise BenchError(f"measure supply{index} failed in {folder}")
        results.append((frequency, -supply * vdd))
    return results, cpu


class Runner:
    """Runs staircases in parallel and keeps every band's frequencies and the CPU time. A band and
    level measured twice keeps the value of the earlier run in the list, and the difference is kept."""

    def __init__(self, work, header, netlist, vdd, jobs):
        self.work, self.header, self.netlist, self.vdd = Path(work), header, netlist, vdd
        self.jobs = max(1, int(jobs))
        self.bands, self.power, self.cpu, self.repeat_pct = {}, {}, 0.0, 0.0

    def measure(self, name, steps, slack=1.0):
        """A short window is run once more with every dwell doubled, then it fails."""
        for attempt, factor in enumerate((slack, 2 * slack)):
            results, cpu = simulate(self.work / f"{name}_{attempt}", self.header, self.netlist, self.vdd,
                                    steps, factor)
            self.cpu += cpu
            if all(frequency is not None for frequency, _ in results):
                return [(step.code, round(step.vctrl, 6), frequency, power)
                        for step, (frequency, power) in zip(steps, results)]
        raise BenchError(f"run {name} has too few ring edges in a window even with doubled dwells")

    def keep(self, found):
        for code, v, frequency, power in found:
            if v in self.bands.get(code, {}):
                earlier = self.bands[code][v]
                self.repeat_pct = max(self.repeat_pct, abs(frequency / earlier - 1) * 100)
                continue
            self.bands.setdefault(code, {})[v] = frequency
            self.power.setdefault(code, {})[v] = power

    def run(self, name, steps, slack=1.0):
        self.keep(self.measure(name, steps, slack))

    def parallel(self, runs):
        with ThreadPoolExecutor(self.jobs) as pool:
            results = list(pool.map(lambda job: self.measure(*job), runs))
        for found in results:
            self.keep(found)


def band_figures(bands):
    """Range, overlap, span and step figures from {code: {vctrl: Hz}} holding band 0, 127 and both
    sides of every pair."""
    low, high = WINDOW
    try:
        figures = {"fmin_ghz": bands[0][low] / 1e9, "fmax_ghz": bands[FASTEST][high] / 1e9}
        overlaps = {slow: overlap_pct(bands[slow][high], bands[fast][low]) for slow, fast in PAIRS}
        steps = [100 * (bands[fast][high] / bands[slow][high] - 1) for slow, fast in PAIRS]
    except KeyError as missing:
        raise BenchError(f"no measurement for band or level {missing}") from None
    for slow, fast in PAIRS:
        figures[f"overlap_{slow}_{fast}_pct"] = overlaps[slow]
    worst = min(overlaps, key=overlaps.get)
    figures["overlap_min_pct"] = overlaps[worst]
    figures["overlap_min_band"] = worst
    figures["span_min_pct"] = min(100 * (points[high] / points[low] - 1) for points in bands.values()
                                  if low in points and high in points)
    figures["step_max_pct"] = max(steps)
    return figures


def grid_points(vdd):
    return [round(GRID_STEP * index, 6) for index in range(int(vdd / GRID_STEP + 1e-6) + 1)]


def estimate(fastest_low, code):
    """Lowest likely frequency of a band at the bottom of the window, from band 127 there. The
    spread from band 127 to band 0 grows as the devices slow down, because the bank then holds a
    larger share of each stage's capacitance."""
    spread = SPREAD_TT * 10.4e9 / fastest_low
    return fastest_low / (1 + (spread - 1) * (FASTEST - code) / FASTEST)


def fit_chain(fastest_low):
    """Bands from 127 to 0, each with one more bit cleared, passing through the band nearest 8 GHz
    at mid-window and the band among its subsets nearest 4 GHz. The fit is then exact on both lock
    bands, whatever the bank's departure from a sum of fixed capacitors. Each step switches a
    capacitor in, so the chain can be one run."""
    def middle(code):
        return MID_OVER_LOW * estimate(fastest_low, code)

    high = min(range(128), key=lambda code: abs(math.log(middle(code) / LOCK_RANGE[1])))
    subsets = [code for code in range(128) if code & high == code]
    low = min(subsets, key=lambda code: abs(math.log(middle(code) / LOCK_RANGE[0])))
    chain, code = [], FASTEST
    for stop in (high, low, 0):
        for bit in range(7):
            if code >> bit & 1 and not stop >> bit & 1:
                code &= ~(1 << bit)
                chain.append(code)
    return chain


def in_lock_range(points):
    """A band that puts a frequency of the lock range inside the control window."""
    return points[WINDOW[0]] <= LOCK_RANGE[1] and points[WINDOW[1]] >= LOCK_RANGE[0]


def fit_runs(runner, vdd):
    """A probe of band 127, then the fit chain: bands in or near the lock range at both ends of the
    window, the band nearest REFERENCE_HZ over the whole grid, and the others at 0.20 V alone. Returns the grid, band 127 at the bottom of
    the window, the chain and the runs to make."""
    grid = grid_points(vdd)
    runner.run("probe", [Step(FASTEST, WINDOW[0], FLOOR_HZ)], 1.6)
    low = runner.bands[FASTEST][WINDOW[0]]
    chain = [FASTEST] + fit_chain(low)
    reference = min(chain, key=lambda code: abs(math.log(MID_OVER_LOW * estimate(low, code) / REFERENCE_HZ)))
    steps = []
    for code in chain:
        middle = MID_OVER_LOW * estimate(low, code)
        if code == reference:
            levels = grid
        elif 0.9 * LOCK_RANGE[0] <= middle <= 1.1 * LOCK_RANGE[1]:
            levels = WINDOW
        else:
            levels = WINDOW[:1]
        steps += [Step(code, v, estimate(low, code)) for v in levels]
    return grid, low, chain, reference, [("fitchain", steps, SLACK)]


def fit_from(runner, grid, netlist, header, chain, reference):
    """The fit on the chain, with the bands outside the lock range weighted down."""
    bands = {code: runner.bands[code] for code in chain}
    weights = {code: 1.0 if all(v in points for v in WINDOW) and in_lock_range(points) else OUTSIDE_WEIGHT
               for code, points in bands.items()}
    total = bank_capacitance(netlist) * header_cscale(header)
    return fit_ring(grid, bands, total, reference, weights)


def fit_error(grid, drive, cap0, cap_bits, bands):
    """Worst error of the fit in % over {code: {vctrl: Hz}}."""
    worst = 0.0
    for code, points in bands.items():
        capacitance = cap0 + sum(c for bit, c in enumerate(cap_bits) if code >> bit & 1)
        for v, f in points.items():
            worst = max(worst, abs(interpolate(grid, drive, v) / capacitance / f - 1) * 100)
    return worst


def model_parameters(work, header, netlist, vdd, jobs):
    """Short block runs at the corner for the loop model; returns {name: float or list of floats}."""
    runner = Runner(work, header, netlist, vdd, jobs)
    grid, _, chain, reference, runs = fit_runs(runner, vdd)
    runner.parallel(runs)
    drive, cap0, cap_bits, error = fit_from(runner, grid, netlist, header, chain, reference)
    return {"ring.vctrl": grid, "ring.drive": drive, "ring.cap0": cap0, "ring.cap_bits": cap_bits,
            "ring.fit_err_pct": error}


def write_table(path, runner):
    with open(path, "w") as table:
        table.write("code vctrl_v frequency_hz ring_power_w\n")
        for code in sorted(runner.bands):
            for v in sorted(runner.bands[code]):
                table.write(f"{code} {v:.3f} {runner.bands[code][v]:.6e} {runner.power[code][v]:.4e}\n")


def main():
    work = Path(need("SIGNOFF_DIR"))
    header, netlist = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST")
    vdd = float(need("SIGNOFF_VDD"))
    jobs = int(os.environ.get("BORET_JOBS", "2"))
    for path in (header, netlist, DECKS / "band.sp"):
        if not Path(path).exists():
            raise BenchError(f"{path} is missing")
    runner = Runner(work, header, netlist, vdd, jobs)

    # the fit chain, the overlap chain and the lower sides
    grid, low, chain, reference, runs = fit_runs(runner, vdd)
    overlap_chain = (FASTEST,) + CHAIN
    runs.append(("chain", [Step(code, v, estimate(low, code)) for code in overlap_chain for v in WINDOW], SLACK))
    for code in LOWER_SIDES:
        runs.append((f"band{code}", [Step(code, WINDOW[1], estimate(low, code))], SLACK))
    runner.parallel(runs)
    drive, cap0, cap_bits, fit_err = fit_from(runner, grid, netlist, header, chain, reference)

    def fitted(code, v):
        return interpolate(grid, drive, v) / (cap0 + sum(c for bit, c in enumerate(cap_bits) if code >> bit & 1))

    # the bands the loop picks for 8 and 4 GHz: nearest the target at mid-window
    chosen = {tag: min(range(128), key=lambda code: abs(fitted(code, MID) - target)) for tag, target in TARGETS}
    gain_runs = [(f"gain{tag}", [Step(code, v, 0.8 * fitted(code, WINDOW[0])) for v in GAIN_LEVELS], SLACK)
                 for tag, code in chosen.items()]
    runner.parallel(gain_runs)
    write_table(work / "bands.txt", runner)

    # figures
    figures = band_figures(runner.bands)
    gains = []
    for tag, target in TARGETS:
        code = chosen[tag]
        if not figures["fmin_ghz"] * 1e9 <= target <= figures["fmax_ghz"] * 1e9:
            # No band reaches the target, which range_low or range_high reports, so the lock
            # point's figures are left out rather than stopping the bench.
            print(f"ring bench: no band reaches {target / 1e9:.1f} GHz, so band_{tag}, vctrl_{tag}, "
                  f"gain_{tag}_ghz_per_v and power_{tag}_mw are not measured", file=sys.stderr)
            continue
        frequencies = [runner.bands[code][round(v, 6)] for v in GAIN_LEVELS]
        vctrl, gain, highest, lowest = lock_gain(GAIN_LEVELS, frequencies, target)
        gains += [highest, lowest]
        figures[f"band_{tag}"] = code
        figures[f"vctrl_{tag}"] = vctrl
        figures[f"gain_{tag}_ghz_per_v"] = gain / 1e9
        nearest = min(GAIN_LEVELS, key=lambda v: abs(v - vctrl))
        figures[f"power_{tag}_mw"] = runner.power[code][round(nearest, 6)] * 1e3
    if gains:
        figures["gain_max_ghz_per_v"] = max(gains) / 1e9
        figures["gain_min_ghz_per_v"] = min(gains) / 1e9
    figures["fit_err_pct"] = fit_err
    in_range = {code: points for code, points in runner.bands.items()
                if WINDOW[0] in points and WINDOW[1] in points and in_lock_range(points)}
    figures["fit_lock_range_err_pct"] = fit_error(grid, drive, cap0, cap_bits, in_range)
    figures["fit_all_err_pct"] = fit_error(grid, drive, cap0, cap_bits, runner.bands)
    figures["repeat_diff_pct"] = runner.repeat_pct
    figures["cpu_seconds"] = runner.cpu
    figures["retried_runs"] = retried_runs()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main, "ring bench")
