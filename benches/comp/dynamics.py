# BORET comp pull dynamics for the loop model: the pulls' step response and their switch delays

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import BenchError, first_crossing, read_wave, value_at  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = "dynamics.sp"

VC1 = 0.325
HIGH = 30e-3                 # vctrl - vc1 held before the step
LOW = 8e-3                   # after the step, still above the armed release point
TAIL_ABOVE = 1.5e-3          # a second step this far above the armed release point of the corner
TAIL_UNDER_LOW = 2e-3        # and at least this far under LOW
TAIL_HOLD = 2.5e-9
RELEASE_RAMP = 3e-9          # the second step to zero, through the armed release point
RELEASE_AFTER = 1e-9
KICK_BEFORE = 20e-12         # the source node's charge is summed from this far ahead of fire falling
KICK_WINDOW = 1e-9           # to this far after it
HOLD = 1.5e-9
EDGE = 10e-12
PUMP_EDGE = 20e-12
PULSE = 0.5e-9               # blanking pulse on up
AFTER_PULSE = 1e-9
START = 1e-9
CODES_AT = 0.3e-9
TRIM_BITS = 6

# The comp bench's runs stop now and then with 'timestep too small' above 2.5 ps, so this one
# keeps the same maximum step.
TMAX = "2.5p"

# Trap integration leaves the current through a source that holds a node alternating by about 2 %
# from one time point to the next, so the current is smoothed over neighbouring points first. A
# running mean over time removed it only where its width held an even number of steps.
GUARD = 5e-12                # levels are read this far from a move, clear of the smoothing

# A step or switch window counts as settled when its last 30 % moves by less than 2 % of the change.
SETTLED_PART = 0.3
SETTLED_SPAN = 0.02

SIDES = (("p", 1), ("n", -1))


def tail_level(release_p, release_n):
    """The second step's |vctrl - vc1|: TAIL_ABOVE over the higher of the two sides' armed release
    points (vctrl - vc1 where fire falls on the comp bench's slow ramp, positive on p and negative
    on n). A fixed 3 mV held both pulls on at tt and ff, but at ss, 0.58 mV over its 2.42 mV
    release point, the p pull let go within 1.7 ns of the step."""
    if not release_p > 0 or not release_n < 0:
        raise BenchError(f"armed release points {release_p:.4g} and {release_n:.4g} V do not lie on "
                         "their own sides of zero")
    tail = max(release_p, -release_n) + TAIL_ABOVE
    if tail > LOW - TAIL_UNDER_LOW:
        raise BenchError(f"armed release point {tail - TAIL_ABOVE:.4g} V leaves no room for the second "
                         f"step under {LOW:.4g} V")
    return tail


# waveforms

def smooth(times, values):
    """The wave with the point-to-point alternation that trap leaves removed: each point becomes
    the 1-2-1 mean of itself and its neighbours, at the same mean of their times (which keeps a
    straight line on any grid), resampled onto the original times."""
    if len(times) < 3:
        return list(values)
    middle_times = [times[0]] + [(times[i - 1] + 2 * times[i] + times[i + 1]) / 4 for i in range(1, len(times) - 1)]
    middle_values = [values[0]] + [(values[i - 1] + 2 * values[i] + values[i + 1]) / 4
                                   for i in range(1, len(values) - 1)]
    middle_times.append(times[-1])
    middle_values.append(values[-1])
    return [value_at(middle_times, middle_values, t) for t in times]


def check_settled(times, values, start, stop, change, what):
    """Fails when the last part of [start, stop] still moves by a visible part of change."""
    begin = stop - SETTLED_PART * (stop - start)
    tail = [v for t, v in zip(times, values) if begin <= t <= stop]
    if len(tail) < 2:
        raise BenchError(f"too few points to check that {what} settled")
    if max(tail) - min(tail) > SETTLED_SPAN * abs(change):
        raise BenchError(f"{what} has not settled: it moves by {max(tail) - min(tail):.3g} "
                            f"at the end of a {change:.3g} change")


# measurements

def step_time(times, pull, step, stop, what):
    """Time from the step's midpoint (the step starts at step and takes EDGE) until pull has moved
    to final + (initial - final) / e, with initial just before the step and final at stop."""
    initial = value_at(times, pull, step - GUARD)
    final = value_at(times, pull, stop)
    if not initial > final > 0:
        raise BenchError(f"{what} does not fall from {initial:.4g} to a positive level on the step "
                            f"(ends at {final:.4g})")
    check_settled(times, pull, step, stop, initial - final, what)
    target = final + (initial - final) / math.e
    middle = step + EDGE / 2
    return first_crossing(times, pull, target, -1, middle, stop, what) - middle


