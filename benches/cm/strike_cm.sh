#!/usr/bin/env bash
# BORET case 3 as a command bench: trims at the corner, then the strike at each common mode
# usage: benches/cm/strike_cm.sh [tt|ss|ff]   (under signoff the corner comes from SIGNOFF_HEADER)
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
CM="$ROOT/benches/cm"

if [ -n "${SIGNOFF_HEADER:-}" ]; then
    HEADER=$SIGNOFF_HEADER
    RUNS=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/strike_cm
else
    COMMON=${BORET_COMMON:-$ROOT/build/cases/common}
    CORNER=${1:-tt}
    HEADER=$COMMON/header_$CORNER.spice
    RUNS=${BORET_CASES_DIR:-$ROOT/build/cases}/$CORNER/strike_cm
    export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$COMMON}
fi
[ -f "$HEADER" ] || { echo "no header $HEADER" >&2; exit 1; }
rm -rf "$RUNS"
mkdir -p "$RUNS"

# blocks from the signoff netlist where it has them, the rest from analog/
includes() {
    local block
    if [ -n "${SIGNOFF_NETLIST:-}" ]; then
        echo ".include $SIGNOFF_NETLIST"
    fi
    for block in bias lpf comp; do
        if [ -z "${SIGNOFF_NETLIST:-}" ] || ! grep -qiE "^\.subckt +$block\b" "$SIGNOFF_NETLIST"; then
            echo ".include $ROOT/analog/$block.sp"
        fi
    done
}

prepare() {
    local folder=$1 deck=$2
    shift 2
    mkdir -p "$folder"
    cp "$HEADER" "$folder/header.spice"
    { includes; printf '%s\n' "$@"; } > "$folder/setup.spice"
    cp "$CM/$deck" "$folder/"
}

# run a deck in its folder through the shared runner, which reruns it with other solver options when
# it fails on its numerics, and fail unless the analysis reached its end
# a failed measure is not an ngspice failure here, the figures are checked where they are read
ERRORS='^(?!error: measure)error|simulation\(s\) aborted|timestep too small|no such vector|undefined'
simulate() {
    local folder=$1 deck=$2 tstop=$3 tend count
    local limits=(--errors "$ERRORS")
    if [ "$tstop" = 0 ]; then
        limits+=(--expect '^trim_done = 1')
    else
        limits+=(--tstop "$tstop")
    fi
    count=$(python3 "$ROOT/benches/benchlib.py" "$folder" "$CM/$deck" "${limits[@]}") \
        || { echo "ngspice failed in $folder" >&2; return 1; }
    echo "$count" > "$folder/retried_runs"
    if [ "$tstop" = 0 ]; then
        return 0
    fi
    tend=$(sed -n 's/^tend = //p' "$folder/run.log" | tail -1)
    awk -v a="${tend:-0}" -v b="$tstop" 'BEGIN { exit !(a + 0 >= 0.999 * b) }' \
        || { echo "analysis in $folder ended at ${tend:-nothing} before $tstop" >&2; return 1; }
}

# one figure from a log, failing if it is missing or not a number
value() {
    local text
    text=$(sed -n "s/^$2 = //p" "$1/run.log" | tail -1)
    awk -v v="$text" 'BEGIN { exit !(v ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) }' \
        || { echo "no figure $2 in $1/run.log" >&2; return 1; }
    echo "$text"
}

# print one figure under a new name, failing like value
report() {
    local text
    text=$(value "$2" "$3")
    echo "$1 = $text"
}

source "$CM/lib.sh"

# trims at 0.325 V with bias, as the start-up logic finds them
trim="$RUNS/trim"
prepare "$trim" trim_cm.sp
simulate "$trim" trim_cm.sp 0
TP=$(value "$trim" trim_p_code)
TN=$(value "$trim" trim_n_code)
if [ "$TP" -gt 63 ] || [ "$TN" -gt 63 ]; then
    echo "trim out of range ($TP, $TN)" >&2
    exit 1
