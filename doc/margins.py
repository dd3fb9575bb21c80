#!/usr/bin/env python3
# Writes the datasheet's wire-load table: each row's margin with the wire loads as drawn (wscale 1)
# and doubled (wscale 2), from two signoff runs' spec/values.csv
# usage: doc/margins.py RUN1 "run1 description" RUN2 "run2 description"

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import CORNERS, records, rows  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- margins: written by doc/margins.py, do not edit by hand -->"
END = "<!-- end of margins -->"


def margin(row, value):
    """Distance to the limit, positive when met, in the row's unit."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ValueError(f"{row['name']} has no limit")
    return min(sides)


def source(row):
    bench, figure = row["figure"].split(".", 1)
    if figure.startswith("model_"):
        return "model against schematic"
    return {"model": "model", "logic": "logic bench", "flow": "routed logic"}.get(bench, "schematic")


def read(run):
    """Figures of one signoff run, or of every run folder under a study's folder."""
    single = Path(run) / "spec" / "values.csv"
    paths = [single] if single.is_file() else sorted(Path(run).glob("**/spec/values.csv"))
    if not paths:
        raise SystemExit(f"margins: no spec/values.csv in or under {run}")
    found = {}
    for path in paths:
        read_one(path, found)
    if not found:
        raise SystemExit(f"margins: {run} holds no figures")
    return found


def read_one(path, found):
    for row, where, value in records(path):
        found.setdefault(row, {}).setdefault(where.split()[0], []).append(value)


def worst_margin(row, values):
    return min(margin(row, value) for value in values) if values else None


def cell(row, first, second):
    if first is None and second is None:
        return "no figure"
    text = lambda number: "no figure" if number is None else f"{number:.3g}"
    moved = "" if first is None or second is None else f" ({second - first:+.3g})"
    return f"{text(first)} / {text(second)}{moved}"


def table(single, double):
    lines = ["| row | source | limit | tt | ss | ff |", "|---|---|---|---|---|---|"]
    for row in rows():
        if "min" not in row and "max" not in row:
            continue
        if row.get("at", {}).get("wscale") is not None:
            continue
        unit = f" {row['unit']}" if row.get("unit") else ""
        limit = " and ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row) + unit
        judged = row.get("corners", CORNERS)
        cells = [cell(row, worst_margin(row, single.get(row["name"], {}).get(corner, [])),
                      worst_margin(row, double.get(row["name"], {}).get(corner, [])))
                 if corner in judged else "" for corner in CORNERS]
        if all(text in ("", "no figure") for text in cells):
            continue
        lines.append(f"| {row['name']} | {source(row)} | {limit} | " + " | ".join(cells) + " |")
    return lines


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: doc/margins.py RUN1 'run1 description' RUN2 'run2 description'")
    single, double = read(sys.argv[1]), read(sys.argv[3])
    sheet = ROOT / "doc" / "datasheet.md"
    text = sheet.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("margins: doc/datasheet.md has no margins markers")
    body = [BEGIN, "", f"Margins to each limit (positive when met) with the wire loads as estimated, from "
            f"{sys.argv[2]}, and doubled (wscale 2), from {sys.argv[4]}, written as 'wscale 1 / wscale 2 (change)'. "
            "Each is the worst at that corner, over both temperature ends where the row has them. Rows whose "
            "figures neither run printed are left out.", ""]
    body += table(single, double) + ["", END]
    head, rest = text.split(BEGIN, 1)
    sheet.write_text(head + "\n".join(body) + rest.split(END, 1)[1])


if __name__ == "__main__":
    main()
