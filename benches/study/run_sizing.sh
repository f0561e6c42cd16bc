#!/usr/bin/env bash
# Run the element sizing study at each corner
set -euo pipefail

study_dir=$(cd "$(dirname "$0")" && pwd)
runs_dir=/tmp/study-runs/ndr_sizing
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
    cp "$spiceinit" "$study_dir/ndr_sizing.sp" "$folder/"
    printf '.lib %s/cornerMOSlv.lib mos_%s\n.lib %s/cornerHBT.lib hbt_%s\n.temp %s\n.param vdd=%s\n' \
        "$models" "$process" "$models" "$hbt" "$temp" "$vdd" > "$folder/corner.sp"
    echo "start ndr_sizing at $name in $folder" >&2
    if ! (cd "$folder" && ngspice -b ndr_sizing.sp > ngspice.log 2>&1); then
        echo "error: ndr_sizing at $name exited non-zero, see $folder/ngspice.log" >&2
        exit 1
    fi
    if grep -qiE 'error|failed' "$folder/ngspice.log"; then
        echo "error: ndr_sizing at $name reports errors, see $folder/ngspice.log" >&2
        exit 1
    fi
    rows=$(grep -c '^sizing ' "$folder/ngspice.log" || true)
    if [[ $rows != 8 ]]; then
        echo "error: ndr_sizing at $name printed $rows rows, expected 8" >&2
        exit 1
    fi

    # Report Ip and bias-line current in uA, Vp and Vv in V
    awk -v corner="$name" '$1 == "sizing" {
        if (NF != 8) { print "error: bad row: " $0 > "/dev/stderr"; exit 1 }
        printf "%-5s %-6s %-11s VG %.3f V  Ip %8.2f uA  Vp %.3f V  Vv %.3f V  bias at 0.8 V %6.2f uA\n",
            corner, ($2 == 0) ? "ratio" : "fixed", $3, $4, $5 * 1e6, $6, $7, $8 * 1e6 }' "$folder/ngspice.log"
done
echo "sizing study done" >&2