fi
for name in trim_p_trip_code trim_n_trip_code trim_p_code trim_n_code threshold_p_mv threshold_n_mv \
    pull_p_ua_0.20 pull_n_ua_0.20 pull_p_ua_0.325 pull_n_ua_0.325 pull_p_ua_0.45 pull_n_ua_0.45; do
    report "strike_cm_${name//./}" "$trim" "$name"
done

# strike at the two ends and the middle of the window, BORET_JOBS runs side by side
strike() {
    local vcm=$1 vsel1=$2 vsel0=$3 folder="$RUNS/v$1"
    prepare "$folder" strike_cm.sp ".param $(bits tp "$TP")" ".param $(bits tn "$TN")" \
        ".param vcm=$vcm vsel0=$vsel0 vsel1=$vsel1"
    simulate "$folder" strike_cm.sp 11e-9
}
JOBS=${BORET_JOBS:-2}
[[ "$JOBS" =~ ^[1-9][0-9]*$ ]] || { echo "BORET_JOBS is '$JOBS', not a count" >&2; exit 1; }
running=() failed=0
for setting in "0.20 0 0" "0.325 0 1" "0.45 1 0"; do
    if [ "${#running[@]}" -ge "$JOBS" ]; then
        wait "${running[0]}" || failed=1
        running=("${running[@]:1}")
    fi
    # shellcheck disable=SC2086
    strike $setting & running+=($!)
done
for job in "${running[@]}"; do
    wait "$job" || failed=1
done
[ "$failed" = 0 ] || exit 1

# worst figures over common modes and polarities
ratios=() recover=() release=() overshoot=()
opposite=0
for vcm in 0.20 0.325 0.45; do
    folder="$RUNS/v$vcm"
    tag=strike_cm_v${vcm//./}
    for side in p n; do
        ratios+=("$(value "$folder" ratio_$side)")
        echo "${tag}_ratio_$side = ${ratios[-1]}"
    done
    for run in a1p a1n; do
        for name in peak_mv back_ns residue_mv; do
            report "${tag}_${run}_$name" "$folder" "$run $name"
        done
        for name in release_mv overshoot_mv trip_delay_ps; do
            report "${tag}_${run}_$name" "$folder" "${run}_$name"
        done
        recover+=("$(value "$folder" "$run back_ns")")
        text=$(value "$folder" "${run}_release_mv")
        release+=("$(awk -v v="$text" 'BEGIN { print (v < 0) ? -v : v }')")
        overshoot+=("$(value "$folder" "${run}_overshoot_mv")")
    done
    # a failed meas leaves the -1 placeholder, which reads as a negative time
    if awk -v r="${recover[-1]}" -v s="${recover[-2]}" 'BEGIN { exit !(r < 0 || s < 0) }'; then
        echo "no recovery time in $folder/run.log" >&2
        exit 1
    fi
    fires_up=$(value "$folder" "a1p fires_n")
    fires_down=$(value "$folder" "a1n fires_p")
    opposite=$(awk -v o="$opposite" -v a="$fires_up" -v b="$fires_down" 'BEGIN { printf "%d", o + a + b }')
    report "${tag}_quiet_drift_mv" "$folder" quiet_a0_mv
done

largest() {
    printf '%s\n' "$@" | awk 'NR == 1 || $1 > m { m = $1 } END { print m }'
}
echo "strike_cm_ratio_max = $(largest "${ratios[@]}")"
echo "strike_cm_opposite_fires = $opposite"
echo "strike_cm_recover_ns_max = $(largest "${recover[@]}")"
echo "strike_cm_release_abs_mv_max = $(largest "${release[@]}")"
echo "strike_cm_overshoot_mv_max = $(largest "${overshoot[@]}")"
echo "strike_cm_retried_runs = $(cat "$RUNS"/*/retried_runs | awk '{ n += $1 } END { print n + 0 }')"
