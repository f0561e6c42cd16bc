#!/usr/bin/env bash
# Element size limits through sign-off
set -euo pipefail
cd "$(dirname "$0")/.."

build=${BUILD:-build}
acslice=$build/cmake/acslice
folder=$build/sizes
rm -rf "$folder"
mkdir -p "$folder"

# Draw an element at each end of every size range
sizes=(
    "smallest:--wn1 0.3 --wn2 0.3 --ln1 0.45 --ln2 0.13"
    "longest_mn1:--ln1 2.215"
    "longest_mn2:--ln2 0.345"
    "widest:--wn1 40 --wn2 40"
    "wider_mn2:--wn1 0.3 --wn2 1.4"
    "mixed:--wn1 0.3 --wn2 40 --ln1 2.215 --ln2 0.13"
    "thin_smallest:--mn1-oxide thin --wn1 0.3 --wn2 0.3 --ln1 0.36 --ln2 0.13"
    "thin_longest_mn1:--mn1-oxide thin --ln1 2.765"
    "thin_mixed:--mn1-oxide thin --wn1 0.3 --wn2 40 --ln1 1.4 --ln2 1.46"
)
cells=()
for entry in "${sizes[@]}"; do
    name=acs_ndr_1_${entry%%:*}
    echo "size_limits: drawing $name (${entry#*:})"
    # shellcheck disable=SC2086
    "$acslice" ndr ${entry#*:} --name "$name" --devices "$build/devices" -o "$folder/$name.gds"
    cells+=("\"$name\"")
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
    for cell in "${cells[@]}"; do
        echo "[[cell]]"
        echo "name = $cell"
        echo "ports = \"A K VGGD VGGL VS VDD VSS\""
    done
} > "$folder/size_limits.toml"
echo "size_limits: running signoff on ${#cells[@]} elements"
signoff run "$folder/size_limits.toml" --only drc,lvs | tee "$folder/signoff.txt"
if grep -qE '^(FAIL|ERROR) ' "$folder/signoff.txt" || ! grep -q '^SIGNOFF PARTIAL' "$folder/signoff.txt"; then
    echo "size_limits: an element at a size limit fails drc or lvs" >&2
    exit 1
fi
echo "size_limits: every element at a size limit passes drc and lvs"
