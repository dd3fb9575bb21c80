"""Pieces shared by the signoff benches."""
import math
import os
import random
import re
import subprocess
import sys
import threading
from pathlib import Path


class BenchError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ngspice's echo and .meas lines; a .meas line may carry its 'at=' after the number
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M | re.I)


def values(text):
    found = {}
    for name, number in FIGURE.findall(text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            pass
    return found


# Failures that ngspice reports in its log, since a run can end with exit code 0 after them
NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                            r"unable to open|undefined parameter|too (few|many) parameters|ic on non-existent node|"
                            r"failed!", re.I | re.M)


# Failures of the numerics alone, which a rerun with other solver options can clear. A deck that
# fails for any other reason (a missing file, an unknown subcircuit) is never run again.
NUMERICAL = re.compile(r"timestep too small|initial timepoint|singular matrix|gmin stepping failed|"
                       r"source stepping failed|transient op failed|trouble with node|iteration limit|"
                       r"no convergence|ended at", re.I)
NOT_NUMERICAL = re.compile(r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                           r"unknown subckt", re.I)

# Retry list, tried in this order, one at a time on top of the run's own setup. Each entry changes the
# solver's options only and never the circuit.
RETRIES = ("rshunt", "gmin", "solver", "gear", "step")

_retried = 0
_retried_lock = threading.Lock()


def retried_runs():
    """Reruns made by ngspice() in this process so far."""
    return _retried


def retry_setup(setup, deck_text, name):
    """The setup text with the named retry applied, or None where it does not apply to this run."""
    if name == "rshunt":
        return setup + ".option rshunt=1e12\n"
    if name == "gmin":
        return setup + ".option gmin=1e-15\n"
    if name == "solver":
        # the other matrix solver: Sparse 1.3 where KLU was asked for, else KLU
        klu = re.search(r"^\s*\.options?\b[^\n]*\bklu\b", setup + "\n" + deck_text, re.I | re.M)
        return setup + (".option sparse\n" if klu else ".option klu\n")
    if name == "gear":
        # a start from zero whose trapezoidal steps ring on a stiff node (the bias core at 70 ps)
        return setup + ".option method=gear\n"
    if name == "step":
        tran = re.compile(r"^(\s*\.tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.I | re.M)
        match = tran.search(setup)
        if match is None or match.group(2).lower() == "uic":
            return None
        try:
            tmax = float(re.sub(r"([0-9.])([a-z]+)$", lambda m: m.group(1) + UNITS[m.group(2).lower()],
                                match.group(2)))
        except (KeyError, ValueError):
            raise BenchError(f"unreadable maximum step '{match.group(2)}' in a .tran line") from None
        if tmax <= 0:
            return None
        return setup[:match.start()] + f"{match.group(1)}{tmax / 10:.4g}{match.group(3)}" + setup[match.end():]
    raise BenchError(f"unknown retry {name}")


UNITS = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "s": ""}


def numerical(failure, text):
    """Whether a failed run's message and log point at the numerics alone."""
    if NOT_NUMERICAL.search(text):
        return False
    return bool(NUMERICAL.search(failure) or NUMERICAL.search(text))


def ngspice_once(folder, deck_name, tstop, errors, expect=None):
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise BenchError("ngspice is not on the path") from None
        # wait4 rather than wait, because it gives this run's own CPU time
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    code = process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text(errors="replace")
    if match := errors.search(text):
        return text, cpu, f"ngspice reported '{match.group(0).strip()}' in {folder}/run.log"
    if code != 0:
        return text, cpu, f"ngspice exited with {code} in {folder}"
    if tstop is not None:
        end = values(text).get("tend")
        if end is None or end < 0.999 * tstop:
            return text, cpu, f"the analysis in {folder} ended at {end} before {tstop:.4g}"
    if expect is not None and not re.search(expect, text, re.M):
        return text, cpu, f"no line '{expect}' in {folder}/run.log"
    return text, cpu, None


