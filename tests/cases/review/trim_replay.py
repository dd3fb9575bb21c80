#!/usr/bin/env python3
# BORET case: the start-up offset trim replayed in transient, trial after trial

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
TRIAL = 20e-9                # five reference cycles from a code change to its sample, as the sequencer allows
LEAD = 1e-9                  # codes sit at zero before the first trial
EDGE = 20e-12
VCM = 0.325
THRESHOLD_CODES = 5
RAMP = 12e-3                 # ramp end points of vctrl - vc1
RAMP_TIME = 48e-9            # each way, 0.5 mV/ns
SETTLE = 2e-9


def header_lines(title):
    return [title, ".include header.spice"] + \
        [f".include {ROOT / 'analog' / block}.sp" for block in ("bias", "comp")] + [
        "",
        "Vdd vdd 0 {vdd}",
        "xbias vdd vdd 0 iref_cp iref_comp iref_dcc vref vdd 0 bias",
        "Nload_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=8",
        "Nload_dcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=8",
        "Cw_iref_comp iref_comp 0 {0.15f*wscale}",
        "xcomp vctrl vc1 up dn arm inwin iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5",
        "+ trip_p trip_n fire_p fire_n vdd 0 comp",
        "Vup up 0 0",
        "Vdn dn 0 0",
    ]


def static_codes(tp, tn):
    lines = []
    for name, code in (("tp", tp), ("tn", tn)):
        lines += [f"V{name}{i} {name}{i} 0 {{vdd*{(code >> i) & 1}}}" for i in range(6)]
    return lines


def pwl_codes(sequence):
    """PWL code lines for the trials so far; sequence holds (tp, tn) for each trial."""
    lines = []
    for name, which in (("tp", 0), ("tn", 1)):
        for i in range(6):
            level, points = 0, ["0 0"]
            for k, codes in enumerate(sequence):
                bit = (codes[which] >> i) & 1
                if bit != level:
                    start = LEAD + k * TRIAL
                    points += [f"{start:.4e} {{vdd*{level}}}", f"{start + EDGE:.4e} {{vdd*{bit}}}"]
                    level = bit
            if len(points) == 1:
                lines.append(f"V{name}{i} {name}{i} 0 0")
            else:
                lines.append(f"V{name}{i} {name}{i} 0 PWL({' '.join(points)})")
    return lines


