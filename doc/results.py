#!/usr/bin/env python3
# Writes the README's results table from a signoff run's spec/values.csv
# usage: doc/results.py RUN_FOLDER "run description"   (RUN_FOLDER holds spec/values.csv)

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss", "ff"]
BEGIN = "<!-- results: written by doc/results.py, do not edit by hand -->"
END = "<!-- end of results -->"


def spec_rows():
    return tomllib.loads((ROOT / "signoff" / "boret.limits.toml").read_text())["spec"]


def own_rows():
    return tomllib.loads((ROOT / "signoff" / "boret.toml").read_text()).get("spec", [])


def rows():
    return spec_rows() + own_rows()


def pending_items(path=None):
    """Every entry of signoff/pending as (key, reason), in file order. A row's key is boret:spec:NAME."""
    items = []
    text = Path(path or ROOT / "signoff" / "pending").read_text()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not match:
            sys.exit(f"results: signoff/pending line {number} has no reason: '{line.strip()}'")
        items.append((match.group(1), match.group(2).strip()))
    return items


def pending(path=None):
    return {key.split(":", 2)[2] for key, _ in pending_items(path) if key.startswith("boret:spec:")}


def records(path):
    """(row, where, value) of every figure in a signoff run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"results: {path} is missing")
    found = []
    with open(path) as file:
        reader = csv.DictReader(file)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            sys.exit(f"results: {path} lacks the row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                sys.exit(f"results: unparsed value '{record['value']}' of {record['row']} in {path}")
            if not record["where"] or not record["row"]:
                sys.exit(f"results: a figure in {path} has no row or corner")
            found.append((record["row"], record["where"], value))
    return found


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']}{unit}")
    return ", ".join(parts)


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, values):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    return max(values, key=lambda value: abs(value - (row["min"] + row["max"]) / 2))


def table(run):
    found = {}
    for row, where, value in records(Path(run) / "spec" / "values.csv"):
        found.setdefault(row, {}).setdefault(where.split()[0], []).append(value)
    waiting = pending()
    lines = ["| row | limit | tt | ss | ff | status |", "|---|---|---|---|---|---|"]
    for row in rows():
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells = []
        judged = []
        for corner in CORNERS:
            values = found.get(row["name"], {}).get(corner)
            if values:
                value = worst(row, values)
                judged.append(met(row, value))
                cells.append(f"{value:.4g}")
            else:
                cells.append("")
        if not judged:
            status = "pending, no figure" if row["name"] in waiting else "no figure"
        elif all(judged):
            status = "met" if row["name"] not in waiting else "met where measured, pending"
        else:
            status = "unmet, pending" if row["name"] in waiting else "unmet"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: doc/results.py RUN_FOLDER 'run description'")
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results: README.md has no results markers")
    body = [BEGIN, "", f"Figures from {sys.argv[2]}. Each cell is the worst figure at that corner "
            "(over both temperature ends where the row has them). An empty cell was not measured.", ""]
    body += table(sys.argv[1]) + ["", END]
    head, rest = text.split(BEGIN, 1)
    readme.write_text(head + "\n".join(body) + rest.split(END, 1)[1])


if __name__ == "__main__":
    main()
