#!/usr/bin/env python3
"""Flow bench: the logic through the ORFS flow, then its own timing at the slow and fast libraries."""
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import drc  # noqa: E402  the DRC deck's parts and their report files
# The platform's own lists, so the bench's libraries never follow the flow's configuration
LIBRARIES = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
RESULTS = "results/asap7/boret_ctrl/base"
REPORTS = "reports/asap7/boret_ctrl/base"
LOGS = "logs/asap7/boret_ctrl/base"


class BenchError(Exception):
    pass


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
PATH_LINE = re.compile(r"^flow_path (\w+) (max|min) (\w+_to_\w+) (\w+) " + NUMBER + r" (\S+)$")
WORST_LINE = re.compile(r"^flow_worst (\w+) (max|min) " + NUMBER + r"$")
ELECTRICAL_LINE = re.compile(r"^flow_electrical (\w+) (max_slew|max_capacitance|max_fanout) (\d+)$")
UNCONSTRAINED_LINE = re.compile(r"^flow_unconstrained_count (\w+) (\d+)$")
DESIGN_LINE = re.compile(r"^flow_design (\w+) (\d+) " + NUMBER + " " + NUMBER + r"$")


def parse_sta(text, library):
    """Figures of one library's timing run, slacks in ps as the kit's Liberty gives them."""
    lines = [line.strip() for line in text.splitlines()]
    flow_lines = [line for line in lines if line.startswith("flow_")]
    if f"flow_sta_done {library}" not in flow_lines:
        raise BenchError(f"timing run at {library} did not finish")

    paths = {"max": [], "min": []}
    worst = {}
    electrical = {}
    result = {}
    for line in flow_lines:
        if match := PATH_LINE.match(line):
            if match[1] != library:
                raise BenchError(f"path of library {match[1]} in the {library} run")
            if match[3] in (pair for pair, _, _, _ in paths[match[2]]):
                raise BenchError(f"{match[3]} twice in the {library} run")
            paths[match[2]].append((match[3], match[4], float(match[5]), match[6]))
        elif match := WORST_LINE.match(line):
            worst[match[2]] = float(match[3])
        elif match := ELECTRICAL_LINE.match(line):
            electrical[match[2]] = int(match[3])
        elif match := UNCONSTRAINED_LINE.match(line):
            result["unconstrained"] = int(match[2])
        elif match := DESIGN_LINE.match(line):
            result["cells"] = int(match[2])
            result["cell_area_um2"] = float(match[3])
            result["core_area_um2"] = float(match[4])
        elif line.startswith(("flow_sta_done", "flow_unconstrained ")):
            continue
        else:
            raise BenchError(f"unparsed line in the {library} timing run: {line}")

    for min_max in ("max", "min"):
        if not paths[min_max]:
            raise BenchError(f"no {min_max} paths at {library}")
        if min_max not in worst:
            raise BenchError(f"no worst {min_max} slack at {library}")
        # the worst path of the groups must be the tool's own worst slack
        lowest = min(slack for _, _, slack, _ in paths[min_max])
        if abs(lowest - worst[min_max]) > 0.01:
            raise BenchError(f"worst {min_max} slack at {library} is {worst[min_max]} but its groups give {lowest}")
    missing = {"max_slew", "max_capacitance", "max_fanout"} - set(electrical)
    missing |= {"unconstrained", "cells"} - set(result)
    if missing:
        raise BenchError(f"no {', '.join(sorted(missing))} in the {library} timing run")

    result["setup_ps"] = worst["max"]
    result["hold_ps"] = worst["min"]
    result["paths"] = paths
    result["electrical"] = electrical
    return result


DRT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")


def parse_router(text):
    """Violations left by the detailed router, its last count in the route log."""
    counts = [int(match[1]) for match in map(DRT_LINE.search, text.splitlines()) if match]
    if not counts:
        raise BenchError("no violation count in the detailed route log")
    if "Elapsed time" not in text:
        raise BenchError("the detailed route log has no end")
    return counts[-1]


