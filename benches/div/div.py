#!/usr/bin/env python3
# BORET div bench: the divider at the ring's fastest band, and the divider, PFD and lock window timing

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from benchlib import BenchError, crossings, need, ngspice, read_wave, retried_runs, run  # noqa: E402

BAND = 127
VCTRL = 0.45
RATIOS = range(8, 17)
DCC_CODE = 16
TMAX = "2.5p"
FB_PERIODS = 2               # compared after the first, which starts from the counter's zero state
START_UP = 0.4e-9            # fb rises once from the zero state in this span (17 ps at ss)
TOLERANCE = 0.25             # of a ring period
PERIOD = 4e-9
RING_KICK = "xring.s1"

# fb minus ref at the sources, one offset a reference cycle
WINDOW_STEPS = [6e-12 + 0.5e-12 * i for i in range(33)]
PFD_OFFSET = 200e-12


class Run:
    def __init__(self, folder, deck, cards, tstop, tmax=TMAX, solver="klu"):
        self.folder, self.deck, self.cards, self.tstop, self.tmax = Path(folder), deck, cards, tstop, tmax
        self.solver = solver


ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


def simulate(run, header, netlist):
    """One deck in its own folder; returns its CPU seconds. Fails on any error or a short analysis."""
    for path in (header, netlist, HERE / run.deck):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    run.folder.mkdir(parents=True, exist_ok=True)
    setup = ["* div bench setup", f".include {header}", f".include {netlist}", f".option chgtol=1e-16 {run.solver}"]
    setup += run.cards + [f".tran 1p {run.tstop:.6e} 0 {run.tmax} uic"]
    (run.folder / "setup.spice").write_text("\n".join(setup) + "\n")
    _, cpu = ngspice(run.folder, HERE / run.deck, run.tstop, ERRORS)
    (run.folder / "cpu_seconds").write_text(f"{cpu:.1f}\n")
    return cpu


def bus(name, width, value):
    return [f"V{name}{i} {name}{i} 0 {'{vdd}' if (value >> i) & 1 else 0}" for i in range(width)]


# divider chain

def chain_run(folder, ratio, tstop):
    cards = [f".param vctrl={VCTRL}", f".ic v({RING_KICK})=0"]
    cards += bus("b", 7, BAND) + bus("m", 5, ratio) + bus("t", 5, DCC_CODE)
    return Run(folder, "chain.sp", cards, tstop)


def chain_tstop(ratio, frequency):
    """Start-up, the first counted fb edge (1.03 to 1.19 periods from zero at ss), FB_PERIODS more
    and a fifth of a period to spare."""
    return START_UP + (FB_PERIODS + 1.2) * 2 * ratio / frequency


def follow(wave, ratio, vdd):
    """fb periods against 2M ring periods, and the ring-to-fb delay, from one chain run. The period
    that ends on the first counted edge starts from the counter's zero state and is not compared."""
    time, half = wave["time"], vdd / 2
    fb = crossings(time, wave["v(fb)"], half, 1, START_UP, time[-1])
    if len(fb) < FB_PERIODS + 1:
        raise BenchError(f"M = {ratio}: {len(fb)} fb edges after start-up, {FB_PERIODS + 1} needed")
    fb = fb[:FB_PERIODS + 1]
    ring = crossings(time, wave["v(ring_out)"], half, 1, fb[0], fb[-1])
    if len(ring) < 2 * ratio:
        raise BenchError(f"M = {ratio}: {len(ring)} ring edges between the fb edges")
    ring_period = (ring[-1] - ring[0]) / (len(ring) - 1)
    errors = [(b - a) / ring_period - 2 * ratio for a, b in zip(fb, fb[1:])]
    return {"frequency": 1 / ring_period, "errors": errors, "delay": ring_to_fb(time, wave, half, fb[-1]),
            "miss": any(abs(error) > TOLERANCE for error in errors)}


def ring_to_fb(time, wave, half, fb_edge):
    """Delay from the ring edge that launches an fb edge, taken as the div2 edge just before the fb
    edge and the ring edge just before that one. This holds while each stage's delay is under its
    clock's period, which it is by a wide margin (23 ps against 170 ps at tt)."""
    div2 = [t for t in crossings(time, wave["v(div2_out)"], half, 1, 0.0, fb_edge) if t < fb_edge]
    if not div2:
        raise BenchError("no div2 edge before the fb edge")
    ring = [t for t in crossings(time, wave["v(ring_out)"], half, 1, 0.0, div2[-1]) if t < div2[-1]]
    if not ring:
        raise BenchError("no ring edge before the div2 edge")
    return fb_edge - ring[-1]


