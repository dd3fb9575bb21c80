"""Compensator thresholds over mismatch seeds: the start-up trim and fast threshold ramps for each."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import BenchError, crossings, mismatch, need, read_wave, run, value_at  # noqa: E402
import comp  # noqa: E402

TRIM_BITS = 6
TOP_CODE = 2 ** TRIM_BITS - 1
THRESHOLD_VC1 = (0.20, 0.45)
SEEDS = range(1, 31)
CELLS = ("comp",)

# Out-and-back ramps of 2 mV/ns over +-15 mV, which reach 5 mV past the largest threshold the
# mismatch row allows. The mean of the two crossings cancels the amplifier's delay, as on the nominal
# ramps of 1 mV/ns at 2.5 ps. The ramps sit at their maximum step almost throughout and have no fast
# edge, so they run at 20 ps. At tt (seeds 1, 2, 3 and 6) the thresholds moved by under 0.6 uV from
# those of +-20 mV ramps at 10 ps, and the CPU of the ramps fell from 12 to 4.4 s a seed. At 40 ps
# they needed reruns, so 10 ps and 2.5 ps stay behind 20 ps as the next tries.
RAMP_SPAN = 15e-3
RAMP_RATE = 2e-3 / 1e-9
RAMP_TMAX = "20p"
FALLBACK_TMAX = "10p"
CODE_EASE = 1e-9

# The trim's trials hold each code for five cycles, which costs about five times the steps of a
# one-cycle trial at the bench's 2.5 ps, so the trim runs at 10 ps and falls back to 2.5 ps. Its
# decisions are static by the sample, 20 ns after each code change. At 20 ps the trim stopped at
# ff at its code edges ('timestep too small', node xbias.vbn).
TRIM_TMAX = "10p"

# Now and then a seed's operating point fails (tt seed 10, node xbias.vbn; ff seed 10 of the larger
# pair on its ramps, which only KLU off carried). Each run goes through the shared runner's retry list,
# and the seed's attempts below add what that list cannot: the bench's 2.5 ps step, and an operating
# point at the first ramp's start (ff seed 9).


def threshold_code(trip_code):
    """Code in use after the trim, held at full scale as the sequencer holds it."""
    return min(trip_code + 1 + comp.THRESHOLD_CODES, TOP_CODE)


def at_code_end(trip_code):
    """True where the search ran to an end of the range, or the threshold codes were cut short."""
    return trip_code == 0 or trip_code + 1 + comp.THRESHOLD_CODES > TOP_CODE


# threshold ramps

def ramp_plan(at_start=False):
    """Disarmed ramps of vctrl - vc1 out to +RAMP_SPAN and back at each vc1, from vctrl = vc1 =
    vref, or from the first ramp's start."""
    first = {"force_c1": THRESHOLD_VC1[0], "force_diff": -RAMP_SPAN} if at_start else \
        {"force_c1": comp.VREF, "force_diff": 0.0}
    line = comp.Timeline(1e-9, dict(first, arm_src=0.0, inwin_src=0.0, up_src=0.0, dn_src=0.0))
    for vc1 in THRESHOLD_VC1:
        line.move(2e-9, force_c1=vc1, force_diff=-RAMP_SPAN)
        line.hold(1e-9)
        for name, target in (("up", RAMP_SPAN), ("down", -RAMP_SPAN)):
            start = line.now
            line.move(2 * RAMP_SPAN / RAMP_RATE, force_diff=target)
            line.mark(f"{name}_{vc1}", start)
            line.hold(0.5e-9)
    return {"tstop": line.now, "line": line}


def ramp_sources(plan, codes):
    """The ramps' sources with the codes eased in over a nanosecond. A 20 ps step of the code lines
    stopped a 10 ps run at ff with 'timestep too small' (node xbias.vbn)."""
    cards = [card for card in comp.char_sources(plan, codes) if not card.startswith("Vt")]
    end = comp.CODES_AT + CODE_EASE
    cards += [f"Vt{side}{bit} t{side}{bit} 0 PWL(0 0 {comp.CODES_AT:.3e} 0 {end:.3e} {{vdd*{(codes[side] >> bit) & 1}}})"
              for side in "pn" for bit in range(TRIM_BITS)]
    return cards


