#!/usr/bin/env python3
# BORET loop bench: lock point, offset trims, lock run and the strike runs, all on transistors

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
MEASURE = ROOT / "build" / "bin" / "loopmeas"
DECKS = ROOT / "benches" / "loop"

# loop settings
M_RATIO = 16                 # N = 2M = 32
F_TARGET = 8.0e9
PERIOD = 4e-9
LOCK_CYCLES = 64
STRIKE_CYCLES = 42
STRIKE_CYCLE = 10
LATE = 100e-12               # reference lateness of the lock run
C2 = 0.22e-12                # lpf's C2 before cscale
STRIKE_VOLTS = 0.05
STRIKE_RISE, STRIKE_FALL = 10e-12, 100e-12
DCC_CODE = 8
TRIM_THRESHOLD_CODES = 5     # about 1 mV a code
LOOP_SETTLED = 42e-9         # the pump's mirror and dump nodes settle from zero before this
RING_KICK = "xring.s1"       # ring node held low at the start so every run starts the same way


class BenchError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


WORK = Path(need("SIGNOFF_DIR"))
HEADER = need("SIGNOFF_HEADER")
NETLIST = need("SIGNOFF_NETLIST")
CORNER = need("SIGNOFF_CORNER")
VDD = float(need("SIGNOFF_VDD"))
CSCALE = float(os.environ.get("SIGNOFF_CSCALE", "1"))
TMAX = os.environ.get("BORET_TMAX", "2.5p")
JOBS = int(os.environ.get("BORET_JOBS", "6"))
HALF = VDD / 2

# outside CI only: the lock run alone, and blocks taken from behav/ for the swap record
LOCK_ONLY = os.environ.get("BORET_LOCK_ONLY", "0") == "1"
BEHAVIOURAL = os.environ.get("BORET_BEHAV", "").split()
DUT_NETLIST = NETLIST


