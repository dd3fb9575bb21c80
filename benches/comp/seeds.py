"""Compensator thresholds over mismatch seeds, trimmed at operating points and found by .dc sweeps."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import BenchError, crossings, mismatch, need, run, values  # noqa: E402

HERE = Path(__file__).resolve().parent

TRIM_BITS = 6
TOP_CODE = 2 ** TRIM_BITS - 1
THRESHOLD_CODES = 5
THRESHOLD_VC1 = (0.20, 0.45)
SEEDS = range(1, 31)
CELLS = ("comp",)

# Each trial reaches zero input by a short .dc from far below every threshold. A plain .op at zero
# input, with an amplifier a mV or two from balance, failed gmin and source stepping at tt and
# spent a minute doing so.
TRIAL_FROM = -80e-3
TRIAL_RETRY = -60e-3
TRIAL_STEPS = (1e-3, 0.2e-3, 20e-6)

# Threshold sweeps: the narrow one serves a trimmed seed, the wide one a seed whose threshold or
# start point falls outside it. A 50 uV step reads the threshold to about 10 uV.
SWEEP_NARROW = 15e-3
SWEEP_WIDE = 80e-3
SWEEP_STEPS = (50e-6, 10e-6, 2e-6)

# Near an amplifier's trip point its output moves by up to 10 mV a uV of input, and a .dc step can
# fail to converge there (seed 6 at tt, 50 uV at vc1 = 0.45 V, where 2 uV steps show no fold). An
# aborted sweep leaves a short plot, so the deck sweeps again with the next finer step.
ABORTED = re.compile(r"^Error: Transient op failed.*$|^Error: The operating point could not be simulated.*$|"
                     r"^\s*Any of the following steps may fail.*$|^doAnalyses: DC:.*$|^dc simulation\(s\) aborted$",
                     re.M)
VREF_SPREAD = 0.5e-3

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|no such vector|"
                    r"no such device|no convergence", re.I | re.M)


# trim as the sequencer runs it

def threshold_code(trip_code):
    """Code in use after the trim, held at full scale as the sequencer holds it."""
    return min(trip_code + 1 + THRESHOLD_CODES, TOP_CODE)


def search(trips):
    """Trip code from the trial decisions, MSB first. trips[bit] is True when the amplifier tripped
    with that bit's trial code (the code so far with the bit set) at zero input."""
    if sorted(trips) != list(range(TRIM_BITS)):
        raise BenchError(f"trial decisions for bits {sorted(trips)}, not 0 to {TRIM_BITS - 1}")
    code = 0
    for bit in range(TRIM_BITS - 1, -1, -1):
        if trips[bit]:
            code |= 1 << bit
    return code


def at_code_end(trip_code):
    """True where the search ran to an end of the range, or the threshold codes were cut short."""
    return trip_code == 0 or trip_code + 1 + THRESHOLD_CODES > TOP_CODE


# deck

def number(value):
    return f"{value:.9g}"