def ramp_thresholds(wave, plan, vdd):
    """Each amplifier's threshold on its own side (p above zero, n below, both positive when right),
    the mean of vctrl - vc1 where trip crosses vdd / 2 on the way out and on the way back. None
    where a crossing is missing, which puts the threshold beyond the ramps."""
    time = wave["time"]
    diff = [a - b for a, b in zip(wave["v(vctrl)"], wave["v(vc1)"])]
    windows = plan["line"].windows
    found = {}
    for vc1 in THRESHOLD_VC1:
        up, down = windows[f"up_{vc1}"], windows[f"down_{vc1}"]
        sides = {}
        for side, sign in (("p", 1), ("n", -1)):
            trip = wave[f"v(trip_{side})"]
            out = crossings(time, trip, vdd / 2, sign, *up)
            back = crossings(time, trip, vdd / 2, -sign, *down)
            if len(out) > 1 or len(back) > 1:
                raise BenchError(f"amplifier {side} switches more than once on a ramp at vc1 = {vc1}")
            if out and back:
                sides[side] = sign * (value_at(time, diff, out[0]) + value_at(time, diff, back[0])) / 2
            else:
                sides[side] = None
        found[vc1] = sides
    return found


def complete(found):
    return all(value is not None for sides in found.values() for value in sides.values())


# one seed

def measure_seed(folder, header, netlist_text, vdd):
    """Trim and thresholds of one netlist: the comp bench's trim run from the operating point with
    the filter at vref, then the ramps with the codes in use."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)

    plan = comp.trim_plan()
    cards = comp.trim_sources(plan, vdd, None)
    attempts = [(cards, step) for step in trim_steps()]
    trim, trim_retries = simulate(folder / "trim", header, netlist, vdd, "trim.sp", attempts, plan["tstop"])
    found = comp.trim_result(read_wave(trim / "wave.txt"), plan, vdd)
    result = {f"trip_code_{side}": found[f"trip_code_{side}"] for side in "pn"}
    codes = {side: threshold_code(found[f"trip_code_{side}"]) for side in "pn"}
    result.update({f"trim_{side}": codes[side] for side in "pn"})

    ramps = ramp_plan()
    cards = ramp_sources(ramps, codes)
    started = ramp_sources(ramp_plan(at_start=True), codes)
    attempts = [(cards, RAMP_TMAX), (cards, FALLBACK_TMAX), (cards, comp.TMAX), (started, FALLBACK_TMAX),
                (started, comp.TMAX)]
    sweep, sweep_retries = simulate(folder / "ramps", header, netlist, vdd, "char.sp", attempts, ramps["tstop"])
    result["thresholds"] = ramp_thresholds(read_wave(sweep / "wave.txt"), ramps, vdd)
    if not complete(result["thresholds"]):
        raise BenchError(f"a threshold lies beyond {RAMP_SPAN * 1e3:.0f} mV in {sweep}")
    result["retries"] = trim_retries + sweep_retries
    result["cpu"] = sum(float(path.read_text()) for path in folder.glob("*/cpu_seconds"))
    return result


def trim_steps():
    """Maximum steps of the trim run, tried in turn."""
    return (TRIM_TMAX, comp.TMAX)


def simulate(folder, header, netlist, vdd, deck, attempts, tstop):
    """One of the seed's runs, tried with each (cards, maximum step) of attempts in turn until one
    comes through; returns its folder and the number of failed tries before it."""
    for path in folder.parent.glob(f"{folder.name}*/cpu_seconds"):
        path.unlink()
    failures = []
    for count, (cards, tmax) in enumerate(attempts):
        run_folder = folder if count == 0 else folder.with_name(f"{folder.name}_retry{count}")
        try:
            comp.simulate(run_folder, header, netlist, vdd, deck, cards, tstop, tmax)
            return run_folder, count
        except BenchError as error:
            failures.append(str(error))
    raise BenchError("; then ".join(failures))


def seed_netlist(netlist_text, seed, cells=CELLS):
    """The netlist as given for seed 0, which stands for the nominal devices."""
    return netlist_text if seed == 0 else mismatch(netlist_text, seed, cells)


def run_seeds(work, header, netlist, vdd, seeds=SEEDS, jobs=1, cells=CELLS):
    """Every seed's trims and thresholds, side by side up to jobs runs; {seed: result}."""
    if jobs < 1:
        raise BenchError("no ngspice process allowed")
    if not Path(netlist).is_file():
        raise BenchError(f"{netlist} is missing")
    text = Path(netlist).read_text()
    work = Path(work)

    def one(seed):
        return seed, measure_seed(work / f"seed{seed:02d}", header, seed_netlist(text, seed, cells), vdd)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, seeds))


