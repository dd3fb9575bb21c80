#!/usr/bin/env python3
"""Known-answer tests for the model bench's readers and writer."""
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

CASES = model.ROOT / "tests" / "cases"
passed = failed = 0


def check(ok, name):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {name}")


def fails(body):
    try:
        body()
    except model.BenchError:
        return True
    return False


# SPICE numbers
check(math.isclose(model.spice_number("13.4k"), 13400.0), "13.4k")
check(math.isclose(model.spice_number("0.22p"), 0.22e-12), "0.22p")
check(math.isclose(model.spice_number("2meg"), 2e6), "2meg is not 2 milli")
check(math.isclose(model.spice_number("3m"), 3e-3), "3m")
check(math.isclose(model.spice_number("1e-3"), 1e-3), "1e-3")
check(fails(lambda: model.spice_number("k13")), "garbled number fails")

# filter values at a corner
found = model.lpf_values(CASES / "model_lpf.sp", 1.2, 0.8)
check(math.isclose(found["lpf.r1"], 13.4e3 * 1.2), "R1 takes rscale, not the other subcircuit's R1")
check(math.isclose(found["lpf.c1"], 4.5e-12 * 0.8), "C1 takes cscale")
check(math.isclose(found["lpf.c2"], 0.22e-12 * 0.8), "C2 takes cscale")
check(fails(lambda: model.lpf_values(CASES / "model_lpf_garbled.sp", 1.0, 1.0)), "unscaled R1 fails")
check(fails(lambda: model.lpf_values(CASES / "model_params_tt.txt", 1.0, 1.0)), "no lpf subcircuit fails")

# header
with tempfile.TemporaryDirectory() as folder:
    header = Path(folder) / "header.spice"
    header.write_text(".temp 125\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n")
    corner = model.header_params(header)
    check(math.isclose(corner["vdd"], 0.665) and math.isclose(corner["rscale"], 1.2), "header values")
    header.write_text(".param vdd=0.7\n")
    check(fails(lambda: model.header_params(header)), "header without rscale fails")

    # params writer
    params = Path(folder) / "params.txt"
    model.write_params(params, {"lpf.r1": 13400.0, "comp.thr_p": [0.005, 0.0051]})
    lines = params.read_text().splitlines()
    check(lines == ["comp.thr_p = 0.005 0.0051", "lpf.r1 = 13400.0"], "params lines")
    check(fails(lambda: model.write_params(params, {"lpf.r1": float("nan")})), "NaN value fails")
    check(fails(lambda: model.write_params(params, {"cp.i_up": []})), "empty list fails")

# a missing block bench
check(fails(lambda: model.load_block("nothing", "nothing")), "missing block bench fails")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
