#!/usr/bin/env python3
# BORET comp bench: compensator thresholds after the start-up offset trim, nominal and over mismatch seeds, and the model's inputs

import fcntl
import hashlib
import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import BenchError, crossings, first_crossing, need, ngspice, read_wave, retried_runs, run, value_at, values  # noqa: E402
import dynamics  # noqa: E402
import seeds  # noqa: E402

HERE = Path(__file__).resolve().parent

# sequencer timing
CYCLE = 4e-9
CAL_AT = 1e-9
SETTLE_CYCLES = 50           # the cold-start budget's 0.2 us for the filter at vref
TRIM_BITS = 6
THRESHOLD_CODES = 5
OFFSET_WAIT = 8              # cycles a trim bit, as in rtl/seq.sv

# The sequencer's trial code reaches the pins one cycle into a bit's wait, through the tp and tn
# registers, and trip is read through the two-flop synchroniser, so the decision sees trip as it
# was two cycles before the wait ends. Each bit in the replay therefore gets OFFSET_WAIT - 3 cycles
# from the code change to the sample. The three cycles in which neither moves are left out.
SETTLE_WAIT = OFFSET_WAIT - 3

# characterisation
VREF = 0.325
THRESHOLD_VC1 = (0.20, 0.45)
RAMP_TO = 10e-3
RAMP_RATE = 1e-3 / 1e-9      # V/s on the threshold ramps, out and back
HYSTERESIS_RATE = 2e-3 / 1e-9
STEP = 25e-3                 # overdrive of the delay and tail steps
EDGE = 10e-12
PULSE = 0.5e-9
PULL_TOP = 0.1
PULL_KNEE = 0.01
PULL_FAST, PULL_SLOW = 4.5e-9, 5e-9  # ramp times from the top to the knee and from the knee to zero
PULL_GRID = [i * 0.5e-3 for i in range(21)] + [i * 5e-3 for i in range(3, 21)]

# At a maximum step of 10 or 25 ps the runs stop now and then with 'timestep too small' (node
# xbias.vbn), at fast edges, while the filter charges at ff and at the bias core's start-up from en,
# as the loop decks did at 5 ps. Every run therefore starts from the operating point with en high,
# and the characterisation keeps 2.5 ps.
TMAX = "2.5p"

# The settling and trim runs sit at their maximum step almost throughout, so they are tried at 10 ps
# first and at 2.5 ps after. At tt, ss and ff the settled filter moved by under 1.1 nV from its
# state at 2.5 ps, the trims kept their codes, and the two runs took 36 to 40 CPU s, not 143 to 181.
SETTLE_TMAX = "10p"

TRIM_LEAD = 0.5e-9
CODES_AT = 0.3e-9


# waveform measurements

# stimulus

class Timeline:
    """Piecewise-linear sources built segment by segment, with named windows for the measures."""

    def __init__(self, start, levels):
        self.now = start
        self.points = {name: [(0.0, level), (start, level)] for name, level in levels.items()}
        self.windows = {}

    def level(self, name):
        return self.points[name][-1][1]

    def move(self, duration, **targets):
        """Ramp the named sources to their targets over duration; the others hold."""
        for name, target in targets.items():
            if self.points[name][-1][0] < self.now:
                self.points[name].append((self.now, self.level(name)))
            self.points[name].append((self.now + duration, target))
        self.now += duration
        return self.now

    def hold(self, duration):
        self.now += duration
        return self.now

    def mark(self, name, start):
        self.windows[name] = (start, self.now)

    def pwl(self, name):
        text, last = [], None
        for t, value in self.points[name]:
            if last is not None and t <= last:
                raise BenchError(f"source {name} goes back in time at {t:.4g} s")
            text.append(f"{t:.6e} {value:.6e}")
            last = t
        return "PWL(" + " ".join(text) + ")"


