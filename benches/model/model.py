#!/usr/bin/env python3
"""Model bench: block parameters at the corner, then the loop model's figures."""
import fcntl
import hashlib
import importlib.util
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import BenchError, need, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "bin" / "boret_model"
BLOCKS = [("ring", "ring"), ("cp", "cp"), ("comp", "comp"), ("div", "div"), ("noise", "noise")]
PREFIXES = {"ring": ("ring.",), "cp": ("cp.",), "comp": ("comp.",), "div": ("div.", "pfd.", "lockwin."),
            "noise": ("noise.",)}
REF_PERIOD = 4e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def header_params(header):
    """The .param values of the corner's header (vdd, rscale, cscale, wscale)."""
    found = {}
    for line in Path(header).read_text().splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", line):
                found[name.lower()] = spice_number(value)
    for name in ("vdd", "rscale", "cscale"):
        if name not in found:
            raise BenchError(f"{header}: no .param {name}")
    return found


def lpf_values(netlist, rscale, cscale):
    """R1, C1 and C2 of the lpf subcircuit, scaled to the corner."""
    text = Path(netlist).read_text()
    block = re.search(r"^\.subckt\s+lpf\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise BenchError(f"{netlist}: no lpf subcircuit")
    found = {}
    for line in block.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper() in ("R1", "C1", "C2"):
            value = re.fullmatch(r"\{\s*([^*\s]+)\s*\*\s*(rscale|cscale)\s*\}", fields[3], re.I)
            if not value:
                raise BenchError(f"lpf: cannot read '{line.strip()}'")
            scale = rscale if value.group(2).lower() == "rscale" else cscale
            found[fields[0].upper()] = spice_number(value.group(1)) * scale
    if set(found) != {"R1", "C1", "C2"}:
        raise BenchError(f"lpf: found {sorted(found)} of R1, C1 and C2")
    return {"lpf.r1": found["R1"], "lpf.c1": found["C1"], "lpf.c2": found["C2"]}


def load_block(bench, module):
    path = ROOT / "benches" / bench / f"{module}.py"
    if not path.is_file():
        raise BenchError(f"{path.relative_to(ROOT)} is missing")
    spec = importlib.util.spec_from_file_location(f"boret_{module}_bench", path)
    loaded = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(path.parent))
    try:
        spec.loader.exec_module(loaded)
    finally:
        sys.path.remove(str(path.parent))
    if not hasattr(loaded, "model_parameters"):
        raise BenchError(f"{path.relative_to(ROOT)} has no model_parameters")
    return loaded


# A block's parameters at a corner are measured once a run: the model bench and the loop bench ask
# for the same ones at tt, ss and ff. Each set is kept under a key of everything its runs read (the
# corner's header, the netlist without its comments, vdd, the block bench's files, benchlib, the
# analog and behavioural views and the built loopmeas), so a changed input never reads an old set,
# and a bench that asks while another measures the same set waits for it.
CACHE = ROOT / "build" / "block_parameters"


def cache_key(bench, header, netlist, vdd):
    key = hashlib.sha256()
    netlist_text = "\n".join(line for line in Path(netlist).read_text().splitlines() if not line.startswith("*"))
    for part in (bench, Path(header).read_text(), netlist_text, repr(float(vdd))):
        key.update(part.encode() + b"\0")
    inputs = sorted((ROOT / "benches" / bench).glob("*.py")) + sorted((ROOT / "benches" / bench).glob("*.sp"))
    inputs += [ROOT / "benches" / "benchlib.py"] + sorted((ROOT / "analog").glob("*")) + sorted((ROOT / "behav").glob("*"))
    # the noise block measures with the built loopmeas, so a rebuilt one is a new input too
    inputs.append(ROOT / "build" / "bin" / "loopmeas")
    for path in inputs:
        if path.is_file():
            key.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    return key.hexdigest()[:24]


def shared_parameters(module, bench, work, header, netlist, vdd, jobs):
    """module.model_parameters at this corner, from the run's cache where another bench measured it."""
    folder = CACHE / f"{bench}_{cache_key(bench, header, netlist, vdd)}"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / "parameters.json"
        if done.is_file():
            source = (folder / "measured_in").read_text().strip()
            print(f"model: {bench} parameters as measured in {source}", file=sys.stderr)
            return json.loads(done.read_text())
        found = module.model_parameters(work, header, netlist, vdd, jobs)
        try:
            text = json.dumps(found)
        except TypeError as error:
            raise BenchError(f"{bench} parameters cannot be kept: {error}") from error
        (folder / "measured_in").write_text(f"{Path(work).resolve()}\n")
        (folder / "parameters.tmp").write_text(text)
        (folder / "parameters.tmp").rename(done)
        # every caller reads the kept form, so lists come back as lists whoever measured them
        return json.loads(text)