def switch_times(times, pull, fire, pump, window, vdd, what):
    """Delays from fire crossing vdd/2 to pull crossing halfway between its on and off levels, as a
    pump pulse blanks the pull and releases it. Returns (on, off)."""
    start, stop = window
    half = vdd / 2
    on_level = value_at(times, pull, start - GUARD)
    fall = first_crossing(times, fire, half, -1, start, stop, f"{what} fire falling")
    end = first_crossing(times, pump, half, -1, fall, stop, f"{what} pump falling")
    off_level = value_at(times, pull, end)
    if not on_level > off_level:
        raise BenchError(f"{what} pull does not fall when blanked ({on_level:.4g} to {off_level:.4g})")
    # The current can start to fall before fire reaches vdd/2, so the search starts at the pulse.
    off = first_crossing(times, pull, (on_level + off_level) / 2, -1, start, end, f"{what} pull falling") - fall
    rise = first_crossing(times, fire, half, 1, end, stop, f"{what} fire rising")
    final = value_at(times, pull, stop)
    if not final > off_level:
        raise BenchError(f"{what} pull does not return after the pulse ({off_level:.4g} to {final:.4g})")
    check_settled(times, pull, rise, stop, final - off_level, f"{what} pull after release")
    on = first_crossing(times, pull, (off_level + final) / 2, 1, end, stop, f"{what} pull rising") - rise
    return on, off


def switch_kick(times, pull, fire, window, switch_off, vdd, what):
    """Charge the pull delivers when its switch opens at the release point, beyond its current
    running on for switch_off: the source node's own charge, which the switch's gate throws onto it
    and which then drains through the pull into vctrl."""
    start, stop = window
    fall = first_crossing(times, fire, vdd / 2, -1, start, stop, f"{what} fire falling at release")
    if fall + KICK_WINDOW > stop or fall - KICK_BEFORE < start:
        raise BenchError(f"{what} released at {fall:.4g} s, too near its window's end")
    level = value_at(times, pull, fall - KICK_BEFORE)
    if not level > 0:
        raise BenchError(f"{what} pull is not on before release ({level:.4g} A)")
    points = [(fall - KICK_BEFORE, level)]
    points += [(t, v) for t, v in zip(times, pull) if fall - KICK_BEFORE < t < fall + KICK_WINDOW]
    points.append((fall + KICK_WINDOW, value_at(times, pull, fall + KICK_WINDOW)))
    charge = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return charge - level * (KICK_BEFORE + switch_off)


def check_fire_high(times, fire, start, stop, vdd, what):
    low = min((v for t, v in zip(times, fire) if start <= t <= stop), default=None)
    if low is None:
        raise BenchError(f"no points for {what}")
    if low < vdd / 2:
        raise BenchError(f"{what}: fire fell to {low:.3g} V during the step")


def measure(wave, windows, vdd):
    """pull_tau, pull_tau_low, switch_on, switch_off and switch_kick, p side then n side, from the
    run's waveform."""
    times = wave["time"]
    current = smooth(times, wave["i(vsense)"])
    result = {"comp.pull_tau": [], "comp.pull_tau_low": [], "comp.switch_on": [], "comp.switch_off": [],
              "comp.switch_kick": []}
    for tag, sign in SIDES:
        # Vsense feeds vctrl, so its current is positive against the NMOS pull and negative
        # against the PMOS pull. The same step taken disarmed is subtracted because the input
        # pair's displacement current (about 4 uA, a tenth of the step) would otherwise add to it.
        for step, name in (("step", "comp.pull_tau"), ("tail", "comp.pull_tau_low")):
            armed_start, armed_stop = windows[f"{step}_{tag}_armed"]
            base_start, _ = windows[f"{step}_{tag}_disarmed"]
            pick = [i for i, t in enumerate(times) if armed_start - 20e-12 <= t <= armed_stop + 20e-12]
            if len(pick) < 2:
                raise BenchError(f"no points in the armed {step} of side {tag}")
            step_times = [times[i] for i in pick]
            pull = [sign * (current[i] - value_at(times, current, base_start + times[i] - armed_start))
                    for i in pick]
            check_fire_high(times, wave[f"v(fire_{tag})"], armed_start, armed_stop, vdd, f"side {tag}")
            result[name].append(step_time(step_times, pull, armed_start, armed_stop - GUARD, f"pull {tag} {step}"))

        # the input is held through the blanking pulse, so no baseline here
        pulled = [sign * value for value in current]
        start, stop = windows[f"switch_{tag}"]
        on, off = switch_times(times, pulled, wave[f"v(fire_{tag})"], wave["v(up)"], (start, stop - GUARD),
                               vdd, f"side {tag}")
        result["comp.switch_on"].append(on)
        result["comp.switch_off"].append(off)

        # vctrl moves at 1 mV/ns here, so the input pair's displacement current is negligible
        result["comp.switch_kick"].append(switch_kick(times, pulled, wave[f"v(fire_{tag})"], windows[f"release_{tag}"],
                                                      off, vdd, f"side {tag}"))
    return result


# stimulus

class Timeline:
    """Piecewise-linear sources built segment by segment, with named windows."""

    def __init__(self, start, levels):
        self.now = start
        self.points = {name: [(0.0, level), (start, level)] for name, level in levels.items()}
        self.windows = {}

    def move(self, duration, **targets):
        for name, target in targets.items():
            if self.points[name][-1][0] < self.now:
                self.points[name].append((self.now, self.points[name][-1][1]))
            self.points[name].append((self.now + duration, target))
        self.now += duration

    def hold(self, duration):
        self.now += duration

    def mark(self, name, start):
        self.windows[name] = (start, self.now)

    def pwl(self, name):
        return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in self.points[name]) + ")"