def trim_plan():
    """The settling run ends where the trim run starts, at the sequencer's trim start."""
    settle = CAL_AT + SETTLE_CYCLES * CYCLE
    trim_end = TRIM_LEAD + TRIM_BITS * SETTLE_WAIT * CYCLE
    return {"settle_stop": settle, "trim_start": TRIM_LEAD, "trim_end": trim_end, "tstop": trim_end + 2e-9}


def stimulus(vdd):
    """The characterisation run's sources, with vctrl and vc1 forced from the start."""
    line = Timeline(1e-9, {"force_c1": VREF, "force_diff": 0.0, "arm_src": 0.0, "inwin_src": 0.0,
                           "up_src": 0.0, "dn_src": 0.0})

    # thresholds, disarmed
    for vc1 in THRESHOLD_VC1:
        line.move(2e-9, force_c1=vc1)
        line.hold(1e-9)
        for sign, tag in ((1, "p"), (-1, "n")):
            start = line.now
            line.move(RAMP_TO / RAMP_RATE, force_diff=sign * RAMP_TO)
            line.move(RAMP_TO / RAMP_RATE, force_diff=0.0)
            line.mark(f"thr_{tag}_{vc1}", start)
            line.hold(0.5e-9)

    # hysteresis, armed and in window at mid-window
    line.move(2e-9, force_c1=VREF)
    line.move(EDGE, arm_src=vdd, inwin_src=vdd)
    line.hold(1e-9)
    for sign, tag in ((1, "p"), (-1, "n")):
        start = line.now
        line.move(RAMP_TO / HYSTERESIS_RATE, force_diff=sign * RAMP_TO)
        line.hold(0.5e-9)
        line.move(RAMP_TO / HYSTERESIS_RATE, force_diff=0.0)
        line.mark(f"hys_{tag}", start)
        line.hold(0.5e-9)

    # decision delays
    for sign, tag in ((1, "p"), (-1, "n")):
        start = line.now
        line.move(EDGE, force_diff=sign * STEP)
        line.hold(1.5e-9)
        line.mark(f"on_{tag}", start)
        start = line.now
        line.move(EDGE, force_diff=0.0)
        line.hold(1.5e-9)
        line.mark(f"off_{tag}", start)

    # blanking tail after up and after dn
    for sign, tag in ((1, "p"), (-1, "n")):
        line.move(EDGE, force_diff=sign * STEP)
        line.hold(1.5e-9)
        for pump in ("up", "dn"):
            start = line.now
            line.move(20e-12, **{f"{pump}_src": vdd})
            line.hold(PULSE)
            line.move(20e-12, **{f"{pump}_src": 0.0})
            line.hold(1e-9)
            line.mark(f"tail_{tag}_{pump}", start)
        line.move(EDGE, force_diff=0.0)
        line.hold(0.5e-9)

    # pull current, armed and then disarmed for the baseline
    for state in ("armed", "disarmed"):
        if state == "disarmed":
            line.move(EDGE, arm_src=0.0, inwin_src=0.0)
            line.hold(0.5e-9)
        for sign, tag in ((1, "p"), (-1, "n")):
            line.move(0.1e-9, force_diff=sign * PULL_TOP)
            line.hold(0.7e-9)
            start = line.now
            line.move(PULL_FAST, force_diff=sign * PULL_KNEE)
            line.move(PULL_SLOW, force_diff=0.0)
            line.mark(f"pull_{tag}_{state}", start)
            line.hold(0.3e-9)

    line.hold(0.2e-9)
    return {"tstop": line.now, "line": line}


def pull_time(window, dv):
    """Time on a pull ramp (PULL_TOP to PULL_KNEE in PULL_FAST, then to zero in PULL_SLOW) where
    |vctrl - vc1| = dv."""
    start, _ = window
    if dv >= PULL_KNEE:
        return start + (PULL_TOP - dv) / (PULL_TOP - PULL_KNEE) * PULL_FAST
    return start + PULL_FAST + (PULL_KNEE - dv) / PULL_KNEE * PULL_SLOW