def swapped_netlist():
    """The corner's netlist with the named blocks' subcircuits replaced by their behavioural views."""
    text = Path(NETLIST).read_text()
    includes = []
    for cell in BEHAVIOURAL:
        view = ROOT / "behav" / f"{cell}.sp"
        pattern = re.compile(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n", re.I | re.M | re.S)
        text, count = pattern.subn("", text)
        if count != 1 or not view.exists():
            raise BenchError(f"cannot swap {cell}: {count} subcircuits in the netlist, view {view}")
        includes.append(f".include {view}")
    path = WORK / "netlist_swapped.spice"
    path.write_text(text + "\n".join(includes) + "\n")
    return str(path)


def bus(name, width, value):
    return [f"V{name}{i} {name}{i} 0 {'{vdd}' if (value >> i) & 1 else 0}" for i in range(width)]


def setup(folder, lines, codes, prefix, tstop):
    folder.mkdir(parents=True, exist_ok=True)
    text = ["* run setup, written by the loop bench",
            f".include {HEADER}", f".include {DUT_NETLIST}", f".include {ROOT / 'analog' / 'pll_top.sp'}"]
    # femtofarad nodes need a charge tolerance well under the default 10 fC
    text.append(".option chgtol=1e-16 klu")
    text += lines
    text += bus("b", 6, codes["band"]) + bus("m", 5, M_RATIO) + bus("t", 4, DCC_CODE)
    text += bus("tp", 6, codes.get("tp", 32)) + bus("tn", 6, codes.get("tn", 32))
    if prefix is not None and "ring" not in BEHAVIOURAL:
        text.append(f".ic v({prefix}{RING_KICK})=0")
    if tstop:
        text.append(f".tran 1p {tstop:.6e} 0 {TMAX} uic")
    (folder / "setup.spice").write_text("\n".join(text) + "\n")


ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


def simulate(folder, deck, tstop):
    """Run one deck in its own folder and return its log; fail on any error or a short analysis."""
    (folder / deck).write_text((DECKS / deck).read_text())
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
    (folder / "cpu_seconds").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited with {code} in {folder}")
    if match := ERRORS.search(text):
        raise BenchError(f"ngspice reported '{match.group(0).strip()}' in {folder}/run.log")
    if tstop:
        end = values(text).get("tend")
        if end is None or end < 0.999 * tstop:
            raise BenchError(f"the analysis in {folder} ended at {end} before {tstop:.4g}")
    return text


def values(text):
    found = {}
    for name, number in re.findall(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            pass
    return found


def chain(folder, band, vctrl, tstop, cycles=8):
    """Ring, its loads and the divider at a fixed vctrl; returns the ring's frequency over a number of
    cycles after 1 ns."""
    cards = [f".param vctrl={vctrl:.6f} tref_src=1n",
             ".save v(ring_out)",
             f".meas tran ring_a when v(ring_out)={HALF} rise=1 td=1n",
             f".meas tran ring_b when v(ring_out)={HALF} rise={cycles + 1} td=1n"]
    setup(folder, cards, {"band": band}, "", tstop)
    found = values(simulate(folder, "chain.sp", tstop))
    missing = [name for name in ("ring_a", "ring_b") if name not in found]
    if missing:
        raise BenchError(f"measures {missing} failed in {folder}")
    found["frequency"] = cycles / (found["ring_b"] - found["ring_a"])
    return found


def find_band(pool):
    band = 0
    for bit in range(5, -1, -1):
        trial = band | (1 << bit)
        if chain(WORK / "band" / str(trial), trial, 0.325, 4e-9)["frequency"] <= F_TARGET:
            band = trial
    candidates = [band] + ([band + 1] if band < 63 else [])
    runs = list(pool.map(lambda code: chain(WORK / "band" / f"{code}_near", code, 0.325, 4e-9)["frequency"],
                         candidates))
    return min(zip(candidates, runs), key=lambda pair: abs(pair[1] - F_TARGET))


def find_vctrl(pool, band):
    """Bracket the lock point, narrow it by quadrisection, then take a secant step inside the bracket.
    The ring is timed over 64 cycles, which is 2 fb periods at N = 32."""
    tstop = 14e-9

    def measure(points, tag):
        folders = [WORK / "vctrl" / f"{tag}_{i}" for i in range(len(points))]
        found = list(pool.map(lambda args: chain(args[0], band, args[1], tstop, 64), zip(folders, points)))
        return [(v, f["frequency"]) for v, f in zip(points, found)]

    table = measure([0.15, 0.325, 0.50], "r0")
    for low, high in zip(table, table[1:]):
        if low[1] <= F_TARGET <= high[1]:
            break
    else:
        spread = ", ".join(f"{v:.3f} V: {f / 1e9:.4f} GHz" for v, f in table)
        raise BenchError(f"band {band} does not reach {F_TARGET / 1e9} GHz between 0.15 and 0.50 V ({spread})")
    for round_index in range(1, 3):
        step = (high[0] - low[0]) / 4
        table = [low] + measure([low[0] + step * i for i in (1, 2, 3)], f"r{round_index}") + [high]
        for low, high in zip(table, table[1:]):
            if low[1] <= F_TARGET <= high[1]:
                break
    vctrl = low[0] + (F_TARGET - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
    final = measure([vctrl], "final")[0]
    return vctrl, final


def find_trims(vctrl, band):
    """Successive approximation of each amplifier's trip code at zero input, as the sequencer runs it."""
    code_p = code_n = 0
    for bit in range(5, -1, -1):
        trial_p, trial_n = code_p | (1 << bit), code_n | (1 << bit)
        folder = WORK / "trim" / f"bit{bit}"
        setup(folder, [f".param vctrl={vctrl:.6f}"], {"band": band, "tp": trial_p, "tn": trial_n}, None, 0)
        found = values(simulate(folder, "trim.sp", 0))
        if "trip_p" not in found or "trip_n" not in found:
            raise BenchError(f"no trip levels in {folder}/run.log")
        if found["trip_p"] > HALF:
            code_p = trial_p
        if found["trip_n"] > HALF:
            code_n = trial_n
    top = 63 - 1 - TRIM_THRESHOLD_CODES
    if code_p > top or code_n > top:
        raise BenchError(f"offset trim out of range (trip codes {code_p}, {code_n})")
    return code_p + 1 + TRIM_THRESHOLD_CODES, code_n + 1 + TRIM_THRESHOLD_CODES


def loop_cards(vctrl, t_ref_src, t_enable, arm, peak, t_strike):
    return [f".param tref_src={t_ref_src:.6e} tpfd_en={t_enable:.6e} arm={arm}",
            f".param strike_peak={peak:.6e} tstrike={t_strike:.6e}",
            f".ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}",
            ".save v(ref) v(fb) v(clk_out) v(vctrl) v(vc1) v(inwin) v(fire_p) v(fire_n) v(trip_p) v(trip_n) i(vdd)"]


def preset(pool, codes, vctrl):
    """The whole loop with the PFD held idle at two vctrl values 1 mV apart, interpolated to the
    vctrl that gives exactly the target frequency and to the fb edge that the loop runs are timed
    from. One reference edge after the fb edges times the reference source and driver (from the
    source's start to the crossing at the ref pin) in the loop's own load."""
    t_ref_src = LOOP_SETTLED + 2 * PERIOD + 0.3e-9
    tstop = t_ref_src + 0.5e-9

    def run(index_and_value):
        index, value = index_and_value
        folder = WORK / "preset" / str(index)
        cards = loop_cards(value, t_ref_src, 1.0, 0, 0.0, 1.0)
        cards += [f".meas tran fb_{k} when v(fb)={HALF} rise={k} td={LOOP_SETTLED:.3e}" for k in (1, 2)]
        # the driver's output glitches high while it powers up from zero, hence the delay
        cards.append(f".meas tran ref_edge when v(ref)={HALF} rise=1 td={t_ref_src - 0.1e-9:.6e}")
        setup(folder, cards, codes, "xdut.", tstop)
        found = values(simulate(folder, "lock.sp", tstop))
        missing = [name for name in ("fb_1", "fb_2", "ref_edge") if name not in found]
        if missing:
            raise BenchError(f"measures {missing} failed in {folder}")
        return value, found["fb_1"], found["fb_2"] - found["fb_1"], found["ref_edge"] - t_ref_src

    low, high = pool.map(run, enumerate((vctrl - 0.5e-3, vctrl + 0.5e-3)))
    share = (PERIOD - low[2]) / (high[2] - low[2])
    if not -1 <= share <= 2:
        raise BenchError(f"the whole loop's fb period does not cross {PERIOD:.3g} s near vctrl = {vctrl:.4f} V")
    value = low[0] + share * (high[0] - low[0])
    edge = low[1] + share * (high[1] - low[1])
    return value, edge, (low[3] + high[3]) / 2, (value - vctrl) * 1e3


def loop_run(name, codes, vctrl, t_fb, driver_delay, late, cycles, arm, strike):
    """One whole-loop run; the first reference edge comes 'late' after the preset fb edge."""
    folder = WORK / name
    t_ref0 = t_fb + late
    tstop = t_ref0 + (cycles - 1) * PERIOD + PERIOD / 2
    t_strike = t_ref0 + STRIKE_CYCLE * PERIOD
    peak = strike * STRIKE_VOLTS * C2 * CSCALE / (STRIKE_FALL - STRIKE_RISE)
    setup(folder, loop_cards(vctrl, t_ref0 - driver_delay, t_fb - 1e-9, arm, peak, t_strike), codes, "xdut.", tstop)
    simulate(folder, "lock.sp", tstop)
    return {"folder": folder, "t_ref0": t_ref0, "tstop": tstop, "t_strike": t_strike}


def loopmeas(*args):
    done = subprocess.run([str(MEASURE), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"loopmeas {args[0]} failed: {done.stderr.strip()}")
    return values(done.stdout), done.stdout


def main():
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing; build it with make")
    global DUT_NETLIST
    if BEHAVIOURAL:
        DUT_NETLIST = swapped_netlist()
    if CORNER != "tt" and float(os.environ.get("SIGNOFF_WSCALE", "1")) != 1:
        raise BenchError("the strike runs with doubled wire loads are not built yet, and no other row is judged here")
    figures = {}
    with ThreadPoolExecutor(JOBS) as pool:
        band, f_mid = find_band(pool)
        figures["band_code"] = band
        figures["band_f_mid_ghz"] = f_mid / 1e9

        vctrl, (_, f_final) = find_vctrl(pool, band)
        figures["vctrl_lock_v"] = vctrl
        figures["lock_point_error_ppm"] = (f_final / F_TARGET - 1) * 1e6

        code_p, code_n = find_trims(vctrl, band)
        figures["trim_p_code"], figures["trim_n_code"] = code_p, code_n
        codes = {"band": band, "tp": code_p, "tn": code_n}
        vctrl, t_fb, driver_delay, figures["preset_shift_mv"] = preset(pool, codes, vctrl)
        figures["vctrl_preset_v"] = vctrl

        runs = {"lock": (LATE, LOCK_CYCLES, 0, 0)}
        if CORNER == "tt" and not LOCK_ONLY:
            runs |= {"twin": (0, STRIKE_CYCLES, 1, 0),
                     "armed_pos": (0, STRIKE_CYCLES, 1, 1), "held_pos": (0, STRIKE_CYCLES, 0, 1),
                     "armed_neg": (0, STRIKE_CYCLES, 1, -1), "held_neg": (0, STRIKE_CYCLES, 0, -1)}
        futures = {name: pool.submit(loop_run, name, codes, vctrl, t_fb, driver_delay, *setting)
                   for name, setting in runs.items()}
        done = {name: future.result() for name, future in futures.items()}

    lock = done["lock"]
    wave = lock["folder"] / "wave.txt"
    start = lock["t_ref0"] - PERIOD / 2
    found, _ = loopmeas("lock", "--wave", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", HALF,
                        "--period", PERIOD, "--start", start, "--tol", 5e-12,
                        "--table", lock["folder"] / "phase_error.txt")
    figures.update(found)
    found, _ = loopmeas("power", "--wave", wave, "--current", "i(vdd)", "--vdd", VDD,
                        "--from", lock["tstop"] - 16 * PERIOD, "--to", lock["tstop"])
    figures.update(found)
    figures["lock_cpu_s"] = float((lock["folder"] / "cpu_seconds").read_text())

    if "twin" in done:
        twin = done["twin"]
        found, _ = loopmeas("strike", "--twin", twin["folder"] / "wave.txt",
                            *[arg for name in ("armed-pos", "held-pos", "armed-neg", "held-neg")
                              for arg in (f"--{name}", done[name.replace("-", "_")]["folder"] / "wave.txt")],
                            "--ref", "v(ref)", "--fb", "v(fb)", "--clk", "v(clk_out)",
                            "--fire-p", "v(fire_p)", "--fire-n", "v(fire_n)", "--level", HALF,
                            "--period", PERIOD, "--start", twin["t_ref0"] - PERIOD / 2,
                            "--strike-time", twin["t_strike"])
        figures.update(found)

    for name, number in figures.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