def ngspice(folder, deck, tstop=None, errors=NGSPICE_ERRORS, retries=RETRIES, expect=None):
    """Copy the deck at path deck into folder and run it there in batch mode with its log in run.log.
    Returns the log and the CPU seconds of every try. With tstop, the log's tend must reach it, and
    with expect (a regular expression) the log must hold a line that matches it.

    A run that fails on its numerics is run again with each entry of retries in turn added to the
    folder's setup.spice, which the deck includes. Every rerun is counted (retried_runs) and told on
    stderr, and each failed try keeps its log as run.logN and its setup as setup.spiceN."""
    global _retried
    folder, deck = Path(folder), Path(deck)
    deck_text = deck.read_text()
    (folder / deck.name).write_text(deck_text)
    setup_path = folder / "setup.spice"
    setup = setup_path.read_text() if setup_path.is_file() else None
    if setup is not None and not setup.endswith("\n"):
        setup += "\n"
    pending = list(retries) if setup is not None else []
    total, tries = 0.0, 0
    while True:
        text, cpu, failure = ngspice_once(folder, deck.name, tstop, errors, expect)
        total += cpu
        tries += 1
        if failure is None:
            return text, total
        if not numerical(failure, text):
            raise BenchError(failure + (f" (after {tries - 1} reruns)" if tries > 1 else ""))
        rerun = None
        while pending and rerun is None:
            name = pending.pop(0)
            rerun = retry_setup(setup, deck_text, name)
        if rerun is None:
            raise BenchError(failure + (f" (after {tries - 1} reruns)" if tries > 1 else ""))
        (folder / "run.log").rename(folder / f"run.log{tries}")
        (folder / f"setup.spice{tries}").write_text(setup_path.read_text())
        setup_path.write_text(rerun)
        with _retried_lock:
            _retried += 1
        # the note names no ngspice message, because signoff takes such a line in a bench's output as its failure
        print(f"{folder}: try {tries} stopped on its numerics (log kept as run.log{tries}), "
              f"run again with the {name} retry", file=sys.stderr)


def read_wave(path, names=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) < 2 or header[0] != "time":
        raise BenchError(f"no vector names in {path}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} fields for {len(header)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable line") from None
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise BenchError(f"{path} holds fewer than two points")
    missing = [name for name in names if name not in columns]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return columns


def crossings(times, values, level, direction, start, stop):
    """Times where values cross level in the given direction (+1 rising, -1 falling) within
    [start, stop], linearly interpolated."""
    found = []
    for i in range(1, len(times)):
        t0, t1 = times[i - 1], times[i]
        if t1 < start or t0 > stop:
            continue
        v0, v1 = values[i - 1] - level, values[i] - level
        if (direction > 0 and v0 < 0 <= v1) or (direction < 0 and v0 > 0 >= v1):
            t = t0 + (t1 - t0) * v0 / (v0 - v1)
            if start <= t <= stop:
                found.append(t)
    return found


def first_crossing(times, values, level, direction, start, stop, what):
    found = crossings(times, values, level, direction, start, stop)
    if not found:
        raise BenchError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} "
                         f"for {what} between {start:.4g} and {stop:.4g} s")
    return found[0]


