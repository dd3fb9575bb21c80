#!/usr/bin/env python3
# The block benches at the crossings of the specification's ranges, and their table in doc/crossings.md
# usage: doc/crossings.py run [--jobs N] [--benches "cp comp"] [--conditions "ss_cold"]
#        doc/crossings.py table

import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
from wires2 import read_config, simulate  # noqa: E402

CONFIG = Path("signoff/boret.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")

# each condition is a corner with some of its settings moved to the other end of their range
CONDITIONS = {
    "ss_cold": ("ss", ["temp=-40"]),
    "ff_hot_low_supply": ("ff", ["temp=125", "vdd=0.665"]),
    "ss_passives_low": ("ss", ["rscale=0.8", "cscale=0.8"]),
    "ff_passives_high": ("ff", ["rscale=1.2", "cscale=1.2"]),
}
BENCHES = ["ring", "div", "cp", "comp", "cm", "duty", "spur"]

# The compensator was resized after these runs, so its cells at three conditions say what is known of
# the present circuit rather than the old figure.
STALE = ("Every figure below was run before junction geometry and before the compensator was resized, and "
         "none has been run again on the present design.")
PRESENT_COMP = "not measured on the present compensator"
SUPERSEDED = {
    **{(row, condition): PRESENT_COMP
       for row in ("comp_threshold_low", "comp_threshold_high", "comp_threshold_mismatch_low",
                   "comp_threshold_mismatch_high")
       for condition in ("ss_cold", "ff_hot_low_supply", "ss_passives_low")},
    ("comp_threshold_low", "ff_hot_low_supply"): "missed on the present compensator at a slow ramp (under 4 mV), 4.483 mV from the comp bench's ramps",
    ("comp_threshold_high", "ss_cold"): "missed on the present compensator (over 6 mV)",
}

# The cm bench runs its three strike decks side by side whatever BORET_JOBS says, so it runs with
# every slot to itself.
WIDE = {"cm": 3}


class CrossingError(Exception):
    pass


def subset(wanted, known, what):
    names = wanted.split() if wanted else list(known)
    if unknown := [name for name in names if name not in known]:
        raise CrossingError(f"no {what} {' '.join(unknown)}; there are {' '.join(known)}")
    return names


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    if head.returncode:
        raise CrossingError(f"git rev-parse failed: {head.stderr.strip()}")
    # the table that this script writes is left out, since a rerun of a few benches starts with it changed
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", f":!{DOC}"],
                             capture_output=True, text=True, cwd=ROOT).stdout.strip()
    return head.stdout.strip() + " with uncommitted changes" * bool(changed)


def run_one(condition, bench, revision, slots):
    taken = min(WIDE.get(bench, 1), slots.count)
    with slots.claim:
        for _ in range(taken):
            slots.acquire()
    try:
        return run_alone(condition, bench, revision)
    finally:
        for _ in range(taken):
            slots.release()


class Slots(threading.Semaphore):
    def __init__(self, count):
        super().__init__(count)
        self.count, self.claim = count, threading.Lock()


def run_alone(condition, bench, revision):
    corner, settings = CONDITIONS[condition]
    folder = OUT / condition / bench
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "run.json"
    record.unlink(missing_ok=True)
    entry = {"condition": condition, "bench": bench, "corner": corner, "settings": settings, "commit": revision}

    # the record is written first, so a run that is stopped shows as unfinished
    record.write_text(json.dumps(entry | {"status": None}, indent=1) + "\n")
    start = time.monotonic()
    environment = dict(os.environ, BORET_JOBS="1")
    status, cpu = simulate(bench, corner, settings, folder / "signoff", folder / "sim.log", environment,
                           config=CONFIG, cores=1)
    entry |= {"status": status, "cpu_s": round(cpu, 1), "wall_s": round(time.monotonic() - start, 1)}
    record.write_text(json.dumps(entry, indent=1) + "\n")
    print(f"{condition} {bench}: exit {status}, {cpu / 60:.1f} CPU minutes, {folder}", flush=True)
    return status


