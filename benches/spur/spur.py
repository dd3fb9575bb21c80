#!/usr/bin/env python3
# spur bench: reference spur at clk_out from the vctrl ripple of PFD, pump, filter and compensator in lock

import importlib.util
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES))
from benchlib import (BenchError, crossings, need, ngspice, read_state, read_wave, retried_runs, run, value_at,  # noqa: E402
                      values)

ROOT = BENCHES.parent
DECKS = Path(__file__).resolve().parent
MEASURE = ROOT / "build" / "bin" / "loopmeas"

F_REF = 250e6
PERIOD = 1 / F_REF
N_RATIO = 32
F_TARGET = N_RATIO * F_REF
BAND_BITS = 7
MID = 0.325                  # the band search's vctrl, as the logic runs it
HARMONICS = 4

# lock runs
FIRST_EDGE = 1e-9            # first reference edge at the driver's input
SHORT_CYCLES = 4             # the first two trials
LONG_CYCLES = 6              # later trials, each of which can be the final run
DRIFT_FIRST = 1              # quiet times left out before the drift is taken
RIPPLE_FIRST = 2             # first cycle of the ripple window
RIPPLE_PERIODS = 4
DELAYS = (0.0, 4e-12)        # fb delays at the sources of the two short trials
LONG_TRIALS = 4
# A net charge left on C2 each cycle decays through R1 within the cycle and moves the ripple's
# fundamental by 0.4 to 1.4 uV an aC, against about 20 uV in lock. The drift also scatters by about
# 3 aC from one fb delay to the next at the 2.5 ps step, so a run seldom lands within 1 aC, and the
# ripple is usually taken from two runs of opposite drift weighted to zero net charge.
LOCK_TOL = 0.03e-12          # residual drift taken as lock, as a time of the pump's full current
BRACKET = 0.5e-12            # two long runs of opposite drift this close are blended
OVERSHOOT = 0.1e-12          # Newton steps after a long run go this much further, to cross zero
REPEAT_TOL_PCT = 3.0         # the ripple's two halves must agree this well
PUMP_RANGE = (5e-6, 100e-6)  # the drift's slope against the fb delay is the pump current
# At 5 and 10 ps the drift moved by several aC from cycle to cycle, the charge of 0.1 to 0.5 ps
# of pump current, and the search did not settle. At 2.5 ps it holds within 0.05 aC a cycle.
TMAX = os.environ.get("BORET_SPUR_TMAX", "2.5p")

# ring runs
RING_TIME = 1.6e-9
RING_SKIP = 3                # ring edges left out after the kick
RING_KICK = "xring.s1"
RAMP = 10e-3                 # swing and time of each ramp of the gate-capacitance run
RAMP_TIME = 1e-9


# lock point from the ring fit

def capacitance(fit, code):
    return fit["ring.cap0"] + sum(c for bit, c in enumerate(fit["ring.cap_bits"]) if code >> bit & 1)


def fitted(fit, code, vctrl):
    grid, drive = fit["ring.vctrl"], fit["ring.drive"]
    if not grid[0] - 1e-9 <= vctrl <= grid[-1] + 1e-9:
        raise BenchError(f"vctrl {vctrl} outside the fit's grid")
    for k in range(len(grid) - 1):
        if vctrl <= grid[k + 1] + 1e-12:
            share = (vctrl - grid[k]) / (grid[k + 1] - grid[k])
            return (drive[k] + share * (drive[k + 1] - drive[k])) / capacitance(fit, code)
    return drive[-1] / capacitance(fit, code)


def band_search(fit, target=F_TARGET):
    """MSB first at mid-window, as the logic runs it, then the nearer of the result and the band above."""
    band = 0
    for bit in range(BAND_BITS - 1, -1, -1):
        trial = band | (1 << bit)
        if fitted(fit, trial, MID) <= target:
            band = trial
    candidates = [band] + ([band + 1] if band < 2 ** BAND_BITS - 1 else [])
    return min(candidates, key=lambda code: abs(fitted(fit, code, MID) - target))


def lock_point(fit, code, target=F_TARGET):
    """vctrl that puts the band at target, and the gain there (Hz/V) from the fit's segment."""
    grid = fit["ring.vctrl"]
    frequency = [fitted(fit, code, v) for v in grid]
    for k in range(len(grid) - 1):
        low, high = frequency[k], frequency[k + 1]
        if low <= target <= high and high > low:
            gain = (high - low) / (grid[k + 1] - grid[k])
            return grid[k] + (target - low) / gain, gain
    raise BenchError(f"band {code} does not reach {target / 1e9:g} GHz on the fit "
                     f"({frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz)")