# figures

def entries(results):
    """(threshold, seed, amplifier, vc1) for every threshold measured."""
    found = []
    for seed, result in results.items():
        for vc1, sides in result["thresholds"].items():
            for side, value in sides.items():
                if value is None:
                    raise BenchError(f"seed {seed}: no threshold of amplifier {side} at vc1 = {vc1}")
                found.append((value, seed, side, vc1))
    if not found:
        raise BenchError("no seeds")
    return found


def summary(results):
    """Figures over the seeds: the smallest and largest threshold of either amplifier at either end
    of the window and the seed of each, each amplifier's range and spread, and the seeds whose trim
    reached a code end. Such a seed is judged by its thresholds like any other, since they are
    measured with the codes in use."""
    found = entries(results)
    low, high = min(found), max(found)
    figures = {"thr_mc_min_mv": low[0] * 1e3, "thr_mc_max_mv": high[0] * 1e3,
               "thr_mc_worst_seed_low": low[1], "thr_mc_worst_seed_high": high[1]}
    for side in "pn":
        mine = [value for value, _, amplifier, _ in found if amplifier == side]
        mean = sum(mine) / len(mine)
        spread = (sum((value - mean) ** 2 for value in mine) / max(len(mine) - 1, 1)) ** 0.5
        figures[f"thr_mc_{side}_min_mv"] = min(mine) * 1e3
        figures[f"thr_mc_{side}_max_mv"] = max(mine) * 1e3
        figures[f"thr_mc_{side}_sd_mv"] = spread * 1e3
    codes = [result[f"trip_code_{side}"] for result in results.values() for side in "pn"]
    figures["thr_mc_trip_code_min"] = min(codes)
    figures["thr_mc_trip_code_max"] = max(codes)
    figures["thr_mc_retried_runs"] = sum(result.get("retries", 0) for result in results.values())
    figures["thr_mc_code_end_seeds"] = sum(
        1 for result in results.values() if at_code_end(result["trip_code_p"]) or at_code_end(result["trip_code_n"]))
    figures["thr_mc_seeds"] = len(results)
    figures["thr_mc_cpu_s"] = sum(result["cpu"] for result in results.values())
    return figures


def table(results):
    """One row a seed, for the run folder."""
    rows = ["| seed | trip p | trip n | code p | code n | p 0.20 V | p 0.45 V | n 0.20 V | n 0.45 V | CPU s |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for seed in sorted(results):
        result = results[seed]
        cells = [result["trip_code_p"], result["trip_code_n"], result["trim_p"], result["trim_n"]]
        cells += [f"{result['thresholds'][vc1][side] * 1e3:.3f}" for side in "pn" for vc1 in THRESHOLD_VC1]
        cells.append(f"{result['cpu']:.1f}")
        rows.append(f"| {seed} | " + " | ".join(str(cell) for cell in cells) + " |")
    return "\n".join(rows) + "\n"


def main():
    """Seeds outside the bench, for instance with the bias block mismatched as well:
    seeds.py OUT CELL [CELL ...], with the corner's SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD."""
    if len(sys.argv) < 3:
        raise BenchError("usage: seeds.py OUT CELL [CELL ...]")
    out = Path(sys.argv[1])
    results = run_seeds(out, need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), float(need("SIGNOFF_VDD")),
                        jobs=int(os.environ.get("BORET_JOBS", "2")), cells=tuple(sys.argv[2:]))
    (out / "table.md").write_text(table(results))
    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    run(main, "comp seeds")