def plan(vdd, tail):
    """Disarmed steps first for the baseline, then the same steps armed, each followed by a
    blanking pulse on up for the switch delays; the second step goes to tail."""
    line = Timeline(START, {"force_diff": 0.0, "arm_src": 0.0, "inwin_src": 0.0, "up_src": 0.0})
    for state in ("disarmed", "armed"):
        if state == "armed":
            line.move(EDGE, arm_src=vdd, inwin_src=vdd)
            line.hold(0.5e-9)
        for tag, sign in SIDES:
            line.move(EDGE, force_diff=sign * HIGH)
            line.hold(HOLD)
            start = line.now
            line.move(EDGE, force_diff=sign * LOW)
            line.hold(HOLD)
            line.mark(f"step_{tag}_{state}", start)
            start = line.now
            line.move(EDGE, force_diff=sign * tail)
            line.hold(TAIL_HOLD)
            line.mark(f"tail_{tag}_{state}", start)
            if state == "armed":
                start = line.now
                line.move(RELEASE_RAMP, force_diff=0.0)
                line.hold(RELEASE_AFTER)
                line.mark(f"release_{tag}", start)
                line.move(EDGE, force_diff=sign * HIGH)
                line.hold(1e-9)
                start = line.now
                line.move(PUMP_EDGE, up_src=vdd)
                line.hold(PULSE)
                line.move(PUMP_EDGE, up_src=0.0)
                line.hold(AFTER_PULSE)
                line.mark(f"switch_{tag}", start)
            line.move(EDGE, force_diff=0.0)
            line.hold(0.5e-9)
    return line


def sources(line, vdd, codes):
    # The codes go in just after the operating point, which did not converge at ff with them in
    # place. inwin is low with arm at the operating point too: with inwin high it failed at ff
    # (node xbias.vbn).
    cards = [f"Ven en 0 {vdd:.6g}", f"Vvsel0 vsel0 0 {vdd:.6g}", "Vvsel1 vsel1 0 0",
             f"Vforce_c1 vc1 0 {VC1}", f"Vforce force vc1 {line.pwl('force_diff')}",
             f"Varm_src arm_src 0 {line.pwl('arm_src')}", f"Vup_src up_src 0 {line.pwl('up_src')}",
             f"Vinwin_src inwin_src 0 {line.pwl('inwin_src')}", "Vdn_src dn_src 0 0"]
    for side in "pn":
        code = codes[f"t{side}"]
        if not 0 <= code < 1 << TRIM_BITS or code != int(code):
            raise BenchError(f"trim code t{side} = {code} is not a {TRIM_BITS}-bit code")
        for bit in range(TRIM_BITS):
            level = (int(code) >> bit) & 1
            cards.append(f"Vt{side}{bit} t{side}{bit} 0 PWL(0 0 {CODES_AT:.3e} 0 {CODES_AT + 20e-12:.3e} {{vdd*{level}}})")
    return cards


# run

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"interrupted due to error|unable to open|undefined parameter|too (few|many) parameters|no such vector", re.I | re.M)


def simulate(folder, header, netlist, cards, tstop):
    """One ngspice run in folder; returns its CPU seconds. Fails on any error or a short analysis."""
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the path")
    for path in (header, netlist, HERE / DECK):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    setup = ["* comp pull dynamics setup", f".include {header}", f".include {netlist}", ".option chgtol=1e-16 klu"]
    setup += cards + [f".tran 1p {tstop:.6e} 0 {TMAX}"]
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    shutil.copy(HERE / DECK, folder / DECK)
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", DECK], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"ngspice exited with {os.waitstatus_to_exitcode(status)} in {folder}")
    if match := ERRORS.search(text):
        raise BenchError(f"ngspice reported '{match.group(0).strip()}' in {folder}/run.log")
    end = re.search(r"^tend = ([-+0-9.eE]+)\s*$", text, re.M)
    if end is None or float(end.group(1)) < 0.999 * tstop:
        raise BenchError(f"the analysis in {folder} stopped before {tstop:.4g} s")
    return cpu


def pull_dynamics(work, header, netlist, vdd, codes, release):
    """Pull lag and switch delays at the corner with the trim codes in use ({"tp": int, "tn": int})
    and the armed release points ({"p": V, "n": V}); returns {name: [p, n]} in seconds."""
    tail = tail_level(release["p"], release["n"])
    line = plan(vdd, tail)
    folder = Path(work) / "dynamics"
    cpu = simulate(folder, header, netlist, sources(line, vdd, codes), line.now + 0.1e-9)
    (folder / "cpu_seconds").write_text(f"{cpu:.1f}\n")
    names = ["v(fire_p)", "v(fire_n)", "v(up)", "i(vsense)"]
    found = measure(read_wave(folder / "wave.txt", names), line.windows, vdd)
    found["comp.pull_steps"] = [HIGH, LOW, tail]
    return found