# run

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|no such vector", re.I | re.M)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def settle_sources(plan, vdd):
    cards = [f"Vcal cal 0 {pwl([(0, 0), (CAL_AT, 0), (CAL_AT + 20e-12, vdd)])}"]
    cards += [f"Vt{side}{bit} t{side}{bit} 0 0" for side in "pn" for bit in range(TRIM_BITS)]
    cards += ["Varm_src arm_src 0 0", "Vinwin_src inwin_src 0 0", "Vup_src up_src 0 0", "Vdn_src dn_src 0 0"]
    return cards


def trim_sources(plan, vdd, start):
    """PWL windows for the bench's stand-in of the sequencer: each bit's trial cycle, the sample of
    trip at its end, the decision kept after it, and the codes in use from the trim's end. The
    filter starts where the settling run left it."""
    edge, begin_trim, end = 20e-12, plan["trim_start"], plan["trim_end"]
    cards = [f"Vcal cal 0 {vdd:.6g}", f"Vfinal final 0 {pwl([(0, 0), (end, 0), (end + edge, 1)])}"]
    if start is not None:
        cards.append(f".ic v(vctrl)={start['vctrl']:.9f} v(vc1)={start['vc1']:.9f}")
    for bit in range(TRIM_BITS):
        begin = begin_trim + (TRIM_BITS - 1 - bit) * SETTLE_WAIT * CYCLE
        close = begin + SETTLE_WAIT * CYCLE
        cards.append(f"Vtrial{bit} trial{bit} 0 {pwl([(0, 0), (begin, 0), (begin + edge, 1), (close, 1), (close + edge, 0)])}")
        after = [(0, 0), (close, 0), (close + edge, 1), (end, 1), (end + edge, 0)] if close < end else [(0, 0)]
        cards.append(f"Vafter{bit} after{bit} 0 {pwl(after)}")
        sample = [(0, 0), (close - 150e-12, 0), (close - 150e-12 + edge, vdd), (close - 50e-12, vdd),
                  (close - 50e-12 + edge, 0)]
        cards.append(f"Vsample{bit} sample{bit} 0 {pwl(sample)}")
    cards += ["Varm_src arm_src 0 0", "Vinwin_src inwin_src 0 0", "Vup_src up_src 0 0", "Vdn_src dn_src 0 0"]
    return cards


def code_sources(codes):
    """The codes in use, applied just after the operating point. With them in place the operating
    point did not converge at ff (node xbias.vbn), as the trim deck's did at a few vctrl values."""
    return [f"Vt{side}{bit} t{side}{bit} 0 PWL(0 0 {CODES_AT:.3e} 0 {CODES_AT + 20e-12:.3e} {{vdd*{(codes[side] >> bit) & 1}}})"
            for side in "pn" for bit in range(TRIM_BITS)]


def char_sources(plan, codes):
    line = plan["line"]
    cards = ["Vcal cal 0 0",
             f"Vforce_c1 vc1 0 {line.pwl('force_c1')}",
             f"Vforce vctrl vc1 {line.pwl('force_diff')}"]
    for name in ("arm_src", "inwin_src", "up_src", "dn_src"):
        cards.append(f"V{name} {name} 0 {line.pwl(name)}")
    return cards + code_sources(codes)


def setup_cards(vdd, cards, tstop, tmax):
    """Every line of a run's setup after the header and the netlist."""
    setup = [".option chgtol=1e-16 klu", f".param extra={THRESHOLD_CODES}", f"Ven en 0 {vdd:.6g}",
             f"Vvsel0 vsel0 0 {vdd:.6g}", "Vvsel1 vsel1 0 0"]
    return setup + cards + ([f".tran 1p {tstop:.6e} 0 {tmax}"] if tstop else [])