# PFD and lock window

def pfdwin_plan():
    """Offsets (fb minus ref, at the sources) for each reference cycle, with the measure for each."""
    plan = [(0.0, "warm")] * 2 + [(0.0, "reset")]
    plan += [(PFD_OFFSET, "delay"), (0.0, "reset"), (-PFD_OFFSET, "delay"), (0.0, "reset")]
    for sign in (1, -1):
        plan += [(sign * step, "window") for step in WINDOW_STEPS]
        plan += [(0.0, "reset")]
    return plan


def pfdwin_run(folder):
    plan = pfdwin_plan()
    first = 1e-9
    points = ["0 0"]
    for k, (offset, _) in enumerate(plan):
        rise = first + k * PERIOD + offset
        points += [f"{rise:.6e} 0", f"{rise + 20e-12:.6e} {{vdd}}",
                   f"{rise + PERIOD / 2:.6e} {{vdd}}", f"{rise + PERIOD / 2 + 20e-12:.6e} 0"]
    cards = [f"Vref_src ref_src 0 PULSE(0 {{vdd}} {first:.6e} 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})",
             f"Vfb_src fb_src 0 PWL({' '.join(points)})"]
    # Sparse, because at ss this deck stops with KLU on a time step too small at 159 ns, in the last
    # cycle of the positive sweep. At tt and ff both solvers take the same time and give the same figures.
    return Run(folder, "pfdwin.sp", cards, first + len(plan) * PERIOD, solver="sparse"), plan, first


def pfdwin_measure(wave, plan, first, vdd):
    """PFD delay and reset width, lock window width, and inwin's delay from the later edge, on every
    change and on misses alone, from the pins' edges cycle by cycle."""
    time, half = wave["time"], vdd / 2
    delays, resets, window, settle, miss = [], [], [], [], []
    previous = None
    for k, (_, kind) in enumerate(plan):
        start = first + k * PERIOD - PERIOD / 4
        stop = start + PERIOD
        ref = crossings(time, wave["v(ref)"], half, 1, start, stop)
        fb = crossings(time, wave["v(fb)"], half, 1, start, stop)
        if len(ref) != 1 or len(fb) != 1:
            raise BenchError(f"cycle {k}: {len(ref)} ref and {len(fb)} fb edges")
        ref, fb = ref[0], fb[0]
        later = max(ref, fb)
        inside = value_near(time, wave["v(inwin)"], later + PERIOD / 4) > half
        if kind in ("delay", "reset"):
            up = crossings(time, wave["v(up)"], half, 1, start, stop)
            dn = crossings(time, wave["v(dn)"], half, 1, start, stop)
            up_end = crossings(time, wave["v(up)"], half, -1, start, stop)
            dn_end = crossings(time, wave["v(dn)"], half, -1, start, stop)
            if not (up and dn and up_end and dn_end):
                raise BenchError(f"cycle {k}: up and dn do not both pulse")
            if kind == "delay":
                delays.append(up[0] - ref if fb > ref else dn[0] - fb)
            else:
                resets.append(min(up_end[0], dn_end[0]) - max(up[0], dn[0]))
        if kind == "window":
            window.append((fb - ref, inside))
        if previous is not None and inside != previous:
            edge = crossings(time, wave["v(inwin)"], half, 1 if inside else -1, start, later + PERIOD / 4)
            if not edge:
                raise BenchError(f"cycle {k}: inwin changed without a clean edge")
            settle.append(edge[-1] - later)
            if not inside:
                miss.append(edge[-1] - later)
        if kind != "warm":
            previous = inside
    if not miss:
        raise BenchError("inwin never fell")
    return {"delay": delays, "reset": resets, "width": window_width(window), "settle": settle, "miss": miss}


def value_near(times, values, t):
    for i in range(1, len(times)):
        if times[i] >= t:
            return values[i]
    raise BenchError(f"time {t:.4g} s is past the record")


def window_width(samples):
    """Half-widths of the in-window range on each side, from (offset, inside) samples; the inside
    samples of a side must all lie nearer zero than its outside ones."""
    widths = []
    for sign in (1, -1):
        side = sorted((sign * offset, inside) for offset, inside in samples if sign * offset > 0)
        inner = [offset for offset, inside in side if inside]
        outer = [offset for offset, inside in side if not inside]
        if not inner or not outer:
            raise BenchError(f"the {'positive' if sign > 0 else 'negative'} window edge is outside the sweep")
        if max(inner) > min(outer):
            raise BenchError("inwin is not monotonic in the offset")
        widths.append((max(inner) + min(outer)) / 2)
    return widths


