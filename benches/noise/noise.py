#!/usr/bin/env python3
"""Noise bench: the ring's impulse sensitivity and device noise at its 8 GHz lock point, and the pump's
output noise, as inputs to the loop model's jitter estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase
noise here is an estimate: an impulse sensitivity from charge kicks in one transient, combined with
.noise at held bias points of the cycle (Hajimiri and Lee, "A general theory of phase noise in
electrical oscillators", sections on the impulse sensitivity function and on cyclostationary noise
sources)."""
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import BenchError, crossings, need, ngspice, read_wave, retried_runs, run, value_at, values  # noqa: E402

DECKS = Path(__file__).resolve().parent
ROOT = DECKS.parents[1]
MEASURE = ROOT / "build" / "bin" / "loopmeas"

F_TARGET = 8.0e9
SEARCH_VCTRL = 0.325         # the band search's vref, as the logic runs it
BAND_BITS = 7
LEVELS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45)
NODES = ("s1", "s2", "s3")
TMAX = "1p"

# ring runs
START = 0.3e-9               # the ring has started and settled by then
SKIP = 2                     # edges left out after the start or a vctrl step
PERIODS = 3
SLOW = 5.0e9                 # a trial band is timed down to this, and called slow below it
LEVEL_DWELL = 6              # cycles a staircase level holds
FREQUENCY_TOL = 5e-4         # the lock point run must be this close to 8 GHz

# Kicks: 16 phases a node, 48 in all, each small enough that twice the charge moves the phase by twice
# as much within a few %.
# They come 2 cycles and a sixteenth apart, so that successive kicks step through the cycle and the
# ring's amplitude has settled for a full cycle before the shift is read.
KICK_CHARGE = 2e-15
KICK_WIDTH = 2e-12
PHASES = 16
SPACING = 2 + 1 / PHASES
SETTLE_CYCLES = 1.0
CHECK_KICKS = 8              # kicks repeated with twice the charge for the linearity check
LINEARITY_LIMIT_PCT = 10.0
SPREAD_LIMIT = 0.1           # settled window spread over the largest kick's shift

# .noise: the fit runs from 1 kHz, below the flicker corner, to 1 GHz, where the spectra are flat
NOISE_SWEEP = "dec 5 1e3 1e9"
FIT_RANGE = (1e3, 1e9)
FIT_LIMIT_PCT = 10.0         # a spectrum further than this from white + flicker / f fails
# The pump's spectrum rises above about 100 MHz (ten times the white level at 1 GHz at tt), where noise
# of the bias block's core reaches it through iref_cp, so its fit stops at 100 MHz and the rise is printed.
PUMP_FIT_RANGE = (1e3, 1e8)
RING_BUDGET_DBC = -80.0      # the ring's L(1 MHz) in the architecture's budget
PUMP_CURRENT_MIN = 20e-6     # the pump's supply current with both switches on, below which the bias has not started


# netlist pieces