def parse_klayout(count_text, database_text):
    """Violations of the flow's KLayout DRC deck, from its count and its report database."""
    if not re.fullmatch(r"\d+\n?", count_text):
        raise BenchError(f"garbled DRC count: {count_text!r}")
    try:
        database = ElementTree.fromstring(database_text)
    except ElementTree.ParseError as error:
        raise BenchError(f"garbled DRC report: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None:
        raise BenchError("the DRC report is no KLayout report database")
    items = database.find("items")
    found = 0 if items is None else len(items.findall("item"))
    if found != int(count_text):
        raise BenchError(f"the DRC count says {int(count_text)} but the report holds {found} items")
    return found


def klayout_total(work):
    """The DRC deck's items over its parts (flow/drc.py); a missing part fails."""
    return sum(parse_klayout(read(count), read(database))
               for database, count in (drc.part_files(work, part) for part in range(drc.PARTS)))


def read(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text(errors="replace")


def library_files(work, name):
    command = ["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}", f"print-{name}"]
    output = subprocess.run(command, cwd=work, capture_output=True, text=True)
    match = re.search(rf"^{name}\s*[:=]\s*(.+)$", output.stdout, re.M)
    if output.returncode or not match:
        raise BenchError(f"the flow gave no {name}: {output.stderr.strip()}")
    files = match[1].split()
    for path in files:
        if not Path(path).is_file():
            raise BenchError(f"{name} names a missing file {path}")
    return files


def time_library(work, library):
    environment = dict(os.environ, FLOW_RESULTS=str(work / RESULTS), FLOW_LIBRARY=library,
                       FLOW_LIB_FILES=" ".join(library_files(work, LIBRARIES[library])))
    log = work / f"sta_{library}.log"
    with open(log, "w") as handle:
        status = subprocess.run([*FLOW_NICE, "openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "benches/flow/sta.tcl")],
                                cwd=work, env=environment, stdout=handle, stderr=subprocess.STDOUT, timeout=900)
    if status.returncode:
        raise BenchError(f"openroad stopped at {library} (exit {status.returncode}), see {log}")
    return parse_sta(read(log), library)


def figures_of(router, klayout, timing):
    """The bench's figures from the route counts and each library's timing."""
    figures = {
        "setup_slack_ns": min(t["setup_ps"] for t in timing.values()) / 1000,
        "hold_slack_ns": min(t["hold_ps"] for t in timing.values()) / 1000,
        "route_violations": router + klayout,
        "electrical_violations": sum(sum(t["electrical"].values()) for t in timing.values()),
        "router_violations": router,
        "klayout_drc_violations": klayout,
    }
    for library, result in timing.items():
        figures[f"setup_slack_{library}_ns"] = result["setup_ps"] / 1000
        figures[f"hold_slack_{library}_ns"] = result["hold_ps"] / 1000
        for min_max, check in (("max", "setup"), ("min", "hold")):
            for group, _, slack, _ in result["paths"][min_max]:
                figures[f"{check}_slack_{library}_{group}_ns"] = slack / 1000
        for kind, count in result["electrical"].items():
            figures[f"{kind}_violations_{library}"] = count
        figures[f"unconstrained_endpoints_{library}"] = result["unconstrained"]
    slow = timing["slow"]
    figures["cells"] = slow["cells"]
    figures["cell_area_um2"] = slow["cell_area_um2"]
    figures["core_area_um2"] = slow["core_area_um2"]
    return figures


# signoff starts every command with OMP_NUM_THREADS=1. The detailed route is the longest step of the
# flow before its DRC deck, and the flow's fault sets the length of CI's faults stage, so it gets
# eight threads (at most the machine's count, flow/run.sh). Until this was found, flow/run.sh took
# OMP_NUM_THREADS's count and routed on one thread: 14 of the flow bench's 35 minutes in the spec
# stage of the clean-clone CI run of fbf00f1.
FLOW_CORES = "8"
# The flow is one chain of steps, and in CI it starts once most benches hold a slot, so it runs above
# the other benches, as the loop bench's chain does, where the runner may raise a priority (root, as
# CI runs); elsewhere nice warns and leaves the priority as it is.
FLOW_NICE = ["nice", "-n", "-5"]


def flow(work, target, log):
    with open(work / log, "w") as handle:
        status = subprocess.run([*FLOW_NICE, "bash", str(ROOT / "flow/run.sh"), str(work), target], cwd=ROOT,
                                env=dict(os.environ, NUM_CORES=FLOW_CORES), stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3600)
    if status.returncode:
        raise BenchError(f"the flow's {target} failed (exit {status.returncode}), see {work / log}")


def main():
    if "FLOW_HOME" not in os.environ:
        raise BenchError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow/bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # RTL to GDS, then the DRC deck beside the timing runs, which read the routed database alone
    start = time.time()
    flow(work, "finish", "log")
    with ThreadPoolExecutor(1 + len(LIBRARIES)) as pool:
        drc = pool.submit(flow, work, "drc", "drc.log")
        timing = {library: pool.submit(time_library, work, library) for library in LIBRARIES}
        drc.result()
        timing = {library: future.result() for library, future in timing.items()}
    flow_wall = time.time() - start

    router = parse_router(read(work / LOGS / "5_2_route.log"))
    klayout = klayout_total(work)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = figures_of(router, klayout, timing)
    figures["wall_s"] = flow_wall
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
