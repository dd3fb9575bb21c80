#!/usr/bin/env bash
# Swap record: the loop bench's lock run at tt, transistor blocks brought in one at a time
set -euo pipefail
cd "$(dirname "$0")/.."

order=(lpf bias obuf dcdet dcc pfd cp lockwin comp div2 divm ring)
out=build/swap
jobs=${JOBS:-6}
rm -rf "$out"
mkdir -p "$out"

# one bench run a step, one thread each, the blocks after the step's own still behavioural
running=0
for step in $(seq 0 ${#order[@]}); do
    name=$(printf '%02d' "$step")
    BORET_LOCK_ONLY=1 BORET_JOBS=1 BORET_BEHAV="${order[*]:step}" \
        signoff sim signoff/boret.toml loop --corner tt --at wscale=1 --out "$out/$name" > "$out/$name.log" 2>&1 &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then
        wait -n || true
        running=$((running - 1))
    fi
done
wait || true

# table of the steps
printf '| step | block swapped in | band | lock point (V) | lock_cycles | final error (ps) | lock run CPU (s) |\n'
printf '|---|---|---|---|---|---|---|\n'
figure() { sed -n "s/^$1 = //p" "$2" 2>/dev/null | head -n 1; }
status=0
for step in $(seq 0 ${#order[@]}); do
    name=$(printf '%02d' "$step")
    block=$([ "$step" -eq 0 ] && echo "none (all behavioural)" || echo "${order[step - 1]}")
    log="$out/$name/spec/loop/tt_wscale_1.0/command.log"
    cycles=$(figure lock_cycles "$log")
    if [ -z "$cycles" ]; then
        printf '| %s | %s | failed, see %s |  |  |  |  |\n' "$step" "$block" "$out/$name.log"
        status=1
        continue
    fi
    printf '| %s | %s | %s | %s | %s | %s | %s |\n' "$step" "$block" "$(figure band_code "$log")" \
        "$(figure vctrl_preset_v "$log")" "$cycles" "$(figure lock_final_error_ps "$log")" "$(figure lock_cpu_s "$log")"
done
exit "$status"
