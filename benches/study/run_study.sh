#!/usr/bin/env bash
# Run mismatch and wire-load studies
set -euo pipefail

study_dir=$(cd "$(dirname "$0")" && pwd)
runs_dir=/tmp/study-runs
export PDK_ROOT=/opt/pdk
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit

# Run one deck in its own folder
run_deck() {
    local run=$1 deck=$2
    shift 2
    local folder=$runs_dir/$run
    local run_start=$SECONDS
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$spiceinit" "$study_dir/$deck.sp" "$folder/"
    echo "start $run in $folder" >&2
    if ! (cd "$folder" && ngspice -b "$@" "$deck.sp" > ngspice.log 2>&1); then
        echo "error: $run exited non-zero, see $folder/ngspice.log" >&2
        exit 1
    fi
    if grep -qiE 'error|timestep too small' "$folder/ngspice.log"; then
        echo "error: $run log reports errors, see $folder/ngspice.log" >&2
        exit 1
    fi
    echo "$run done in $((SECONDS - run_start)) s" >&2
}

# Fail on a missing or non-numeric value
check_table() {
    local file=$1 rows=$2 fields=$3 first_numeric=$4
    [[ -f $file ]] || { echo "error: $file missing" >&2; exit 1; }
    awk -v rows="$rows" -v fields="$fields" -v first="$first_numeric" '
        NF != fields { bad = 1; print "error: " FILENAME " line " NR " has " NF " fields" > "/dev/stderr" }
        { for (i = first; i <= NF; i++) if ($i !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) bad = 1 }
        END {
            if (NR != rows) { print "error: " FILENAME " has " NR " rows, expected " rows > "/dev/stderr"; bad = 1 }
            exit bad
        }' "$file" || { echo "error: bad table $file" >&2; exit 1; }
}

# Run the decks one at a time, one thread each
# The 1000-sample run takes seeds 2001 to 3000, clear of the 50-sample run's 1001 to 1050.
start_time=$SECONDS
run_deck ndr_mismatch ndr_mismatch
run_deck inv_wire_load inv_wire_load
run_deck ndr_mismatch_1000 ndr_mismatch -D sample_count=1000 -D seed_base=2000 -D sample_vg=1.0
echo "runs done in $((SECONDS - start_time)) s" >&2

# Check result tables
mismatch=$runs_dir/ndr_mismatch
mismatch_1000=$runs_dir/ndr_mismatch_1000
wire=$runs_dir/inv_wire_load
check_table "$mismatch/ndr_nominal.txt" 2 5 1
check_table "$mismatch/ndr_samples.txt" 100 9 1
check_table "$mismatch_1000/ndr_nominal.txt" 2 5 1
check_table "$mismatch_1000/ndr_samples.txt" 1000 9 1
check_table "$wire/inv_results.txt" 52 6 3

# Report nominal peak current
awk '
    { vg = ($1 < 1.05) ? "1v0" : "1v1"; ip[vg] = $2; plus[vg] = $4; minus[vg] = $5
      printf "ip_nominal_vg%s_ua = %.4f\n", vg, $2 * 1e6
      printf "vp_nominal_vg%s_v = %.3f\n", vg, $3 }
    END {
        slope = (ip["1v1"] - ip["1v0"]) / 0.1
        log_slope = log(ip["1v1"] / ip["1v0"]) / 0.1
        printf "dip_dvg_secant_ua_per_v = %.1f\n", slope * 1e6
        printf "dip_dvg_secant_pct_per_10mv = %.1f\n", 100 * slope * 0.01 / ip["1v0"]
        printf "dln_ip_dvg_pct_per_10mv = %.1f\n", 100 * (exp(log_slope * 0.01) - 1)
        for (vg in ip) {
            printf "ip_mn1_vt_plus10mv_vg%s_pct = %.1f\n", vg, 100 * (plus[vg] / ip[vg] - 1)
            printf "ip_mn1_vt_minus10mv_vg%s_pct = %.1f\n", vg, 100 * (minus[vg] / ip[vg] - 1)
        }
    }' "$mismatch/ndr_nominal.txt"

