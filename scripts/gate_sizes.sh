#!/usr/bin/env bash
# Gate input sizes through sign-off
set -euo pipefail
cd "$(dirname "$0")/.."

build=${BUILD:-build}
acslice=$build/cmake/acslice
folder=$build/gate_sizes
rm -rf "$folder"
mkdir -p "$folder"

# Draw each gate at its defaults and at each end of its input ranges
sizes=(
    "xor2_default:mobile_xor2:"
    "xor2_smallest:mobile_xor2:--follower-w 2 --series-w 8"
    "xor2_widest:mobile_xor2:--follower-w 12 --series-w 40"
    "xor2_mixed:mobile_xor2:--follower-w 2 --series-w 40"
    "xor2_long:mobile_xor2:--follower-w 2 --follower-l 1 --series-w 8 --series-l 1"
    "nmaj3_default:mobile_nmaj3:"
    "nmaj3_smallest:mobile_nmaj3:--input-w 0.5"
    "nmaj3_widest:mobile_nmaj3:--input-w 3"
    "nmaj3_long:mobile_nmaj3:--input-w 0.3 --input-l 1"
)
if [ $# -gt 0 ]; then
    sizes=("$@")
fi
cells=()
ports=()
for entry in "${sizes[@]}"; do
    label=${entry%%:*}
    rest=${entry#*:}
    kind=${rest%%:*}
    words=${rest#*:}
    name=acs_${label}
    echo "gate_sizes: drawing $name ($kind $words)"
    # shellcheck disable=SC2086
    "$acslice" "$kind" $words --name "$name" --devices "$build/devices" -o "$folder/$name.gds"
    cells+=("\"$name\"")
    if [ "$kind" = mobile_xor2 ]; then
        ports+=("A B Y VGGD VGGL VS VDD VSS")
    else
        ports+=("A B C Y VGGD VGGL VS VDD VSS")
    fi
done

# Judge them with the project's limits, drc and lvs only
{
    echo "include = \"signoff/acslice.limits.toml\""
    echo "[library]"
    echo "cells = [$(IFS=,; echo "${cells[*]}")]"
    echo "layout = \"$folder/{cell}.gds\""
    echo "schematic = \"$folder/{cell}.cdl\""
    echo "lef = [\"$folder/{cell}.lef\"]"
    echo "row = false"
    for index in "${!cells[@]}"; do
        echo "[[cell]]"
        echo "name = ${cells[$index]}"
        echo "ports = \"${ports[$index]}\""
    done
} > "$folder/gate_sizes.toml"
echo "gate_sizes: running signoff on ${#cells[@]} gates"
signoff run "$folder/gate_sizes.toml" --only drc,lvs | tee "$folder/signoff.txt"
if grep -qE '^(FAIL|ERROR) ' "$folder/signoff.txt" || ! grep -q '^SIGNOFF PARTIAL' "$folder/signoff.txt"; then
    echo "gate_sizes: a gate fails drc or lvs" >&2
    exit 1
fi
echo "gate_sizes: every gate passes drc and lvs"
