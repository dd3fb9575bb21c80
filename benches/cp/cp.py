#!/usr/bin/env python3
# cp bench: pump current over the control window, up/dn mismatch, and vref settling of the filter

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import BenchError, crossings, need, ngspice, read_state, retried_runs, run, value_at  # noqa: E402

DECKS = Path(__file__).resolve().parent

WINDOW = (0.20, 0.45)
NOMINAL_AT = 0.325           # each current is judged against its own value here, same corner
WINDOW_STEP = 0.025
TABLE_STEP = 0.05
PLATEAU = 40e-9
START = 150e-9               # bias and replica settle from zero before the first step
AVERAGE_SPAN = 4e-9          # currents are averaged over the last 4 ns of a plateau
SAMPLE_GAP = 5e-9            # and must agree within 0.2 % with the 4 ns ending 5 ns earlier
SETTLED_SHIFT = 0.002
SETTLED_SHIFT_OUTSIDE = 0.05  # the replica is slow outside the window, where only the model reads

T_CAL = 256e-9               # the sequencer waits 64 reference cycles for the bias
SETTLE_SPAN = 400e-9
SETTLE_TOL = 1e-3
SPLIT_TOL = 0.5e-3

PERIOD = 4e-9
HOLD_POINTS = (0.275, 0.325, 0.375)   # the lock points lie within a band step of 0.325 V
OFFSETS = (-6e-12, 12e-12)           # fb after ref at the sources, the fb driver being 3 to 5 ps faster
SEGMENT_CYCLES = 3                    # the first cycle of a segment is left out
FIRST_EDGE = 0.6e-9
HOLD_SETTLE = 200e-9                  # bias, pump and compensator from zero before the clocks start
HELD_NODES = {"vdd", "vdd_bench", "ref_src", "fb_src", "vctrl", "vc1"} | \
    {f"{bus}{bit}" for bus in ("tp", "tn") for bit in range(6)}
BEFORE_EDGE = 0.5e-9                  # a cycle's charge is taken from 0.5 ns before its ref edge
CYCLE_AGREEMENT = 0.01e-15            # cycles of one segment must agree within 0.25 ps of pump current
VSEL = {"0.20": (0, 0), "0.325": (1, 0), "0.45": (0, 1)}

# up and dn drive levels: a low input turns the switch on through its driver
STATES = {"off": (1, 1), "up": (0, 1), "dn": (1, 0), "both": (0, 0)}

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|failed!", re.I | re.M)


# measurement routines

