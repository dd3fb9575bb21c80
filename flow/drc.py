#!/usr/bin/env python3
"""The flow's KLayout DRC deck on the routed GDS, as PARTS decks side by side.

usage: flow/drc.py WORK

The platform's deck runs in deep mode, which keeps to one thread: about 12 minutes on the logic.
Its rule checks are single statements at the deck's top level, each ending in .output(...), and none
feeds another, so each part keeps every other line of the deck (inputs, derived layers, helpers, the
grid section) and every PARTS-th rule check; together the parts run every rule check once. Each part
is a copy of the deck written in WORK/drc, outside the repository, and writes its own report database
and count (the lines holding <value>, as the flow's own drc target counts them) in the flow's reports
folder. The flow bench reads every part."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PARTS = 6                      # on the routed logic alone: 4.4 minutes (18.8 CPU), 5.6 with four, 12.7 whole; about 1 GB each
DECK = "platforms/asap7/drc/asap7.lydrc"
GDS = "results/asap7/boret_ctrl/base/6_final.gds"
REPORTS = "reports/asap7/boret_ctrl/base"
LOGS = "logs/asap7/boret_ctrl/base"

OPENS = re.compile(r"^\s*(if|unless|def|class|while|begin)\b|\bdo\s*(\|[^|]*\|)?\s*$")
ENDS = re.compile(r"^\s*end\b")
ASSIGNS = re.compile(r"^\s*(\w+|\([\w\s,]+\))\s*=(?!=)")


class DeckError(Exception):
    pass


def walk(text):
    """(index, code, top) for each line of the deck: its code (blank for a comment line) and whether it
    stands at the deck's top level. An end without a block, or a block left open, fails."""
    depth, walked = 0, []
    for index, line in enumerate(text.split("\n")):
        code = "" if line.lstrip().startswith("#") else line
        walked.append((index, code, depth == 0))
        if ENDS.match(code):
            depth -= 1
            if depth < 0:
                raise DeckError(f"an end without a block at line {index + 1}")
        elif OPENS.search(code):
            depth += 1
    if depth:
        raise DeckError(f"{depth} block(s) left open at the deck's end")
    return walked


def rule_lines(text):
    """Indices of the deck's rule checks: top-level statements that output a result and assign nothing."""
    return [index for index, (kind, _, _) in enumerate(shape(text)[1]) if kind == "rule"]


IDENTIFIER = re.compile(r"[A-Za-z_]\w*")


def names(code):
    """Identifiers that a line of the deck names, outside its strings and comments."""
    return set(IDENTIFIER.findall(re.sub(r'"[^"]*"', '""', code.split(" #", 1)[0])))


def shape(text):
    """Each line of the deck as (kind, defines, uses): kind is "rule" for a rule check, "assign" for a
    top-level assignment to a layer (a constant stays in every part), "forget" for a top-level release
    of a layer, and "keep" for every other line."""
    shaped = []
    for _, code, top in walk(text):
        assigned = ASSIGNS.match(code)
        forget = re.fullmatch(r"\s*(\w+)\.forget\s*", code)
        if top and ".output(" in code and not assigned:
            shaped.append(("rule", set(), names(code)))
        elif top and assigned and not assigned[1][0].isupper():
            shaped.append(("assign", names(assigned[1]), names(code[assigned.end():])))
        elif top and forget:
            shaped.append(("forget", set(), {forget[1]}))
        else:
            shaped.append(("keep", set(), names(code)))
    return text.split("\n"), shaped


def split(macro, parts):
    """The deck macro's text as `parts` macros. The rule checks are dealt out in turn, and each part keeps
    the assignments that its rule checks and the deck's other lines need, with their releases; the rest
    of the deck stays in every part."""
    match = re.search(r"(<text>)(.*)(</text>)", macro, re.S)
    if not match:
        raise DeckError("the deck has no <text> section")
    lines, shaped = shape(match[2])
    rules = [index for index, (kind, _, _) in enumerate(shaped) if kind == "rule"]
    if len(rules) < parts:
        raise DeckError(f"the deck has {len(rules)} rule checks, fewer than {parts} parts")
    owner = {line: k % parts for k, line in enumerate(rules)}
    decks = []
    for part in range(parts):
        needed = set()
        for index, (kind, _, uses) in enumerate(shaped):
            if kind == "keep" or owner.get(index) == part:
                needed |= uses
        kept = set()
        for index in reversed(range(len(shaped))):
            kind, defines, uses = shaped[index]
            if kind == "assign" and defines & needed:
                needed |= uses
                kept.add(index)
        for index, (kind, _, uses) in enumerate(shaped):
            if kind == "keep" or owner.get(index) == part or (kind == "forget" and uses & needed):
                kept.add(index)
        text = "\n".join(line for index, line in enumerate(lines) if index in kept)
        decks.append(macro[:match.start(2)] + text + macro[match.end(2):])
    return decks, len(rules)


def values(database_text):
    return sum("<value>" in line for line in database_text.split("\n"))


def part_files(work, part):
    reports = Path(work) / REPORTS
    return reports / f"6_drc_part{part}.lyrdb", reports / f"6_drc_part{part}_count.rpt"


def run_part(work, part, deck):
    database, count = part_files(work, part)
    log = Path(work) / LOGS / f"6_drc_part{part}.log"
    command = ["klayout", "-zz", "-rd", f"in_gds={Path(work) / GDS}", "-rd", f"report_file={database}", "-r", str(deck)]
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if status.returncode or not database.is_file():
        raise DeckError(f"DRC part {part} failed (exit {status.returncode}), see {log}")
    count.write_text(f"{values(database.read_text(errors='replace'))}\n")


def main(argv):
    if len(argv) != 2:
        raise DeckError(__doc__)
    work = Path(argv[1]).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / DECK).is_file():
        raise DeckError(f"FLOW_HOME holds no {DECK}")
    if not (work / GDS).is_file():
        raise DeckError(f"no routed GDS at {work / GDS}")
    decks, rules = split((flow_home / DECK).read_text(), PARTS)
    folder = work / "drc"
    folder.mkdir(exist_ok=True)
    (work / REPORTS).mkdir(parents=True, exist_ok=True)
    (work / LOGS).mkdir(parents=True, exist_ok=True)
    paths = []
    for part, text in enumerate(decks):
        path = folder / f"part{part}.lydrc"
        path.write_text(text)
        paths.append(path)
        for stale in part_files(work, part):
            stale.unlink(missing_ok=True)
    print(f"drc: {rules} rule checks in {PARTS} parts")
    with ThreadPoolExecutor(PARTS) as pool:
        for future in [pool.submit(run_part, work, part, path) for part, path in enumerate(paths)]:
            future.result()
    total = sum(int(part_files(work, part)[1].read_text()) for part in range(PARTS))
    print(f"drc: {total} items")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except DeckError as error:
        print(f"flow drc: {error}", file=sys.stderr)
        sys.exit(1)