# the ring's vctrl input

def vctrl_device(netlist):
    """The ring's device whose gate is its vctrl port, and the ring's ports: ({name, d, s, b, model,
    params}, ports)."""
    block = re.search(r"^\.subckt\s+ring\s+([^\n]*)\n(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not block:
        raise BenchError("no ring subcircuit in the netlist")
    ports = [port.lower() for port in block.group(1).split()]
    found = []
    for line in block.group(2).splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0][0] in "Nn" and words[2].lower() == ports[0]:
            found.append({"name": words[0], "d": words[1].lower(), "s": words[3].lower(), "b": words[4].lower(),
                          "model": words[5], "params": " ".join(words[6:])})
    if len(found) != 1:
        raise BenchError(f"expected one device on the ring's {ports[0]}, found {len(found)}")
    return found[0], ports


def terminal(node, ports, held):
    """A terminal of the replica: the supplies as they are, other nodes held at the ring's average."""
    if node == ports[-1]:
        return "0"
    if node == ports[-2]:
        return "vdd"
    return held


def replica(device, ports, levels):
    """The vctrl device alone, gate on vctrl, its other terminals at their levels in the running ring."""
    nodes, lines = {}, []
    for key in ("d", "s", "b"):
        nodes[key] = terminal(device[key], ports, f"ring_{key}")
        if nodes[key] == f"ring_{key}":
            lines.append(f"Vring_{key} ring_{key} 0 {levels[key]:.6f}")
    lines.insert(0, f"Nring_ctrl {nodes['d']} vctrl {nodes['s']} {nodes['b']} {device['model']} {device['params']}")
    return lines


def probes(device, ports):
    """Sources that copy the vctrl device's terminals in the ring deck to ring_d, ring_s and ring_b."""
    lines = []
    for key in ("d", "s", "b"):
        node = terminal(device[key], ports, f"xring.{device[key]}")
        lines.append(f"Bring_{key} ring_{key} 0 V=v({node})")
    return lines


