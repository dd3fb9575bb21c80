#!/usr/bin/env python3
# Wire-load study: every bench of the configuration at every corner with wscale = 2, and one table of their figures

import csv
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path(os.environ.get("WIRES2_CONFIG", "signoff/boret.toml"))
OUT = Path(os.environ.get("WIRES2_OUT", "build/wires2"))
JOBS = int(os.environ.get("JOBS", "4"))
AT = "wscale=2"


class StudyError(Exception):
    pass


def read_config(path):
    """Benches, corners and rows of a configuration and the files it includes."""
    found = {"bench": [], "corner": [], "spec": []}
    pending = [path]
    while pending:
        part = pending.pop()
        if not part.is_file():
            raise StudyError(f"{part} is missing")
        data = tomllib.loads(part.read_text())
        includes = data.get("include", [])
        pending += [Path(name) for name in ([includes] if isinstance(includes, str) else includes)]
        for key in found:
            found[key] += data.get(key, [])
    if not found["bench"] or not found["corner"]:
        raise StudyError(f"{path} and its includes name no bench or no corner")
    return found


def chosen(names, variable):
    """The names, or those listed in an environment variable (for a short trial run)."""
    wanted = os.environ.get(variable, "").split()
    if unknown := [name for name in wanted if name not in names]:
        raise StudyError(f"{variable} names {' '.join(unknown)}, which the configuration does not hold")
    return [name for name in names if not wanted or name in wanted]


def simulate(bench, corner, settings, folder, log, environment, config=CONFIG, cores=None):
    """One signoff sim into its own folder, with the log beside it because signoff empties the folder.
    Returns the exit status and the CPU seconds of signoff and everything it waited for."""
    command = ["signoff", "sim", str(config), bench, "--out", str(folder)]
    command += [word for setting in settings for word in ("--at", setting)]
    if corner:
        command += ["--corner", corner]
    if cores:
        command += ["-j", str(cores)]
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
        _, code, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(code)
    return process.returncode, usage.ru_utime + usage.ru_stime


def study_run(bench, corner):
    folder = OUT / bench / (corner or "all")
    log = OUT / "logs" / f"{bench}_{corner or 'all'}.log"
    # the loop bench runs every figure here, not the strike rows alone that CI runs at wscale = 2
    environment = dict(os.environ, BORET_WIRES2="all")
    status, _ = simulate(bench, corner, [AT], folder, log, environment)
    return bench, corner, folder, log, status


def figure_rows(config):
    return {row["name"]: row["figure"] for row in config["spec"] if "figure" in row}


def collect(results, figures):
    """(bench, corner, figure, value) from each run's values.csv; the corner keeps any condition
    other than the wire load, such as the temperature of the ring and spur rows."""
    table, missing = {}, []
    for bench, corner, folder, log, status in results:
        path = folder / "spec" / "values.csv"
        if not path.is_file():
            missing.append(f"{bench} {corner or ''}: no values.csv (exit {status}, {log})")
            continue
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
        if not rows:
            missing.append(f"{bench} {corner or ''}: no values in {path} (exit {status}, {log})")
        for row in rows:
            figure = figures.get(row["row"])
            if figure is None:
                raise StudyError(f"{path}: row {row['row']} is not in the configuration")
            where = " ".join(word for word in row["where"].split() if not word.startswith("wscale="))
            name = figure.split(".", 1)[1] if figure.startswith(bench + ".") else figure
            table[(bench, where, name)] = row["value"]
    return table, missing


def main():
    config = read_config(CONFIG)
    corners = chosen([corner["name"] for corner in config["corner"]], "WIRES2_CORNERS")
    benches = chosen([bench["name"] for bench in config["bench"]], "WIRES2_BENCHES")
    free = {bench["name"] for bench in config["bench"] if "no_corners" in bench}
    runs = [(bench, None) for bench in benches if bench in free]
    runs += [(bench, corner) for bench in benches if bench not in free for corner in corners]
    (OUT / "logs").mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda run: study_run(*run), runs))
    for bench, corner, folder, log, status in results:
        print(f"{bench} {corner or '(no corners)'}: exit {status}, {folder}")

    table, missing = collect(results, figure_rows(config))
    path = OUT / "values.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "corner", "figure", "value"])
        writer.writerows([*key, value] for key, value in sorted(table.items()))
    print(f"{len(table)} figures in {path}")
    # a run whose rows miss their limits still gives its figures; a run that gave none fails the study
    for line in missing:
        print(f"failed: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"wire-load study: {error}", file=sys.stderr)
        sys.exit(1)
