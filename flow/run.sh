#!/usr/bin/env bash
# Control logic from RTL to GDS with the kit's stock ORFS flow, then its KLayout DRC
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh RUN_FOLDER [TARGET ...]}
shift
targets=("$@")
(( ${#targets[@]} )) || targets=(finish drc)
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || { echo "flow: FLOW_HOME has no ORFS Makefile" >&2; exit 1; }

# Four cores unless NUM_CORES says otherwise (the detailed route took 2.6 minutes on four and 7 to 10 on
# one or two), never more than the machine lets this process use. GNU nproc obeys OMP_NUM_THREADS,
# which signoff sets to 1 for every command, so the count is taken without it.
cores=${NUM_CORES:-4}
usable=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
if (( cores > usable )); then
    cores=$usable
fi

mkdir -p "$work"
cd "$work"
export WORK_HOME=$PWD NUM_CORES=$cores TMPDIR=/tmp

# The flow's `make lvs` fails as installed, so the layout is checked by the router and the DRC deck only.
# drc: the platform's KLayout deck in parts side by side (flow/drc.py), in place of the flow's own
# target, which runs it whole on one thread.
for target in "${targets[@]}"; do
    if [[ $target == drc ]]; then
        python3 "$flow_dir/drc.py" "$work"
    else
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" "$target"
    fi
done
