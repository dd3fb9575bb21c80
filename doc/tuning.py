#!/usr/bin/env python3
# Tuning curves from a ring bench run, as tables for plots/tuning.gp
# usage: doc/tuning.py RUN_FOLDER OUT_FOLDER   (RUN_FOLDER holds spec/ring/CORNER_temp_T/bands.txt)

import math
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
TEMPS = ("-40", "125")
WINDOW = (0.20, 0.45)
SWEPT = 5          # a band with this many points in the window was swept, not just taken at both ends


def read_bands(path):
    """{code: [(vctrl, GHz)]} of one bands.txt, inside the control window, sorted by vctrl."""
    if not path.is_file():
        sys.exit(f"tuning: {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:3] != ["code", "vctrl_v", "frequency_hz"]:
        sys.exit(f"tuning: {path} does not start with the ring bench's header")
    bands = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            code, vctrl, frequency = int(fields[0]), float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            sys.exit(f"tuning: {path}:{number}: unparsed line '{line.strip()}'")
        if not math.isfinite(frequency) or frequency <= 0:
            sys.exit(f"tuning: {path}:{number}: frequency {fields[2]}")
        if WINDOW[0] - 1e-9 <= vctrl <= WINDOW[1] + 1e-9:
            bands.setdefault(code, []).append((round(vctrl, 6), frequency / 1e9))
    if not bands:
        sys.exit(f"tuning: {path} has no band inside the control window")
    return {code: sorted(points) for code, points in bands.items()}


def read(run):
    """{(corner, temp): bands} for every corner at both temperature ends."""
    folder = Path(run) / "spec" / "ring"
    return {(corner, temp): read_bands(folder / f"{corner}_temp_{temp}" / "bands.txt")
            for corner in CORNERS for temp in TEMPS}


def common(curves):
    """Bands measured at both ends of the window at every corner and temperature."""
    shared = None
    for bands in curves.values():
        measured = {code for code, points in bands.items() if len(points) >= 2}
        shared = measured if shared is None else shared & measured
    if not shared:
        sys.exit("tuning: no band is measured at every corner")
    return sorted(shared)


def write(curves, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    spread = common(curves)
    for (corner, temp), bands in curves.items():
        swept = sorted(code for code, points in bands.items() if len(points) >= SWEPT and code not in spread)
        blocks = []
        for code in spread + swept:
            blocks.append("\n".join([f"# band {code}"] + [f"{v:.3f} {f:.5f}" for v, f in bands[code]]))
        (out / f"tuning_{corner}_{temp}.txt").write_text("\n\n\n".join(blocks) + "\n")
    (out / "bands.gp").write_text(f"spread = {len(spread)}\nlabels = \"{' '.join(map(str, spread))}\"\n")
    return spread


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: doc/tuning.py RUN_FOLDER OUT_FOLDER")
    spread = write(read(sys.argv[1]), sys.argv[2])
    print("tuning: bands " + " ".join(str(code) for code in spread))


if __name__ == "__main__":
    main()