# bench

def ring_frequency(work, header, netlist, vdd):
    """The ring's frequency at the point, from a short run that sizes the divider runs."""
    run = chain_run(work / "probe", 8, 1.5e-9)
    cpu = simulate(run, header, netlist)
    wave = read_wave(run.folder / "wave.txt")
    edges = crossings(wave["time"], wave["v(ring_out)"], vdd / 2, 1, 0.5e-9, 1.5e-9)
    if len(edges) < 4:
        raise BenchError(f"the ring gives {len(edges)} edges in the probe run")
    return (len(edges) - 1) / (edges[-1] - edges[0]), cpu


def divider_points(work, header, netlist, vdd, pool, ratios):
    """The probe in this thread, then one chain run a ratio in the pool, longest first."""
    frequency, probe_cpu = ring_frequency(work, header, netlist, vdd)

    def point(ratio):
        run = chain_run(work / f"m{ratio}", ratio, chain_tstop(ratio, frequency))
        cpu = simulate(run, header, netlist)
        found = follow(read_wave(run.folder / "wave.txt"), ratio, vdd)
        found["cpu"] = cpu
        return found

    pending = {ratio: pool.submit(point, ratio) for ratio in sorted(ratios, reverse=True)}
    found = {ratio: pending[ratio].result() for ratio in ratios}
    found[ratios[0]]["cpu"] += probe_cpu
    return found


def pfd_and_window(work, header, netlist, vdd):
    run, plan, first = pfdwin_run(work / "pfdwin")
    cpu = simulate(run, header, netlist)
    found = pfdwin_measure(read_wave(run.folder / "wave.txt"), plan, first, vdd)
    found["cpu"] = cpu
    return found


def measure(work, header, netlist, vdd, jobs, ratios):
    """Divider points and the PFD and window run, at most two ngspice processes at a time. With two,
    the PFD and window run (the longest) starts first and the probe runs
    beside it, so that one slot takes the chain runs until the other is free."""
    if jobs < 1:
        raise BenchError("no ngspice process allowed")
    slots = min(jobs, 2)
    with ThreadPoolExecutor(slots) as pool:
        timing = pool.submit(pfd_and_window, work, header, netlist, vdd) if slots > 1 else None
        points = divider_points(work, header, netlist, vdd, pool, ratios)
        timing = timing.result() if timing else pfd_and_window(work, header, netlist, vdd)
    return points, timing


def model_parameters(work, header, netlist, vdd, jobs):
    """Short block runs at the corner for the loop model; returns {name: float or list of floats}."""
    divider, timing = measure(Path(work), header, netlist, vdd, jobs, [8])
    if divider[8]["miss"]:
        raise BenchError("the divider misses its period at M = 8")
    return {"div.delay": divider[8]["delay"],
            "pfd.delay": sum(timing["delay"]) / len(timing["delay"]),
            "pfd.reset": sum(timing["reset"]) / len(timing["reset"]),
            "lockwin.w": sum(timing["width"]) / 2,
            "lockwin.delay": max(timing["settle"])}


def main():
    work = Path(need("SIGNOFF_DIR")) / "div"
    header, netlist, vdd = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), float(need("SIGNOFF_VDD"))
    jobs = int(os.environ.get("BORET_JOBS", "2"))
    points, timing = measure(work, header, netlist, vdd, jobs, list(RATIOS))
    figures = {"miss": sum(found["miss"] for found in points.values()),
               "ring_ghz": points[16]["frequency"] / 1e9,
               "worst_period_error_ring_periods": max(abs(error) for found in points.values()
                                                      for error in found["errors"]),
               "delay_ps": points[8]["delay"] * 1e12,
               "pfd_delay_up_ps": timing["delay"][0] * 1e12,
               "pfd_delay_dn_ps": timing["delay"][1] * 1e12,
               "pfd_reset_ps": sum(timing["reset"]) / len(timing["reset"]) * 1e12,
               "lockwin_w_pos_ps": timing["width"][0] * 1e12,
               "lockwin_w_neg_ps": timing["width"][1] * 1e12,
               "lockwin_delay_ps": max(timing["settle"]) * 1e12,
               "lockwin_miss_delay_ps": max(timing["miss"]) * 1e12,
               "cpu_s": sum(found["cpu"] for found in points.values()) + timing["cpu"],
               "retried_runs": retried_runs()}
    for ratio, found in points.items():
        figures[f"ring_ghz_m{ratio}"] = found["frequency"] / 1e9
    for name, number in figures.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    run(main, "div bench")