# Report mismatch statistics of one run
report_mismatch() {
    local file=$1 tag=$2
    awk -v tag="$tag" '
        { vg = ($3 < 1.05) ? "1v0" : "1v1"
          n[vg]++
          for (c = 4; c <= 8; c++) if (c != 5) { sum[vg, c] += $c; sq[vg, c] += $c * $c }
          vp_min[vg] = (n[vg] == 1 || $5 < vp_min[vg]) ? $5 : vp_min[vg]
          vp_max[vg] = (n[vg] == 1 || $5 > vp_max[vg]) ? $5 : vp_max[vg]
          x = $9; y = log($6)
          sx[vg] += x; sy[vg] += y; sxx[vg] += x * x; sxy[vg] += x * y }
        END {
            name[4] = "all"; name[6] = "mn1_only"; name[7] = "mn2_only"; name[8] = "q1_only"
            for (vg in n) {
                printf "samples_%s_vg%s = %d\n", tag, vg, n[vg]
                printf "sigma_sampling_error_%s_vg%s_pct = %.1f\n", tag, vg, 100 / sqrt(2 * (n[vg] - 1))
                for (c = 4; c <= 8; c++) if (c != 5) {
                    mean = sum[vg, c] / n[vg]
                    sigma = sqrt((sq[vg, c] - n[vg] * mean * mean) / (n[vg] - 1))
                    printf "ip_%s_%s_vg%s_mean_ua = %.4f\n", tag, name[c], vg, mean * 1e6
                    printf "ip_%s_%s_vg%s_sigma_ua = %.4f\n", tag, name[c], vg, sigma * 1e6
                    printf "ip_%s_%s_vg%s_sigma_over_mean_pct = %.2f\n", tag, name[c], vg, 100 * sigma / mean
                }
                printf "vp_%s_all_vg%s_range_v = %.3f to %.3f\n", tag, vg, vp_min[vg], vp_max[vg]
                b = (n[vg] * sxy[vg] - sx[vg] * sy[vg]) / (n[vg] * sxx[vg] - sx[vg] * sx[vg])
                printf "ip_%s_mn1_only_vg%s_fit_pct_per_10mv = %.1f\n", tag, vg, 100 * (exp(b * 0.01) - 1)
                mean_dvt = sx[vg] / n[vg]
                printf "dvt_mn1_%s_vg%s_sample_sigma_mv = %.2f\n", tag, vg, 1e3 * sqrt((sxx[vg] - n[vg] * mean_dvt * mean_dvt) / (n[vg] - 1))
            }
        }' "$file" | sort
}

# Report both mismatch runs
report_mismatch "$mismatch/ndr_samples.txt" mc
report_mismatch "$mismatch_1000/ndr_samples.txt" mc1000

# Report wire-load outputs
# A Y under VS/2 (0.45 V) at the end of the high phase counts as a 0.
awk '
    { case_name = ($3 == 0) ? "in0" : (($3 > 1) ? "in1" : "in1_0v9")
      printf "y_end_%s_%sff_%s_tmax%s_v = %.4f\n", case_name, $4, $1, $2, $5
      if ($4 == 20) printf "i_wire_peak_%s_20ff_%s_tmax%s_ua = %.1f\n", case_name, $1, $2, $6 * 1e6
      if ($3 == 0) {
          key = $1 "_tmax" $2
          if (!(key in flip) && $5 < 0.45) flip[key] = (key in last) ? $4 " fF (high at " last[key] " fF)" : $4 " fF (lowest load)"
          last[key] = $4
      } }
    END { for (key in last) printf "flip_load_in0_%s = %s\n", key, (key in flip) ? flip[key] : "none up to " last[key] " fF" }
    ' "$wire/inv_results.txt"
echo "study done" >&2
