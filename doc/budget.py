#!/usr/bin/env python3
"""CI's budget by bench and corner, as a Markdown table for doc/runs.md, from a signoff run folder.

usage: doc/budget.py RUN START
RUN is a signoff run folder (build/signoff/boret of a CI run) and START the epoch second at which
.ci/run started. For each command folder of the spec and faults stages: start and wall in minutes
from the first and last file it wrote, the CPU that the bench printed (cpu_total_s, cpu_s or
cpu_seconds in its command.log) and the sum of the cpu_seconds files of its ngspice runs."""

import re
import sys
from pathlib import Path

PRINTED = re.compile(r"^(cpu_total_s|cpu_s|cpu_seconds)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def command_folders(run):
    """(stage, bench, corner, folder) for every command folder of the run's two stages."""
    found = []
    spec = run / "spec"
    if not spec.is_dir():
        raise SystemExit(f"budget: {spec} is missing")
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for corner in sorted(p for p in bench.iterdir() if p.is_dir()):
            found.append(("spec", bench.name, corner.name, corner))
    faults = run / "faults"
    for fault in sorted(p for p in faults.iterdir() if p.is_dir()) if faults.is_dir() else []:
        found.append(("faults", fault.name, "all", fault))
    if not found:
        raise SystemExit(f"budget: no command folders under {run}")
    return found


def row(folder, start):
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    if not times:
        raise SystemExit(f"budget: {folder} holds no files")
    log = folder / "command.log"
    printed = "not printed"
    if log.is_file():
        values = {name: float(number) for name, number in PRINTED.findall(log.read_text(errors="replace"))}
        for name in ("cpu_total_s", "cpu_s", "cpu_seconds"):
            if name in values:
                printed = f"{values[name] / 60:.1f}"
                break
    ngspice = sum(float(p.read_text()) for p in folder.rglob("cpu_seconds"))
    return (min(times) - start) / 60, (max(times) - min(times)) / 60, printed, ngspice / 60


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    run, start = Path(argv[1]), float(argv[2])
    rows = [(stage, bench, corner, *row(folder, start)) for stage, bench, corner, folder in command_folders(run)]
    print("| stage | bench | corner | start (min) | wall (min) | CPU printed (min) | CPU of the ngspice runs (min) |")
    print("|---|---|---|---|---|---|---|")
    for stage, bench, corner, begin, wall, printed, ngspice in rows:
        print(f"| {stage} | {bench} | {corner} | {begin:.1f} | {wall:.1f} | {printed} | {ngspice:.1f} |")


if __name__ == "__main__":
    main(sys.argv)
