#!/usr/bin/env bash
# Run the npn13G2 transient-model study at each corner
set -euo pipefail

study_dir=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$study_dir/../.." && pwd)
runs_dir=/tmp/study-runs/transient_model
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit
workers=2

# Corners of the specification: name, MOS process, HBT corner, temperature, VDD
corners=("typ tt typ 25 1.2" "slow ss wcs 125 1.08" "fast ff bcs -40 1.32")

# Extract both cells from the layout that make built
for cell in acs_ndr_1 acs_mobile_inv_1; do
    if [[ ! -f $repo/build/gds/$cell.gds ]]; then
        echo "error: $repo/build/gds/$cell.gds missing, run make -j2 first" >&2
        exit 1
    fi
    echo "extract $cell" >&2
    (cd "$repo" && signoff extract signoff/acslice.toml "$cell" >&2)
    [[ -s $repo/build/extracted/$cell.spice ]] || { echo "error: no netlist for $cell" >&2; exit 1; }
done

# Prepare one folder a corner with its models, both netlists and both decks
rm -rf "$runs_dir"
for corner in "${corners[@]}"; do
    read -r name process hbt temp vdd <<< "$corner"
    folder=$runs_dir/$name
    mkdir -p "$folder"
    cp "$spiceinit" "$study_dir/ndr_dc_consistency.sp" "$study_dir/inv_step_ladder.sp" \
        "$repo/build/extracted/acs_ndr_1.spice" "$repo/build/extracted/acs_mobile_inv_1.spice" "$folder/"
    printf '.lib %s/cornerMOSlv.lib mos_%s\n.lib %s/cornerHBT.lib hbt_%s\n.temp %s\n.param vdd=%s\n' \
        "$models" "$process" "$models" "$hbt" "$temp" "$vdd" > "$folder/corner.sp"
done

# Run one deck in a corner's folder and note its exit code and run time
run_job() {
    local name=$1 deck=$2 log=$3
    shift 3
    local folder=$runs_dir/$name job_start=$SECONDS status=0
    echo "start $log at $name" >&2
    (cd "$folder" && ngspice -b "$@" "$deck.sp" > "$log.log" 2>&1) || status=$?
    echo "$status $((SECONDS - job_start))" > "$folder/$log.status"
    echo "$log at $name done in $((SECONDS - job_start)) s, exit $status" >&2
}

# Run the longest jobs first, at most two at once, one ngspice thread each
jobs_list=()
for corner in "${corners[@]}"; do
    read -r name _ <<< "$corner"
    jobs_list+=("$name ndr_dc_consistency element_085 -D bias_ratio=0.85")
    jobs_list+=("$name ndr_dc_consistency element_070 -D bias_ratio=0.70")
done
for corner in "${corners[@]}"; do
    read -r name _ <<< "$corner"
    jobs_list+=("$name inv_step_ladder ladder")
done
start_time=$SECONDS
running=0
for job in "${jobs_list[@]}"; do
    if (( running >= workers )); then
        wait -n || true
        running=$((running - 1))
    fi
    # shellcheck disable=SC2086
    run_job $job &
    running=$((running + 1))
done
wait
wall_time=$((SECONDS - start_time))

# Fail on a non-zero exit, an error line or a wrong row count
for corner in "${corners[@]}"; do
    read -r name _ <<< "$corner"
    folder=$runs_dir/$name
    for log in element_085 element_070 ladder; do
        [[ -f $folder/$log.status ]] || { echo "error: $log at $name did not run" >&2; exit 1; }
        read -r status _ < "$folder/$log.status"
        if [[ $status != 0 ]]; then
            echo "error: $log at $name exited $status, see $folder/$log.log" >&2
            exit 1
        fi
        if grep -qiE 'error|failed|too small' "$folder/$log.log"; then
            echo "error: $log at $name reports errors, see $folder/$log.log" >&2
            exit 1
        fi
    done
    for log in element_085 element_070; do
        dc_rows=$(grep -c '^dc ' "$folder/$log.log" || true)
        settle_rows=$(grep -c '^settle ' "$folder/$log.log" || true)
        long_rows=$(grep -c '^long ' "$folder/$log.log" || true)
        if [[ $dc_rows != 8 || $settle_rows != 32 || $long_rows != 4 ]]; then
            echo "error: $log at $name printed $dc_rows dc, $settle_rows settle and $long_rows long rows," \
                "expected 8, 32 and 4" >&2
            exit 1
        fi
    done
    ladder_rows=$(grep -c '^ladder ' "$folder/ladder.log" || true)
    if [[ $ladder_rows != 28 ]]; then
        echo "error: ladder at $name printed $ladder_rows rows, expected 28" >&2
        exit 1
    fi