def ring_with_nodes(netlist_text):
    """The ring subcircuit under the name ring_nodes, with its stage nodes s1, s2 and s3 added as ports."""
    match = re.search(r"^\.subckt\s+ring\s+([^\n]*)\n(.*?^\.ends\b[^\n]*)", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist has no ring subcircuit")
    body = match.group(2)
    if body.lstrip().startswith("+"):
        raise BenchError("the ring's port list is continued, which this bench does not read")
    for node in NODES:
        if not re.search(rf"\s{node}\s", body):
            raise BenchError(f"the ring has no node {node}")
    return f".subckt ring_nodes {match.group(1).strip()} {' '.join(NODES)}\n{body}\n"


def band_plates(cell):
    """(plate node, band bit) of every band capacitor's switched plate, three stages of seven."""
    found = sorted({(match.group(0), int(match.group(2))) for match in re.finditer(r"\bplate(\d)_(\d)\b", cell)})
    if len(found) != len(NODES) * BAND_BITS:
        raise BenchError(f"the ring has {len(found)} band plates, not {len(NODES) * BAND_BITS}")
    return found


def header_temperature(header):
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise BenchError(f"{header}: no .temp")
    return float(match.group(1))


def bits(code, vdd):
    return [f"Vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(BAND_BITS)]


def kick_source(node, kicks):
    """Triangular current pulses into a node, one for each (time, charge); a zero charge keeps the
    pulse's breakpoints."""
    points = ["0 0"]
    for time, charge in kicks:
        peak = 2 * charge / KICK_WIDTH
        points += [f"{time - KICK_WIDTH / 2:.9e} 0", f"{time:.9e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.9e} 0"]
    return f"Ikick_{node} 0 {node} PWL({' '.join(points)})"


# measurement routines

def frequency_after(times, volts, level, start, skip, periods):
    """Frequency over `periods` whole periods of rising edges after `start`, `skip` edges left out;
    None when the record holds too few."""
    edges = [edge for edge in crossings(times, volts, level, 1, start, times[-1])][skip:]
    if len(edges) < periods + 1:
        return None
    return periods / (edges[periods] - edges[0])


def lock_vctrl(levels, frequencies, target):
    """vctrl at the target by linear interpolation between the staircase levels around it."""
    pairs = list(zip(levels, frequencies))
    if any(f is None for f in frequencies):
        raise BenchError(f"a staircase level has too few ring edges: {frequencies}")
    for (v0, f0), (v1, f1) in zip(pairs, pairs[1:]):
        if f1 <= f0:
            raise BenchError(f"the band's frequency does not rise with vctrl: {frequencies}")
        if f0 <= target <= f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise BenchError(f"{target / 1e9} GHz is outside the band's {frequencies[0] / 1e9:.4f} to "
                     f"{frequencies[-1] / 1e9:.4f} GHz over the window")


def kick_schedule(first_edge, period, count=len(NODES) * PHASES):
    """(time, node) of each kick: node by node, at phases (j + 1/2) / PHASES after the marker edge,
    SPACING periods apart."""
    schedule = []
    for index in range(count):
        node = NODES[index // PHASES]
        schedule.append((first_edge + (SPACING * index + 0.5 / PHASES) * period, node))
    return schedule


def bias_points(times, columns, first_edge, period):
    """Stage node voltages at PHASES even phases of the cycle that starts at first_edge."""
    points = []
    for index in range(PHASES):
        at = first_edge + index * period / PHASES
        points.append((index / PHASES, [value_at(times, columns[f"v({node})"], at) for node in NODES]))
    return points


def figures_of(text, names, what):
    found = values(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what} printed no {', '.join(missing)}")
    return found


# runs

class Bench:
    def __init__(self, work, header, netlist, vdd, jobs):
        self.work = Path(work)
        self.header, self.netlist, self.vdd = str(header), str(netlist), vdd
        self.jobs = max(1, min(int(jobs), 2))
        self.cpu = 0.0
        self.lock = threading.Lock()
        self.ring_cell = ring_with_nodes(Path(netlist).read_text())
        self.plates = band_plates(self.ring_cell)

    def simulate(self, folder, deck, lines, tstop=None):
        folder.mkdir(parents=True, exist_ok=True)
        text = ["* run setup, written by the noise bench", f".include {self.header}", f".include {self.netlist}"]
        (folder / "setup.spice").write_text("\n".join(text + lines) + "\n")
        log, cpu = ngspice(folder, DECKS / deck, tstop)
        with self.lock:
            self.cpu += cpu
        return log

    def ring(self, name, band, vctrl, tstop, extra=()):
        """The ring with its loads; vctrl is a level or a PWL text. Returns the stage waveforms."""
        folder = self.work / name
        source = f"Vctrl vctrl 0 {vctrl:.7f}" if isinstance(vctrl, float) else f"Vctrl vctrl 0 {vctrl}"
        lines = [self.ring_cell, ".option chgtol=1e-16", source] + bits(band, self.vdd) + list(extra)
        # The stage nodes start at mid-supply and every band plate at its running level (an off plate
        # at vss, an on plate at vdd), and a 20 fC pulse starts the ring. Plates left at zero settle
        # through their resistors for tens of ns, and the ring speeds up by 0.2 % meanwhile. The
        # operating point would place them too, but it does not converge at ff.
        start = [f"v({node})={self.vdd / 2:.4f}" for node in NODES]
        start += [f"v(xring.{plate})={0 if band >> bit & 1 else self.vdd}" for plate, bit in self.plates]
        lines += ["Istart 0 s1 PWL(0 0 5p 0 6p 20u 7p 0)", ".ic " + " ".join(start),
                  f".tran 1p {tstop:.9e} 0 {TMAX} uic"]
        self.simulate(folder, "ring.sp", lines, tstop)
        return read_wave(folder / "wave.txt", [f"v({node})" for node in NODES])

    def trial(self, name, band, vctrl=SEARCH_VCTRL):
        tstop = START + (SKIP + PERIODS + 1) / SLOW
        wave = self.ring(name, band, vctrl, tstop)
        return frequency_after(wave["time"], wave["v(s1)"], self.vdd / 2, START, SKIP, PERIODS)

    # lock point

    def find_band(self):
        """MSB first at 0.325 V as the logic searches, then the nearer of the result and the band above."""
        band = 0
        for bit in range(BAND_BITS - 1, -1, -1):
            trial = band | (1 << bit)
            frequency = self.trial(f"band/{trial}", trial)
            if frequency is None or frequency <= F_TARGET:
                band = trial
        candidates = [band] + ([band + 1] if band < 2 ** BAND_BITS - 1 else [])
        with ThreadPoolExecutor(self.jobs) as pool:
            found = list(pool.map(lambda code: self.trial(f"band/{code}_near", code), candidates))
        if any(frequency is None for frequency in found):
            raise BenchError(f"bands {candidates} run below {SLOW / 1e9} GHz at {SEARCH_VCTRL} V")
        return min(zip(candidates, found), key=lambda pair: abs(pair[1] - F_TARGET))[0]

    def find_vctrl(self, band):
        """A vctrl staircase over the window, interpolated to 8 GHz, then one secant step on a run at
        the interpolated level."""
        dwell = LEVEL_DWELL / F_TARGET * 1.3
        spans = [(START + index * dwell, START + (index + 1) * dwell) for index in range(len(LEVELS))]
        points = ["0 {:.4f}".format(LEVELS[0])]
        for (begin, end), level in zip(spans, LEVELS):
            points += [f"{begin:.6e} {level:.4f}", f"{end - 10e-12:.6e} {level:.4f}"]
        tstop = spans[-1][1]
        wave = self.ring("vctrl/staircase", band, f"PWL({' '.join(points)})", tstop)
        frequencies = [frequency_after(wave["time"], wave["v(s1)"], self.vdd / 2, begin, SKIP, PERIODS)
                       for begin, end in spans]
        vctrl = lock_vctrl(LEVELS, frequencies, F_TARGET)
        first = self.trial("vctrl/first", band, vctrl)
        if first is None:
            raise BenchError(f"band {band} does not run at {vctrl:.4f} V")
        if abs(first / F_TARGET - 1) > FREQUENCY_TOL:
            nearest = min(zip(LEVELS, frequencies), key=lambda pair: abs(pair[0] - vctrl))
            vctrl += (F_TARGET - first) * (nearest[0] - vctrl) / (nearest[1] - first)
        return vctrl

    def lock_point(self, band, vctrl):
        """The probe run at the lock point: its period and the marker edge the kicks are timed from."""
        tstop = START + (SKIP + 8) / F_TARGET
        wave = self.ring("isf/probe", band, vctrl, tstop)
        edges = crossings(wave["time"], wave["v(s1)"], self.vdd / 2, 1, START, tstop)[SKIP:]
        if len(edges) < 8:
            raise BenchError("the probe run at the lock point has too few ring edges")
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        if abs(1 / period / F_TARGET - 1) > 2 * FREQUENCY_TOL:
            raise BenchError(f"the lock point run is at {1 / period / 1e9:.5f} GHz, not {F_TARGET / 1e9} GHz")
        return period, edges[1]

    # impulse sensitivity

    def isf(self, band, vctrl, period, first_edge):
        schedule = kick_schedule(first_edge, period)
        check = schedule[:CHECK_KICKS]

        def sources(charges):
            return [kick_source(node, [(time, charge) for (time, at), charge in zip(schedule, charges) if at == node])
                    for node in NODES]

        def kick_file(name, kicks, charge):
            path = self.work / "isf" / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("# time_s charge_c node\n" +
                            "".join(f"{time:.9e} {charge:.6e} v({node})\n" for time, node in kicks))
            return path

        end = schedule[-1][0] + 2 * period
        check_end = check[-1][0] + 2 * period
        # every run carries every kick's breakpoints, so the runs take the same steps up to a kick
        count = len(schedule)
        runs = [("isf/twin", sources([0.0] * count), end), ("isf/kicked", sources([KICK_CHARGE] * count), end),
                ("isf/check", sources([2 * KICK_CHARGE] * CHECK_KICKS + [0.0] * (count - CHECK_KICKS)), check_end)]
        with ThreadPoolExecutor(self.jobs) as pool:
            waves = list(pool.map(lambda job: self.ring(job[0], band, vctrl, job[2], job[1]), runs))
        kicks = kick_file("kicks.txt", schedule, KICK_CHARGE)
        check_kicks = kick_file("check_kicks.txt", check, 2 * KICK_CHARGE)
        table = self.work / "isf" / "isf.txt"
        found = loopmeas(["isf", "--twin", self.work / "isf/twin/wave.txt", "--kicked", self.work / "isf/kicked/wave.txt",
                          "--kicks", kicks, "--signals", ",".join(f"v({node})" for node in NODES),
                          "--level", self.vdd / 2, "--settle", SETTLE_CYCLES * period, "--table", table,
                          "--check", self.work / "isf/check/wave.txt", "--check-kicks", check_kicks],
                         ("isf_kicks", "isf_twin_match_ps", "isf_spread_ps", "isf_shift_max_ps", "isf_linearity_pct",
                          "isf_period_s"))
        if found["isf_linearity_pct"] > LINEARITY_LIMIT_PCT:
            raise BenchError(f"twice the kick charge moves the sensitivity by {found['isf_linearity_pct']:.1f} % "
                             f"of its peak, over {LINEARITY_LIMIT_PCT} %")
        if found["isf_spread_ps"] > SPREAD_LIMIT * found["isf_shift_max_ps"]:
            raise BenchError(f"the edges after a kick spread by {found['isf_spread_ps']:.4f} ps, so the shift "
                             "has not settled")
        twin = waves[0]
        # the cycle before the first kick gives the bias points
        marker = [edge for edge in crossings(twin["time"], twin["v(s1)"], self.vdd / 2, 1, START, end)
                  if edge < schedule[0][0]]
        return found, table, bias_points(twin["time"], twin, marker[-1], found["isf_period_s"])

    # device noise

    def ring_sources(self, band, vctrl, points):
        """.noise of the current into each stage node, every node held at one phase's voltages."""
        lines = [self.ring_cell, f"Vctrl vctrl 0 DC {vctrl:.7f} AC 1"] + bits(band, self.vdd)
        lines += [f"Vhold_{node} {node}_held 0 DC {volts:.6f}" for node, volts in zip(NODES, points[0][1])]
        control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=15"]
        plot = 0
        files = []
        for index, (phase, volts) in enumerate(points):
            control += [f"alter Vhold_{node} dc={value:.6f}" for node, value in zip(NODES, volts)]
            for node in NODES:
                plot += 1
                name = f"p{index:02d}_{node}.txt"
                control += [f"noise v(noise_{node}) Vctrl {NOISE_SWEEP}",
                            f"wrdata {name} noise{2 * plot - 1}.onoise_spectrum"]
                files.append((node, phase, name))
            control.append(f"echo \"held_{index} = 1\"")
        control += [".endc"]
        folder = self.work / "sources"
        log = self.simulate(folder, "sources.sp", lines + control)
        figures_of(log, [f"held_{index}" for index in range(len(points))], "the ring's .noise run")
        table = folder / "sources.txt"
        rows = ["# node phase white_a2_per_hz flicker_a2"]
        worst = 0.0
        for node, phase, name in files:
            fit = fitted(folder / name, FIT_RANGE)
            worst = max(worst, fit["noise_fit_err_pct"])
            rows.append(f"v({node}) {phase:.6f} {fit['noise_white']:.6e} {fit['noise_flicker']:.6e}")
        table.write_text("\n".join(rows) + "\n")
        return table, worst

    def pump(self, vctrl):
        """.noise of the pump's output current with up and dn both on, at the lock point's vctrl."""
        folder = self.work / "pump"
        lines = [f"Vc vctrl 0 DC {vctrl:.7f} AC 1"]
        # the operating point at ff and -40 C can fail at the bias block's start-up node for a few uV of
        # vctrl, and the runner's 1 pS shunts find it (the same supply current where both converge)
        log = self.simulate(folder, "pump.sp", lines)
        found = figures_of(log, ["pump_supply"], "the pump's .noise run")
        if -found["pump_supply"] < PUMP_CURRENT_MIN:
            raise BenchError(f"the pump draws {-found['pump_supply'] * 1e6:.2f} uA with both switches on, so its "
                             "bias has not started")
        fit = fitted(folder / "pump.txt", PUMP_FIT_RANGE)
        frequency, density = spectrum_top(folder / "pump.txt")
        fit["rise"] = density ** 2 / (fit["noise_white"] + fit["noise_flicker"] / frequency)
        return fit


def fitted(path, span):
    fit = loopmeas(["noisefit", "--spectrum", path, "--from", span[0], "--to", span[1]],
                   ("noise_white", "noise_flicker", "noise_fit_err_pct"))
    if fit["noise_fit_err_pct"] > FIT_LIMIT_PCT:
        raise BenchError(f"{path} departs from white + flicker / f by {fit['noise_fit_err_pct']:.1f} %")
    return fit


def spectrum_top(path):
    """The last frequency and noise density of a wrdata spectrum."""
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    try:
        frequency, density = (float(field) for field in rows[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{path}: no spectrum") from None
    return frequency, density


def loopmeas(args, names):
    if not MEASURE.is_file():
        raise BenchError(f"{MEASURE.relative_to(ROOT)} is missing (make tools)")
    done = subprocess.run([str(MEASURE)] + [str(arg) for arg in args], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"loopmeas {args[0]} failed: {done.stderr.strip()}")
    return figures_of(done.stdout, names, f"loopmeas {args[0]}")


def measure(work, header, netlist, vdd, jobs):
    """Every figure of the bench; the model's parameters are the noise.* entries."""
    bench = Bench(work, header, netlist, vdd, jobs)
    band = bench.find_band()
    vctrl = bench.find_vctrl(band)
    period, first_edge = bench.lock_point(band, vctrl)
    isf, isf_table, points = bench.isf(band, vctrl, period, first_edge)
    sources, ring_fit = bench.ring_sources(band, vctrl, points)
    ring = loopmeas(["ringnoise", "--isf", isf_table, "--sources", sources],
                    ("ring_white", "ring_flicker", "ring_l_1mhz_dbc", "ring_l_10mhz_dbc"))
    pump = bench.pump(vctrl)
    figures = {
        "noise.f0": 1 / isf["isf_period_s"],
        "noise.ring_white": ring["ring_white"],
        "noise.ring_flicker": ring["ring_flicker"],
        "noise.cp_white": pump["noise_white"],
        "noise.cp_flicker": pump["noise_flicker"],
        "noise.temp_k": header_temperature(header) + 273.15,
        "band": band, "vctrl": vctrl,
        "ring_l_1mhz_dbc": ring["ring_l_1mhz_dbc"], "ring_l_10mhz_dbc": ring["ring_l_10mhz_dbc"],
        "ring_fit_err_pct": ring_fit, "cp_fit_err_pct": pump["noise_fit_err_pct"], "cp_rise_1ghz": pump["rise"],
    }
    figures.update({name: isf[name] for name in ("isf_kicks", "isf_twin_match_ps", "isf_spread_ps",
                                                 "isf_shift_max_ps", "isf_linearity_pct")})
    figures["cpu_seconds"] = bench.cpu
    figures["retried_runs"] = retried_runs()
    for name, value in figures.items():
        if not math.isfinite(value) or (name.startswith("noise.") and value <= 0):
            raise BenchError(f"{name} = {value} is not finite and positive")
    return figures


def write_figures(path, figures):
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def model_parameters(work, header, netlist, vdd, jobs):
    """The noise.* parameters at the corner; every figure also goes to figures.txt in the work folder."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    figures = measure(work, header, netlist, vdd, jobs)
    write_figures(work / "figures.txt", figures)
    print(f"noise: ring L(1 MHz) {figures['ring_l_1mhz_dbc']:.1f} dBc/Hz, L(10 MHz) {figures['ring_l_10mhz_dbc']:.1f} "
          f"dBc/Hz (estimate), {figures['cpu_seconds']:.0f} CPU s", file=sys.stderr)
    return {name: value for name, value in figures.items() if name.startswith("noise.")}


def main():
    work = Path(need("SIGNOFF_DIR")).resolve()
    header = Path(need("SIGNOFF_HEADER")).resolve()
    netlist = Path(need("SIGNOFF_NETLIST")).resolve()
    vdd = float(need("SIGNOFF_VDD"))
    jobs = int(os.environ.get("BORET_JOBS", "1"))
    figures = measure(work, header, netlist, vdd, jobs)
    write_figures(work / "figures.txt", figures)
    for name, value in figures.items():
        print(f"{name.replace('.', '_')} = {value:.6g}")
    margin = RING_BUDGET_DBC - figures["ring_l_1mhz_dbc"]
    print(f"ring_l_1mhz_margin_db = {margin:.3g}")
    print(f"noise bench: the ring's L(1 MHz) is {figures['ring_l_1mhz_dbc']:.1f} dBc/Hz, an estimate, "
          f"{abs(margin):.1f} dB {'under' if margin >= 0 else 'over'} the ring's budget of {RING_BUDGET_DBC:.0f} dBc/Hz",
          file=sys.stderr)


if __name__ == "__main__":
    run(main, "noise bench", (OSError, subprocess.SubprocessError))
