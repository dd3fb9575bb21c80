#!/usr/bin/env python3
# Seed trims and thresholds as the comp bench's seeds find them, against its nominal method
#
# Run outside signoff with the corner's header and netlist from a comp bench run, for example
#   SIGNOFF_HEADER=.../header.spice SIGNOFF_NETLIST=.../cells.spice SIGNOFF_VDD=0.7 \
#   SPICE_USERINIT_DIR=.../spice python3 benches/comp/transient_check.py build/runs/check 0 1 2 3
# Seed 0 stands for the nominal devices.

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import BenchError, need, run  # noqa: E402
import comp  # noqa: E402
import seeds  # noqa: E402


def check(folder, header, netlist_text, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist_text)
    nominal = comp.characterise(folder / "nominal", header, folder / "cells.spice", vdd)
    seed = seeds.measure_seed(folder / "seed", header, netlist_text, vdd)
    return nominal, seed


def main():
    if len(sys.argv) < 3:
        raise BenchError("usage: transient_check.py OUT SEED [SEED ...]")
    out = Path(sys.argv[1])
    chosen = [int(word) for word in sys.argv[2:]]
    header, vdd = need("SIGNOFF_HEADER"), float(need("SIGNOFF_VDD"))
    text = Path(need("SIGNOFF_NETLIST")).read_text()

    def one(seed):
        return seed, check(out / f"seed{seed:02d}", header, seeds.seed_netlist(text, seed), vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(pool.map(one, chosen))

    rows = ["| seed | method | trip p | trip n | code p | code n | p 0.20 | p 0.45 | n 0.20 | n 0.45 | CPU s |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    worst_code, worst_threshold = 0, 0.0
    for seed, (nominal, fast) in found.items():
        levels = {(side, vc1): sign * nominal[f"thr_{side}_{vc1}"]
                  for side, sign in (("p", 1), ("n", -1)) for vc1 in seeds.THRESHOLD_VC1}
        fast_levels = {(side, vc1): fast["thresholds"][vc1][side] for side in "pn" for vc1 in seeds.THRESHOLD_VC1}
        for tag, result, table, cpu in (("nominal bench", nominal, levels, nominal["cpu_s"]),
                                        ("seed", fast, fast_levels, fast["cpu"])):
            cells = [result["trip_code_p"], result["trip_code_n"], result["trim_p"], result["trim_n"]]
            cells += [f"{table[side, vc1] * 1e3:.4f}" for side in "pn" for vc1 in seeds.THRESHOLD_VC1]
            rows.append(f"| {seed} | {tag} | " + " | ".join(str(cell) for cell in cells) + f" | {cpu:.1f} |")
        worst_code = max(worst_code, *(abs(nominal[f"trim_{side}"] - fast[f"trim_{side}"]) for side in "pn"))
        worst_threshold = max(worst_threshold, *(abs(levels[key] - fast_levels[key]) for key in levels))
    table = "\n".join(rows) + "\n"
    (out / "table.md").write_text(table)
    print(table)
    print(f"check_code_diff_max = {worst_code}")
    print(f"check_thr_diff_max_mv = {worst_threshold * 1e3:.4f}")


if __name__ == "__main__":
    run(main, "transient check")