def simulate(folder, deck_name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(HEADER, folder / "header.spice")
    (folder / deck_name).write_text("\n".join(lines) + "\n")
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0 or re.search(r"simulation\(s\) aborted|timestep too small", text, re.I):
        sys.exit(f"ngspice failed in {folder}")
    return {name.lower(): float(number) for name, number in
            re.findall(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", text, re.M | re.I)}


def check_end(found, tstop, folder):
    if found.get("tend", 0) < 0.999 * tstop:
        sys.exit(f"analysis in {folder} ended before {tstop:.4g}")


def trial_replay():
    """Every run replays the trials so far from t = 0 and reads trip at the end of the last one."""
    code_p = code_n = 0
    sequence, trips = [], []
    for bit in range(5, -1, -1):
        sequence.append((code_p | (1 << bit), code_n | (1 << bit)))
        k = len(sequence) - 1
        tstop = LEAD + len(sequence) * TRIAL
        folder = RUNS / "replay" / f"trial{k}"
        lines = header_lines("* BORET case: offset trim replay, trials 0 to %d" % k)
        lines += [f"Vctrl vctrl 0 {VCM}", "Vtie vc1 vctrl 0",
                  "Varm arm 0 0", "Vinwin inwin 0 0"]
        lines += pwl_codes(sequence)
        lines += [f".tran 1p {tstop:.4e} 0 2.5p", ".control", "run",
                  "let tend = time[length(time)-1]", 'echo "tend = $&tend"']
        for j in range(len(sequence)):
            sample = LEAD + (j + 1) * TRIAL - 10e-12
            lines += [f"meas tran trip_p_{j} find v(trip_p) at={sample:.4e}",
                      f"meas tran trip_n_{j} find v(trip_n) at={sample:.4e}",
                      f'echo "trip_p_{j} = $&trip_p_{j}"', f'echo "trip_n_{j} = $&trip_n_{j}"']
        lines += [".endc", ".end"]
        found = simulate(folder, "trim_replay.sp", lines)
        check_end(found, tstop, folder)
        trial_p, trial_n = sequence[-1]
        high_p = found[f"trip_p_{k}"] > VDD / 2
        high_n = found[f"trip_n_{k}"] > VDD / 2
        if high_p:
            code_p = trial_p
        if high_n:
            code_n = trial_n
        # earlier trials must read as they did when they were the last one
        for j, (was_p, was_n) in enumerate(trips):
            if (found[f"trip_p_{j}"] > VDD / 2) != was_p or (found[f"trip_n_{j}"] > VDD / 2) != was_n:
                print(f"trim_replay_changed_trial_{j} = {k}")
        trips.append((high_p, high_n))
    return code_p, code_n, trips


def dc_search():
    code_p = code_n = 0
    for bit in range(5, -1, -1):
        trial_p, trial_n = code_p | (1 << bit), code_n | (1 << bit)
        lines = header_lines("* BORET case: offset trim by operating points")
        lines += [f"Vctrl vctrl 0 {VCM}", "Vtie vc1 vctrl 0", "Varm arm 0 0", "Vinwin inwin 0 0"]
        lines += static_codes(trial_p, trial_n)
        lines += [".control", "op", 'echo "trip_p = $&v(trip_p)"', 'echo "trip_n = $&v(trip_n)"', ".endc", ".end"]
        found = simulate(RUNS / "dc_search" / f"bit{bit}", "trim_dc.sp", lines)
        if found["trip_p"] > VDD / 2:
            code_p = trial_p
        if found["trip_n"] > VDD / 2:
            code_n = trial_n
    return code_p, code_n


def dc_thresholds(tp, tn, armed, tag):
    level = "{vdd}" if armed else "0"
    lines = header_lines("* BORET case: amplifier thresholds by DC sweep")
    lines += [f"Vc1 vc1 0 {VCM}", "Vdiff vctrl vc1 0", f"Varm arm 0 {level}", f"Vinwin inwin 0 {level}"]
    lines += static_codes(tp, tn)
    lines += [".control"]
    for direction, sweep in (("up", f"-{RAMP} {RAMP} 0.05m"), ("down", f"{RAMP} -{RAMP} -0.05m")):
        lines += [f"dc Vdiff {sweep}",
                  f"meas dc p_{direction} when v(trip_p)={VDD / 2} cross=1",
                  f"meas dc n_{direction} when v(trip_n)={VDD / 2} cross=1",
                  f'echo "p_{direction} = $&p_{direction}"', f'echo "n_{direction} = $&n_{direction}"']
    lines += [".endc", ".end"]
    return simulate(RUNS / "threshold" / f"dc_{tag}", "threshold_dc.sp", lines)


def ramp_thresholds(tp, tn, armed, tag):
    level = "{vdd}" if armed else "0"
    t1 = SETTLE + RAMP_TIME
    t2 = t1 + RAMP_TIME
    lines = header_lines("* BORET case: amplifier thresholds by slow ramp")
    lines += [f"Vc1 vc1 0 {VCM}",
              f"Vdiff vctrl vc1 PWL(0 -{RAMP} {SETTLE:.4e} -{RAMP} {t1:.4e} {RAMP} {t2:.4e} -{RAMP})",
              f"Varm arm 0 {level}", f"Vinwin inwin 0 {level}"]
    lines += static_codes(tp, tn)
    lines += [f".tran 1p {t2:.4e} 0 2.5p", ".control", "run",
              "let tend = time[length(time)-1]", 'echo "tend = $&tend"',
              "let vdiff = v(vctrl) - v(vc1)",
              f"meas tran tp_up when v(trip_p)={VDD / 2} rise=1 from={SETTLE:.4e}",
              f"meas tran tp_down when v(trip_p)={VDD / 2} fall=1 from=$&tp_up",
              f"meas tran tn_up when v(trip_n)={VDD / 2} fall=1 from={SETTLE:.4e}",
              f"meas tran tn_down when v(trip_n)={VDD / 2} rise=1 from=$&tn_up",
              "meas tran p_up find vdiff at=$&tp_up", "meas tran p_down find vdiff at=$&tp_down",
              "meas tran n_up find vdiff at=$&tn_up", "meas tran n_down find vdiff at=$&tn_down"]
    lines += [f'echo "{name} = $&{name}"' for name in ("p_up", "p_down", "n_up", "n_down")]
    lines += [".endc", ".end"]
    found = simulate(RUNS / "threshold" / f"ramp_{tag}", "threshold_ramp.sp", lines)
    check_end(found, t2, RUNS / "threshold" / f"ramp_{tag}")
    return found


RUNS = Path(sys.argv[1])
HEADER = Path(sys.argv[2])
VDD = float(re.search(r"^\.param vdd=([0-9.]+)", HEADER.read_text(), re.M).group(1))

code_p, code_n, trips = trial_replay()
print(f"trim_replay_trip_p_code = {code_p}", flush=True)
print(f"trim_replay_trip_n_code = {code_n}")
print("trim_replay_trip_p_trials = " + "".join("1" if p else "0" for p, _ in trips))
print("trim_replay_trip_n_trials = " + "".join("1" if n else "0" for _, n in trips))

dc_p, dc_n = dc_search()
print(f"trim_dc_trip_p_code = {dc_p}")
print(f"trim_dc_trip_n_code = {dc_n}")

# the threshold added to the trip code, and one more as the loop bench adds
for extra in (THRESHOLD_CODES, THRESHOLD_CODES + 1):
    final_p, final_n = code_p + extra, code_n + extra
    print(f"trim_final_tp_{extra} = {final_p}")
    print(f"trim_final_tn_{extra} = {final_n}")
    # Armed, fire feeds back through the hysteresis resistors and the DC sweep does not converge,
    # so the armed threshold comes from the ramp only.
    runs = [("dc", dc_thresholds(final_p, final_n, False, f"disarmed_{extra}")),
            ("ramp", ramp_thresholds(final_p, final_n, False, f"disarmed_{extra}")),
            ("ramp", ramp_thresholds(final_p, final_n, True, f"armed_{extra}"))]
    for (kind, found), tag in zip(runs, ("disarmed", "disarmed", "armed")):
        for name in ("p_up", "p_down", "n_up", "n_down"):
            text = f"{found[name] * 1e3:.3f}" if name in found else "none"
            print(f"trim_threshold_{kind}_{tag}_{extra}_{name}_mv = {text}", flush=True)