def simulate(folder, header, netlist, vdd, deck, cards, tstop, tmax):
    """One run in its own folder, through the shared runner and its retry list; returns its figures
    with the CPU seconds of every try. Fails on any error or a short analysis."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist, HERE / deck, HERE / "core.sp"):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    setup = ["* comp bench setup", f".include {header}", f".include {netlist}"] + setup_cards(vdd, cards, tstop, tmax)
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    shutil.copy(HERE / "core.sp", folder / "core.sp")
    text, cpu = ngspice(folder, HERE / deck, tstop or None, errors=ERRORS)
    (folder / "cpu_seconds").write_text(f"{cpu:.1f}\n")
    found = values(text)
    found["cpu"] = cpu
    return found


# kept characterisations

# The model and loop benches ask for the nominal characterisation at each corner as well, and its
# run depends only on the codes that their trim finds, which are mostly those of the comp bench. The
# run is therefore kept under a key of everything it reads, with the netlist cut down to the
# subcircuits that core.sp reaches, so that the benches' larger netlists give the same key.
KEPT = HERE.parents[1] / "build" / "comp_char"


def reached_cells(text, start):
    """The netlist's lines outside subcircuits, without comments, and every subcircuit whose name
    appears in start or in a subcircuit reached before it, in the netlist's order."""
    outside, blocks, block, depth = [], [], None, 0
    for line in text.splitlines():
        words = line.lower().split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0] == ".subckt":
            depth += 1
            if depth == 1:
                block = (words[1] if len(words) > 1 else "", [line])
                continue
        if block is None:
            outside.append(line)
            continue
        block[1].append(line)
        if words[0] == ".ends":
            depth -= 1
            if depth == 0:
                blocks.append(block)
                block = None
    if block is not None:
        raise BenchError(f"subcircuit {block[0]} has no .ends")
    names = {name for name, _ in blocks}
    reached = set(re.findall(r"[\w.]+", start.lower())) & names
    while True:
        more = {word for name, lines in blocks if name in reached
                for word in re.findall(r"[\w.]+", "\n".join(lines).lower()) if word in names} - reached
        if not more:
            break
        reached |= more
    kept = [line for name, lines in blocks if name in reached for line in lines]
    return "\n".join(outside + kept) + "\n"


def run_key(header, netlist, vdd, deck, cards, tstop, tmax):
    core = (HERE / "core.sp").read_text()
    cells = reached_cells(Path(netlist).read_text(), core)
    key = hashlib.sha256()
    parts = [Path(header).read_text(), cells, core, (HERE / deck).read_text(),
             "\n".join(setup_cards(vdd, cards, tstop, tmax)), Path(__file__).read_text(),
             (HERE.parent / "benchlib.py").read_text()]
    # an extracted cell comes in as an .include, whose path alone would not follow its text
    for name in re.findall(r'(?im)^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)', cells):
        parts.append(Path(name).read_text() if Path(name).is_file() else "")
    init = Path(os.environ.get("SPICE_USERINIT_DIR", ".")) / ".spiceinit"
    parts.append(init.read_text() if init.is_file() else "")
    for part in parts:
        key.update(part.encode() + b"\0")
    return key.hexdigest()[:24]


def characterisation(folder, header, netlist, vdd, plan, codes):
    """measure() on the characterisation run with the given codes, from the kept runs where another
    bench ran it at this corner; the result carries the run's own CPU seconds."""
    cards = char_sources(plan, codes)
    kept = KEPT / run_key(header, netlist, vdd, "char.sp", cards, plan["tstop"], TMAX)
    kept.mkdir(parents=True, exist_ok=True)
    with open(kept / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = kept / "result.json"
        if done.is_file():
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "measured_in").write_text((kept / "measured_in").read_text())
            print(f"comp: characterisation as measured in {(kept / 'measured_in').read_text().strip()}",
                  file=sys.stderr)
            return json.loads(done.read_text())
        run = simulate(folder, header, netlist, vdd, "char.sp", cards, plan["tstop"], TMAX)
        result = measure(read_wave(folder / "wave.txt"), plan, vdd)
        result["cpu"] = run["cpu"]
        (kept / "measured_in").write_text(f"{Path(folder).resolve()}\n")
        (kept / "result.tmp").write_text(json.dumps(result))
        (kept / "result.tmp").rename(done)
        return result


