"""Pieces shared by the signoff benches."""
import math
import os
import random
import re
import subprocess
import sys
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


def ngspice(folder, deck, tstop=None, errors=NGSPICE_ERRORS):
    """Copy the deck at path deck into folder and run it there in batch mode with its log in run.log.
    Returns the log and the run's CPU seconds. With tstop, the log's tend must reach it."""
    folder, deck = Path(folder), Path(deck)
    (folder / deck.name).write_text(deck.read_text())
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise BenchError("ngspice is not on the path") from None
        # wait4 rather than wait, because it gives this run's own CPU time
        _, status, usage = os.wait4(process.pid, 0)
    code = process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited with {code} in {folder}")
    if match := errors.search(text):
        raise BenchError(f"ngspice reported '{match.group(0).strip()}' in {folder}/run.log")
    if tstop is not None:
        end = values(text).get("tend")
        if end is None or end < 0.999 * tstop:
            raise BenchError(f"the analysis in {folder} ended at {end} before {tstop:.4g}")
    return text, usage.ru_utime + usage.ru_stime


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


def run(main, label, errors=()):
    """Run a bench's main; a bench failure goes to stderr and the exit code."""
    try:
        main()
    except (BenchError, *errors) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
