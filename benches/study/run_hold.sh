#!/usr/bin/env bash
# Run the inverter's DC hold study at each corner on the extracted netlist
set -euo pipefail

study_dir=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study_dir/../.." && pwd)
runs_dir=/tmp/study-runs/hold
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

# Corners of the specification: name, MOS process, HBT corner, temperature, VDD
corners=("typ tt typ 25 1.2" "slow ss wcs 125 1.08" "fast ff bcs -40 1.32")

# Extract the gate as the benches see it
echo "extracting acs_mobile_inv_1" >&2
(cd "$root" && signoff extract signoff/acslice.toml acs_mobile_inv_1 >&2)
netlist=$root/build/extracted/acs_mobile_inv_1.spice
[[ -s $netlist ]] || { echo "error: signoff extract wrote no $netlist" >&2; exit 1; }

# Run each corner in its own folder, one ngspice thread
rm -rf "$runs_dir"
for corner in "${corners[@]}"; do
    read -r name process hbt temp vdd <<< "$corner"
    folder=$runs_dir/$name
    mkdir -p "$folder"
    cp "$spiceinit" "$study_dir/inv_hold_dc.sp" "$netlist" "$folder/"
    printf '.lib %s/cornerMOSlv.lib mos_%s\n.lib %s/cornerHBT.lib hbt_%s\n.temp %s\n.param vdd=%s\n' \
        "$models" "$process" "$models" "$hbt" "$temp" "$vdd" > "$folder/corner.sp"
    echo "start inv_hold_dc at $name in $folder" >&2
    if ! (cd "$folder" && ngspice -b inv_hold_dc.sp > inv_hold_dc.log 2>&1); then
        echo "error: inv_hold_dc at $name exited non-zero, see $folder/inv_hold_dc.log" >&2
        exit 1
    fi
    if grep -qiE 'error|failed|too small' "$folder/inv_hold_dc.log"; then
        echo "error: inv_hold_dc at $name reports errors, see $folder/inv_hold_dc.log" >&2
        exit 1
    fi
    free_rows=$(grep -c '^free_y ' "$folder/inv_hold_dc.log" || true)
    driver_rows=$(grep -c '^driver_side ' "$folder/inv_hold_dc.log" || true)
    if [[ $free_rows != 3 || $driver_rows != 2 ]]; then
        echo "error: at $name the deck printed $free_rows free-Y and $driver_rows driver rows, expected 3 and 2" >&2
        exit 1
    fi

    # Report Y in V and the driver side in nA
    awk -v corner="$name" '
        $1 == "free_y" { if (NF != 3) { print "error: bad row: " $0 > "/dev/stderr"; exit 1 }
                         printf "%-5s fanout %s  free Y %.4f V\n", corner, $2, $3 }
        $1 == "driver_side" { if (NF != 3) { print "error: bad row: " $0 > "/dev/stderr"; exit 1 }
                              printf "%-5s driver side at Y = 0.7 V, VS %-7s  %.4g nA\n", corner, ($2 == "0" ? "at 0" : $2), $3 * 1e9 }' \
        "$folder/inv_hold_dc.log"
done
