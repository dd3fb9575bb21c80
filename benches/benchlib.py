"""Pieces shared by the signoff benches."""
import math
import os
import re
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


def run(main, label, errors=()):
    """Run a bench's main; a bench failure goes to stderr and the exit code."""
    try:
        main()
    except (BenchError, *errors) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