def measure(wave, plan, vdd):
    """Thresholds, hysteresis, delays, tails and pull currents from the characterisation run's waveform."""
    windows = plan["line"].windows
    time = wave["time"]
    diff = [a - b for a, b in zip(wave["v(vctrl)"], wave["v(vc1)"])]
    half = vdd / 2
    result = {}

    def edge(signal, direction, window, what, after=None):
        start, stop = windows[window]
        return first_crossing(time, wave[signal], half, direction, start if after is None else after, stop, what)

    # Disarmed thresholds where trip rises on the ramp out and falls on the way back. The two
    # crossings lag the input by the same delay in opposite directions, so their mean is taken.
    for vc1 in THRESHOLD_VC1:
        for tag in "pn":
            rise = edge(f"v(trip_{tag})", 1, f"thr_{tag}_{vc1}", f"trip_{tag} at vc1 = {vc1}")
            fall = edge(f"v(trip_{tag})", -1, f"thr_{tag}_{vc1}", f"trip_{tag} back at vc1 = {vc1}", after=rise)
            result[f"thr_{tag}_{vc1}"] = (value_at(time, diff, rise) + value_at(time, diff, fall)) / 2

    # armed thresholds at mid-window, on and off
    on_p = edge("v(trip_p)", 1, "hys_p", "trip_p rising, armed")
    off_p = edge("v(trip_p)", -1, "hys_p", "trip_p falling, armed", after=on_p)
    on_n = edge("v(trip_n)", 1, "hys_n", "trip_n rising, armed")
    off_n = edge("v(trip_n)", -1, "hys_n", "trip_n falling, armed", after=on_n)
    levels = {"on_p": value_at(time, diff, on_p), "off_p": value_at(time, diff, off_p),
              "on_n": value_at(time, diff, on_n), "off_n": value_at(time, diff, off_n)}
    result["hysteresis_p"] = levels["on_p"] - levels["off_p"]
    result["hysteresis_n"] = levels["off_n"] - levels["on_n"]
    result.update({f"armed_{name}": value for name, value in levels.items()})

    # delays from the input crossing the armed threshold to fire
    for tag, sign in (("p", 1), ("n", -1)):
        start, stop = windows[f"on_{tag}"]
        crossing = first_crossing(time, diff, levels[f"on_{tag}"], sign, start, stop, f"input onto {tag}")
        fire = first_crossing(time, wave[f"v(fire_{tag})"], half, 1, crossing, stop, f"fire_{tag} rising")
        result[f"delay_on_{tag}"] = fire - crossing
        start, stop = windows[f"off_{tag}"]
        crossing = first_crossing(time, diff, levels[f"off_{tag}"], -sign, start, stop, f"input off {tag}")
        fire = first_crossing(time, wave[f"v(fire_{tag})"], half, -1, crossing, stop, f"fire_{tag} falling")
        result[f"delay_off_{tag}"] = fire - crossing

    # tails from the pump pulse's end at the comp pin to fire
    for tag in ("p", "n"):
        for pump in ("up", "dn"):
            window = f"tail_{tag}_{pump}"
            blank = edge(f"v(fire_{tag})", -1, window, f"fire_{tag} blanked by {pump}")
            end = edge(f"v({pump})", -1, window, f"{pump} falling", after=blank)
            release = edge(f"v(fire_{tag})", 1, window, f"fire_{tag} after {pump}", after=end)
            result[window] = release - end

    # pull current, armed less disarmed
    current = wave["i(vforce)"]
    for tag, sign in (("p", 1), ("n", -1)):
        table = []
        for dv in PULL_GRID:
            armed = value_at(time, current, pull_time(windows[f"pull_{tag}_armed"], dv))
            baseline = value_at(time, current, pull_time(windows[f"pull_{tag}_disarmed"], dv))
            # Vforce's branch current is negative while it feeds vctrl, as it does against the NMOS pull
            table.append(-sign * (armed - baseline))
        result[f"pull_{tag}"] = table
    return result


