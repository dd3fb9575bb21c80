#!/usr/bin/env python3
# Known-answer tests of the document generators' reading and judging

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
import results  # noqa: E402
import tuning  # noqa: E402
from margins import margin  # noqa: E402

failures = []


def check(name, condition):
    if not condition:
        failures.append(name)


def exits(function, *arguments):
    try:
        function(*arguments)
    except SystemExit:
        return True
    return False


MAX_ROW = {"name": "lock", "figure": "loop.lock_cycles", "max": 40, "unit": "cycles"}
MIN_ROW = {"name": "phase_margin", "figure": "model.pm_min_deg", "min": 45, "unit": "deg"}
NOISE_ROW = {"name": "window_floor", "figure": "model.window_margin", "min": 5,
             "about": "W over the rms phase error (model, estimate from simulated sensitivities and device noise)"}

# worst and margin, values in both orders
check("worst of a max row", results.worst(MAX_ROW, [22, 28]) == 28 and results.worst(MAX_ROW, [28, 22]) == 28)
check("worst of a min row", results.worst(MIN_ROW, [50.4, 55.7]) == 50.4 and results.worst(MIN_ROW, [55.7, 50.4]) == 50.4)
check("margin of a max row", margin(MAX_ROW, 22) == 18 and margin(MAX_ROW, 44) == -4)
check("margin of a min row", abs(margin(MIN_ROW, 50.5) - 5.5) < 1e-9 and margin(MIN_ROW, 40) == -5)

# the worst temperature end is named, whichever comes first
both = [(1.99, "-40 C"), (1.72, "125 C")]
check("worst end named", datasheet.figure_text(MAX_ROW, both) == "1.99 (-40 C)")
check("worst end named, swapped", datasheet.figure_text(MAX_ROW, both[::-1]) == "1.99 (-40 C)")
check("single figure bare", datasheet.figure_text(MAX_ROW, [(22.0, "")]) == "22")
check("condition", datasheet.condition("ff temp=-40") == "-40 C" and datasheet.condition("ff wscale=2") == "wscale 2")
table = {"tt": [(22.0, "")], "ss": [(28.0, "")], "ff": [(25.0, "")]}
check("least margin at ss", datasheet.margin_text(MAX_ROW, table) == "+12 cycles (ss)")
check("least margin shared", datasheet.margin_text(MAX_ROW, {"tt": [(28.0, "")], "ff": [(28.0, "")]}) == "+12 cycles (tt; ff)")
check("least margin at its end", datasheet.margin_text(MAX_ROW, {"ss": both, "tt": [(1.0, "")]}) == "+38 cycles (ss, -40 C)")
check("met", datasheet.status(MAX_ROW, table, set(), set()) == "met")
table["ff"] = [(41.0, "")]
check("unmet and pending", datasheet.status(MAX_ROW, table, {"lock"}, set()) == "unmet, see below")
check("unmet, not pending", datasheet.status(MAX_ROW, table, set(), {"Loop bench"}) == "unmet (doc/runs.md, Loop bench)")
check("no figure", datasheet.status(MAX_ROW, {}, {"lock"}, set()) == "pending, no figure")
check("noise rows are estimates", datasheet.origin(NOISE_ROW) == "model, noise estimate")
check("model rows", datasheet.origin(MIN_ROW) == "model" and datasheet.origin(MAX_ROW) == "schematic")

with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)

    # figures read from values.csv, garbled or missing input stops
    good = folder / "good.csv"
    good.write_text("row,where,value,unit,netlist\nlock,tt,22.0,cycles,schematic\nrange_low,ss temp=125,1.05,GHz,schematic\n")
    check("records", results.records(good) == [("lock", "tt", 22.0), ("range_low", "ss temp=125", 1.05)])
    garbled = folder / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nlock,tt,twenty,cycles,schematic\n")
    check("garbled value stops", exits(results.records, garbled))
    columns = folder / "columns.csv"
    columns.write_text("row,value\nlock,22\n")
    check("missing column stops", exits(results.records, columns))
    check("missing file stops", exits(results.records, folder / "none.csv"))

    # pending entries, and a line without its reason stops
    pending = folder / "pending"
    pending.write_text("# comment\nboret:spec:lock_sign   1 cycle at ff\n\ndcc_range   a fifth bit\n")
    check("pending items", results.pending_items(pending) == [("boret:spec:lock_sign", "1 cycle at ff"),
                                                               ("dcc_range", "a fifth bit")])
    check("pending rows", results.pending(pending) == {"lock_sign"})
    bare = folder / "bare"
    bare.write_text("boret:spec:lock_sign\n")
    check("pending without reason stops", exits(results.pending_items, bare))

    # a sheet without markers stops
    sheet = folder / "sheet.md"
    sheet.write_text("# sheet\n")
    check("missing markers stop", exits(datasheet.write, sheet, ["x"]))

    # tuning curves: bands in the window, every corner and end required
    ring = folder / "spec" / "ring"
    for corner in ("tt", "ss", "ff"):
        for temp in ("-40", "125"):
            place = ring / f"{corner}_temp_{temp}"
            place.mkdir(parents=True)
            lines = ["code vctrl_v frequency_hz ring_power_w"]
            for code, low, high in ((0, 1.7e9, 2.0e9), (127, 9.7e9, 10.7e9)):
                lines += [f"{code} 0.200 {low:e} 2.5e-03", f"{code} 0.450 {high:e} 2.9e-03"]
            lines.append("121 0.700 9.35e+09 3.0e-03")
            (place / "bands.txt").write_text("\n".join(lines) + "\n")
    curves = tuning.read(folder)
    check("tuning bands", tuning.common(curves) == [0, 127])
    check("tuning points", curves[("tt", "125")][127] == [(0.2, 9.7), (0.45, 10.7)])
    (ring / "ss_temp_125" / "bands.txt").write_text("code vctrl_v frequency_hz ring_power_w\n0 0.200 fast 1e-3\n")
    check("garbled band stops", exits(tuning.read, folder))
    (ring / "ss_temp_125" / "bands.txt").unlink()
    check("missing end stops", exits(tuning.read, folder))

if failures:
    print("doc tests failed: " + ", ".join(failures))
    sys.exit(1)
print("doc tests passed")