done

# Gather every row with its corner in front
rows=$runs_dir/rows.txt
: > "$rows"
for corner in "${corners[@]}"; do
    read -r name _ <<< "$corner"
    grep -hE '^(dc|settle|long|ladder) ' "$runs_dir/$name"/element_085.log "$runs_dir/$name"/element_070.log \
        "$runs_dir/$name"/ladder.log | sed "s/^/$name /" >> "$rows"
done

# Check every row: field count, numbers, no sentinel, full length, and the qco that was in force
awk '
    function number(text) { return text ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }
    function fail(why) { print "error: " why ": " $0 > "/dev/stderr"; bad = 1 }
    function qco_right(value) { return ($3 == "shipped") ? (value == 1e-18) : (value == 0) }
    $2 == "dc" && NF != 8 { fail("dc row has " NF " fields"); next }
    $2 == "settle" && NF != 11 { fail("settle row has " NF " fields"); next }
    $2 == "long" && NF != 11 { fail("long row has " NF " fields"); next }
    $2 == "ladder" && NF != 13 { fail("ladder row has " NF " fields"); next }
    $3 != "shipped" && $3 != "zero" { fail("unknown qco setting"); next }
    {
        first = ($2 == "settle" || $2 == "long" || $2 == "ladder") ? 7 : 5
        if ($2 == "ladder") first = 6
        for (i = first; i <= NF; i++) {
            if (!number($i)) { fail("field " i " is not a number"); next }
            if ($i + 0 < -1e29) { fail("a measure failed"); next }
        }
    }
    $2 == "dc" && !qco_right($8) { fail("qco " $8 " in force") }
    $2 == "settle" && !qco_right($10) { fail("qco " $10 " in force") }
    $2 == "settle" && $11 + 0 < 0.999 * $7 { fail("transient ended at " $11) }
    $2 == "long" && !qco_right($10) { fail("qco " $10 " in force") }
    $2 == "long" && $11 + 0 < 0.999 * 200e-9 { fail("transient ended at " $11) }
    $2 == "ladder" && (!qco_right($11) || !qco_right($12)) { fail("qco " $11 " and " $12 " in force") }
    $2 == "ladder" && $13 + 0 < 0.999 * 6e-9 { fail("transient ended at " $13) }
    END { exit bad }' "$rows" || { echo "error: bad rows in $rows" >&2; exit 1; }

# Report the element: each transient against the DC point of the same qco setting
echo "Element acs_ndr_1, anode current after settling at a constant bias (read at 5 ns, 2 ns at 0.01 ps)"
awk '
    function magnitude(x) { return (x < 0) ? -x : x }
    $2 == "dc" { key = $1 " " $3 " " $4 " " $5; dc[key] = $6; vbc[key] = $7 }
    $2 == "settle" {
        key = $1 " " $3 " " $4 " " $5
        difference = 100 * ($9 - dc[key]) / dc[key]
        start = 100 * ($8 - dc[key]) / dc[key]
        verdict = (magnitude(difference) <= 1) ? "pass" : "fail"
        format = "%-5s VG %s VDD  A-K %-4s V  VBC %.3f V  %-7s %-5s  DC %10.5g uA  transient %10.5g uA  %+8.2f %%  %s"
        printf format "  (time 0 %+.2f %%)\n", $1, $4, $5, vbc[key], $3, $6, dc[key] * 1e6, $9 * 1e6, difference, verdict, start
        reads[$3]++
        if (verdict == "pass") passes[$3]++
        if (magnitude(difference) > greatest[$3]) greatest[$3] = magnitude(difference)
        if (magnitude(start) > greatest_start) greatest_start = magnitude(start)
    }
    END {
        split("shipped zero", settings, " ")
        for (i = 1; i <= 2; i++)
            printf "%s qco: %d of %d reads within 1 %% of DC, greatest difference %.3g %%\n",
                settings[i], passes[settings[i]], reads[settings[i]], greatest[settings[i]]
        printf "transient operating point at time 0 against DC: greatest difference %.3g %%\n", greatest_start
    }' "$rows"

