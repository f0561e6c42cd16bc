#!/usr/bin/env bash
# Run the element sizing and stack studies at each corner
set -euo pipefail

study_dir=$(cd "$(dirname "$0")" && pwd)
runs_dir=/tmp/study-runs/ndr_sizing
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

# Corners of the specification, then one point off them: name, MOS process, HBT corner, temperature, VDD
corners=("typ tt typ 25 1.2" "slow ss wcs 125 1.08" "fast ff bcs -40 1.32" "typ_low_vdd tt typ 25 1.08")

# Run each corner in its own folder, one ngspice thread
rm -rf "$runs_dir"
for corner in "${corners[@]}"; do
    read -r name process hbt temp vdd <<< "$corner"
    folder=$runs_dir/$name
    mkdir -p "$folder"
    cp "$spiceinit" "$study_dir/ndr_sizing.sp" "$study_dir/ndr_stack.sp" "$folder/"
    printf '.lib %s/cornerMOSlv.lib mos_%s\n.lib %s/cornerHBT.lib hbt_%s\n.temp %s\n.param vdd=%s\n' \
        "$models" "$process" "$models" "$hbt" "$temp" "$vdd" > "$folder/corner.sp"
    for deck in ndr_sizing ndr_stack; do
        echo "start $deck at $name in $folder" >&2
        if ! (cd "$folder" && ngspice -b $deck.sp > $deck.log 2>&1); then
            echo "error: $deck at $name exited non-zero, see $folder/$deck.log" >&2
            exit 1
        fi
        if grep -qiE 'error|failed' "$folder/$deck.log"; then
            echo "error: $deck at $name reports errors, see $folder/$deck.log" >&2
            exit 1
        fi
    done
    sizing_rows=$(grep -c '^sizing ' "$folder/ndr_sizing.log" || true)
    stack_rows=$(grep -c '^stack ' "$folder/ndr_stack.log" || true)
    if [[ $sizing_rows != 8 || $stack_rows != 7 ]]; then
        echo "error: at $name the decks printed $sizing_rows sizing and $stack_rows stack rows, expected 8 and 7" >&2
        exit 1
    fi

    # Report Ip and bias-line current in uA, Vp and Vv in V
    awk -v corner="$name" '$1 == "sizing" {
        if (NF != 8) { print "error: bad row: " $0 > "/dev/stderr"; exit 1 }
        printf "%-11s %-6s %-11s VG %.3f V  Ip %8.2f uA  Vp %.3f V  Vv %.3f V  bias at 1.0 V %6.2f uA\n",
            corner, ($2 == 0) ? "ratio" : "fixed", $3, $4, $5 * 1e6, $6, $7, $8 * 1e6 }' "$folder/ndr_sizing.log"

    # Report each stack's Y at 1.9 ns and its peak collector current per emitter
    awk -v corner="$name" '$1 == "stack" {
        if (NF != 6) { print "error: bad row: " $0 > "/dev/stderr"; exit 1 }
        printf "%-11s VS %.1f V  Y high stack %.3f V  Y low stack %.3f V  collector peak %.3f and %.3f mA\n",
            corner, $2, $3, $4, $5 * 1e3, $6 * 1e3 }' "$folder/ndr_stack.log"
done
echo "sizing and stack studies done" >&2