def block_parameters(work, header, netlist, vdd, jobs, known=None):
    """Each block's model parameters at the corner, the blocks side by side; a block in 'known' was
    measured by the caller."""
    known = known or {}
    # modules load one at a time, because loading moves sys.path
    modules = {bench: load_block(bench, module) for bench, module in BLOCKS if bench not in known}

    def measure(bench):
        try:
            return shared_parameters(modules[bench], bench, work / bench, header, netlist, vdd, jobs)
        except BenchError:
            raise
        except Exception as error:
            raise BenchError(f"{bench} block parameters failed: {error}") from error

    with ThreadPoolExecutor(len(modules) or 1) as pool:
        measured = dict(zip(modules, pool.map(measure, modules)))
    values = {}
    for bench, _ in BLOCKS:
        found = known[bench] if bench in known else measured[bench]
        if not isinstance(found, dict) or not found:
            raise BenchError(f"{bench} block parameters returned nothing")
        for name, value in found.items():
            if not name.startswith(PREFIXES[bench]):
                raise BenchError(f"{bench} returned {name}, outside its own names")
            values[name] = value
    return values


def write_params(path, values):
    lines = []
    for name in sorted(values):
        items = values[name] if isinstance(values[name], (list, tuple)) else [values[name]]
        numbers = [float(item) for item in items]
        if not numbers or any(number != number or abs(number) == float("inf") for number in numbers):
            raise BenchError(f"{name} has no finite value")
        lines.append(f"{name} = " + " ".join(repr(number) for number in numbers))
    path.write_text("\n".join(lines) + "\n")


def run_model(params):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is missing (build it with the model make rule)")
    table = Path(params).parent / "phase_noise.txt"
    table.unlink(missing_ok=True)
    done = subprocess.run([str(MODEL), "figures", str(params)], capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise BenchError(f"boret_model printed an unparsed line: '{line}'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"boret_model printed '{line}'") from error
    if done.returncode != 0:
        raise BenchError(f"boret_model figures exited with {done.returncode}")
    for name in ("step_fires", "step_relock_us", "cold_start_us", "pm_min_deg", "strike_ratio", "jitter_ps",
                 "jitter_ring_ps", "jitter_cp_ps", "jitter_r1_ps", "static_offset_ps", "noise_window_misses",
                 "noise_arm_drops", "noise_error_rms_ps", "window_margin"):
        if name not in figures:
            raise BenchError(f"boret_model printed no {name}")
    if not table.is_file():
        raise BenchError("boret_model wrote no phase_noise.txt")
    sys.stderr.write("model: jitter_*, noise_*, window_* and phase_noise.txt are estimates from simulated "
                     "sensitivities and device noise\n")
    return figures


def main():
    arguments = sys.argv[1:]
    if arguments[:1] == ["--params"] and len(arguments) == 2:
        params = Path(arguments[1])
        if not params.is_file():
            raise BenchError(f"{params} is missing")
    elif arguments:
        raise BenchError("usage: model.py [--params FILE]")
    else:
        work = Path(need("SIGNOFF_DIR")).resolve() / "model"
        work.mkdir(parents=True, exist_ok=True)
        header = str(Path(need("SIGNOFF_HEADER")).resolve())
        netlist = str(Path(need("SIGNOFF_NETLIST")).resolve())
        corner = header_params(header)
        jobs = int(os.environ.get("BORET_JOBS", "2"))
        values = block_parameters(work, header, netlist, corner["vdd"], jobs)
        values.update(lpf_values(netlist, corner["rscale"], corner["cscale"]))
        values["ref.period"] = REF_PERIOD
        params = work / "params.txt"
        write_params(params, values)

    figures = run_model(params)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    fit = [line for line in params.read_text().splitlines() if line.startswith("ring.fit_err_pct")]
    if len(fit) != 1:
        raise BenchError("params has no ring.fit_err_pct")
    print(f"ring_fit_err_pct = {float(fit[0].split('=')[1]):.6g}")


if __name__ == "__main__":
    run(main, "model", (OSError, subprocess.SubprocessError))