def control(vdd, codes=None, span=SWEEP_NARROW, start=None):
    """The run's control section. Without codes it first trims both amplifiers at zero input with
    vc1 at the bias's own vref, and then applies the codes found; then it sweeps vctrl - vc1 at each
    vc1 of the thresholds."""
    half = number(vdd / 2)
    lines = [".control", "set numdgt = 12", "set wr_vecnames"]
    if codes is None:
        lines += ["set code_p = 0", "set code_n = 0"]
        # Codes are kept in variables, because a vector belongs to the plot of the analysis before it.
        for bit in range(TRIM_BITS - 1, -1, -1):
            lines += [f"* bit {bit}",
                      f"alter vtp{bit} dc = {number(vdd)}",
                      f"alter vtn{bit} dc = {number(vdd)}",
                      *sweep(start or TRIAL_FROM, 0.0, TRIAL_STEPS, f"trial{bit}"),
                      "let last = length(v(trip_p)) - 1",
                      "let input = v(vctrl)[last] - v(vc1)[last]",
                      "let trial_p = v(trip_p)[last]",
                      "let trial_n = v(trip_n)[last]",
                      "let vref_bias = v(vref)[last]",
                      f'echo "trial{bit}_input = $&input"',
                      f'echo "trial{bit}_vref = $&vref_bias"',
                      f'echo "trial{bit}_p = $&trial_p"',
                      f'echo "trial{bit}_n = $&trial_n"']
            for side in "pn":
                lines += [f"if trial_{side} > {half}",
                          f"  let next = $code_{side} + {1 << bit}",
                          f'  set code_{side} = "$&next"',
                          "else",
                          f"  alter vt{side}{bit} dc = 0",
                          "end"]
        for side in "pn":
            lines += [f'echo "trip_code_{side} = $code_{side}"',
                      f"let left = $code_{side} + {1 + THRESHOLD_CODES}",
                      f"if left > {TOP_CODE}",
                      f"  let left = {TOP_CODE}",
                      "end"]
            for bit in range(TRIM_BITS - 1, -1, -1):
                lines += [f"if left >= {1 << bit}",
                          f"  alter vt{side}{bit} dc = {number(vdd)}",
                          f"  let left = left - {1 << bit}",
                          "else",
                          f"  alter vt{side}{bit} dc = 0",
                          "end"]
    else:
        for side in "pn":
            for bit in range(TRIM_BITS):
                level = vdd if (codes[side] >> bit) & 1 else 0.0
                lines.append(f"alter vt{side}{bit} dc = {number(level)}")
    for side in "pn":
        for bit in range(TRIM_BITS):
            lines += [f"let line = @vt{side}{bit}[dc]", f'echo "line_{side}{bit} = $&line"']
    if codes is None:
        lines += ["let vref_bias = v(vref)[length(v(vref)) - 1]"]
    else:
        lines += ["op", "let vref_bias = v(vref)"]
    lines += ['set vref_run = "$&vref_bias"', 'echo "vref_run = $vref_run"']
    for vc1 in THRESHOLD_VC1:
        lines += [f"let shift = {number(vc1)} - $vref_run",
                  "alter vforce_c1 dc = $&shift",
                  *sweep(-span, span, SWEEP_STEPS, f"sweep_{round(vc1 * 100):03d}"),
                  f"wrdata {sweep_file(vc1)} v(trip_p) v(trip_n) v(vc1)"]
    lines += ['echo "seed_done = 1"', ".endc"]
    return "\n".join(lines) + "\n"


def sweep(start, stop, steps, tag):
    """A .dc of vctrl - vc1 from start to stop, run again at each finer step while the last was cut
    short. Each repeat is counted in the log."""
    lines, indent = [], ""
    for count, step in enumerate(steps):
        points = round((stop - start) / step) + 1
        if count:
            lines += [f"{indent}if points < {round((stop - start) / steps[count - 1]) + 1}"]
            indent += "  "
            lines += [f'{indent}echo "{tag}_repeat{count} = 1"']
        lines += [f"{indent}destroy all",
                  f"{indent}dc vforce {number(start)} {number(stop)} {number(step if stop > start else -step)}",
                  f"{indent}let points = length(v(vc1))"]
    for count in range(len(steps) - 1, 0, -1):
        lines.append("  " * (count - 1) + "end")
    return lines


def sweep_file(vc1):
    return f"sweep_{round(vc1 * 100):03d}.txt"


def setup(header, netlist, vdd):
    # Without rshunt a trial's first point failed now and then on nodes that only off devices
    # reach (the pull's sources, the enable stack), and the sweep was aborted. 1 pS to ground moves no
    # node that sets a threshold.
    cards = ["* comp seed setup", f".include {header}", f".include {netlist}", ".option klu rshunt=1e12",
             f"Ven en 0 {number(vdd)}", f"Vvsel0 vsel0 0 {number(vdd)}", "Vvsel1 vsel1 0 0", "Vcal cal 0 0",
             "Varm_src arm_src 0 0", "Vinwin_src inwin_src 0 0", "Vup_src up_src 0 0", "Vdn_src dn_src 0 0",
             "Eforce_c1 vc1 c1_shift vref 0 1",
             "Vforce_c1 c1_shift 0 0",
             f"Vforce vctrl vc1 {number(TRIAL_FROM)}"]
    cards += [f"Vt{side}{bit} t{side}{bit} 0 0" for side in "pn" for bit in range(TRIM_BITS)]
    return "\n".join(cards) + "\n"


# reading the run