def run(args):
    config = read_config(CONFIG)
    names = [bench["name"] for bench in config["bench"]]
    if missing := [bench for bench in BENCHES if bench not in names]:
        raise CrossingError(f"{CONFIG} has no bench {' '.join(missing)}")
    benches = subset(args.benches, BENCHES, "bench")
    conditions = subset(args.conditions, CONDITIONS, "condition")
    revision = commit()

    # longest benches first, so the last runs to finish are short ones
    minutes = {bench["name"]: bench.get("minutes", 0) for bench in config["bench"]}
    runs = sorted(((condition, bench) for bench in benches for condition in conditions),
                  key=lambda pair: -minutes[pair[1]])
    slots = Slots(args.jobs)
    with ThreadPoolExecutor(args.jobs) as pool:
        statuses = list(pool.map(lambda pair: run_one(*pair, revision, slots), runs))
    return sum(status != 0 for status in statuses)


# ---- the table ----

def expected_rows(config, bench):
    return [row for row in config["spec"] if row.get("figure", "").startswith(bench + ".")]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"at least {row['min']:g}{unit}" if "min" in row else "", f"at most {row['max']:g}{unit}" if "max" in row else ""]
    return " and ".join(part for part in parts if part)


def read_table(path, config):
    """signoff's spec/table.md as {row name: (worst, unit, where, status)}; its Row column holds the
    row's about text, or its name where it has none."""
    names = {(row.get("about") or row["name"]): row["name"] for row in config["spec"]}
    lines = path.read_text().splitlines()
    heading = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if not lines or [cell.strip() for cell in lines[0].strip("|").split("|")] != heading:
        raise CrossingError(f"{path} does not start with signoff's table heading")
    found = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != len(heading) or cells[0] not in names:
            raise CrossingError(f"{path}, line {number}: unparsed '{line}'")
        about, _, worst, unit, where, _, _, status = cells
        found[names[about]] = (worst, unit, where, status)
    return found


HEADER_LINES = {
    "models": re.compile(r"^\.include\s+\S*7nm_(\w+)\.pm\s*$", re.M),
    "temp": re.compile(r"^\.temp\s+(\S+)\s*$", re.M),
    "vdd": re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.M),
    "rscale": re.compile(r"^\.param\s+rscale\s*=\s*(\S+)\s*$", re.M),
    "cscale": re.compile(r"^\.param\s+cscale\s*=\s*(\S+)\s*$", re.M),
    "wscale": re.compile(r"^\.param\s+wscale\s*=\s*(\S+)\s*$", re.M),
}


def wanted_settings(config, condition, bench):
    """What each header of the run must say: the corner with the condition's settings, and for the
    temperature the condition's own, else the corner's or those that the bench's rows set."""
    corner_name, settings = CONDITIONS[condition]
    corner = next(corner for corner in config["corner"] if corner["name"] == corner_name)
    wanted = {"models": corner["process"].upper(), "vdd": corner["vdd"], **corner.get("params", {})}
    moved = {name: float(value) for name, value in (setting.split("=", 1) for setting in settings)}
    wanted |= {name: value for name, value in moved.items() if name != "temp"}
    temps = {moved["temp"]} if "temp" in moved else {float(corner["temp"])}
    if "temp" not in moved:
        for row in expected_rows(config, bench):
            temp = row.get("at", {}).get("temp")
            if temp is not None:
                temps = {float(value) for value in (temp if isinstance(temp, list) else [temp])}
    return wanted, temps


def check_header(path, wanted, temps):
    """Differences between a run's header.spice and the condition, as text; empty when it matches."""
    text = path.read_text()
    found = {}
    for name, pattern in HEADER_LINES.items():
        values = pattern.findall(text)
        if len(values) != 1:
            return [f"{path} has {len(values)} lines for {name}"]
        found[name] = values[0]
    wrong = [f"models {found['models']}, not {wanted['models']}"] * (found["models"].upper() != wanted["models"])
    for name in ("vdd", "rscale", "cscale", "wscale"):
        if abs(float(found[name]) - float(wanted[name])) > 1e-9:
            wrong.append(f"{name} {found[name]}, not {wanted[name]:g}")
    if float(found["temp"]) not in temps:
        wrong.append(f"temperature {found['temp']}, not {' or '.join(f'{temp:g}' for temp in sorted(temps))}")
    return [f"{path.parent.name}: {', '.join(wrong)}"] if wrong else []


FAULT = re.compile(r"^(\S+) (.+?): (?:\d+ of \d+ runs failed: )?(.*?)(?:; see (\S+))?$")