def columns(path):
    """Time and value columns of a wrdata file (time, value pairs side by side)."""
    if not Path(path).is_file():
        raise BenchError(f"missing {path}")
    times, values = [], None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            numbers = []
        if not numbers or not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"{path}:{number}: unparsed line '{line.strip()}'")
        if len(numbers) % 2 or (values is not None and len(numbers) // 2 != len(values)):
            raise BenchError(f"{path}:{number}: expected time and value pairs")
        if values is None:
            values = [[] for _ in range(len(numbers) // 2)]
        times.append(numbers[0])
        for index in range(len(values)):
            values[index].append(numbers[2 * index + 1])
    if not times:
        raise BenchError(f"{path} holds no data")
    return times, values


def average(times, values, start, stop):
    """Mean of a waveform over [start, stop] by the trapezoidal rule, which also removes the
    point-to-point ringing that trap integration leaves in a source current."""
    if stop <= start:
        raise BenchError("empty averaging interval")
    edges = [start] + [time for time in times if start < time < stop] + [stop]
    points = [value_at(times, values, time) for time in edges]
    area = sum((edges[i + 1] - edges[i]) * (points[i + 1] + points[i]) / 2 for i in range(len(edges) - 1))
    return area / (stop - start)


def window_error(vctrl, i_up, i_dn, window=WINDOW, nominal_at=NOMINAL_AT):
    """Worst error in % of up or dn against its own value at nominal_at over the window,
    and the worst mismatch in % (difference over mean)."""
    if not (len(vctrl) == len(i_up) == len(i_dn)):
        raise BenchError("current tables of unequal length")
    nominal = [index for index, volts in enumerate(vctrl) if abs(volts - nominal_at) < 1e-6]
    inside = [index for index, volts in enumerate(vctrl) if window[0] - 1e-6 <= volts <= window[1] + 1e-6]
    if not nominal or len(inside) < 2:
        raise BenchError("the table does not cover the window")
    up0, dn0 = i_up[nominal[0]], i_dn[nominal[0]]
    if up0 <= 0 or dn0 <= 0:
        raise BenchError(f"pump current at {nominal_at} V is not positive (up {up0:.3g}, dn {dn0:.3g})")
    error = max(max(abs(i_up[index] / up0 - 1), abs(i_dn[index] / dn0 - 1)) for index in inside)
    mismatch = max(abs(i_up[index] - i_dn[index]) * 2 / (i_up[index] + i_dn[index]) for index in inside)
    return 100 * error, 100 * mismatch


def settle_time(times, values, start, tolerance, final=None):
    """Time after start from which the waveform stays within tolerance of final (default: its
    last value). Fails when it is still outside at the end."""
    if final is None:
        final = values[-1]
    if start < times[0] or start > times[-1]:
        raise BenchError("settling start outside the waveform")
    last_outside = None
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > tolerance:
            last_outside = time
    if last_outside is None:
        return 0.0
    if last_outside >= times[-1]:
        raise BenchError("the waveform has not settled by the end of the run")
    return last_outside - start


def cycle_charges(times, ref, fb, current, level, period=PERIOD, before=BEFORE_EDGE):
    """(ref edge, fb - ref, net charge) for each ref edge with a fb edge within half a period and
    a whole period of current from 'before' ahead of the edge. The pump pulse and the quiet rest
    of the cycle both fall inside that period."""
    fb_edges = crossings(times, fb, level, 1, times[0], times[-1])
    cycles = []
    for edge in crossings(times, ref, level, 1, times[0], times[-1]):
        if edge - before < times[0] or edge - before + period > times[-1]:
            continue
        nearest = [other for other in fb_edges if abs(other - edge) < period / 2]
        if len(nearest) != 1:
            raise BenchError(f"{len(nearest)} fb edges within half a period of the ref edge at {edge:.6g} s")
        charge = average(times, current, edge - before, edge - before + period) * period
        cycles.append((edge, nearest[0] - edge, charge))
    return cycles


def zero_crossing(points):
    """Offset where the net charge crosses zero, by linear interpolation between the two neighbouring
    (offset, charge) points that bracket it. The charge must rise with the offset."""
    if len(points) < 2:
        raise BenchError("fewer than two offsets for the zero crossing")
    for offset, charge in points:
        if not (math.isfinite(offset) and math.isfinite(charge)):
            raise BenchError(f"bad point ({offset}, {charge}) for the zero crossing")
    ordered = sorted(points)
    for (low, q_low), (high, q_high) in zip(ordered, ordered[1:]):
        if high - low <= 0:
            raise BenchError(f"repeated offset {low:.4g} s")
        if q_high <= q_low:
            raise BenchError(f"net charge falls from {q_low:.4g} to {q_high:.4g} C as the offset rises")
    for (low, q_low), (high, q_high) in zip(ordered, ordered[1:]):
        if q_low <= 0 <= q_high:
            return low + (high - low) * -q_low / (q_high - q_low)
    raise BenchError(f"net charge does not cross zero between {ordered[0][0]:.4g} and {ordered[-1][0]:.4g} s")


# runs

def simulate(folder, deck, setup):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.spice").write_text(setup)
    ngspice(folder, DECKS / deck, errors=ERRORS)


def grid(vdd, step):
    count = int(vdd / step + 1e-6)
    return [round(index * step, 6) for index in range(count + 1)]


def staircase(points):
    """PWL text holding each point for one plateau, with 1 ns steps, and the sample times."""
    pairs, samples = [(0.0, points[0])], []
    time = START
    for index, volts in enumerate(points):
        if index:
            pairs.append((time + 1e-9, volts))
            time += 1e-9
        time += PLATEAU
        pairs.append((time, volts))
        samples.append(time)
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in pairs)
    return text, samples, time + 1e-9


def table_run(work, header, netlist, vdd, state, points):
    up_n, dn_n = STATES[state]
    pwl, samples, tstop = staircase(points)
    setup = "\n".join([
        f"* {state}",
        f".include {header}", f".include {netlist}",
        f".param up_n={up_n * vdd} dn_n={dn_n * vdd}",
        f"Vc vctrl 0 pwl({pwl})",
        ".option chgtol=1e-16",
        # from zero with the short step: the operating point fails at ff with the bias core on
        f".tran 0.1n {tstop:.6g} 0 0.1n uic", ""])
    folder = work / f"table_{state}"
    simulate(folder, "table.sp", setup)
    times, (into_source, supply) = columns(folder / "table.txt")
    if times[-1] < 0.999 * tstop:
        raise BenchError(f"the analysis in {folder} ended at {times[-1]:.4g} before {tstop:.4g}")
    currents, powers = [], []
    for volts, time in zip(points, samples):
        inside = WINDOW[0] - 1e-6 <= volts <= WINDOW[1] + 1e-6
        shift = SETTLED_SHIFT if inside else SETTLED_SHIFT_OUTSIDE
        # the source takes what the pump pushes into vctrl
        now = average(times, into_source, time - AVERAGE_SPAN, time)
        before = average(times, into_source, time - SAMPLE_GAP - AVERAGE_SPAN, time - SAMPLE_GAP)
        if abs(now - before) > shift * max(abs(now), 20e-6):
            raise BenchError(f"{state} current still moving at {time:.4g} s ({before:.4g} to {now:.4g} A)")
        currents.append(now)
        powers.append(average(times, supply, time - AVERAGE_SPAN, time) * vdd)
    return currents, powers


def pump_tables(work, header, netlist, vdd, jobs, step):
    points = grid(vdd, step)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {state: pool.submit(table_run, work, header, netlist, vdd, state, points) for state in STATES}
        results = {state: run.result() for state, run in runs.items()}
    return points, results


def settle_run(work, header, netlist, vdd, setting):
    vsel0, vsel1 = VSEL[setting]
    tstop = T_CAL + SETTLE_SPAN
    setup = "\n".join([
        f"* vsel {setting}",
        f".include {header}", f".include {netlist}",
        f".param vsel0_n={(1 - vsel0) * vdd} vsel1_n={(1 - vsel1) * vdd} tcal={T_CAL}",
        ".option chgtol=1e-16",
        # the core's start-up from zero needs the short step
        f".tran 0.1n {tstop:.6g} 0 0.1n uic", ""])
    folder = work / f"settle_{setting}"
    simulate(folder, "settle.sp", setup)
    times, (vctrl, vc1, vref, ibias) = columns(folder / "settle.txt")
    if times[-1] < 0.999 * tstop:
        raise BenchError(f"the analysis in {folder} ended at {times[-1]:.4g} before {tstop:.4g}")
    split = [a - b for a, b in zip(vctrl, vc1)]
    early = [index for index, time in enumerate(times) if time <= T_CAL - 1e-9]
    before = value_at(times, vref, T_CAL - 1e-9)
    for name, wave in (("vctrl", vctrl), ("vc1", vc1)):
        if abs(value_at(times, wave, tstop - 50e-9) - wave[-1]) > SETTLE_TOL / 4:
            raise BenchError(f"{name} still moving at the end of {folder}")
    settled = max(settle_time(times, vctrl, T_CAL, SETTLE_TOL), settle_time(times, vc1, T_CAL, SETTLE_TOL))
    return {"settle": settled,
            "split": settle_time(times, split, T_CAL, SPLIT_TOL, final=0.0),
            "vref": value_at(times, vref, tstop - 1e-9),
            "start": settle_time([times[i] for i in early], [vref[i] for i in early], times[0], SETTLE_TOL,
                                 final=before),
            "power": value_at(times, ibias, tstop - 1e-9) * vdd}


def clock_source(name, edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 20e-12:.6e} {vdd}", f"{edge + PERIOD / 2:.6e} {vdd}",
                   f"{edge + PERIOD / 2 + 20e-12:.6e} 0"]
    return f"V{name} {name} 0 pwl({' '.join(points)})"


def offset_run(work, header, netlist, vdd, vhold):
    """Net charge per cycle against the measured fb - ref offset at one held control voltage;
    one (offset, charge) pair for each segment, averaged over its cycles after the first."""
    folder = work / f"offset_{vhold:.3f}"

    # The operating point search fails at some corners, so the circuit starts from zero with the
    # clocks low, and the clocked run starts from its last point.
    simulate(folder / "start", "offset.sp", "\n".join([
        f"* vctrl {vhold}, start",
        f".include {header}", f".include {netlist}",
        f".param vhold={vhold}",
        "Vref_src ref_src 0 0", "Vfb_src fb_src 0 0",
        ".option chgtol=1e-16",
        # the 0.1 ns step of the table runs: 50 ps stalls at ff in the first 0.1 ns
        f".tran 0.1n {HOLD_SETTLE:.6g} {HOLD_SETTLE - 0.2e-9:.6g} 0.1n uic",
        ".control", "run", "let tend = time[length(time) - 1]", 'echo "tend = $&tend"',
        "set filetype=ascii", "set numdgt=12", "write state.raw", ".endc", ""]))
    state = read_state(folder / "start" / "state.raw", HELD_NODES)

    count = len(OFFSETS) * SEGMENT_CYCLES
    ref_edges = [FIRST_EDGE + k * PERIOD for k in range(count)]
    fb_edges = [edge + OFFSETS[k // SEGMENT_CYCLES] for k, edge in enumerate(ref_edges)]
    tstop = ref_edges[-1] - BEFORE_EDGE + PERIOD + 0.1e-9
    simulate(folder, "offset.sp", "\n".join([
        f"* vctrl {vhold}",
        f".include {header}", f".include {netlist}",
        f".param vhold={vhold}",
        clock_source("ref_src", ref_edges, vdd), clock_source("fb_src", fb_edges, vdd),
        ".option chgtol=1e-16",
        *[f".ic v({node})={value:.9g}" for node, value in sorted(state.items())],
        f".tran 2.5p {tstop:.6g} 0 2.5p",
        ".control", "run", "let tend = time[length(time) - 1]", 'echo "tend = $&tend"',
        "set numdgt=12", "wrdata offset.txt v(ref) v(fb) i(vctrl) i(vc1)", ".endc", ""]))
    times, (ref, fb, into_vctrl, into_vc1) = columns(folder / "offset.txt")
    if times[-1] < 0.999 * tstop:
        raise BenchError(f"the analysis in {folder} ended at {times[-1]:.4g} before {tstop:.4g}")
    # the sources take what flows into the filter, and vc1's share reaches vctrl through R1
    current = [a + b for a, b in zip(into_vctrl, into_vc1)]
    cycles = cycle_charges(times, ref, fb, current, vdd / 2)
    if len(cycles) != count:
        raise BenchError(f"{len(cycles)} of {count} cycles measured in {folder}")
    with open(folder / "charge.txt", "w") as table:
        table.write("# ref edge (s), fb - ref (s), net charge (C)\n")
        for cycle in cycles:
            table.write(" ".join(f"{value:.6e}" for value in cycle) + "\n")
    points = []
    for segment in range(len(OFFSETS)):
        # the pump's bias nodes move for a cycle after each change of offset
        kept = cycles[segment * SEGMENT_CYCLES + 1:(segment + 1) * SEGMENT_CYCLES]
        charges = [cycle[2] for cycle in kept]
        if max(charges) - min(charges) > CYCLE_AGREEMENT:
            raise BenchError(f"cycle charges {', '.join(f'{q:.4g}' for q in charges)} C disagree in {folder}")
        points.append((sum(cycle[1] for cycle in kept) / len(kept), sum(charges) / len(kept)))
    return points


def static_offsets(work, header, netlist, vdd, jobs, holds=HOLD_POINTS):
    """Static phase offset (fb - ref at zero net charge, s) at each held control voltage."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {vhold: pool.submit(offset_run, work, header, netlist, vdd, vhold) for vhold in holds}
        return {vhold: zero_crossing(run.result()) for vhold, run in runs.items()}


def model_parameters(work, header, netlist, vdd, jobs):
    """Short block runs at the corner for the loop model; returns {name: float or list of floats}."""
    work = Path(work)
    points, results = pump_tables(work, header, netlist, vdd, jobs, TABLE_STEP)
    # the tables leave out the switches' skew, so the model takes the measured offset as well
    offsets = static_offsets(work, header, netlist, vdd, jobs)
    return {"cp.vctrl": points,
            "cp.i_up": results["up"][0],
            "cp.i_dn": [-current for current in results["dn"][0]],
            "cp.i_both": results["both"][0],
            "cp.i_off": results["off"][0],
            "cp.offset_vctrl": list(HOLD_POINTS),
            "cp.static_offset": [offsets[vhold] for vhold in HOLD_POINTS]}


def main():
    work = Path(need("SIGNOFF_DIR"))
    header, netlist = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST")
    vdd = float(need("SIGNOFF_VDD"))
    jobs = int(os.environ.get("BORET_JOBS", "2"))
    for path in (header, netlist, DECKS / "table.sp", DECKS / "settle.sp", DECKS / "offset.sp"):
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")

    points, results = pump_tables(work, header, netlist, vdd, jobs, WINDOW_STEP)
    i_up = results["up"][0]
    i_dn = [-current for current in results["dn"][0]]
    error, mismatch = window_error(points, i_up, i_dn)
    middle = points.index(NOMINAL_AT)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        settles = dict(zip(VSEL, pool.map(lambda setting: settle_run(work, header, netlist, vdd, setting), VSEL)))

    offsets = static_offsets(work, header, netlist, vdd, jobs)

    figures = {
        "icp_err_pct": error,
        "mismatch_pct": mismatch,
        "icp_up_ua": i_up[middle] * 1e6,
        "icp_dn_ua": i_dn[middle] * 1e6,
        "power_uw": results["off"][1][middle] * 1e6,
        "vref_settle_ns": settles["0.325"]["settle"] * 1e9,
        "vref_settle_lo_ns": settles["0.20"]["settle"] * 1e9,
        "vref_settle_hi_ns": settles["0.45"]["settle"] * 1e9,
        "vref_settle_max_ns": max(run["settle"] for run in settles.values()) * 1e9,
        "vref_split_max_ns": max(run["split"] for run in settles.values()) * 1e9,
        "vref_lo_mv": settles["0.20"]["vref"] * 1e3,
        "vref_mid_mv": settles["0.325"]["vref"] * 1e3,
        "vref_hi_mv": settles["0.45"]["vref"] * 1e3,
        "bias_power_uw": settles["0.325"]["power"] * 1e6,
        "bias_start_ns": max(run["start"] for run in settles.values()) * 1e9,
        "static_offset_ps": max(abs(offset) for offset in offsets.values()) * 1e12,
        "retried_runs": retried_runs(),
    }
    for vhold, offset in offsets.items():
        figures[f"static_offset_{round(vhold * 1000)}mv_ps"] = offset * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    run(main, "cp bench")
