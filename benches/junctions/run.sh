#!/usr/bin/env bash
# Junction geometry bench: devices of the listed cells without the rule's junction areas and perimeters
set -euo pipefail
cd "$(dirname "$0")/../.."

fail() {
    echo "junctions bench: $*" >&2
    exit 1
}

tool=build/bin/junctions
netlist=${SIGNOFF_NETLIST:-}
work=${SIGNOFF_DIR:-build/junctions}
[[ -x $tool ]] || fail "$tool is not built (make tools)"
[[ -n $netlist ]] || fail "SIGNOFF_NETLIST is not set"
mkdir -p "$work"

# count, with the devices off the rule in devices.log
"$tool" "$netlist" > "$work/counts.txt" 2> "$work/devices.log" \
    || { cat "$work/devices.log" >&2; fail "the count failed on $netlist"; }
for name in devices without_geometry; do
    grep -qE "^junctions\.$name = [0-9]+$" "$work/counts.txt" || fail "no junctions.$name in $work/counts.txt"
done

# signoff puts the bench's name in front of each figure itself, so the tool's own prefix is taken off
sed 's/^junctions\.//' "$work/counts.txt"