def failure_reasons(log, bench, folder):
    """signoff's own words on a run that failed, from its printed summary and errors, with the run
    folder's part of each path left out."""
    reasons = []
    inside = [f"{ROOT}/{folder}/signoff/spec/{bench}/", f"{folder}/signoff/spec/{bench}/"]
    for line in log.read_text(errors="replace").splitlines()[1:]:
        if line.startswith("SIGNOFF ERROR:") or line.startswith("Traceback"):
            reasons.append(line.strip())
        elif line.startswith(bench + " ") and "=" not in line.split(":", 1)[-1][:40]:
            match = FAULT.match(line)
            if match:
                reasons.append(f"{match.group(2)}: {match.group(3).strip()}")
    for prefix in inside:
        reasons = [reason.replace(prefix, "") for reason in reasons]
    return reasons


def read_run(folder, config, condition, bench):
    """One run's state, rows and reasons: state is ran, failed, no run, unfinished or unreadable."""
    run = {"state": "no run", "rows": {}, "reasons": [], "commit": "", "exit": "", "cpu_s": None, "wall_s": None}
    record = folder / "run.json"
    if not record.is_file():
        return run
    try:
        entry = json.loads(record.read_text())
        run |= {"commit": entry["commit"], "exit": "" if entry["status"] is None else entry["status"], "cpu_s": entry.get("cpu_s"), "wall_s": entry.get("wall_s")}
    except (ValueError, KeyError) as error:
        return run | {"state": "unreadable", "reasons": [f"{record}: {error}"]}
    if entry["status"] is None:
        return run | {"state": "unfinished", "reasons": ["the run was stopped or is still going"]}

    log = folder / "sim.log"
    table_path = folder / "signoff" / "spec" / "table.md"
    try:
        if log.is_file() and entry["status"] != 0:
            run["reasons"] += failure_reasons(log, bench, folder)
        if not table_path.is_file():
            return run | {"state": "failed" if entry["status"] else "unreadable",
                          "reasons": run["reasons"] or [f"{table_path} is missing"]}
        run["rows"] = read_table(table_path, config)
    except (OSError, CrossingError) as error:
        return run | {"state": "unreadable", "reasons": run["reasons"] + [str(error)]}

    # a run at the wrong condition is no result at the crossing
    wanted, temps = wanted_settings(config, condition, bench)
    headers = sorted((folder / "signoff" / "spec" / bench).glob("*/header.spice"))
    wrong = [line for header in headers for line in check_header(header, wanted, temps)]
    if not headers or wrong:
        return run | {"state": "unreadable", "rows": {},
                      "reasons": wrong or [f"no header.spice under {folder / 'signoff' / 'spec' / bench}"]}
    missing = [row["name"] for row in expected_rows(config, bench) if row["name"] not in run["rows"]]
    if missing:
        run["reasons"].append(f"signoff's table has no line for {', '.join(missing)}")
    # signoff sim exits 1 on a missed row as well, which is a result and not a failure to run
    failed = missing or any(status == "not measured" for *_, status in run["rows"].values())
    return run | {"state": "failed" if failed else "ran"}


SCHEMATIC = " on the schematic"


def cell(run, row, condition):
    if run["state"] in ("no run", "unfinished", "unreadable"):
        return run["state"]
    if row["name"] not in run["rows"]:
        return "no figure"
    worst, unit, where, status = run["rows"][row["name"]]
    if not worst:
        return status
    status = status.removesuffix(SCHEMATIC)
    temperature = re.search(r"temp=(\S+)", where)
    at = f" at {float(temperature.group(1)):g} C" if temperature and "temp" not in " ".join(CONDITIONS[condition][1]) else ""
    return f"{worst} {unit}".strip() + f"{at}, {status}"


