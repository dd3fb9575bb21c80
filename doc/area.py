#!/usr/bin/env python3
# Writes the datasheet's area table from the block netlists in analog/
# usage: doc/area.py [--check]   (--check fails when the datasheet's table is out of date)

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- area: written by doc/area.py, do not edit by hand -->"
END = "<!-- end of area -->"

# ASAP7 drawn rules and the densities taken for the passives, which the kit does not draw
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
DRAWN_LENGTH_UM = 0.020
DEVICE_EDGE_FINS = 2          # a diffusion break and well spacing above and below each device
PLACEMENT = 2.0               # routing, taps and spacing around the devices of a block
CAP_DENSITY_FF_UM2 = 2.0      # metal fringe capacitor over the device layers
RES_SHEET_OHM = 800.0         # high-resistance line, per square
RES_WIDTH_UM = 0.040
RES_PITCH_UM = 0.080          # line plus space of a meander

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^\{?([0-9.]+)(meg|[fpnumkg])?\*(rscale|cscale|wscale)\}?$", re.I)


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unparsed value '{text}' in: {line}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0), match.group(3).lower()


def field(line, key):
    match = re.search(rf"\s{key}=([0-9.]+)(n?)(?:\s|$)", line)
    if not match:
        raise ValueError(f"device line without {key}: {line}")
    return float(match.group(1)) * (1e-3 if match.group(2) else 1.0)


def block(path):
    devices = fins = device_um2 = cap_f = res_ohm = res_um2 = 0.0
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line[0] in "*.+":
            continue
        kind = line[0].upper()
        words = line.split()
        if kind == "N":
            count = field(line, "nfin")
            gates = round(field(line, "l") / DRAWN_LENGTH_UM)
            devices += 1
            fins += count
            device_um2 += (count + DEVICE_EDGE_FINS) * FIN_PITCH_UM * (gates + 1) * GATE_PITCH_UM
        elif kind == "C":
            farads, scale = value(words[3], line)
            if scale == "cscale":
                cap_f += farads
        elif kind == "R":
            ohms, _ = value(words[3], line)
            squares = ohms / RES_SHEET_OHM
            res_ohm += ohms
            res_um2 += squares * RES_WIDTH_UM * RES_PITCH_UM
    cap_um2 = cap_f * 1e15 / CAP_DENSITY_FF_UM2
    return {"devices": int(devices), "fins": int(fins), "device_um2": device_um2 * PLACEMENT,
            "cap_pf": cap_f * 1e12, "cap_um2": cap_um2, "res_kohm": res_ohm / 1e3, "res_um2": res_um2 * PLACEMENT}


def table():
    blocks = sorted(p for p in (ROOT / "analog").glob("*.sp") if p.stem != "pll_top")
    lines = ["| block | devices | fins | devices (um^2) | capacitance (pF) | capacitors (um^2) | resistance (kohm) | resistors (um^2) | area (um^2) |",
             "|---|---|---|---|---|---|---|---|---|"]
    total = {}
    for path in blocks:
        found = block(path)
        found["area"] = found["device_um2"] + found["cap_um2"] + found["res_um2"]
        for key, number in found.items():
            total[key] = total.get(key, 0) + number
        lines.append(row(path.stem, found))
    lines.append(row("**whole**", total))
    return lines


def row(name, found):
    return (f"| {name} | {found['devices']} | {found['fins']} | {found['device_um2']:.1f} | {found['cap_pf']:.3f} | "
            f"{found['cap_um2']:.1f} | {found['res_kohm']:.0f} | {found['res_um2']:.1f} | {found['area']:.0f} |")


def section():
    return [BEGIN, "",
            f"Estimated from the schematics (doc/area.py): a device takes (fins + {DEVICE_EDGE_FINS}) fin pitches of "
            f"{FIN_PITCH_UM * 1000:.0f} nm by (gates + 1) gate pitches of {GATE_PITCH_UM * 1000:.0f} nm, with gates = L / "
            f"{DRAWN_LENGTH_UM * 1000:.0f} nm, and devices and resistors take {PLACEMENT:g} times their own area for "
            f"routing, taps and spacing. The kit draws no passives, so capacitors are taken as metal fringe "
            f"capacitors at {CAP_DENSITY_FF_UM2:g} fF/um^2 over the devices' layers (counted beside them here, not over "
            f"them) and resistors as {RES_WIDTH_UM * 1000:.0f} nm lines of {RES_SHEET_OHM:g} ohm per square at an "
            f"{RES_PITCH_UM * 1000:.0f} nm pitch. Wire-load capacitors are left out. Values at tt (rscale and cscale 1).", ""] \
        + table() + ["", END]


def main():
    check = sys.argv[1:] == ["--check"]
    if sys.argv[1:] and not check:
        sys.exit("usage: doc/area.py [--check]")
    sheet = ROOT / "doc" / "datasheet.md"
    text = sheet.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("area: doc/datasheet.md has no area markers")
    head, rest = text.split(BEGIN, 1)
    new = head + "\n".join(section()) + rest.split(END, 1)[1]
    if check:
        sys.exit(0 if new == text else "area: doc/datasheet.md's area table is out of date (run doc/area.py)")
    sheet.write_text(new)


if __name__ == "__main__":
    main()