def read_sweep(path, vc1, span):
    """The sweep, trip_p and trip_n of a .dc wrdata file written with wr_vecnames, from -span to
    span with vc1 held at its value throughout."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    # wrdata repeats the scale before every vector
    header = lines[0].split()
    if header[1::2] != ["v(trip_p)", "v(trip_n)", "v(vc1)"] or len(header) != 6:
        raise BenchError(f"{path}: unexpected columns {header}")
    sweep, trip_p, trip_n = [], [], []
    for count, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 6:
            raise BenchError(f"{path}:{count}: {len(fields)} fields for 6")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{count}: unreadable line") from None
        if len(set(numbers[0::2])) != 1:
            raise BenchError(f"{path}:{count}: more than one sweep value")
        if abs(numbers[5] - vc1) > 1e-6:
            raise BenchError(f"{path}:{count}: vc1 is {numbers[5]}, not {vc1}")
        sweep.append(numbers[0])
        trip_p.append(numbers[1])
        trip_n.append(numbers[3])
    if len(sweep) < 3 or any(b <= a for a, b in zip(sweep, sweep[1:])):
        raise BenchError(f"{path}: the sweep does not rise over three points or more")
    if abs(sweep[0] + span) > 1e-9 or abs(sweep[-1] - span) > 1e-9:
        raise BenchError(f"{path}: the sweep runs from {sweep[0]} to {sweep[-1]}, not over +-{span}")
    return sweep, trip_p, trip_n


def thresholds(sweep, trip_p, trip_n, vdd):
    """Threshold of each amplifier on its own side (p above zero, n below, both positive when
    right): trip_p rises once and trip_n falls once as vctrl - vc1 rises. None where the sweep holds
    no crossing or starts or ends on the wrong side."""
    half = vdd / 2
    rises = crossings(sweep, trip_p, half, 1, sweep[0], sweep[-1])
    falls = crossings(sweep, trip_n, half, -1, sweep[0], sweep[-1])
    if crossings(sweep, trip_p, half, -1, sweep[0], sweep[-1]) or crossings(sweep, trip_n, half, 1, sweep[0], sweep[-1]):
        raise BenchError("an amplifier switches back within the sweep")
    if len(rises) > 1 or len(falls) > 1:
        raise BenchError("an amplifier switches more than once within the sweep")
    found = {}
    found["p"] = rises[0] if rises and trip_p[0] < half < trip_p[-1] else None
    found["n"] = -falls[0] if falls and trip_n[0] > half > trip_n[-1] else None
    return found


def read_run(text, vdd, trimmed):
    """Trim decisions, codes and the code lines as applied, from the run's log."""
    found = values(text)
    if found.get("seed_done") != 1:
        raise BenchError("the run stopped before its end")
    result = {"lines": {}, "repeats": sum(1 for name in found if "_repeat" in name)}
    for side in "pn":
        code = 0
        for bit in range(TRIM_BITS):
            name = f"line_{side}{bit}"
            if name not in found:
                raise BenchError(f"{name} missing from the log")
            level = found[name]
            if abs(level) > 1e-9 and abs(level - vdd) > 1e-9:
                raise BenchError(f"{name} reads {level}, neither 0 nor vdd")
            code |= (level > vdd / 2) << bit
        result["lines"][side] = code
    vref = found.get("vref_run")
    if vref is None or not 0.2 < vref < 0.45:
        raise BenchError(f"bias vref reads {vref}")
    result["vref"] = vref
    if not trimmed:
        return result
    for bit in range(TRIM_BITS):
        name = f"trial{bit}_input"
        if name not in found or abs(found[name]) > 1e-9:
            raise BenchError(f"trial {bit} did not end at zero input ({found.get(name)})")
        # a trial that found the bias in another state would show here
        name = f"trial{bit}_vref"
        if name not in found or abs(found[name] - vref) > VREF_SPREAD:
            raise BenchError(f"trial {bit} ran with vref at {found.get(name)} against {vref}")
    for side in "pn":
        trips = {}
        for bit in range(TRIM_BITS):
            level = found.get(f"trial{bit}_{side}")
            if level is None:
                raise BenchError(f"trial {bit} of amplifier {side} missing from the log")
            trips[bit] = level > vdd / 2
        code = search(trips)
        if found.get(f"trip_code_{side}") != code:
            raise BenchError(f"amplifier {side}: trip code {found.get(f'trip_code_{side}')} in the run, {code} "
                             "from its trials")
        if result["lines"][side] != threshold_code(code):
            raise BenchError(f"amplifier {side}: code {result['lines'][side]} applied after trip code {code}")
        result[f"trip_code_{side}"] = code
        result[f"trim_{side}"] = threshold_code(code)
    return result


