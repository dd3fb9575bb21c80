#!/usr/bin/env python3
# BORET loop bench: lock point, offset trims, lock runs and strike runs on transistors

import copy
import importlib.util
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import BenchError, need, read_state, read_wave, run, value_at, values  # noqa: E402

ROOT = Path.cwd()
MEASURE = ROOT / "build" / "bin" / "loopmeas"
MODEL = ROOT / "build" / "bin" / "boret_model"
DECKS = ROOT / "benches" / "loop"

# loop settings
F_REF = 250e6
PERIOD = 1 / F_REF
M_RATIO = int(os.environ.get("BORET_M", "16"))
N_RATIO = 2 * M_RATIO
F_TARGET = N_RATIO * F_REF
LOCK_CYCLES = 64
STEP_CYCLES = 20             # the half-period step run
CHECK_CYCLES = 10            # cycles judged for count and sign
STRIKE_CYCLE = 10
STRIKE_SPAN = 30             # cycles after the strike that the strike and model rows use
DRIFT_CYCLES = 5             # cycles before the strike over which the twin's drift is printed
SETTLED_CYCLES = 10          # last cycles of a settled run whose mean is the loop's settled error
PROBE_CYCLES = 6             # closed-loop run that finds the settled vctrl and phase error
PROBE_LATE = 10e-12          # its reference lateness, so the phase error sweeps a range
PROBE_SPREAD = 0.25e-3       # spread of the probe's last lock points above which it runs again
LATE = 100e-12               # reference lateness of the lock run
LOCK_STRIKE_CYCLE = 35       # lock run's cycle that the strikes branch to at tt: ten armed cycles after arm, as the head gives at ss and ff
LOCK_ARM_CYCLE = 25          # lock run's cycle where the bench raises arm, once settled
LATE_SMALL = 20e-12          # reference lateness of the ten transistor cycles started in lock
C2 = 0.22e-12                # lpf's C2 before cscale
C1 = 4.5e-12                 # lpf's C1 before cscale
STRIKE_VOLTS = 0.05
STRIKE_RISE, STRIKE_FALL = 10e-12, 100e-12
DCC_CODE = 16
BAND_BITS = 7
TRIM_THRESHOLD_CODES = 5     # about 1 mV a code
BIAS_SETTLE = 200e-9         # bias, pump and compensator alone, from zero
# The band capacitors' bottom plates settle through their resistors for tens of ns once the ring
# runs, and the ring speeds up meanwhile (about 1.5 mV of vctrl at ss, Rb Cb 5.7 ns). Every later
# run starts from this run's last point, so the ring must be settled here.
START_RUN = 25e-9            # whole loop from the settled bias, PFD idle, 4.4 plate time constants at ss
RESTART_LEAD = 1e-9          # restarts begin this long before a reference edge, with ref low
STATE_KEPT = 50e-12          # end of a state run kept in its raw file, a few points at the longest step
RING_KICK = "xring.s1"       # ring node held low at the start so every run starts the same way
# The bench's own chain, from the band search through the lock point, the preset, the probe and the
# head to the strike restarts, is the longest chain of CI at every corner (at tt the lock run and the
# strikes that branch from it, about 66 reference cycles one after another), so it runs above
# everything else where the runner may raise a priority (root, as CI runs). Elsewhere nice warns and
# leaves the priority as it is. The bench's runs off that chain (the half step, the ten check cycles,
# the settling run and its lock run) run at the other benches' priority.
CHAIN_NICE = -5
NICE = 0
TIMING_STEPS = 8             # strike times over one reference cycle, outside CI
TIMING_SPAN = 12             # cycles after the reference edge of LOCK_STRIKE_CYCLE that the timing runs last


WORK = Path(need("SIGNOFF_DIR"))
HEADER = need("SIGNOFF_HEADER")
NETLIST = need("SIGNOFF_NETLIST")
CORNER = need("SIGNOFF_CORNER")
VDD = float(need("SIGNOFF_VDD"))
CSCALE = float(os.environ.get("SIGNOFF_CSCALE", "1"))
WSCALE = float(os.environ.get("SIGNOFF_WSCALE", "1"))
TMAX = os.environ.get("BORET_TMAX", "2.5p")
SETTLING_TMAX = os.environ.get("BORET_SETTLING_TMAX", TMAX)
JOBS = int(os.environ.get("BORET_JOBS", "6"))
HALF = VDD / 2