def trim_result(wave, plan, vdd):
    """The trip codes found and the codes applied after them."""
    time = wave["time"]
    check = plan["trim_end"] + 1e-9
    found = {}
    for side in "pn":
        code = value_at(time, wave[f"v(code_{side})"], check)
        if abs(code - round(code)) > 1e-3:
            raise BenchError(f"trip code {side} reads {code}")
        found[f"trip_code_{side}"] = round(code)
        found[f"trim_{side}"] = sum(1 << bit for bit in range(TRIM_BITS)
                                    if value_at(time, wave[f"v(t{side}{bit})"], check) > vdd / 2)
        if found[f"trip_code_{side}"] <= 63 - 1 - THRESHOLD_CODES and \
                found[f"trim_{side}"] != found[f"trip_code_{side}"] + 1 + THRESHOLD_CODES:
            raise BenchError(f"code {found[f'trim_{side}']} applied after trip code {found[f'trip_code_{side}']}")
    return found


def characterise(work, header, netlist, vdd, settle=True):
    """The trim as sequenced and the characterisation with its codes. Without settle, the trim
    starts from the operating point with cal high, where the filter sits at vref."""
    work = Path(work)
    plan = trim_plan()
    cpu = 0.0
    start = None
    found = {}
    if settle:
        cards = settle_sources(plan, vdd)
        folder, _ = seeds.simulate(work / "settle", header, netlist, vdd, "settle.sp",
                                   [(cards, SETTLE_TMAX), (cards, TMAX)], plan["settle_stop"])
        run = values((folder / "run.log").read_text(errors="replace"))
        run["cpu"] = float((folder / "cpu_seconds").read_text())
        missing = [name for name in ("end_vctrl_uv", "end_vc1_uv", "end_dv_uv", "end_ref_uv") if name not in run]
        if missing:
            raise BenchError(f"{missing} missing from the settling run")
        start = {"vctrl": run["end_vctrl_uv"] * 1e-6, "vc1": run["end_vc1_uv"] * 1e-6}
        found["settle_dv"] = run["end_dv_uv"] * 1e-6
        found["settle_ref"] = run["end_ref_uv"] * 1e-6
        cpu += run["cpu"]
    cards = trim_sources(plan, vdd, start)
    folder, _ = seeds.simulate(work / "trim", header, netlist, vdd, "trim.sp",
                               [(cards, step) for step in seeds.trim_steps()], plan["tstop"])
    found.update(trim_result(read_wave(folder / "wave.txt"), plan, vdd))
    cpu += float((folder / "cpu_seconds").read_text())
    top = 63 - 1 - THRESHOLD_CODES
    if found["trip_code_p"] > top or found["trip_code_n"] > top:
        raise BenchError(f"offset trim out of range (trip codes {found['trip_code_p']}, {found['trip_code_n']})")
    codes = {"p": found["trim_p"], "n": found["trim_n"]}

    result = characterisation(work / "char", header, netlist, vdd, stimulus(vdd), codes)
    result["cpu_s"] = cpu + result.pop("cpu")
    result.update(found)
    return result