def period_average(times, samples, start, stop):
    """Trapezoid mean of samples over [start, stop]."""
    inner = [k for k, t in enumerate(times) if start < t < stop]
    points = [(start, value_at(times, samples, start))] + [(times[k], samples[k]) for k in inner] + \
             [(stop, value_at(times, samples, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# drift and lock point

def marks(count):
    """Quiet times of a lock run: 1 ns before each reference edge at the sources from edge 1 on."""
    return [FIRST_EDGE + (k + 1) * PERIOD - PERIOD / 4 for k in range(count)]


def drift(times, vctrl, vc1, c1, c2, first, last):
    """Net charge per cycle on the filter, from quiet time first to quiet time last (indices of marks)."""
    if last <= first:
        raise BenchError("the drift needs at least one cycle")
    points = marks(last + 1)

    def charge(at):
        return c1 * value_at(times, vc1, at) + c2 * value_at(times, vctrl, at)

    return (charge(points[last]) - charge(points[first])) / (last - first)


def pump_current(trials):
    """Slope of the drift against the fb delay over the two short trials. A later fb lets up run
    longer, so the slope is the pump current."""
    (d0, q0), (d1, q1) = trials
    if d1 == d0:
        raise BenchError("two trials at one fb delay")
    slope = (q1 - q0) / (d1 - d0)
    if not PUMP_RANGE[0] < slope < PUMP_RANGE[1]:
        raise BenchError(f"drift against fb delay gives {slope * 1e6:.3g} uA, not the pump's current")
    return slope


def next_delay(trials, pump):
    """Newton step with the pump current from the trial of least drift."""
    delay, charge = min(trials, key=lambda trial: abs(trial[1]))
    return delay - charge / pump


def lock_step(trials, runs, pump):
    """The next step of the lock point's search: ("run", delay) for another long run, ("one", run)
    when a long run holds the drift within LOCK_TOL, or ("two", below, above) when two long runs of
    opposite drift lie within BRACKET of each other. The drift can step by up to about 30 aC between
    fb delays a few tenths of a ps apart (the simulator's resolution at the 2.5 ps step, largest at
    ff), so a zero may not exist between them, and it need not rise with the delay over such a span.
    The bracket is therefore the narrowest pair of runs of opposite drift with no run between them,
    so that a step inside it never lands on a delay already run. Newton steps start from the best
    long run once there is one, so that a step never comes back to the delay that a short run gave."""
    if runs:
        best = min(runs, key=lambda run: abs(run["drift"]))
        if abs(best["drift"]) <= pump * LOCK_TOL:
            return ("one", best)
    ordered = sorted(runs, key=lambda run: run["delay"])
    pairs = [(first, second) for first, second in zip(ordered, ordered[1:])
             if (first["drift"] < 0) != (second["drift"] < 0) and first["drift"] and second["drift"]]
    if pairs:
        first, second = min(pairs, key=lambda pair: pair[1]["delay"] - pair[0]["delay"])
        low, high = (first, second) if first["drift"] < 0 else (second, first)
        if abs(high["delay"] - low["delay"]) <= BRACKET:
            return ("two", low, high)
        # false position inside the bracket, kept off its ends
        share = min(max(low["drift"] / (low["drift"] - high["drift"]), 0.2), 0.8)
        delay = low["delay"] + share * (high["delay"] - low["delay"])
    elif runs:
        step = -best["drift"] / pump + (OVERSHOOT if best["drift"] < 0 else -OVERSHOOT)
        delay = best["delay"] + step
        # a drift that falls as the delay rises can send the step back onto a run, so it is halved
        for _ in range(4):
            if not any(abs(run["delay"] - delay) < 1e-15 for run in runs):
                break
            step /= 2
            delay = best["delay"] + step
    else:
        delay = next_delay(trials, pump)
    if any(abs(run["delay"] - delay) < 1e-15 for run in runs):
        raise BenchError(f"the lock point's search returns to an fb delay of {delay * 1e12:.4f} ps")
    return ("run", delay)


def blend_weights(below, above):
    """Shares of two runs whose drifts cancel, as a loop dithering between them would spend its cycles."""
    if not below["drift"] < 0 < above["drift"]:
        raise BenchError(f"drifts of {below['drift']:.3g} and {above['drift']:.3g} C do not bracket zero")
    share = above["drift"] / (above["drift"] - below["drift"])
    return [share, 1 - share]


def blend(waves, weights, start, stop):
    """The weighted sum of the runs' vctrl over [start, stop], on every time point of either run, so
    that each straight segment of both is kept and the component of the sum is the sum of theirs."""
    times = sorted({t for wave in waves for t in wave["time"] if start <= t <= stop} | {start, stop})
    ripple = [sum(w * value_at(wave["time"], wave["v(vctrl)"], t) for w, wave in zip(weights, waves)) for t in times]
    return times, ripple


def write_wave(path, times, ripple):
    lines = [" time v(vctrl)"] + [f" {t:.15e} {v:.15e}" for t, v in zip(times, ripple)]
    Path(path).write_text("\n".join(lines) + "\n")


def repeat_pct(first, second):
    if first <= 0 or second <= 0:
        raise BenchError(f"ripple halves of {first:.4g} and {second:.4g} V")
    return abs(second / first - 1) * 100


# runs

class Bench:
    def __init__(self):
        self.work = Path(need("SIGNOFF_DIR"))
        self.header = need("SIGNOFF_HEADER")
        self.netlist = need("SIGNOFF_NETLIST")
        self.vdd = float(need("SIGNOFF_VDD"))
        for path in (self.header, self.netlist, MEASURE):
            if not Path(path).is_file():
                raise BenchError(f"{path} is missing" + ("; build it with make tools" if path == MEASURE else ""))
        self.model = load("model", "model")
        corner = self.model.header_params(self.header)
        lpf = self.model.lpf_values(self.netlist, corner["rscale"], corner["cscale"])
        self.c1, self.c2 = lpf["lpf.c1"], lpf["lpf.c2"]
        self.cpu = {}

    def setup(self, folder, lines, tran, ic=None, uic=False, klu=False):
        folder.mkdir(parents=True, exist_ok=True)
        text = ["* run setup, written by the spur bench", f".include {self.header}", f".include {self.netlist}",
                # femtofarad nodes need a charge tolerance well under the default 10 fC
                ".option chgtol=1e-16" + (" klu" if klu else "")]
        text += lines
        text += [f".ic v({node})={value:.10g}" for node, value in (ic or {}).items()]
        stop, tmax = tran
        text.append(f".tran 1p {stop:.9e} 0 {tmax}" + (" uic" if uic else ""))
        (folder / "setup.spice").write_text("\n".join(text) + "\n")

    def simulate(self, folder, deck, tstop, step):
        text, cpu = ngspice(folder, DECKS / deck, tstop)
        self.cpu[step] = self.cpu.get(step, 0.0) + cpu
        return text

    def bus(self, name, width, code):
        return [f"V{name}{bit} {name}{bit} 0 {self.vdd if code >> bit & 1 else 0}" for bit in range(width)]

    def ring_fit(self):
        ring = self.model.load_block("ring", "ring")
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        fit = ring.model_parameters(self.work / "ring_fit", self.header, self.netlist, self.vdd, 1)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu["ring_fit"] = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
        return fit

    def ring_levels(self, band, vctrl, device, ports):
        """The transistor ring at the lock point: averages of its vctrl device's terminals over whole
        ring periods, and the ring's frequency."""
        folder = self.work / "ring"
        lines = self.bus("b", BAND_BITS, band) + [f".param vctrl={vctrl:.6f}", f".ic v({RING_KICK})=0"]
        self.setup(folder, lines + probes(device, ports), (RING_TIME, "2.5p"), uic=True)
        self.simulate(folder, "ring.sp", RING_TIME, "ring")
        wave = read_wave(folder / "ring.txt", ("v(ring_out)", "v(ring_d)", "v(ring_s)", "v(ring_b)"))
        times = wave["time"]
        edges = crossings(times, wave["v(ring_out)"], self.vdd / 2, 1, times[0], times[-1])[RING_SKIP:]
        if len(edges) < 4:
            raise BenchError(f"{folder}: {len(edges)} ring edges after the first {RING_SKIP}, 4 needed")
        levels = {key: period_average(times, wave[f"v(ring_{key})"], edges[0], edges[-1]) for key in ("d", "s", "b")}
        return levels, (len(edges) - 1) / (edges[-1] - edges[0])

    def gate_load(self, vctrl, lines):
        """Capacitance of the replica's gate from a rise and a fall of RAMP about vctrl, leakage
        cancelled, and the leakage into the gate."""
        folder = self.work / "load"
        low, high = vctrl - RAMP / 2, vctrl + RAMP / 2
        ramp = f"Vctrl vctrl 0 PWL(0 {low:.6f} {RAMP_TIME:.3e} {high:.6f} {2 * RAMP_TIME:.3e} {low:.6f})"
        measures = [f".meas tran i_rise avg i(Vctrl) from={0.2 * RAMP_TIME:.3e} to={0.8 * RAMP_TIME:.3e}",
                    f".meas tran i_fall avg i(Vctrl) from={1.2 * RAMP_TIME:.3e} to={1.8 * RAMP_TIME:.3e}"]
        self.setup(folder, [ramp] + lines + measures, (2 * RAMP_TIME, "10p"))
        found = values(self.simulate(folder, "load.sp", 2 * RAMP_TIME, "load"))
        if "i_rise" not in found or "i_fall" not in found:
            raise BenchError(f"measures i_rise and i_fall failed in {folder}")
        # the source delivers the gate's charging current, which ngspice reports as negative
        return -(found["i_rise"] - found["i_fall"]) / (2 * RAMP / RAMP_TIME), -(found["i_rise"] + found["i_fall"]) / 2

    def lock_run(self, name, delay, cycles, codes, state, load_lines):
        folder = self.work / name
        tstop = marks(cycles)[-1] + 0.1e-9
        pulse = "PULSE(0 {{vdd}} {:.9e} 20p 20p 1.98n {:.6e})"
        lines = [f"Vref_src ref_src 0 {pulse.format(FIRST_EDGE, PERIOD)}",
                 f"Vfb_src fb_src 0 {pulse.format(FIRST_EDGE + delay, PERIOD)}"]
        lines += self.bus("tp", 6, codes["tp"]) + self.bus("tn", 6, codes["tn"]) + load_lines
        # KLU runs these about a tenth faster than Sparse, and its initial point at ss and -40 C
        # converges where Sparse's needs the shunt retry
        self.setup(folder, lines, (tstop, TMAX), ic=state, klu=True)
        self.simulate(folder, "spur.sp", tstop, "lock_runs")
        wave = read_wave(folder / "wave.txt", ("v(ref)", "v(fb)", "v(vctrl)", "v(vc1)", "v(inwin)", "v(fire_p)",
                                               "v(fire_n)"))
        loopmeas("lock", "--wave", folder / "wave.txt", "--ref", "v(ref)", "--fb", "v(fb)",
                         "--level", self.vdd / 2, "--period", PERIOD, "--start", FIRST_EDGE - PERIOD / 4,
                         "--tol", 5e-12, "--table", folder / "phase_error.txt")
        errors = phase_errors(folder / "phase_error.txt")
        if len(errors) < cycles:
            raise BenchError(f"{folder}: {len(errors)} cycles with a phase error, {cycles} needed")
        charge = drift(wave["time"], wave["v(vctrl)"], wave["v(vc1)"], self.c1, self.c2, DRIFT_FIRST, cycles - 1)
        kept = errors[DRIFT_FIRST + 1:cycles]
        return {"folder": folder, "wave": wave, "drift": charge, "error": sum(kept) / len(kept)}


def load(bench, module):
    path = BENCHES / bench / f"{module}.py"
    spec = importlib.util.spec_from_file_location(f"boret_{module}_bench", path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def settled_bias(loop, codes, vctrl):
    """The loop bench's settled bias, named as in the spur deck. Its start-up from zero at a 50 ps step
    stops on a time step too small at ss and -40 C, a condition the loop bench never runs, so there
    the same deck runs again at a 5 ps step without KLU (about 50 CPU s against 5)."""
    try:
        state = loop.settle_bias(codes, vctrl)
    except BenchError:
        log = loop.WORK / "bias" / "run.log"
        if not log.is_file() or "timestep too small" not in log.read_text(errors="replace").lower():
            raise
        folder = loop.WORK / "bias_fine"
        cards = loop.code_sources(codes) + [f".param vctrl={vctrl:.6f}"]
        loop.setup(folder, loop.NETLIST, cards, (loop.BIAS_SETTLE, loop.BIAS_SETTLE - 0.2e-9), uic=True, tmax="5p",
                   klu=False)
        loop.simulate(folder, "bias.sp", loop.BIAS_SETTLE)
        blocks = ("xbias.", "xpfd.", "xcp.", "xcomp.", "xlpf.")
        state = {f"xdut.{node}": value for node, value in read_state(folder / "state.raw").items()
                 if node.startswith(blocks) or node in ("iref_cp", "iref_comp", "vref", "up", "upb", "dn", "dnb")}
    return {node[len("xdut."):]: value for node, value in state.items() if node.startswith("xdut.")}


def loopmeas(*args):
    done = subprocess.run([str(MEASURE), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"loopmeas {args[0]} failed: {done.stderr.strip()}")
    return values(done.stdout)


def phase_errors(path):
    """Phase error of each cycle of a loopmeas table, in s."""
    errors = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[2] == "missing":
            raise BenchError(f"{path}: no phase error in '{line}'")
        errors.append(float(fields[2]) * 1e-12)
    return errors


def rising_count(times, samples, level, start):
    return len(crossings(times, samples, level, 1, start, times[-1]))


def main():
    bench = Bench()
    figures = {}

    # lock point and gain from the ring fit at this corner and temperature
    fit = bench.ring_fit()
    band = band_search(fit)
    vctrl, gain = lock_point(fit, band)
    figures |= {"band": band, "vctrl_lock_v": vctrl, "kvco_ghz_per_v": gain / 1e9,
                "ring_fit_err_pct": fit["ring.fit_err_pct"]}

    # the ring's load on vctrl: its vctrl device alone, biased as in the running ring
    device, ports = vctrl_device(Path(bench.netlist).read_text())
    levels, ring_frequency = bench.ring_levels(band, vctrl, device, ports)
    load_lines = replica(device, ports, levels)
    figures["ring_check_ghz"] = ring_frequency / 1e9
    capacitance, leak = bench.gate_load(vctrl, load_lines)
    figures["ring_load_ff"] = capacitance * 1e15
    figures["ring_load_current_na"] = leak * 1e9

    # offset trims and the settled bias, as the loop bench finds them
    loop = load("loop", "loop")
    code_p, code_n = loop.find_trims(vctrl, band)
    codes = {"band": band, "tp": code_p, "tn": code_n}
    figures["trim_p_code"], figures["trim_n_code"] = code_p, code_n
    state = settled_bias(loop, codes, vctrl)
    state["vctrl"] = state["vc1"] = vctrl
    for step in ("trim", "bias"):
        bench.cpu[step] = sum(float(path.read_text()) for path in bench.work.glob(f"{step}*/**/cpu_seconds"))

    # zero drift of the filter's charge: two short trials give the pump current, then long runs
    trials, runs = [], []
    for index, delay in enumerate(DELAYS):
        trials.append((delay, bench.lock_run(f"trial{index}", delay, SHORT_CYCLES, codes, state, load_lines)["drift"]))
    pump = pump_current(trials)
    step = lock_step(trials, runs, pump)
    while step[0] == "run":
        if len(runs) == LONG_TRIALS:
            raise BenchError(f"no fb delay within {len(trials)} trials leaves the filter's charge still: "
                             + ", ".join(f"{d * 1e12:.3f} ps: {q * 1e18:.3g} aC" for d, q in trials))
        result = bench.lock_run(f"trial{len(trials)}", step[1], LONG_CYCLES, codes, state, load_lines)
        result["delay"] = step[1]
        runs.append(result)
        trials.append((step[1], result["drift"]))
        step = lock_step(trials, runs, pump)
    used = step[1:]
    weights = [1.0] if len(used) == 1 else blend_weights(*used)
    figures["trials"] = len(trials)
    figures["pump_ua"] = pump * 1e6
    figures["fb_delay_ps"] = sum(w * run["delay"] for w, run in zip(weights, used)) * 1e12
    figures["static_error_ps"] = sum(w * run["error"] for w, run in zip(weights, used)) * 1e12
    figures["lock_residual_ps"] = sum(w * run["drift"] for w, run in zip(weights, used)) / pump * 1e12
    figures["lock_bracket_ps"] = abs(used[-1]["delay"] - used[0]["delay"]) * 1e12

    # ripple over whole reference periods from a quiet time, and its two halves
    start = marks(RIPPLE_FIRST)[-1]
    stop = start + RIPPLE_PERIODS * PERIOD
    if len(used) == 1:
        wave_file = used[0]["folder"] / "wave.txt"
    else:
        wave_file = bench.work / "blend.txt"
        # a little past both ends of the window, which loopmeas finds again by its own arithmetic
        times, ripple = blend([run["wave"] for run in used], weights, start - 0.05e-9, stop + 0.05e-9)
        write_wave(wave_file, times, ripple)
    common = ["--wave", wave_file, "--signal", "v(vctrl)", "--frequency", F_REF]
    found = loopmeas("spur", *common, "--start", start, "--periods", RIPPLE_PERIODS, "--harmonics", HARMONICS,
                     "--gain", gain)
    halves = [loopmeas("spur", *common, "--start", start + k * RIPPLE_PERIODS / 2 * PERIOD,
                       "--periods", RIPPLE_PERIODS // 2)["ripple_uv"] for k in (0, 1)]
    figures["ripple_repeat_pct"] = repeat_pct(*halves)
    if figures["ripple_repeat_pct"] > REPEAT_TOL_PCT:
        raise BenchError(f"the ripple's halves differ by {figures['ripple_repeat_pct']:.2f} % in {wave_file}, "
                         f"so it is not periodic yet")
    figures |= found
    # the compensator must be enabled through the window, as in lock
    inwin = min(value for run in used for time, value in zip(run["wave"]["time"], run["wave"]["v(inwin)"])
                if start <= time <= stop)
    figures["inwin_min_v"] = inwin
    if inwin < bench.vdd / 2:
        raise BenchError(f"inwin falls to {inwin:.3f} V in the ripple window, so the compensator is not enabled")
    figures["comp_fires"] = sum(rising_count(run["wave"]["time"], run["wave"][name], bench.vdd / 2, FIRST_EDGE)
                                for run in used for name in ("v(fire_p)", "v(fire_n)"))

    figures["retried_runs"] = retried_runs()
    for step, seconds in sorted(bench.cpu.items()):
        figures[f"cpu_{step}_s"] = seconds
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_total_s"] = usage.ru_utime + usage.ru_stime
    for name, number in figures.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    run(main, "spur bench")
