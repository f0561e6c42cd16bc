#!/usr/bin/env bash
# Run the inverter time-step, bias, input and slow-edge studies at each corner
set -euo pipefail

study_dir=$(cd "$(dirname "$0")" && pwd)
runs_dir=/tmp/study-runs/inv
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

# Corners of the specification: name, MOS process, HBT corner, temperature, VDD
corners=("typ tt typ 25 1.2" "slow ss wcs 125 1.08" "fast ff bcs -40 1.32")

# Run each corner in its own folder, one ngspice thread
rm -rf "$runs_dir"
for corner in "${corners[@]}"; do
    read -r name process hbt temp vdd <<< "$corner"
    folder=$runs_dir/$name
    mkdir -p "$folder"
    cp "$spiceinit" "$study_dir/inv_time_step.sp" "$study_dir/inv_sizing.sp" "$study_dir/inv_slow_edge.sp" "$folder/"
    printf '.lib %s/cornerMOSlv.lib mos_%s\n.lib %s/cornerHBT.lib hbt_%s\n.temp %s\n.param vdd=%s\n' \
        "$models" "$process" "$models" "$hbt" "$temp" "$vdd" > "$folder/corner.sp"
    for deck in inv_time_step inv_sizing inv_slow_edge; do
        echo "start $deck at $name in $folder" >&2
        if ! (cd "$folder" && ngspice -b $deck.sp > $deck.log 2>&1); then
            echo "error: $deck at $name exited non-zero, see $folder/$deck.log" >&2
            exit 1
        fi
        if grep -qiE 'error|failed|too small' "$folder/$deck.log"; then
            echo "error: $deck at $name reports errors, see $folder/$deck.log" >&2
            exit 1
        fi
    done
    step_rows=$(grep -c '^step ' "$folder/inv_time_step.log" || true)
    sizing_rows=$(grep -c '^sizing ' "$folder/inv_sizing.log" || true)
    swapped_rows=$(grep -c '^swapped ' "$folder/inv_sizing.log" || true)
    edge_rows=$(grep -c '^slow_edge ' "$folder/inv_slow_edge.log" || true)
    if [[ $step_rows != 30 || $sizing_rows != 108 || $swapped_rows != 8 || $edge_rows != 5 ]]; then
        echo "error: at $name the decks printed $step_rows step, $sizing_rows sizing, $swapped_rows swapped and" \
            "$edge_rows slow-edge rows, expected 30, 108, 8 and 5" >&2
        exit 1
    fi

    # Report Y in V and the collector peak in mA
    awk -v corner="$name" '$1 == "step" {
        if (NF != 6) { print "error: bad row: " $0 > "/dev/stderr"; exit 1 }
        printf "%-5s edge %-5s A %-3s step %-4s  Y %.3f V  collector peak %.3f mA\n", corner, $2, $3, $4, $5, $6 * 1e3 }' \
        "$folder/inv_time_step.log"
    awk -v corner="$name" '$1 == "sizing" {
        if (NF != 7) { print "error: bad row: " $0 > "/dev/stderr"; exit 1 }
        printf "%-5s input %-4s VGGD %.2f VDD edge %-5s A %-3s  Y %.3f V  collector peak %.3f mA\n",
            corner, $2, $3, $4, $5, $6, $7 * 1e3 }' "$folder/inv_sizing.log"
    awk -v corner="$name" '$1 == "swapped" {
        if (NF != 4) { print "error: bad row: " $0 > "/dev/stderr"; exit 1 }
        printf "%-5s VGGL and VGGD swapped, edge %-5s A %-3s  Y %.3f V\n", corner, $2, $3, $4 }' "$folder/inv_sizing.log"
    awk -v corner="$name" '$1 == "slow_edge" {
        if (NF != 3) { print "error: bad row: " $0 > "/dev/stderr"; exit 1 }
        printf "%-5s A 0, VS edge %g ns  Y %.3f V\n", corner, $2 * 1e9, $3 }' "$folder/inv_slow_edge.log"
done
echo "inverter studies done" >&2