def model_parameters(work, header, netlist, vdd, jobs):
    """Short block runs at the corner for the loop model; returns {name: float or list of floats}."""
    if jobs < 1:
        raise BenchError("no ngspice process allowed")
    # The filter's settling before the trim is checked by the comp bench itself, so the model's trim
    # starts from a settled filter and saves that run (about 150 CPU seconds).
    found = characterise(Path(work), header, netlist, vdd, settle=False)
    parameters = {
        "comp.thr_p": [found[f"thr_p_{vc1}"] for vc1 in THRESHOLD_VC1],
        "comp.thr_n": [found[f"thr_n_{vc1}"] for vc1 in THRESHOLD_VC1],
        "comp.delay_on": max(found["delay_on_p"], found["delay_on_n"]),
        "comp.delay_off": max(found["delay_off_p"], found["delay_off_n"]),
        "comp.tail": max(found[f"tail_{tag}_{pump}"] for tag in "pn" for pump in ("up", "dn")),
        "comp.pull_dv": list(PULL_GRID),
        "comp.pull_i_p": found["pull_p"],
        "comp.pull_i_n": found["pull_n"],
        "comp.hysteresis": (found["hysteresis_p"] + found["hysteresis_n"]) / 2,
        "comp.trim_p": float(found["trim_p"]),
        "comp.trim_n": float(found["trim_n"]),
    }
    codes = {"tp": found["trim_p"], "tn": found["trim_n"]}
    release = {"p": found["armed_off_p"], "n": found["armed_off_n"]}
    parameters.update(dynamics.pull_dynamics(Path(work), header, netlist, vdd, codes, release))
    return parameters


def main():
    work = Path(need("SIGNOFF_DIR")) / "comp"
    header, netlist, vdd = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), float(need("SIGNOFF_VDD"))
    jobs = int(os.environ.get("BORET_JOBS", "4"))

    # nominal chain beside the mismatch seeds, the seeds on the other processes (three unless
    # BORET_JOBS says otherwise), so that the 30 seeds do not run one after another
    if jobs > 1:
        with ThreadPoolExecutor(max_workers=1) as pool:
            nominal = pool.submit(characterise, work, header, netlist, vdd)
            spread = seeds.run_seeds(work / "seeds", header, netlist, vdd, jobs=jobs - 1)
            found = nominal.result()
    else:
        found = characterise(work, header, netlist, vdd)
        spread = seeds.run_seeds(work / "seeds", header, netlist, vdd, jobs=1)

    magnitudes = [abs(found[f"thr_{tag}_{vc1}"]) for tag in "pn" for vc1 in THRESHOLD_VC1]
    figures = {"thr_min_mv": min(magnitudes) * 1e3, "thr_max_mv": max(magnitudes) * 1e3}
    for tag in "pn":
        for vc1 in THRESHOLD_VC1:
            figures[f"thr_{tag}_{round(vc1 * 100):03d}_mv"] = found[f"thr_{tag}_{vc1}"] * 1e3
    figures.update({"trip_code_p": int(found["trip_code_p"]), "trip_code_n": int(found["trip_code_n"]),
                    "trim_p_code": int(found["trim_p"]), "trim_n_code": int(found["trim_n"]),
                    "trim_start_dv_uv": found["settle_dv"] * 1e6,
                    "trim_start_vref_err_uv": found["settle_ref"] * 1e6})
    for tag in "pn":
        figures[f"armed_on_{tag}_mv"] = found[f"armed_on_{tag}"] * 1e3
        figures[f"armed_off_{tag}_mv"] = found[f"armed_off_{tag}"] * 1e3
        figures[f"hysteresis_{tag}_mv"] = found[f"hysteresis_{tag}"] * 1e3
        figures[f"delay_on_{tag}_ps"] = found[f"delay_on_{tag}"] * 1e12
        figures[f"delay_off_{tag}_ps"] = found[f"delay_off_{tag}"] * 1e12
        for pump in ("up", "dn"):
            figures[f"tail_{tag}_{pump}_ps"] = found[f"tail_{tag}_{pump}"] * 1e12
        for dv in (0.005, 0.01, 0.05, 0.1):
            figures[f"pull_{tag}_ua_{round(dv * 1e3)}mv"] = found[f"pull_{tag}"][PULL_GRID.index(dv)] * 1e6
    figures["cpu_s"] = found["cpu_s"]
    figures.update(seeds.summary(spread))
    figures["retried_runs"] = retried_runs()
    (work / "seeds" / "table.md").write_text(seeds.table(spread))
    for name, number in figures.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    run(main, "comp bench")
