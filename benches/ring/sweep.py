#!/usr/bin/env python3
# every band of the ring at both ends of the control window, at one corner (outside CI)

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring  # noqa: E402


def chains(codes):
    """Split codes into runs in which every band has a subset of the previous band's bits, so that
    each step only switches capacitors in."""
    unused = set(codes)
    order = lambda code: (bin(code).count("1"), code)  # noqa: E731
    runs = []
    while unused:
        code = max(unused, key=order)
        run = [code]
        unused.remove(code)
        while True:
            below = [other for other in unused if other & code == other]
            if not below:
                break
            code = max(below, key=order)
            run.append(code)
            unused.remove(code)
        runs.append(run)
    return runs


def main():
    work = Path(ring.need("SIGNOFF_DIR"))
    header, netlist = ring.need("SIGNOFF_HEADER"), ring.need("SIGNOFF_NETLIST")
    vdd = float(ring.need("SIGNOFF_VDD"))
    jobs = int(os.environ.get("BORET_JOBS", "2"))
    runner = ring.Runner(work, header, netlist, vdd, jobs)

    runner.run("probe", [ring.Step(ring.FASTEST, ring.WINDOW[0], ring.FLOOR_HZ)], 1.6)
    low = runner.bands[ring.FASTEST][ring.WINDOW[0]]
    runs = []
    for index, run in enumerate(chains(range(128))):
        steps = [ring.Step(code, v, ring.estimate(low, code)) for code in run for v in ring.WINDOW]
        runs.append((f"sweep{index:02d}", steps, ring.SLACK))
    runner.parallel(runs)
    ring.write_table(work / "bands.txt", runner)

    bottom, top = ring.WINDOW
    bands = runner.bands
    missing = [code for code in range(128) if any(v not in bands.get(code, {}) for v in ring.WINDOW)]
    if missing:
        raise ring.BenchError(f"bands {missing} were not measured")
    overlaps = {code: ring.overlap_pct(bands[code][top], bands[code + 1][bottom]) for code in range(127)}
    steps = {code: 100 * (bands[code + 1][top] / bands[code][top] - 1) for code in range(127)}
    spans = {code: 100 * (bands[code][top] / bands[code][bottom] - 1) for code in range(128)}
    with open(work / "pairs.txt", "w") as table:
        table.write("band overlap_pct step_pct span_pct\n")
        for code in range(127):
            table.write(f"{code} {overlaps[code]:.3f} {steps[code]:.3f} {spans[code]:.3f}\n")

    worst = min(overlaps, key=overlaps.get)
    bench_pairs = [slow for slow, _ in ring.PAIRS]
    bench_worst = min(bench_pairs, key=overlaps.get)
    ranked = sorted(overlaps, key=overlaps.get)
    print(f"overlap_min_pct = {overlaps[worst]:.6g}")
    print(f"overlap_min_band = {worst}")
    print(f"bench_pairs_min_pct = {overlaps[bench_worst]:.6g}")
    print(f"bench_pairs_min_band = {bench_worst}")
    print(f"worst_in_bench_pairs = {int(worst in bench_pairs)}")
    print(f"step_max_pct = {max(steps.values()):.6g}")
    print(f"step_max_band = {max(steps, key=steps.get)}")
    print(f"span_min_pct = {min(spans.values()):.6g}")
    print(f"span_min_band = {min(spans, key=spans.get)}")
    print(f"fmin_ghz = {bands[0][bottom] / 1e9:.6g}")
    print(f"fmax_ghz = {bands[ring.FASTEST][top] / 1e9:.6g}")
    print(f"cpu_seconds = {runner.cpu:.6g}")
    print("least overlaps: " + ", ".join(f"{code}/{code + 1} {overlaps[code]:.2f} %" for code in ranked[:8]))
    if worst not in bench_pairs:
        print(f"ring sweep: the least overlap ({worst}/{worst + 1}) is not among the bench's pairs", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except ring.BenchError as error:
        print(f"ring sweep: {error}", file=sys.stderr)
        sys.exit(1)
