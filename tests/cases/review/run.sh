#!/usr/bin/env bash
# BORET cases: lock window against threshold, trim replay, strike at the window's ends
# usage: tests/cases/review/run.sh [tt|ss|ff] [window|trim|strike ...]
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/../../.." && pwd)
CASES="$ROOT/tests/cases/review"
CM="$ROOT/benches/cm"
CORNER=${1:-tt}
shift || true
PARTS=${*:-window trim strike}
COMMON=${BORET_COMMON:-$ROOT/build/cases/common}
HEADER=${BORET_CASES_HEADER:-$COMMON/header_$CORNER.spice}
RUNS=${BORET_CASES_DIR:-$ROOT/build/cases}/$CORNER
export SPICE_USERINIT_DIR=$COMMON

[ -f "$HEADER" ] || { echo "no header $HEADER" >&2; exit 1; }
mkdir -p "$RUNS"
HALF=$(awk '/^\.param vdd=/ { split($2, a, "="); print a[2] / 2 }' "$HEADER")

# trim codes that the cm bench finds at tt and 0.325 V, kept at every corner
TP=35
TN=35

source "$CM/lib.sh"

# one folder a run: header copy (cscale edited if asked), block includes and the run's parameters
prepare() {
    local folder=$1 deck=$2 cscale=$3
    shift 3
    mkdir -p "$folder"
    sed -E "s/^\.param cscale=.*/.param cscale=$cscale/" "$HEADER" > "$folder/header.spice"
    {
        for block in bias pfd cp lpf comp lockwin; do
            echo ".include $ROOT/analog/$block.sp"
        done
        echo ".param $(bits tp $TP)"
        echo ".param $(bits tn $TN)"
        for line in "$@"; do
            echo "$line"
        done
    } > "$folder/setup.spice"
    cp "$CASES/$deck" "$folder/"
}

# run a deck in its folder and fail unless the analysis reached its end
simulate() {
    local folder=$1 deck=$2 tstop=$3
    (cd "$folder" && ngspice -b "$deck" > run.log 2>&1) || { echo "ngspice failed in $folder" >&2; return 1; }
    if grep -qiE "simulation\(s\) aborted|timestep too small|^error" "$folder/run.log"; then
        echo "ngspice error in $folder/run.log" >&2
        return 1
    fi
    local tend
    tend=$(sed -n 's/^tend = //p' "$folder/run.log" | tail -1)
    awk -v a="$tend" -v b="$tstop" 'BEGIN { exit !(a + 0 >= 0.999 * b) }' \
        || { echo "analysis in $folder ended at $tend before $tstop" >&2; return 1; }
}

# two commands side by side, split by --, failing if either fails
pair() {
    local first=() first_pid second_pid
    while [ "$1" != "--" ]; do
        first+=("$1")
        shift
    done
    shift
    "${first[@]}" & first_pid=$!
    "$@" & second_pid=$!
    wait $first_pid
    wait $second_pid
}

value() {
    sed -n "s/^$2 = //p" "$1/run.log" | tail -1
}

report() {
    local prefix=$1 folder=$2
    shift 2
    for name in "$@"; do
        echo "$prefix$name = $(value "$folder" "$name")"
    done
}

# largest offset that stays in window, by bisection between in and out (ps)
window_edge() {
    local tag=$1 cscale=$2 sign=$3 inside=5 outside=15 trial step folder low
    for step in 1 2 3 4 5; do
        trial=$(awk -v a=$inside -v b=$outside 'BEGIN { printf "%.3f", (a + b) / 2 }')
        folder="$RUNS/window/search_${tag}_$sign/$step"
        prepare "$folder" window.sp "$cscale" ".param offset=${sign}${trial}p cycles=3"
        simulate "$folder" window.sp 13e-9
        low=$(value "$folder" inwin_low_cycles)
        if [ "$(awk -v l="$low" -v e="$(value "$folder" inwin_end)" -v h="$HALF" 'BEGIN { print (l <= 1 && e > h) }')" = 1 ]; then
            inside=$trial
        else
            outside=$trial
        fi
    done
    echo "$inside" > "$RUNS/window/edge_${tag}_$sign"
}

window_run() {
    local name=$1 cscale=$2 offset=$3 folder="$RUNS/window/$1"
    prepare "$folder" window.sp "$cscale" ".param offset=${offset}p cycles=20"
    simulate "$folder" window.sp 81e-9
}

window_case() {
    mkdir -p "$RUNS/window"
    # C2 as the corner has it, and 20 % below that
    local base low names=() tag cscale
    base=$(sed -n 's/^\.param cscale=//p' "$HEADER")
    low=$(awk -v c="$base" 'BEGIN { print 0.8 * c }')
    pair window_edge c100 "$base" "" -- window_edge c100 "$base" -
    pair window_edge c080 "$low" "" -- window_edge c080 "$low" -

    for tag in c100 c080; do
        cscale=$base
        [ $tag = c080 ] && cscale=$low
        echo "window_${tag}_w_pos_ps = $(cat "$RUNS/window/edge_${tag}_")"
        echo "window_${tag}_w_neg_ps = -$(cat "$RUNS/window/edge_${tag}_-")"
        pair window_run "${tag}_a_pos" $cscale "$(cat "$RUNS/window/edge_${tag}_")" \
            -- window_run "${tag}_a_neg" $cscale "-$(cat "$RUNS/window/edge_${tag}_-")"
        pair window_run "${tag}_b_pos" $cscale 19 -- window_run "${tag}_b_neg" $cscale -19
        names+=("${tag}_a_pos" "${tag}_a_neg" "${tag}_b_pos" "${tag}_b_neg")
    done
    for name in "${names[@]}"; do
        report "window_${name}_" "$RUNS/window/$name" edge_offset inwin_low_cycles inwin_end \
            peak_max peak_min quiet_max quiet_min fires_p fires_n fire_p_max fire_n_max vctrl_end
    done
}

# trims found at the corner itself, then the strike at each common mode
strike_case() {
    BORET_CASES_DIR=$(dirname "$RUNS") "$CM/strike_cm.sh" "$CORNER"
}

trim_case() {
    python3 "$CASES/trim_replay.py" "$RUNS/trim" "$HEADER"
}

for part in $PARTS; do
    "${part}_case"
done
