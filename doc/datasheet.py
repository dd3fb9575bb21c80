#!/usr/bin/env python3
# Writes the datasheet's rows and open items from a signoff run's spec/values.csv
# usage: doc/datasheet.py RUN_FOLDER "run description"   (RUN_FOLDER holds spec/values.csv)

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from margins import margin, source  # noqa: E402
from results import CORNERS, limit_text, own_rows, pending_items, records, spec_rows, worst  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- rows: written by doc/datasheet.py, do not edit by hand -->"
END = "<!-- end of rows -->"

# where each bench's runs and attempts are told
SECTIONS = {
    "loop": "Loop bench",
    "cm": "Compensator strike bench (cm)",
    "ring": "Ring",
    "cp": "Pump and vref",
    "comp": "Compensator",
    "div": "Dividers, PFD and lock window",
    "duty": "Duty cycle",
    "spur": "Reference spur",
    "model": "Model bench",
    "logic": "Logic bench",
}


def bench(row):
    return row["figure"].split(".", 1)[0]


def origin(row):
    if bench(row) == "model" and "noise" in row.get("about", "").lower():
        return "model, noise estimate"
    return source(row)


def section(row, headings):
    name = "Compensator mismatch" if "_mc_" in row["figure"] else SECTIONS.get(bench(row))
    return f"doc/runs.md, {name}" if name in headings else "doc/runs.md"


def condition(where):
    """The part of a figure's place after its corner, as the tables write it ('temp=-40' is -40 C)."""
    parts = []
    for item in where.split()[1:]:
        key, _, value = item.partition("=")
        parts.append(f"{value} C" if key == "temp" else f"{key} {value}")
    return ", ".join(parts)


def gather(found):
    """{row: {corner: [(value, condition)]}} from (row, where, value) records."""
    table = {}
    for name, where, value in found:
        table.setdefault(name, {}).setdefault(where.split()[0], []).append((value, condition(where)))
    return table


def worst_at(row, figures):
    """The worst (value, condition) of one corner's figures."""
    value = worst(row, [number for number, _ in figures])
    return next(figure for figure in figures if figure[0] == value)


def figure_text(row, figures):
    if not figures:
        return ""
    value, where = worst_at(row, figures)
    return f"{value:.4g}" + (f" ({where})" if len(figures) > 1 or where and "wscale" in where else "")


def margin_text(row, table):
    """The least margin and every corner (with its condition) that has it."""
    unit = {"": "", "dBc": " dB"}.get(row.get("unit", ""), f" {row.get('unit')}")
    found = []
    for corner in CORNERS:
        if table.get(corner):
            value, where = worst_at(row, table[corner])
            found.append((margin(row, value), ", ".join(part for part in (corner, where) if part)))
    if not found:
        return ""
    least = min(number for number, _ in found)
    places = "; ".join(place for number, place in found if number == least)
    return f"{least:+.3g}{unit} ({places})"


def status(row, table, waiting, headings):
    judged = [margin(row, worst_at(row, figures)[0]) >= 0 for figures in table.values() if figures]
    stretch = " (stretch)" if row.get("stretch") else ""
    if not judged:
        return ("pending, no figure" if row["name"] in waiting else "no figure") + stretch
    if all(judged):
        return ("met" if row["name"] not in waiting else "met here, pending") + stretch
    where = section(row, headings)
    return ("unmet, see below" if row["name"] in waiting else f"unmet ({where})") + stretch


def rows_table(selected, found, waiting, headings):
    lines = ["| row | limit | tt | ss | ff | least margin | source | bench | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in selected:
        table = found.get(row["name"], {})
        cells = [figure_text(row, table.get(corner, [])) for corner in CORNERS]
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {margin_text(row, table)} | {origin(row)} | {bench(row)} | "
                     f"{status(row, table, waiting, headings)} |")
    return lines


def open_items(selected, found, items, headings):
    """The pending rows with their figures here and their recorded reasons, then the other open items."""
    by_name = {row["name"]: row for row in selected}
    row_lines, other_lines = [], []
    for key, reason in items:
        name = key.split(":", 2)[2] if key.startswith("boret:spec:") else None
        if name is None:
            other_lines.append(f"- **{key}**: {reason}")
            continue
        if name not in by_name:
            sys.exit(f"datasheet: signoff/pending names {name}, which is no row")
        row = by_name[name]
        table = found.get(name, {})
        figures = ", ".join(f"{corner} {figure_text(row, table[corner])}" for corner in CORNERS if table.get(corner))
        here = f"here {figures}" if figures else "no figure here"
        row_lines.append(f"- **{name}** ({limit_text(row)}, {here}; {section(row, headings)}): {reason}")
    return row_lines, other_lines


def body(run, description):
    found = gather(records(Path(run) / "spec" / "values.csv"))
    items = pending_items()
    waiting = {key.split(":", 2)[2] for key, _ in items if key.startswith("boret:spec:")}
    headings = {line.lstrip("#").strip() for line in (ROOT / "doc" / "runs.md").read_text().splitlines()
                if line.startswith("#")}
    spec, own = spec_rows(), own_rows()
    known = {row["name"] for row in spec + own}
    stray = sorted(set(found) - known)
    if stray:
        sys.exit(f"datasheet: the run has figures of rows that the TOML files do not name: {', '.join(stray)}")

    lines = [BEGIN, "",
             f"Figures from {description}. Each cell is the worst figure at that corner, with the "
             "temperature end or condition that gave it where a row has more than one. A figure of bench B "
             "at corner C is printed in that run's spec/B/C/command.log (spec/B/C_temp_T/ at temperature "
             "T). The least margin is the distance to the limit at the worst corner, positive when met. "
             "An empty cell was not measured.", "",
             "### Rows of the specification", ""]
    lines += rows_table(spec, found, waiting, headings)
    lines += ["", "### The project's own rows", ""]
    lines += rows_table(own, found, waiting, headings)
    row_lines, other_lines = open_items(spec + own, found, items, headings)
    lines += ["", "### Rows not met", "",
              "Each row below stands in signoff/pending with the reason recorded there, the attempts so far "
              "and their figures. The runs behind them are in doc/runs.md.", ""]
    lines += row_lines or ["None."]
    lines += ["", "### Other open items", ""]
    lines += other_lines or ["None."]
    return lines + ["", END]


def write(sheet, lines):
    text = sheet.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"datasheet: {sheet} has no rows markers")
    head, rest = text.split(BEGIN, 1)
    sheet.write_text(head + "\n".join(lines) + rest.split(END, 1)[1])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: doc/datasheet.py RUN_FOLDER 'run description'")
    if not re.search(r"\S", sys.argv[2]):
        sys.exit("datasheet: the run description is empty")
    write(ROOT / "doc" / "datasheet.md", body(sys.argv[1], sys.argv[2]))


if __name__ == "__main__":
    main()