def document(config, runs, conditions, benches):
    commits = sorted({run["commit"] for run in runs.values() if run["commit"]})
    lines = [f"Written by doc/crossings.py from the runs in {OUT}/CONDITION/BENCH (make crossings), "
             f"on commit {', '.join(commits) or 'none'}.", "",
             "# Block benches at the crossings of the ranges", "",
             "The specification's corners pair slow devices with the low supply, high temperature and large "
             "passives, and fast devices with the opposite ends. Each block's shortest bench is run once more at "
             "the other combinations that the ranges allow, with signoff sim and --at on top of a corner. "
             "Each cell below gives the row's worst figure as signoff printed it, and signoff's own status for it. "
             "Every figure is from the schematics (signoff's status reads 'met on the schematic' or 'missed on the "
             "schematic'), so that part of the status is left out. " + STALE, ""]
    corners = {corner["name"]: corner for corner in config["corner"]}
    lines += ["| condition | models | vdd (V) | temperature (C) | rscale | cscale |", "|---|---|---|---|---|---|"]
    for condition in conditions:
        name, settings = CONDITIONS[condition]
        values = {"vdd": corners[name]["vdd"], "temp": corners[name]["temp"], **corners[name].get("params", {})}
        values |= {key: float(value) for key, value in (setting.split("=", 1) for setting in settings)}
        lines.append(f"| {condition} | {name} | {values['vdd']:g} | {values['temp']:g} | "
                     f"{values['rscale']:g} | {values['cscale']:g} |")
    lines += ["", "The ring and spur rows set their own temperatures (-40 and 125 C). Where the condition sets a "
              "temperature it takes their place, and elsewhere both are run and the cell names the worse one.", ""]

    lines += ["## Rows", "", "| row | bench | limit | " + " | ".join(conditions) + " |", "|---" * (3 + len(conditions)) + "|"]
    for bench in benches:
        for row in expected_rows(config, bench):
            cells = [SUPERSEDED.get((row["name"], condition)) or cell(runs[condition, bench], row, condition)
                     for condition in conditions]
            lines.append(f"| {row['name']} | {bench} | {limit_text(row)} | " + " | ".join(cells) + " |")

    lines += ["", "## Runs", "", "A run is 'ran' when signoff measured every row of its bench, met or missed, and 'failed' "
              "when the bench stopped before some row had a figure. signoff sim exits with 1 in both cases. "
              "'no run', 'unfinished' and 'unreadable' mark a run with no record, one that was stopped or is still "
              "going, and one whose table or headers could not be read or show another condition. "
              "The reason is signoff's own summary of the failed run, with paths inside the run folder shortened. "
              "Each run had one ngspice process (BORET_JOBS=1, -j 1).", "",
              "| condition | bench | commit | exit | CPU (min) | wall (min) | state | reason |",
              "|---" * 8 + "|"]
    for condition in conditions:
        for bench in benches:
            run = runs[condition, bench]
            minutes = lambda seconds: "" if seconds is None else f"{seconds / 60:.1f}"
            reason = "<br>".join(reason.replace("|", "\\|") for reason in run["reasons"])
            lines.append(f"| {condition} | {bench} | {run['commit']} | {run['exit']} | {minutes(run['cpu_s'])} | "
                         f"{minutes(run['wall_s'])} | {run['state']} | {reason} |")
    return "\n".join(lines) + "\n"


def table(out=OUT, doc=DOC):
    config = read_config(CONFIG)
    runs = {(condition, bench): read_run(out / condition / bench, config, condition, bench)
            for condition in CONDITIONS for bench in BENCHES}
    statuses = [status for run in runs.values() for worst, *_, status in run["rows"].values() if worst]
    if any(not status.endswith(SCHEMATIC) for status in statuses):
        raise CrossingError("a figure is not from the schematics, which the table's text assumes")
    doc.write_text(document(config, runs, list(CONDITIONS), BENCHES))
    short = [f"{condition} {bench}: {run['state']}" for (condition, bench), run in runs.items() if run["state"] != "ran"]
    for line in short:
        print(f"crossings: {line}", file=sys.stderr)
    print(f"{len(runs) - len(short)} of {len(runs)} runs gave every row; table in {doc}")
    return 1 if short else 0


def main():
    parser = argparse.ArgumentParser(prog="doc/crossings.py")
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("run")
    runs.add_argument("--jobs", type=int, default=2)
    runs.add_argument("--benches", default="")
    runs.add_argument("--conditions", default="")
    commands.add_parser("table")
    args = parser.parse_args()
    os.chdir(ROOT)
    try:
        if args.command == "table":
            return table()
        count = run(args)
        print(f"{count} runs exited non-zero, for a missed row or a failed run; {DOC} tells which")
        return 0
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