# runs

def simulate(folder, header, netlist_text, vdd, codes, span, start):
    """One seed's run in its own folder; returns the log and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the path")
    for path in (header, HERE / "seed.sp", HERE / "core.sp"):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    (folder / "cells.spice").write_text(netlist_text)
    (folder / "setup.spice").write_text(setup(header, folder / "cells.spice", vdd))
    # The control section goes into the deck itself, since an included file loses what follows a '$'.
    (folder / "seed.sp").write_text((HERE / "seed.sp").read_text() + control(vdd, codes, span, start) + ".end\n")
    shutil.copy(HERE / "core.sp", folder / "core.sp")
    for vc1 in THRESHOLD_VC1:
        (folder / sweep_file(vc1)).unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "seed.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "cpu_seconds").write_text(f"{cpu:.1f}\n")
    text = (folder / "run.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"ngspice exited with {os.waitstatus_to_exitcode(status)} in {folder}")
    return check_log(text, folder), cpu


def check_log(text, folder):
    """The log, failing on any error but the sweeps cut short and repeated."""
    repeats = sum(1 for name in values(text) if "_repeat" in name)
    aborted = len(re.findall(r"simulation\(s\) aborted", text))
    if aborted != repeats:
        raise BenchError(f"{aborted} sweeps cut short and {repeats} repeated in {folder}/run.log")
    if match := ERRORS.search(ABORTED.sub("", text)):
        raise BenchError(f"ngspice reported '{match.group(0).strip()}' in {folder}/run.log")
    return text


def read_thresholds(folder, vdd, span):
    return {vc1: thresholds(*read_sweep(folder / sweep_file(vc1), vc1, span), vdd) for vc1 in THRESHOLD_VC1}


def complete(found):
    return all(value is not None for sides in found.values() for value in sides.values())


def measure_seed(folder, header, netlist_text, vdd, codes=None):
    """Trim (unless codes are given) and thresholds of one netlist. When the narrow run fails or
    misses a threshold, a wide run follows, with the codes found if the trim came through and with
    the trials started from another point if not."""
    folder = Path(folder)
    for name in ("narrow", "wide"):
        shutil.rmtree(folder / name, ignore_errors=True)
    outcome, found, problem = None, None, None
    try:
        text, _ = simulate(folder / "narrow", header, netlist_text, vdd, codes, SWEEP_NARROW, TRIAL_FROM)
        outcome = read_run(text, vdd, codes is None)
        found = read_thresholds(folder / "narrow", vdd, SWEEP_NARROW)
    except BenchError as error:
        problem = error
    if outcome is not None and codes is None:
        codes = {side: outcome[f"trim_{side}"] for side in "pn"}
    wide = found is None or not complete(found)
    if wide:
        try:
            text, _ = simulate(folder / "wide", header, netlist_text, vdd, codes, SWEEP_WIDE, TRIAL_RETRY)
            again = read_run(text, vdd, codes is None)
            found = read_thresholds(folder / "wide", vdd, SWEEP_WIDE)
        except BenchError as error:
            raise BenchError(f"{error}, after the narrow run's {problem or 'missing threshold'}") from None
        outcome = again if outcome is None else dict(outcome, lines=again["lines"],
                                                      repeats=outcome["repeats"] + again["repeats"])
        if not complete(found):
            raise BenchError(f"a threshold lies beyond {SWEEP_WIDE * 1e3:.0f} mV in {folder}/wide")
    if codes is not None and outcome["lines"] != codes:
        raise BenchError(f"codes {outcome['lines']} applied for {codes} in {folder}")
    cpu = sum(float((folder / name / "cpu_seconds").read_text()) for name in ("narrow", "wide")
              if (folder / name / "cpu_seconds").is_file())
    return dict(outcome, thresholds=found, wide=wide, cpu=cpu)


def seed_netlist(netlist_text, seed, cells=CELLS):
    """The netlist as given for seed 0, which stands for the nominal devices."""
    return netlist_text if seed == 0 else mismatch(netlist_text, seed, cells)


def run_seeds(work, header, netlist, vdd, seeds=SEEDS, jobs=1, cells=CELLS):
    """Every seed's trims and thresholds, side by side up to jobs runs; {seed: result}."""
    if jobs < 1:
        raise BenchError("no ngspice process allowed")
    if not Path(netlist).is_file():
        raise BenchError(f"{netlist} is missing")
    text = Path(netlist).read_text()
    work = Path(work)

    def one(seed):
        return seed, measure_seed(work / f"seed{seed:02d}", header, seed_netlist(text, seed, cells), vdd)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, seeds))