def value_at(times, values, t):
    """Linear interpolation of values at time t, which must lie inside the record."""
    if not times or not times[0] <= t <= times[-1]:
        raise BenchError(f"time {t:.4g} s is outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    t0, t1 = times[low], times[high]
    if t1 == t0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (t - t0) / (t1 - t0)


def read_state(path, skip=()):
    """Node voltages at the last point of an ASCII raw file, without device-internal nodes (name#...),
    which .ic cannot reach and the operating point that follows sets, and without the nodes in skip."""
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        variables = [lines[first + k].split() for k in range(count)]
        if any(len(fields) < 3 for fields in variables):
            raise ValueError("a variable without its type")
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ASCII raw file ({error})")
    if len(numbers) < count + 1 or len(numbers) % (count + 1):
        raise BenchError(f"{path}: {len(numbers)} numbers do not make whole points of {count} variables")
    state = {}
    for (_, name, kind, *_), number in zip(variables, numbers[-count:]):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind != "voltage" or "#" in node or node.lower() in skip:
            continue
        try:
            state[node] = float(number)
        except ValueError:
            raise BenchError(f"{path}: unparsed value '{number}' for {name}")
        if not math.isfinite(state[node]):
            raise BenchError(f"{path}: {name} is {number}")
    if not state:
        raise BenchError(f"{path} holds no node voltages")
    return state


# The specification's mismatch: each device's threshold offset is drawn from N(0, sigma) with
# sigma = 30 mV / sqrt(nfin * m), given as the BSIM-CMG instance parameter delvtrand.
MISMATCH_SIGMA_V = 0.030
DEVICE = re.compile(r"^(N\S+)\s", re.I)


def _instance_number(line, key, default=None):
    match = re.search(rf"\s{key}\s*=\s*([0-9.]+)(?:\s|$)", line, re.I)
    if not match:
        if default is None:
            raise BenchError(f"device line without {key}: {line.strip()}")
        return default
    return float(match.group(1))


def mismatch(netlist, seed, cells):
    """The netlist with every device of the named subcircuits given its own threshold offset.

    Each offset is drawn from a generator seeded by the seed, the cell and the device's name, so a
    seed is reproducible and a device's draw does not move when another device is added. Every cell
    is meant to be instantiated once in the bench; a cell that is missing or holds no device fails."""
    if not isinstance(seed, int) or seed < 1:
        raise BenchError(f"mismatch seed {seed!r} is not a positive integer")
    wanted = {cell.lower() for cell in cells}
    if not wanted:
        raise BenchError("mismatch: no cells named")
    out, cell, counts = [], None, {}
    lines = netlist.split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1].lower() if len(words) > 1 else None
            if cell in wanted:
                counts[cell] = 0
        elif head == ".ends":
            cell = None
        elif cell in wanted and DEVICE.match(line):
            if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
                raise BenchError(f"mismatch: continued device line in {cell}: {line.strip()}")
            if re.search(r"\sdelvtrand\s*=", line, re.I):
                raise BenchError(f"mismatch: {cell} already sets delvtrand: {line.strip()}")
            fins = _instance_number(line, "nfin") * _instance_number(line, "m", 1.0)
            name = DEVICE.match(line).group(1).lower()
            sigma = MISMATCH_SIGMA_V / math.sqrt(fins)
            offset = random.Random(f"{seed}:{cell}:{name}").normalvariate(0.0, sigma)
            body, dollar, comment = line.partition("$")
            line = f"{body.rstrip()} delvtrand={offset:.6e}" + (f" {dollar}{comment}" if dollar else "")
            counts[cell] += 1
        out.append(line)
    missing = sorted(wanted - set(counts))
    empty = sorted(name for name, count in counts.items() if count == 0)
    if missing or empty:
        raise BenchError(f"mismatch: cells missing {missing} or without devices {empty}")
    return "\n".join(out)


def command_line(arguments):
    """python3 benches/benchlib.py FOLDER DECK [--tstop SECONDS] [--errors REGEX] [--expect REGEX] runs
    the deck as ngspice() does, for the shell benches, and prints how many reruns it took."""
    import argparse
    parser = argparse.ArgumentParser(prog="benchlib.py")
    parser.add_argument("folder")
    parser.add_argument("deck")
    parser.add_argument("--tstop", type=float)
    parser.add_argument("--errors")
    parser.add_argument("--expect")
    options = parser.parse_args(arguments)
    if not Path(options.folder).is_dir() or not Path(options.deck).is_file():
        raise BenchError(f"no folder {options.folder} or no deck {options.deck}")
    errors = re.compile(options.errors, re.I | re.M) if options.errors else NGSPICE_ERRORS
    ngspice(options.folder, options.deck, options.tstop, errors, expect=options.expect)
    print(retried_runs())


def run(main, label, errors=()):
    """Run a bench's main; a bench failure goes to stderr and the exit code."""
    try:
        main()
    except (BenchError, *errors) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(lambda: command_line(sys.argv[1:]), "ngspice runner")