# Report whether DC moves with qco
awk '
    $2 == "dc" { key = $1 " " $4 " " $5; if ($3 == "shipped") shipped[key] = $6; else zero[key] = $6 }
    END {
        greatest = 0
        for (key in shipped) {
            change = (shipped[key] - zero[key]) / shipped[key]
            if (change < 0) change = -change
            if (change > greatest) greatest = change
        }
        printf "DC anode current, greatest change from the shipped qco to qco = 0: %.2g %%\n", 100 * greatest
    }' "$rows"

# Report the long reads
echo "Element acs_ndr_1, long reads at a 10 ps step"
awk '
    $2 == "dc" { dc[$1 " " $3 " " $4 " " $5] = $6 }
    $2 == "long" {
        key = $1 " " $3 " " $4 " " $5
        printf "%-5s VG %s VDD  A-K %-4s V  %-7s  DC %9.5g uA  5 ns %9.5g  50 ns %9.5g  200 ns %9.5g uA  %+7.2f %% at 200 ns\n",
            $1, $4, $5, $3, dc[key] * 1e6, $7 * 1e6, $8 * 1e6, $9 * 1e6, 100 * ($9 - dc[key]) / dc[key]
    }' "$rows"

# Report the inverter ladder, and each step pair by the halving test
echo "Inverter acs_mobile_inv_1, Y and base nodes 5 ns after VS is high, greater collector peak"
awk '
    function decision(y) { return (y <= 0.2) ? "0" : ((y >= 0.8) ? "1" : "X") }
    function magnitude(x) { return (x < 0) ? -x : x }
    $2 == "ladder" {
        peak = ($7 > $8) ? $7 : $8
        printf "%-5s A %-3s %-7s step %-5s  Y %.4f V (%s)  peak %8.2f uA  bl %.4f V  bd %.4f V\n",
            $1, $4, $3, $5, $6, decision($6), peak * 1e6, $9, $10
        group = $1 " A " $4 " " $3
        if (group == last_group) {
            y_move = 1e3 * magnitude($6 - last_y)
            bl_move = 1e3 * magnitude($9 - last_bl)
            bd_move = 1e3 * magnitude($10 - last_bd)
            peak_move = 100 * magnitude(peak - last_peak) / last_peak
            same = decision($6) == decision(last_y)
            verdict = (y_move <= 10 && bl_move <= 10 && bd_move <= 10 && peak_move <= 2 && same) ? "pass" : "fail"
            level_move = (y_move > bl_move) ? y_move : bl_move
            level_move = (bd_move > level_move) ? bd_move : level_move
            tried[$3]++
            if (verdict == "pass") passed[$3]++
            if (level_move > greatest_level[$3]) greatest_level[$3] = level_move
            if (peak_move > greatest_peak[$3]) greatest_peak[$3] = peak_move
            pairs[++count] = sprintf("%-5s A %-3s %-7s %5s to %-5s  Y %7.1f mV  bl %7.1f mV  bd %7.1f mV  peak %6.2f %%  decision %s  %s",
                $1, $4, $3, last_step, $5, y_move, bl_move, bd_move, peak_move, same ? "same" : "changes", verdict)
        }
        last_group = group; last_step = $5; last_y = $6; last_bl = $9; last_bd = $10; last_peak = peak
    }
    END {
        print "Step pairs (10 mV on a level, 2 % on the peak, the same decision at 0.2 and 0.8 V)"
        for (i = 1; i <= count; i++) print pairs[i]
        split("shipped zero", settings, " ")
        for (i = 1; i <= 2; i++)
            printf "%s qco: %d of %d pairs pass, greatest level move %.1f mV, greatest peak move %.2f %%\n",
                settings[i], passed[settings[i]], tried[settings[i]], greatest_level[settings[i]], greatest_peak[settings[i]]
    }' "$rows"

# Report run times
awk '{ cpu[FILENAME ~ /ladder/ ? "ladder" : "element"] += $2 }
    END { printf "run time: element decks %d s, ladder decks %d s of ngspice time\n", cpu["element"], cpu["ladder"] }' \
    "$runs_dir"/*/*.status
echo "run time: $wall_time s on $workers workers"
echo "transient-model study done" >&2