def entries(results):
    """(threshold, seed, amplifier, vc1) for every threshold measured."""
    found = []
    for seed, result in results.items():
        for vc1, sides in result["thresholds"].items():
            for side, value in sides.items():
                if value is None:
                    raise BenchError(f"seed {seed}: no threshold of amplifier {side} at vc1 = {vc1}")
                found.append((value, seed, side, vc1))
    if not found:
        raise BenchError("no seeds")
    return found


def summary(results):
    """Figures over the seeds: the smallest and largest threshold of either amplifier at either end
    of the window and the seed of each, each amplifier's range and spread, and the seeds whose trim
    reached a code end. Such a seed is judged by its thresholds like any other, since they are
    measured with the codes in use."""
    found = entries(results)
    low, high = min(found), max(found)
    figures = {"thr_mc_min_mv": low[0] * 1e3, "thr_mc_max_mv": high[0] * 1e3,
               "thr_mc_worst_seed_low": low[1], "thr_mc_worst_seed_high": high[1]}
    for side in "pn":
        mine = [value for value, _, amplifier, _ in found if amplifier == side]
        mean = sum(mine) / len(mine)
        spread = (sum((value - mean) ** 2 for value in mine) / max(len(mine) - 1, 1)) ** 0.5
        figures[f"thr_mc_{side}_min_mv"] = min(mine) * 1e3
        figures[f"thr_mc_{side}_max_mv"] = max(mine) * 1e3
        figures[f"thr_mc_{side}_sd_mv"] = spread * 1e3
    codes = [result[f"trip_code_{side}"] for result in results.values() for side in "pn"]
    figures["thr_mc_trip_code_min"] = min(codes)
    figures["thr_mc_trip_code_max"] = max(codes)
    figures["thr_mc_code_end_seeds"] = sum(
        1 for result in results.values() if at_code_end(result["trip_code_p"]) or at_code_end(result["trip_code_n"]))
    figures["thr_mc_wide_sweeps"] = sum(1 for result in results.values() if result["wide"])
    figures["thr_mc_repeated_sweeps"] = sum(result.get("repeats", 0) for result in results.values())
    figures["thr_mc_seeds"] = len(results)
    figures["thr_mc_cpu_s"] = sum(result["cpu"] for result in results.values())
    return figures


def table(results):
    """One row a seed, for the run folder."""
    rows = ["| seed | trip p | trip n | code p | code n | p 0.20 V | p 0.45 V | n 0.20 V | n 0.45 V | CPU s |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for seed in sorted(results):
        result = results[seed]
        cells = [result["trip_code_p"], result["trip_code_n"], result["trim_p"], result["trim_n"]]
        cells += [f"{result['thresholds'][vc1][side] * 1e3:.3f}" for side in "pn" for vc1 in THRESHOLD_VC1]
        cells.append(f"{result['cpu']:.1f}")
        rows.append(f"| {seed} | " + " | ".join(str(cell) for cell in cells) + " |")
    return "\n".join(rows) + "\n"


def main():
    """Seeds outside the bench, for instance with the bias block mismatched as well:
    seeds.py OUT CELL [CELL ...], with the corner's SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD."""
    if len(sys.argv) < 3:
        raise BenchError("usage: seeds.py OUT CELL [CELL ...]")
    out = Path(sys.argv[1])
    results = run_seeds(out, need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), float(need("SIGNOFF_VDD")),
                        jobs=int(os.environ.get("BORET_JOBS", "2")), cells=tuple(sys.argv[2:]))
    (out / "table.md").write_text(table(results))
    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    run(main, "comp seeds")
