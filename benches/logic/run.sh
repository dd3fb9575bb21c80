#!/usr/bin/env bash
# Logic bench: Icarus reset test, then the cases closed around the loop model
set -euo pipefail
cd "$(dirname "$0")/../.."

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

for tool in iverilog vvp verilator g++; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

work=${SIGNOFF_DIR:-build/logic}
rm -rf "$work/verilated" "$work/bin"
mkdir -p "$work/bin"
rtl=(rtl/boret_ctrl.sv rtl/seq.sv rtl/band_search.sv rtl/lock_det.sv rtl/dcc_trim.sv rtl/regs.sv rtl/sync.sv)
model=(model/loop.cpp model/params.cpp model/linear.cpp model/logic.cpp)
for file in "${rtl[@]}" "${model[@]}" model/loop.h benches/logic/reset_tb.sv benches/logic/logic_bench.cpp; do
    [[ -f $file ]] || fail "missing $file"
done

# reset test in Icarus
iverilog -g2012 -o "$work/bin/reset_tb.vvp" -s reset_tb "${rtl[@]}" benches/logic/reset_tb.sv \
    || fail "Icarus could not compile the reset test"
vvp -n "$work/bin/reset_tb.vvp" > "$work/reset.log" || fail "the reset test did not run"
reset_line=$(grep -E '^reset_unknown = [0-9]+$' "$work/reset.log") || fail "no reset_unknown in $work/reset.log"

# Verilated logic, the loop model and the cases
verilator --cc --build -j 2 --Mdir "$work/verilated" --top-module boret_ctrl -CFLAGS "-std=c++17 -O2" \
    "${rtl[@]}" > "$work/verilator.log" 2>&1 || fail "Verilator failed, see $work/verilator.log"
root=$(verilator --getenv VERILATOR_ROOT)
g++ -std=c++17 -O2 -Wall -Wextra -I model -I "$work/verilated" -isystem "$root/include" \
    -o "$work/bin/logic_bench" benches/logic/logic_bench.cpp "${model[@]}" \
    "$work/verilated/libVboret_ctrl.a" "$work/verilated/libverilated.a" -pthread \
    || fail "the bench did not compile"

"$work/bin/logic_bench" > "$work/bench.log" || { cat "$work/bench.log"; fail "the cases stopped"; }
for name in checks failures unreachable_missed; do
    grep -qE "^$name = [0-9]+$" "$work/bench.log" || fail "no $name in $work/bench.log"
done

echo "$reset_line"
cat "$work/bench.log"