class Slots:
    """A count of ngspice processes that this bench may run at once, its block benches' included."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    @contextmanager
    def take(self, count=1):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count
        try:
            yield
        finally:
            with self.condition:
                self.free += count
                self.condition.notify_all()


# BORET_JOBS caps every ngspice process of the bench, its block benches' included. Unset, as in CI,
# the bench runs its chains beside a pool of 6 and the block benches at 2 processes each.
CAPPED = "BORET_JOBS" in os.environ
SLOTS = Slots(JOBS if CAPPED else 10 ** 6)
BLOCK_JOBS = 1 if CAPPED else 2   # processes of each block bench

# outside CI only: the lock run alone, blocks taken from behav/ for the swap record, and the strike
# timing over one reference cycle at tt
LOCK_ONLY = os.environ.get("BORET_LOCK_ONLY", "0") == "1"
BEHAVIOURAL = os.environ.get("BORET_BEHAV", "").split()
TIMING = os.environ.get("BORET_STRIKE_TIMING", "0") == "1"
# outside CI only: at ss and ff the probe and the ten cycles of the count and sign rows alone
CHECK_ONLY = os.environ.get("BORET_CHECK_ONLY", "0") == "1"

# Doubled wire loads (the two stretch rows at ff) run outside CI only, by make loop-wires2: there
# they cost about 93 CPU minutes, a seventh of the whole run, in the CI run of 5ca9cf8.
# BORET_WIRES2=strikes runs the strike rows' runs alone, BORET_WIRES2=all every figure of the bench;
# without it the bench runs nothing at wscale other than 1 and says so.
WIRES2 = os.environ.get("BORET_WIRES2", "")
STRIKE_ONLY = WSCALE != 1 and WIRES2 != "all"


def swapped_netlist(cells, name, extra=""):
    """The corner's netlist with the named blocks' subcircuits replaced by behavioural views."""
    text = Path(NETLIST).read_text()
    includes = []
    for cell in cells:
        pattern = re.compile(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n", re.I | re.M | re.S)
        text, count = pattern.subn("", text)
        view = ROOT / "behav" / f"{cell}.sp"
        if count != 1 or not view.exists():
            raise BenchError(f"cannot swap {cell}: {count} subcircuits in the netlist, view {view}")
        if f".subckt {cell} " not in extra:
            includes.append(f".include {view}")
    path = WORK / f"netlist_{name}.spice"
    path.write_text(text + extra + "\n".join(includes) + "\n")
    return str(path)


def bus(name, width, value):
    return [f"V{name}{i} {name}{i} 0 {'{vdd}' if (value >> i) & 1 else 0}" for i in range(width)]


def code_sources(codes):
    lines = bus("b", BAND_BITS, codes["band"]) + bus("m", 5, M_RATIO) + bus("t", 5, DCC_CODE)
    return lines + bus("tp", 6, codes.get("tp", 32)) + bus("tn", 6, codes.get("tn", 32))


def setup(folder, netlist, lines, tran, ic=None, uic=False, loop=False, tmax=None, klu=True, print_step=1e-12):
    """setup.spice for one run: includes, options, sources and cards, initial state, analysis."""
    folder.mkdir(parents=True, exist_ok=True)
    text = ["* run setup, written by the loop bench",
            f".include {HEADER}", f".include {netlist}", f".include {ROOT / 'analog' / 'pll_top.sp'}"]
    if loop:
        text.append(f".include {DECKS / 'circuit.sp'}")
    # femtofarad nodes need a charge tolerance well under the default 10 fC
    # KLU cannot place an .ic on a node that only a behavioural source drives
    text.append(".option chgtol=1e-16" + (" klu" if klu else ""))
    text += lines
    driven = {match.group(1).lower() for line in lines
              if (match := re.match(r"^V\S+\s+(\S+)\s+0\s", line, re.I))}
    for node, value in (ic or {}).items():
        if node.lower() not in driven:
            text.append(f".ic v({node})={value:.10g}")
    stop, start = tran
    if stop:
        text.append(f".tran {print_step:.9e} {stop:.9e} {start:.9e} {tmax or TMAX}" + (" uic" if uic else ""))
    (folder / "setup.spice").write_text("\n".join(text) + "\n")


ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|ic on non-existent node",
                    re.I | re.M)


def simulate(folder, deck, tstop, nice=CHAIN_NICE, measures_may_fail=False):
    """Run one deck in its own folder and return its log; fail on any error or a short analysis.
    Runs off the bench's longest chain pass NICE, so that the chain keeps its cores."""
    (folder / deck).write_text((DECKS / deck).read_text())
    with open(folder / "run.log", "w") as log, SLOTS.take():
        process = subprocess.Popen(["nice", "-n", str(nice), "ngspice", "-b", deck], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
    (folder / "cpu_seconds").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited with {code} in {folder}")
    judged = re.sub(r"^Error: measure .*$", "", text, flags=re.M) if measures_may_fail else text
    if match := ERRORS.search(judged):
        raise BenchError(f"ngspice reported '{match.group(0).strip()}' in {folder}/run.log")
    if tstop:
        end = values(text).get("tend")
        if end is None or end < 0.999 * tstop:
            raise BenchError(f"the analysis in {folder} ended at {end} before {tstop:.4g}")
    return text


def chain(folder, band, vctrl, cycles, f_low, slow_is_none=False):
    """Ring, its loads and the divider at a fixed vctrl; the ring's frequency over a number of cycles
    after 1 ns. f_low is the lowest frequency the run times; a slower ring fails the run, or gives
    None where the caller only asks whether the band is below the target."""
    tstop = 1e-9 + (cycles + 2) / f_low
    cards = [f".param vctrl={vctrl:.6f} tref_src=1",
             ".save v(ring_out)",
             f".meas tran ring_a when v(ring_out)={HALF} rise=1 td=1n",
             f".meas tran ring_b when v(ring_out)={HALF} rise={cycles + 1} td=1n"]
    if "ring" not in BEHAVIOURAL:
        cards.append(f".ic v({RING_KICK})=0")
    setup(folder, NETLIST, code_sources({"band": band}) + cards, (tstop, 0), uic=True)
    found = values(simulate(folder, "chain.sp", tstop, measures_may_fail=slow_is_none))
    missing = [name for name in ("ring_a", "ring_b") if name not in found]
    if missing == ["ring_b"] and slow_is_none:
        return None
    if missing:
        raise BenchError(f"measures {missing} failed in {folder}")
    return cycles / (found["ring_b"] - found["ring_a"])


def find_band(pool):
    """MSB-first search at mid-window, as the logic runs it, then the nearer of the result and the
    band above. The search's trials run side by side: the ring's period is close to straight in the
    band code (each bit switches a binary-weighted capacitor), so two codes predict the result, and
    the trials on the path to it run at once. The search itself then reads those runs; a trial it
    asks for that has not run (a wrong prediction) runs then, so the result is the search's own."""
    found = {}

    def measure(codes):
        codes = [code for code in dict.fromkeys(codes) if code not in found]
        runs = pool.map(lambda code: chain(WORK / "band" / str(code), code, 0.325, 6, F_TARGET / 2,
                                           slow_is_none=True), codes)
        found.update(zip(codes, runs))

    def search():
        """The search on the runs so far: its result, or the first trial not yet run."""
        band = 0
        for bit in range(BAND_BITS - 1, -1, -1):
            trial = band | (1 << bit)
            if trial not in found:
                return None, trial
            if found[trial] is None or found[trial] <= F_TARGET:
                band = trial
        return band, None

    def guess():
        """The last code at or below the target on the line through the nearest timed codes on
        either side of it (or the two lowest above it, where no code below was timed), or None
        while two such codes are not yet timed."""
        timed = sorted((code, f) for code, f in found.items() if f is not None)
        below = [pair for pair in timed if pair[1] <= F_TARGET]
        above = [pair for pair in timed if pair[1] > F_TARGET]
        if below and above:
            (c0, f0), (c1, f1) = below[-1], above[0]
        elif len(above) >= 2:
            (c0, f0), (c1, f1) = above[0], above[1]
        else:
            return None
        slope = (1 / f1 - 1 / f0) / (c1 - c0)
        if slope >= 0:
            return None
        return int(min(top, max(0, c0 + (1 / F_TARGET - 1 / f0) / slope)))

    top = 2 ** BAND_BITS - 1
    measure([1 << (BAND_BITS - 1), top])
    while True:
        band, missing = search()
        if band is not None:
            break
        # every trial on the way to the guess and to its neighbours, in one round
        path = [missing]
        centre = guess()
        for target in ([] if centre is None else (centre - 1, centre, centre + 1)):
            code = 0
            for bit in range(BAND_BITS - 1, -1, -1):
                trial = code | (1 << bit)
                path.append(trial)
                if trial <= target:
                    code = trial
        measure(path)
    candidates = [band] + ([band + 1] if band < top else [])
    # a candidate timed by the search is not run again; the near runs only add the band above
    near = [code for code in candidates if found.get(code) is None]
    runs = dict(zip(near, pool.map(lambda code: chain(WORK / "band" / f"{code}_near", code, 0.325, 6,
                                                      F_TARGET / 2), near)))
    runs.update({code: found[code] for code in candidates if code not in runs})
    return min(((code, runs[code]) for code in candidates), key=lambda pair: abs(pair[1] - F_TARGET))


def find_vctrl(pool, band):
    """Bracket the lock point at three points, take the parabola through them to the target, then
    two points 4 mV apart about that estimate and a secant step between them. The ring is timed
    over N cycles, one fb period. The chain's point need only land inside the preset's span, which
    finds the whole loop's own."""
    cycles = N_RATIO

    def measure(points, tag):
        folders = [WORK / "vctrl" / f"{tag}_{i}" for i in range(len(points))]
        found = list(pool.map(lambda args: chain(args[0], band, args[1], cycles, F_TARGET * 0.8),
                              zip(folders, points)))
        return list(zip(points, found))

    table = measure([0.15, 0.325, 0.50], "r0")
    for low, high in zip(table, table[1:]):
        if low[1] <= F_TARGET <= high[1]:
            break
    else:
        spread = ", ".join(f"{v:.3f} V: {f / 1e9:.4f} GHz" for v, f in table)
        raise BenchError(f"band {band} does not reach {F_TARGET / 1e9} GHz between 0.15 and 0.50 V ({spread})")
    # vctrl against frequency through the three points (Lagrange), kept inside the bracket
    (v0, f0), (v1, f1), (v2, f2) = table
    x = F_TARGET
    estimate = (v0 * (x - f1) * (x - f2) / ((f0 - f1) * (f0 - f2)) + v1 * (x - f0) * (x - f2) / ((f1 - f0) * (f1 - f2))
                + v2 * (x - f0) * (x - f1) / ((f2 - f0) * (f2 - f1)))
    estimate = min(max(estimate, low[0] + 2e-3), high[0] - 2e-3)
    (va, fa), (vb, fb) = measure([estimate - 2e-3, estimate + 2e-3], "r1")
    if fb <= fa:
        raise BenchError(f"band {band}: the ring does not speed up from {va:.4f} to {vb:.4f} V")
    vctrl = va + (F_TARGET - fa) * (vb - va) / (fb - fa)
    nearer = min((abs(fa - F_TARGET), fa), (abs(fb - F_TARGET), fb))[1]
    return vctrl, nearer


def trim_trial(folder, codes, vctrl):
    """One operating point of the amplifiers at zero input. At a few scattered vctrl values it has no
    converging path, so a failed one is run again with vctrl = vc1 moved by 20 uV: the threshold moves
    by about 4 mV a volt of common mode, well under 1 uV here."""
    for attempt, shift in enumerate((0.0, 20e-6, -20e-6)):
        trial = folder if attempt == 0 else folder.with_name(f"{folder.name}_shift{attempt}")
        setup(trial, NETLIST, code_sources(codes) + [f".param vctrl={vctrl + shift:.7f}"], (0, 0))
        try:
            return values(simulate(trial, "trim.sp", 0))
        except BenchError as error:
            failure = error
    raise failure


def find_trims(vctrl, band):
    """Successive approximation of each amplifier's trip code at zero input, as the sequencer runs it."""
    code_p = code_n = 0
    for bit in range(5, -1, -1):
        trial_p, trial_n = code_p | (1 << bit), code_n | (1 << bit)
        folder = WORK / "trim" / f"bit{bit}"
        codes = {"band": band, "tp": trial_p, "tn": trial_n}
        found = trim_trial(folder, codes, vctrl)
        if "trip_p" not in found or "trip_n" not in found:
            raise BenchError(f"no trip levels in {folder}/run.log")
        if found["trip_p"] > HALF:
            code_p = trial_p
        if found["trip_n"] > HALF:
            code_n = trial_n
    top = 63 - 1 - TRIM_THRESHOLD_CODES
    if code_p > top or code_n > top:
        raise BenchError(f"offset trim out of range (trip codes {code_p}, {code_n})")
    return code_p + 1 + TRIM_THRESHOLD_CODES, code_n + 1 + TRIM_THRESHOLD_CODES


def settle_bias(codes, vctrl):
    """Bias, idle PFD, pump, filter and compensator alone, settled from zero with vctrl held; their node
    voltages, named as in the whole loop, start every loop run so that no run settles them."""
    folder = WORK / "bias"
    tran = (BIAS_SETTLE, BIAS_SETTLE - 0.2e-9)
    # Nothing here switches, so the step can be long. From zero the bias core's start can stall the
    # trapezoidal steps (xbias.vbn at 70 ps, tt and ff), so a failed start runs again with gear
    # integration, then at a 5 ps step; only the settled state is kept.
    tries = (([], "50p"), ([".option method=gear"], "50p"), ([], "5p"))
    for count, (options, tmax) in enumerate(tries):
        setup(folder, NETLIST, code_sources(codes) + [f".param vctrl={vctrl:.6f}"] + options, tran, uic=True,
              tmax=tmax)
        try:
            simulate(folder, "bias.sp", BIAS_SETTLE)
            break
        except BenchError:
            if count == len(tries) - 1:
                raise
            # the note names no ngspice message, because signoff takes such a line as the bench's failure
            (folder / "run.log").rename(folder / f"run.log{count + 1}")
            print(f"loop bench: the bias start in {folder} stopped, run again ({count + 1} of {len(tries) - 1})",
                  file=sys.stderr)
    state = {}
    for node, value in read_state(folder / "state.raw").items():
        if node.startswith(("xbias.", "xpfd.", "xcp.", "xcomp.", "xlpf.")) or \
                node in ("iref_cp", "iref_comp", "vref", "up", "upb", "dn", "dnb"):
            state[f"xdut.{node}"] = value
    return state


def sources(t_ref_src, t_enable, arm, peak=0.0, t_strike=1.0, offset=0.0, step=None, t_arm=None, marks=()):
    """The bench's timed sources; a restart at 'offset' sees them shifted, with the PFD and arm
    already on and the reference low. step = (cycle, shift, count) writes count reference edges
    and moves those from that cycle on later by shift. Each time in marks gets a strike source of
    zero current, so that runs struck at different times share their breakpoints."""
    delay = t_ref_src - offset
    if delay < 0:
        delay += PERIOD * (1 + int(-delay // PERIOD))
    if step is None:
        reference = f"Vref_src ref_src 0 PULSE(0 {{vdd}} {delay:.9e} 20p 20p 1.98n {PERIOD:.6e})"
    else:
        cycle, shift, count = step
        points = ["0 0"]
        for k in range(count):
            edge = delay + k * PERIOD + (shift if k >= cycle else 0.0)
            points += [f"{edge:.9e} 0", f"{edge + 20e-12:.9e} {VDD}", f"{edge + 2e-9:.9e} {VDD}",
                       f"{edge + 2.02e-9:.9e} 0"]
        reference = f"Vref_src ref_src 0 PWL({' '.join(points)})"
    lines = [reference,
             f"Istrike 0 vctrl EXP(0 {peak:.6e} {t_strike - offset:.9e} {STRIKE_RISE:.3e} "
             f"{t_strike - offset:.9e} {STRIKE_FALL:.3e})"]
    lines += [f"Imark{k} 0 vctrl EXP(0 0 {mark - offset:.9e} {STRIKE_RISE:.3e} {mark - offset:.9e} {STRIKE_FALL:.3e})"
              for k, mark in enumerate(marks)]
    t_arm = t_enable if t_arm is None else t_arm
    if offset > max(t_enable, t_arm):
        lines += ["Vpfd_en pfd_en 0 {vdd}", f"Varm arm 0 {arm * VDD:.4f}"]
    else:
        edge = f"{t_enable - offset:.9e}"
        arm_edge = f"{t_arm - offset:.9e}"
        lines += [f"Vpfd_en pfd_en 0 PWL(0 0 {edge} 0 {{{edge}+20p}} {{vdd}})",
                  f"Varm arm 0 PWL(0 0 {arm_edge} 0 {{{arm_edge}+20p}} {{{arm}*vdd}})"]
    return lines


SAVED = ".save v(ref) v(fb) v(clk_out) v(vctrl) v(vc1) v(inwin) v(arm) v(fire_p) v(fire_n) v(trip_p) v(trip_n) i(vdd)"


class Variant:
    """One form of the loop deck (all transistors, or the settling run's behavioural ring and dividers),
    with the state every run of it starts from."""

    def __init__(self, name, netlist, codes, vctrl, kick=True, klu=True, tmax=None, nice=CHAIN_NICE):
        self.name = name
        self.nice = nice
        self.tmax = tmax
        self.kick = kick
        self.klu = klu
        self.netlist = netlist
        self.codes = codes
        self.vctrl = vctrl

    def start(self, bias_state):
        """Whole loop from the settled bias with the ring kicked and the PFD idle, long enough for
        the dividers to run; its last point is the state every later run starts from."""
        folder = WORK / self.name / "start"
        lines = code_sources(self.codes) + sources(1.0, 1.0, 0) + [
            f".ic v(vctrl)={self.vctrl:.6f} v(vc1)={self.vctrl:.6f}"]
        if self.kick:
            lines.append(f".ic v(xdut.{RING_KICK})=0")
        setup(folder, self.netlist, lines, (START_RUN, START_RUN - STATE_KEPT), ic=bias_state, uic=True, loop=True,
              klu=self.klu, tmax=self.tmax)
        simulate(folder, "state.sp", START_RUN, self.nice)
        self.state = read_state(folder / "state.raw")

    def initial(self, vctrl):
        state = dict(self.state)
        state["vctrl"] = state["vc1"] = vctrl
        return state

    def preset(self, pool):
        """Two runs with the PFD idle at vctrl 1 mV apart, interpolated to the vctrl that gives the
        target fb period and to the fb edge that the loop runs are timed from. One reference edge
        after the fb edges times the reference driver in the loop's own load."""
        t_meas = 1.5e-9
        t_ref_src = t_meas + 2 * PERIOD + 0.3e-9
        tstop = t_ref_src + 0.5e-9

        def run(index_and_value):
            index, value = index_and_value
            folder = WORK / self.name / "preset" / str(index)
            cards = code_sources(self.codes) + sources(t_ref_src, 1.0, 0) + [SAVED]
            cards += [f".meas tran fb_{k} when v(fb)={HALF} rise={k} td={t_meas:.3e}" for k in (1, 2)]
            cards.append(f".meas tran ref_edge when v(ref)={HALF} rise=1 td={t_ref_src - 0.1e-9:.6e}")
            setup(folder, self.netlist, cards, (tstop, 0), ic=self.initial(value), loop=True, klu=self.klu,
                  tmax=self.tmax)
            found = values(simulate(folder, "lock.sp", tstop, self.nice))
            missing = [name for name in ("fb_1", "fb_2", "ref_edge") if name not in found]
            if missing:
                raise BenchError(f"measures {missing} failed in {folder}")
            return value, found["fb_1"], found["fb_2"] - found["fb_1"], found["ref_edge"] - t_ref_src

        # The whole loop runs below the ring-and-divider runs, which time the ring from rest while its
        # band plates still settle (1 to 15 mV at tt, ss and ff), and vctrl carries the ring's ripple.
        # So the first pair spans 12 mV below the chain's point to 2 mV above it, and a point up to
        # half the span outside it is extrapolated (the fb period bends by under 0.1 mV of vctrl over
        # that reach). One further off is moved there and run again as a pair 1 mV apart, whose
        # extrapolation reaches 4 mV, at most twice.
        first = self.vctrl
        spans = [(-12e-3, 2e-3, 0.5), (-0.5e-3, 0.5e-3, 4.0), (-0.5e-3, 0.5e-3, 4.0)]
        for attempt, (below, above, reach) in enumerate(spans):
            pair = (self.vctrl + below, self.vctrl + above)
            low, high = pool.map(run, enumerate(pair, 2 * attempt))
            share = (PERIOD - low[2]) / (high[2] - low[2])
            self.vctrl = low[0] + share * (high[0] - low[0])
            if -reach <= share <= 1 + reach:
                break
        else:
            raise BenchError(f"{self.name}: the fb period does not cross {PERIOD:.3g} s near "
                             f"vctrl = {self.vctrl:.4f} V after three pairs")
        shift = self.vctrl - first
        self.t_fb = low[1] + share * (high[1] - low[1])
        self.driver_delay = (low[3] + high[3]) / 2
        self.period_slope = (high[2] - low[2]) / (high[0] - low[0])
        self.fb_slope = (high[1] - low[1]) / (high[0] - low[0])
        return shift

    def settle(self):
        """The loop's own lock point, from a closed-loop run started at the idle preset with the
        reference late. Each fb period gives the vctrl that would have made it exactly one reference
        period (its mean vctrl corrected by the phase error's change over the gain), and the net
        charge on the filter over each cycle against that cycle's phase error crosses zero at the
        settled error. Later runs start there with vc1 = vctrl, because the current that leaks from
        vc1 in the running loop is under 0.1 nA at every corner, and with the first reference edge
        at the settled error. Where the idle preset is far off (2 to 3 mV at ff) the last lock
        points still move, and the probe runs once more from its own result."""
        figures = {}
        for attempt in (1, 2):
            found = self.probe(f"probe{attempt}" if attempt > 1 else "probe")
            figures |= {(name if attempt == 1 else name.replace("probe_", f"probe{attempt}_")): value
                        for name, value in found.items()}
            if found["probe_lock_point_spread_mv"] * 1e-3 <= PROBE_SPREAD:
                break
        return figures

    def probe(self, name):
        # held off, so that no pull can act while the phase error sweeps
        probe = self.run(name, PROBE_LATE, 0, 0, stop_cycle=PROBE_CYCLES)
        lock_figures(probe)
        rows = phase_table(probe["folder"] / "phase_error.txt")
        wave = read_wave(probe["wave"], ("v(vctrl)", "v(vc1)"))
        time, vctrl, vc1 = wave["time"], wave["v(vctrl)"], wave["v(vc1)"]
        if len(rows) < PROBE_CYCLES + 1:
            raise BenchError(f"{probe['folder']}: {len(rows)} cycles, {PROBE_CYCLES + 1} needed")

        def mean(signal, start, stop):
            total, k = 0.0, 0
            while k + 1 < len(time) and time[k + 1] <= start:
                k += 1
            at, value = start, value_at(time, signal, start)
            while k + 1 < len(time) and time[k + 1] < stop:
                total += (time[k + 1] - at) * (value + signal[k + 1]) / 2
                at, value = time[k + 1], signal[k + 1]
                k += 1
            total += (stop - at) * (value + value_at(time, signal, stop)) / 2
            return total / (stop - start)

        # The charge is averaged over half a period, as loopmeas sign takes it. Sampled at one
        # instant, the ring's ripple on vctrl moved the settled error by -0.8 ps at ff and +1.3 ps at ss.
        def charge(at):
            start, stop = at - PERIOD / 4, at + PERIOD / 4
            return C1 * CSCALE * mean(vc1, start, stop) + C2 * CSCALE * mean(vctrl, start, stop)

        points, charges, errors = [], [], []
        for k in range(1, PROBE_CYCLES):
            (t0, e0), (t1, e1) = rows[k], rows[k + 1]
            points.append(mean(vctrl, t0 + e0, t1 + e1) - (e1 - e0) / self.period_slope)
            charges.append(charge(t1 - PERIOD / 2) - charge(t0 - PERIOD / 2))
            errors.append(e0)
        count = len(errors)
        e_mean, q_mean = sum(errors) / count, sum(charges) / count
        spread = sum((e - e_mean) ** 2 for e in errors)
        # a probe that starts near its settled error moves little (0.5 ps rms at ss with the wire
        # loads doubled), and the pump current check below still catches a slope that is noise
        if spread < count * (0.25e-12) ** 2:
            raise BenchError(f"{probe['folder']}: the phase error hardly moves ({min(errors) * 1e12:.2f} to "
                             f"{max(errors) * 1e12:.2f} ps), so the settled error cannot be found")
        current = sum((e - e_mean) * (q - q_mean) for e, q in zip(errors, charges)) / spread
        # the pump's own current, from a few to 100 uA, or the fit did not see the pump
        if not 5e-6 < current < 100e-6:
            raise BenchError(f"{probe['folder']}: net charge against phase error gives {current * 1e6:.2f} uA")
        self.settled_error = e_mean - q_mean / current
        lock_point = sum(points[-3:]) / 3
        self.t_fb += self.fb_slope * (lock_point - self.vctrl)
        self.vctrl = lock_point
        return {"probe_lock_point_v": lock_point, "probe_lock_point_spread_mv": (max(points[-3:]) - min(points[-3:])) * 1e3,
                "probe_settled_error_ps": self.settled_error * 1e12, "probe_pump_ua": current * 1e6,
                f"cpu_{name}_s": cpu(probe)}

    def run(self, name, late, cycles, arm, strike=0, restart=None, stop_cycle=None, head=False, nice=None,
            step_cycle=None, strike_cycle=STRIKE_CYCLE, keep_all=False, arm_cycle=None, marks=()):
        """One loop run: the first reference edge comes 'late' after the preset fb edge. A restart
        continues from a head run's state, in the head run's time shifted by its offset. A head runs
        to a cycle before strike_cycle and keeps its waveforms from a few cycles before its end, or
        from its start with keep_all. arm rises in mid-cycle at arm_cycle where one is given.
        strike_cycle may hold a fraction of a cycle, and marks are further strike times in cycles."""
        folder = WORK / self.name / name
        t_ref0 = self.t_fb + late
        t_strike = t_ref0 + strike_cycle * PERIOD
        last = cycles - 1 if stop_cycle is None else stop_cycle
        t_end = t_ref0 + last * PERIOD + PERIOD / 2
        if step_cycle is not None:
            t_end += PERIOD / 2
        offset, state, tstart = 0.0, self.initial(self.vctrl), 0.0
        if head:
            t_end = t_ref0 + (strike_cycle - 1) * PERIOD - RESTART_LEAD
            tstart = 0.0 if keep_all else t_ref0 + (strike_cycle - DRIFT_CYCLES) * PERIOD - PERIOD / 2
        if restart is not None:
            offset, state = restart["t_end"], restart["state"]
        peak = strike * STRIKE_VOLTS * C2 * CSCALE / (STRIKE_FALL - STRIKE_RISE)
        step = None if step_cycle is None else (step_cycle, PERIOD / 2, cycles + 1)
        t_arm = None if arm_cycle is None else t_ref0 + (arm_cycle + 0.5) * PERIOD
        cards = code_sources(self.codes) + sources(t_ref0 - self.driver_delay, self.t_fb - 1e-9, arm, peak,
                                                   t_strike, offset, step, t_arm,
                                                   [t_ref0 + cycle * PERIOD for cycle in marks])
        cards += [] if head else [SAVED]
        # The head keeps every node, and its print step is half its record, so that linearize writes
        # three points; a step of the whole record would fail linearize's own check by rounding.
        setup(folder, self.netlist, cards, (t_end - offset, tstart), ic=state, loop=True, klu=self.klu,
              tmax=self.tmax, print_step=(t_end - tstart) * (0.5 - 1e-9) if head else 1e-12)
        simulate(folder, "branch.sp" if head else "lock.sp", t_end - offset, self.nice if nice is None else nice)
        result = {"folder": folder, "wave": folder / "wave.txt", "t_ref0": t_ref0 - offset,
                  "t_end": t_end, "tstop": t_end - offset, "t_strike": t_strike - offset, "offset": offset}
        if head:
            result["state"] = read_state(folder / "state.raw")
        return result


def loopmeas(*args):
    done = subprocess.run([str(MEASURE), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"loopmeas {args[0]} failed: {done.stderr.strip()}")
    return values(done.stdout)


def probe(run):
    return ["--ref", "v(ref)", "--fb", "v(fb)", "--level", HALF, "--period", PERIOD,
            "--start", max(0.0, run["t_ref0"] - PERIOD / 2)]


def lock_figures(run, prefix=""):
    found = loopmeas("lock", "--wave", run["wave"], *probe(run), "--tol", 5e-12,
                     "--table", run["folder"] / "phase_error.txt")
    return {prefix + name: value for name, value in found.items()}


def phase_table(path):
    """(reference edge time, phase error) in s for each cycle of a loopmeas table."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[2] == "missing":
            raise BenchError(f"{path}: no phase error in '{line}'")
        rows.append((float(fields[1]), float(fields[2]) * 1e-12))
    return rows


def cycle_errors(run):
    """Phase error of each cycle of a run, keyed by the cycle's number from the run's first reference
    edge, in the head's count for a restart."""
    table = run["folder"] / "phase_error.txt"
    if not table.exists():
        lock_figures(run)
    return {round((edge - run["t_ref0"]) / PERIOD): error for edge, error in phase_table(table)}


def settled_error(run):
    errors = cycle_errors(run)
    last = sorted(errors)[-SETTLED_CYCLES:]
    if len(last) < SETTLED_CYCLES:
        raise BenchError(f"{run['folder']}: {len(last)} cycles for the settled error, {SETTLED_CYCLES} needed")
    return sum(errors[k] for k in last) / SETTLED_CYCLES


def check_figures(run, settled):
    """Feedback edge count and pump charge sign over the first ten cycles, the sign judged against the
    loop's settled error."""
    found = loopmeas("count", "--wave", run["wave"], *probe(run), "--cycles", CHECK_CYCLES)
    found |= loopmeas("sign", "--wave", run["wave"], *probe(run), "--cycles", CHECK_CYCLES,
                      "--vctrl", "v(vctrl)", "--vc1", "v(vc1)", "--c1", C1 * CSCALE, "--c2", C2 * CSCALE,
                      "--settled", settled, "--table", run["folder"] / "sign.txt")
    return found


def cpu(run):
    if "cpu" in run:
        return run["cpu"]
    return float((run["folder"] / "cpu_seconds").read_text())


def strike_runs(pool, variant, head, late, strike_cycle=STRIKE_CYCLE, nice=CHAIN_NICE):
    """The strike-free twin and the four struck runs restarted from a head's last point, a cycle
    before the strike."""
    settings = {"quiet": (1, 0), "armed_pos": (1, 1), "held_pos": (0, 1), "armed_neg": (1, -1),
                "held_neg": (0, -1)}
    restarts = {name: pool.submit(variant.run, name, late, 0, arm, strike, restart=head,
                                  stop_cycle=strike_cycle + STRIKE_SPAN, nice=nice, strike_cycle=strike_cycle)
                for name, (arm, strike) in settings.items()}
    done = {name: future.result() for name, future in restarts.items()}

    # the twin at the strike, against the head five cycles before
    quiet = done["quiet"]
    twin, before = cycle_errors(quiet), cycle_errors(head)
    first = strike_cycle - DRIFT_CYCLES
    if strike_cycle not in twin or first not in before:
        raise BenchError(f"no phase error at cycle {strike_cycle} of {quiet['folder']} or {first} of {head['folder']}")
    figures = {"twin_error_ps": twin[strike_cycle] * 1e12,
               "twin_drift_ps": (twin[strike_cycle] - before[first]) * 1e12,
               "twin_settled_error_ps": settled_error(quiet) * 1e12}

    # an armed run whose compensator is not enabled at the strike fails here
    figures |= loopmeas("window", "--armed-pos", done["armed_pos"]["wave"], "--armed-neg", done["armed_neg"]["wave"],
                        "--ref", "v(ref)", "--inwin", "v(inwin)", "--arm", "v(arm)", "--level", HALF,
                        "--start", 0, "--strike-time", quiet["t_strike"])
    figures |= loopmeas("strike", "--twin", quiet["wave"],
                        *[arg for name in ("armed-pos", "held-pos", "armed-neg", "held-neg")
                          for arg in (f"--{name}", done[name.replace("-", "_")]["wave"])],
                        "--quiet", head["wave"], "--clk", "v(clk_out)", "--fire-p", "v(fire_p)",
                        "--fire-n", "v(fire_n)", *probe(quiet), "--strike-time", quiet["t_strike"],
                        "--tables", WORK / variant.name / "shift")
    figures["cpu_head_s"] = cpu(head)
    for name, run in done.items():
        figures[f"cpu_{name}_s"] = cpu(run)
    figures["strike_cpu_s"] = cpu(head) + sum(cpu(run) for run in done.values())
    return figures, quiet


def strike_timing(pool, variant):
    """Strikes at TIMING_STEPS times spread over the reference cycle of LOCK_STRIKE_CYCLE, the first
    at its reference edge, each armed and held off in both polarities against one strike-free twin.
    Every run restarts from the lock run's head, at least a cycle before its strike, and lasts to
    TIMING_SPAN cycles after the reference edge, which holds the held-off peak (two cycles after
    the strike) and the armed return (3 to 5 cycles) with room to spare."""
    head = lock_head(variant)
    times = [LOCK_STRIKE_CYCLE + k / TIMING_STEPS for k in range(TIMING_STEPS)]
    last = LOCK_STRIKE_CYCLE + TIMING_SPAN

    def restart(name, arm, strike, cycle):
        return pool.submit(variant.run, name, LATE, 0, arm, strike, restart=head, stop_cycle=last, nice=NICE,
                           strike_cycle=cycle, marks=times)

    twin = restart("timing/quiet", 1, 0, LOCK_STRIKE_CYCLE)
    settings = {"armed_pos": (1, 1), "held_pos": (0, 1), "armed_neg": (1, -1), "held_neg": (0, -1)}
    pending = [{name: restart(f"timing/{k}/{name}", arm, strike, cycle) for name, (arm, strike) in settings.items()}
               for k, cycle in enumerate(times)]
    twin = twin.result()

    figures, rows = {}, []
    for k, futures in enumerate(pending):
        done = {name: future.result() for name, future in futures.items()}
        t_strike = done["armed_pos"]["t_strike"]
        found = loopmeas("strike", "--twin", twin["wave"],
                         *[arg for name in ("armed-pos", "held-pos", "armed-neg", "held-neg")
                           for arg in (f"--{name}", done[name.replace("-", "_")]["wave"])],
                         "--clk", "v(clk_out)", "--fire-p", "v(fire_p)", "--fire-n", "v(fire_n)", *probe(twin),
                         "--strike-time", t_strike)
        found |= loopmeas("window", "--armed-pos", done["armed_pos"]["wave"], "--armed-neg", done["armed_neg"]["wave"],
                          "--ref", "v(ref)", "--inwin", "v(inwin)", "--arm", "v(arm)", "--level", HALF,
                          "--start", 0, "--strike-time", t_strike, "--disabled", "report")
        # the strike's own reference cycle is the nearer edge, so a strike after mid-cycle counts from the next
        after = last - LOCK_STRIKE_CYCLE - (1 if 2 * k >= TIMING_STEPS else 0)
        back = found["strike_return_cycles"] < after
        row = {"offset_ps": k * PERIOD / TIMING_STEPS * 1e12, "ratio": found["strike_ratio"],
               "return_cycles": found["strike_return_cycles"], "returned": int(back),
               "peak_armed_pos_ps": found["strike_peak_armed_pos_ps"], "peak_held_pos_ps": found["strike_peak_held_pos_ps"],
               "peak_armed_neg_ps": found["strike_peak_armed_neg_ps"], "peak_held_neg_ps": found["strike_peak_held_neg_ps"],
               "arm_pos": found["armed_at_strike_pos"], "inwin_pos": found["inwin_at_strike_pos"],
               "arm_neg": found["armed_at_strike_neg"], "inwin_neg": found["inwin_at_strike_neg"],
               "window_misses": found["window_misses"],
               "cpu_s": sum(cpu(run) for run in done.values())}
        rows.append(row)
        figures |= {f"timing{k}_{name}": value for name, value in row.items()}

    columns = list(rows[0])
    table = WORK / "strike_timing.txt"
    table.write_text(f"# strike at the reference edge of cycle {LOCK_STRIKE_CYCLE} plus offset_ps, worst polarity; "
                     f"runs end {TIMING_SPAN} cycles after that edge, and returned = 0 where the armed error "
                     "was still outside 2 ps at the end\n" + " ".join(columns) + "\n" +
                     "".join(" ".join(f"{row[name]:.6g}" for name in columns) + "\n" for row in rows))
    figures["timing_ratio_max"] = max(row["ratio"] for row in rows)
    figures["timing_return_max_cycles"] = max(row["return_cycles"] for row in rows)
    figures["cpu_head_s"] = cpu(head)
    figures["cpu_timing_twin_s"] = cpu(twin)
    figures["timing_cpu_s"] = cpu(head) + cpu(twin) + sum(row["cpu_s"] for row in rows)
    return figures


def settling_variant(pool, codes, bias_state, fit):
    """The settling run of the two-run form: ring and dividers behavioural in the phase domain, the
    ring fitted to the ring bench's measurements at this corner, the output path behavioural."""
    cells = ["ring", "div2", "divm", "dcc", "obuf", "dcdet"]
    netlist = swapped_netlist(cells, "settling", phase_domain(fit))
    capacitance = fit["ring.cap0"] + sum(c for i, c in enumerate(fit["ring.cap_bits"]) if codes["band"] >> i & 1)
    grid, drive = fit["ring.vctrl"], fit["ring.drive"]
    frequency = [d / capacitance for d in drive]
    for k in range(len(grid) - 1):
        if frequency[k] <= F_TARGET <= frequency[k + 1]:
            vctrl = grid[k] + (F_TARGET - frequency[k]) * (grid[k + 1] - grid[k]) / (frequency[k + 1] - frequency[k])
            break
    else:
        raise BenchError(f"the fitted ring does not reach {F_TARGET / 1e9} GHz on band {codes['band']}")
    variant = Variant("settling", netlist, codes, vctrl, kick=False, klu=False, tmax=SETTLING_TMAX, nice=NICE)
    variant.start(bias_state)
    variant.preset(pool)
    return variant


def phase_domain(fit):
    """Ring and dividers as one phase: the ring's phase in cycles follows the ring fit, drive(vctrl)
    over the band's capacitance, each divider divides it, and divm squares it up into fb. No node
    carries the ring's own edges, so the time step follows the reference and the pump."""
    points = " ".join(f"({v:.4f},{d:.6e})" for v, d in zip(fit["ring.vctrl"], fit["ring.drive"]))
    bits = " + ".join(f"{c:.6e}*high(v(b{i},vss))" for i, c in enumerate(fit["ring.cap_bits"]))
    bits_m = " + ".join(f"{1 << i}*high(v(m{i},vss))" for i in range(5))
    # fb edges of 6.5 ps from 10 to 90 %, as the transistor divider drives them at tt: the PFD's
    # net charge at zero phase error moves with the fb edge's rate
    return "\n".join([
        "* ring and dividers in the phase domain, written by the loop bench",
        ".subckt ring vctrl b0 b1 b2 b3 b4 b5 b6 en out vdd vss",
        ".func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}",
        f"Edrive drive vss TABLE {{v(vctrl,vss)}} = {points}",
        f"Bfreq freq vss V = 1e-9*v(drive,vss)/({fit['ring.cap0']:.6e} + {bits})",
        # 1 pA per Hz into 1 pF: one volt a ring cycle
        "Bphase vss out I = high(v(en,vss))*1e-3*v(freq,vss)",
        "Cphase out vss 1p",
        "Rphase out vss 1e15",
        "Cen en vss 0.5f",
        ".ends ring",
        ".subckt div2 clk out vdd vss",
        "Bhalf out vss V = v(clk,vss)/2",
        ".ends div2",
        ".subckt divm clk m0 m1 m2 m3 m4 out vdd vss",
        ".func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}",
        f"Bmodulus modulus vss V = {bits_m}",
        "Bout out_drv vss V = vdd*0.5*(1+tanh(215*sin(2*pi*v(clk,vss)/v(modulus,vss)))/tanh(215))",
        "Rout out_drv out 100",
        ".ends divm", ""])


COMPARE_LOCK = 40            # cycles of the lock run's step that the model is compared on
COMPARE_STEP_FIRST = 3       # first cycle after the half-period step; the step's own cycle reads +-T/2
COMPARE_STRIKE = 30          # cycles from the strike


def model_bench():
    path = ROOT / "benches" / "model" / "model.py"
    spec = importlib.util.spec_from_file_location("boret_model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring_fit():
    """The ring bench's fit at this corner, shared by the settling run and the model."""
    bench = model_bench()
    try:
        with SLOTS.take(min(2, JOBS)):
            return bench.shared_parameters(bench.load_block("ring", "ring"), "ring", WORK / "ring_fit", HEADER,
                                           NETLIST, VDD, min(2, JOBS))
    except bench.BenchError as error:
        raise BenchError(f"ring fit: {error}")


def anchored(fit, band, vctrl):
    """The ring fit moved onto the transistors' lock point: cap0 set so that the band in use runs at
    the target frequency at the chain's lock point, the fit's shape left as it is. The fit is read
    from bands and points all over the ring, and with junction geometry it runs 5 % slow at ss on
    the band in use, which moved the model's lock point 0.1 V away from the transistors'. Returns a
    copy with ring.anchor_pct, cap0's move in percent."""
    grid, drive = fit["ring.vctrl"], fit["ring.drive"]
    if len(grid) != len(drive) or len(grid) < 2:
        raise BenchError("ring fit: ring.vctrl and ring.drive differ in length or hold under two points")
    if not grid[0] <= vctrl <= grid[-1]:
        raise BenchError(f"ring fit: the lock point {vctrl:.4f} V lies outside its grid "
                         f"{grid[0]:.3f} to {grid[-1]:.3f} V")
    k = max(i for i in range(len(grid) - 1) if grid[i] <= vctrl)
    here = drive[k] + (vctrl - grid[k]) * (drive[k + 1] - drive[k]) / (grid[k + 1] - grid[k])
    bits = sum(c for i, c in enumerate(fit["ring.cap_bits"]) if band >> i & 1)
    cap0 = here / F_TARGET - bits
    if here <= 0 or cap0 <= 0:
        raise BenchError(f"ring fit: no positive cap0 puts band {band} at {F_TARGET / 1e9:g} GHz at {vctrl:.4f} V")
    moved = dict(fit)
    moved["ring.cap0"] = cap0
    moved["ring.anchor_pct"] = (cap0 / fit["ring.cap0"] - 1) * 100
    return moved


class Model:
    """The loop model at this corner, on parameters that this bench run measures from the blocks."""

    def __init__(self, codes, fit=None):
        self.codes = codes
        self.work = WORK / "model"
        self.work.mkdir(parents=True, exist_ok=True)
        bench = model_bench()
        corner = bench.header_params(HEADER)
        known = {"ring": fit} if fit else None
        # the model bench measures its blocks side by side
        blocks = len(bench.BLOCKS) - len(known or {})
        try:
            with SLOTS.take(min(blocks * BLOCK_JOBS, JOBS)):
                values = bench.block_parameters(self.work, HEADER, NETLIST, VDD, BLOCK_JOBS, known)
            values.update(bench.lpf_values(NETLIST, corner["rscale"], corner["cscale"]))
        except bench.BenchError as error:
            raise BenchError(f"model parameters: {error}")
        values["ref.period"] = PERIOD
        # at tt the model measures its own ring fit, anchored here as loop_rows anchors the shared one
        if "ring.anchor_pct" not in values:
            values = anchored(values, codes["band"], codes["chain_vctrl"])
        self.anchor_pct = values.pop("ring.anchor_pct")
        self.params = self.work / "params.txt"
        bench.write_params(self.params, values)
        self.fit_error = values["ring.fit_err_pct"]

    def table(self, name, mode, *options):
        """A model run with the transistor runs' codes; its per-cycle errors as a loopmeas table."""
        raw = self.work / f"{name}_model.txt"
        done = subprocess.run([str(MODEL), mode, str(self.params), "--band", str(self.codes["band"]), "--m",
                               str(M_RATIO), "--vctrl", "lock", *map(str, options), "--table", str(raw)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"boret_model {mode} ({name}) failed: {done.stderr.strip()}")
        rows = []
        for line in raw.read_text().splitlines():
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != 4:
                raise BenchError(f"{raw}: unparsed line '{line}'")
            error = "missing" if fields[3] == "missing" else f"{float(fields[3]) * 1e12:.4f}"
            rows.append((int(fields[0]), float(fields[1]), error))
        return rows

    @staticmethod
    def write(path, rows):
        path.write_text("# cycle time_s error_ps, written by the loop bench from the model\n" +
                        "".join(f"{cycle} {time:.10g} {error}\n" for cycle, time, error in rows))
        return path

    def lock(self):
        return self.write(self.work / "lock.txt", self.table("lock", "lock", "--late", LATE,
                                                              "--cycles", LOCK_CYCLES, "--arm", 0))

    def step(self):
        return self.write(self.work / "step.txt", self.table("step", "step", "--step", "half", "--sign", 1,
                                                              "--step-cycle", 2, "--cycles", STEP_CYCLES,
                                                              "--arm", 0))

    def strikes(self):
        """Strike minus strike-free twin, cycle by cycle from the strike's cycle, for each run."""
        cycles = STRIKE_CYCLE + STRIKE_SPAN + 1
        twin = self.table("twin", "strike", "--arm", 1, "--sign", 0, "--cycles", cycles)
        shifts = {}
        for name, arm, sign in (("armed_pos", 1, 1), ("held_pos", 0, 1), ("armed_neg", 1, -1), ("held_neg", 0, -1)):
            run = self.table(name, "strike", "--arm", arm, "--sign", sign, "--strike-cycle", STRIKE_CYCLE,
                             "--cycles", cycles)
            rows = []
            for (cycle, time, error), (_, _, quiet) in zip(run, twin):
                if cycle < STRIKE_CYCLE:
                    continue
                shift = "missing" if "missing" in (error, quiet) else f"{float(error) - float(quiet):.4f}"
                rows.append((cycle - STRIKE_CYCLE, time, shift))
            shifts[name] = self.write(self.work / f"shift_{name}.txt", rows)
        return shifts


def agree(schematic, model, cycles, first=0):
    return loopmeas("agree", "--schematic", schematic, "--model", model, "--cycles", cycles,
                    "--first", first)["model_err_pct"]


def strike_chain(pool, variant, check=True):
    """At ss and ff: the closed-loop probe, then from its settled start the ten cycles of the count
    and sign rows, with the reference 20 ps off the settled error, beside a head with its first
    reference edge at the settled error, and the restarts from the head."""
    figures = variant.settle()
    figures["twin_start_error_ps"] = variant.settled_error * 1e12
    # a late reference reads as a negative phase error
    late = -variant.settled_error
    if check:
        check = pool.submit(variant.run, "check", late + LATE_SMALL, CHECK_CYCLES + 1, 0, nice=NICE)
    head = variant.run("head", late, 0, 1, head=True)
    found, _ = strike_runs(pool, variant, head, late)
    return figures | found, check.result() if check else None


def check_chain(variant):
    figures = variant.settle()
    check = variant.run("check", LATE_SMALL - variant.settled_error, CHECK_CYCLES + 1, 0)
    figures |= check_figures(check, variant.settled_error)
    figures["check_cpu_s"] = cpu(check)
    return figures


def lock_head(variant, nice=None):
    return variant.run("lock", LATE, 0, 1, head=True, strike_cycle=LOCK_STRIKE_CYCLE, keep_all=True,
                       arm_cycle=LOCK_ARM_CYCLE, nice=nice)


def lock_chain(pool, variant):
    """At tt: the lock run, with arm raised once it has settled, runs as the head to a cycle before
    LOCK_STRIKE_CYCLE, and the restarts branch from it. The strike-free twin carries the lock run on,
    so the lock figures come from the head and the twin joined."""
    head = lock_head(variant, CHAIN_NICE)
    figures, quiet = strike_runs(pool, variant, head, LATE, LOCK_STRIKE_CYCLE, CHAIN_NICE)
    t_stop = head["t_ref0"] + (LOCK_CYCLES - 1) * PERIOD + PERIOD / 2
    return figures, joined(head, quiet, "lock_run", t_stop)


def joined(head, tail, name, t_stop):
    """A head's waveforms followed by a restart's, in the head's time, up to t_stop."""
    folder = WORK / "loop" / name
    folder.mkdir(parents=True, exist_ok=True)
    head_lines = head["wave"].read_text().splitlines()
    tail_lines = tail["wave"].read_text().splitlines()
    if len(head_lines) < 2 or len(tail_lines) < 2 or head_lines[0].split() != tail_lines[0].split():
        raise BenchError(f"{head['wave']} and {tail['wave']} do not hold the same signals")
    rows = head_lines[1:]
    last = float(rows[-1].split()[0])
    for line in tail_lines[1:]:
        fields = line.split()
        time = float(fields[0]) + tail["offset"]
        if time <= last:
            continue
        rows.append(" ".join([f"{time:.15e}"] + fields[1:]))
        if time > t_stop:
            break
    else:
        raise BenchError(f"{tail['wave']} ends before {t_stop:.4g} s")
    wave = folder / "wave.txt"
    wave.write_text("\n".join([head_lines[0]] + rows) + "\n")
    return {"folder": folder, "wave": wave, "t_ref0": head["t_ref0"], "t_end": t_stop, "tstop": t_stop,
            "offset": 0.0, "cpu": cpu(head) + cpu(tail)}


def cpu_figures():
    """CPU of every ngspice run the bench waited for, by step, and of all its child processes."""
    steps = {}
    for path in WORK.rglob("cpu_seconds"):
        step = path.relative_to(WORK).parts[0]
        steps[step] = steps.get(step, 0.0) + float(path.read_text())
    figures = {f"cpu_{step}_s": seconds for step, seconds in sorted(steps.items())}
    for name in ("start", "preset"):
        figures[f"cpu_{name}_s"] = sum(float(path.read_text()) for path in (WORK / "loop" / name).rglob("cpu_seconds"))
    figures["cpu_runs_s"] = sum(steps.values())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_total_s"] = usage.ru_utime + usage.ru_stime
    return figures


def loop_rows(pool, chains, loop, codes, bias_state, fit, figures):
    """Every row of the bench from the preset on: lock, count and sign, strikes, half step and model.
    fit is the ring fit's future where the lock rows take the two-run form."""
    two_run = fit is not None
    strikes = step = model = None
    if two_run:
        strikes = chains.submit(strike_chain, pool, copy.copy(loop))
    elif LOCK_ONLY:
        lock = chains.submit(loop.run, "lock", LATE, LOCK_CYCLES, 0)
    else:
        strikes = chains.submit(lock_chain, pool, loop)
    if not LOCK_ONLY:
        step = chains.submit(loop.run, "halfstep", 0, STEP_CYCLES, 0, nice=NICE, step_cycle=2)

    # the settling run and the model share the ring fit, anchored to the chain's lock point
    fit = anchored(fit.result(), codes["band"], codes["chain_vctrl"]) if two_run else None
    if two_run:
        settling = chains.submit(settling_variant, pool, codes, bias_state, fit)
    if not LOCK_ONLY:
        model = chains.submit(Model, codes, fit)

    if two_run:
        variant = settling.result()
        figures["settling_vctrl_v"] = variant.vctrl
        figures["settling_fit_err_pct"] = fit["ring.fit_err_pct"]
        lock = variant.run("lock", LATE, LOCK_CYCLES, 0)
        figures |= lock_figures(lock)
        found, check = strikes.result()
        figures |= found
        figures["check_cpu_s"] = cpu(check)
    else:
        if LOCK_ONLY:
            lock = lock.result()
        else:
            found, lock = strikes.result()
            figures |= found
        figures |= lock_figures(lock)
        figures |= loopmeas("power", "--wave", lock["wave"], "--current", "i(vdd)", "--vdd", VDD,
                            "--from", lock["tstop"] - 16 * PERIOD, "--to", lock["tstop"])
    figures["lock_cpu_s"] = cpu(lock)

    # Sign against the settled error: the lock run's own at tt, and at ss and ff the probe's zero of
    # net charge against phase error, because the twin there still drifts with the zero's time
    # constant (1.2 ps over its 30 cycles at ff) and its mean is no balance point.
    if two_run:
        figures |= check_figures(check, figures["twin_start_error_ps"] * 1e-12)
    else:
        figures |= check_figures(lock, settled_error(lock))
    if step is not None:
        step = step.result()
        figures |= lock_figures(step, "halfstep_")
        figures["halfstep_cpu_s"] = cpu(step)

        # model against transistors, each figure naming the runs it compares
        try:
            model = model.result()
        except BenchError as error:
            # outside CI, the wire-load study keeps the transistor figures when a block bench of the
            # model fails with the loads doubled (the divider at M = 8 at tt), and the model rows
            # go unmeasured
            if WSCALE == 1 or STRIKE_ONLY:
                raise
            print(f"loop bench: no model comparison at wscale = {WSCALE:g}: {error}", file=sys.stderr)
            return
        figures["model_fit_err_pct"] = model.fit_error
        figures["ring_anchor_pct"] = model.anchor_pct
        lock_error = agree(lock["folder"] / "phase_error.txt", model.lock(), COMPARE_LOCK)
        step_error = agree(step["folder"] / "phase_error.txt", model.step(), STEP_CYCLES - COMPARE_STEP_FIRST,
                           COMPARE_STEP_FIRST)
        figures[f"model_{lock['folder'].parent.name}_lock_err_pct"] = lock_error
        figures["model_halfstep_err_pct"] = step_error
        figures["model_step_err_pct"] = max(lock_error, step_error)
        shifts = model.strikes()
        errors = {name: agree(WORK / "loop" / f"shift_{name}.txt", shifts[name], COMPARE_STRIKE) for name in shifts}
        for name, error in errors.items():
            figures[f"model_strike_{name}_err_pct"] = error
        figures["model_strike_err_pct"] = max(errors.values())


def main():
    global NETLIST
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing; build it with make")
    if TIMING and CORNER != "tt":
        raise BenchError("the strike timing branches from the lock run, which runs at tt only")
    if CHECK_ONLY and CORNER == "tt":
        raise BenchError("the check cycles run at ss and ff, and tt judges its lock run")
    if WSCALE != 1 and WIRES2 not in ("strikes", "all"):
        raise BenchError(f"not run at wscale = {WSCALE:g}: the wire-load stretch rows run outside CI "
                         "(make loop-wires2; signoff/pending, wires2_stretch)")
    if WIRES2 not in ("", "strikes", "all"):
        raise BenchError(f"BORET_WIRES2 = {WIRES2!r} is neither strikes nor all")
    if BEHAVIOURAL:
        NETLIST = swapped_netlist(BEHAVIOURAL, "swapped")
    figures = {"ratio_n": N_RATIO}
    # chains of runs wait on single runs, never the other way, so two pools cannot deadlock
    with ThreadPoolExecutor(JOBS) as pool, ThreadPoolExecutor(6) as chains:
        two_run = CORNER != "tt" and not (LOCK_ONLY or BEHAVIOURAL or STRIKE_ONLY or TIMING or CHECK_ONLY)
        if two_run:
            fit = chains.submit(ring_fit)
        band, f_mid = find_band(pool)
        figures["band_code"] = band
        figures["band_f_mid_ghz"] = f_mid / 1e9

        vctrl, f_nearer = find_vctrl(pool, band)
        figures["vctrl_lock_v"] = vctrl
        figures["lock_point_nearer_ppm"] = (f_nearer / F_TARGET - 1) * 1e6

        code_p, code_n = find_trims(vctrl, band)
        figures["trim_p_code"], figures["trim_n_code"] = code_p, code_n
        codes = {"band": band, "tp": code_p, "tn": code_n, "chain_vctrl": vctrl}
        bias_state = settle_bias(codes, vctrl)

        loop = Variant("loop", NETLIST, codes, vctrl, kick="ring" not in BEHAVIOURAL, klu=not BEHAVIOURAL)
        loop.start(bias_state)
        figures["preset_shift_mv"] = loop.preset(pool) * 1e3
        figures["vctrl_preset_v"] = loop.vctrl

        if TIMING:
            figures |= strike_timing(pool, loop)
        elif CHECK_ONLY:
            figures |= check_chain(loop)
        elif STRIKE_ONLY:
            # the stretch rows with doubled wire loads read the strike figures alone
            found, _ = lock_chain(pool, loop) if CORNER == "tt" else strike_chain(pool, loop, check=False)
            figures |= found
        else:
            loop_rows(pool, chains, loop, codes, bias_state, fit if two_run else None, figures)

    figures |= cpu_figures()
    for name, number in figures.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    run(main, "loop bench")
