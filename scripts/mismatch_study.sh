#!/usr/bin/env bash
# Threshold mismatch of nfet_01v8 and pfet_01v8 pairs at tt and 27 C with the kit's mismatch model on, outside CI.
# Usage: scripts/mismatch_study.sh [WORKDIR]; prints sigma(dV_GS) of a pair at each gate area and the Pelgrom fit.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"
. "$root/scripts/kit_models.sh"
command -v ngspice >/dev/null || { echo "ngspice is not on the path" >&2; exit 1; }

pairs=1000

# GEOMETRIES: width, length (um) and multiplier of one instance
# The narrow ones are the finger shapes of the cascodes and drivers. The m=3 row shows that the
# multiplier gives no averaging, because the kit draws one value per instance.
geometries="0.5 0.5 1
0.66 1 1
1.9 0.5 1
2 1 1
5 2 1
2 1 3"

# TYPES: name, kit model, drain current per square (uA)
types="nfet sky130_fd_pr__nfet_01v8 0.5
pfet sky130_fd_pr__pfet_01v8 0.2"

label() { echo "w${1/./p}_l${2/./p}_m$3"; }

deck() {
    local type=$1 model=$2 current=$3 w=$4 l=$5 m=$6
    local name amps
    name=$(label "$w" "$l" "$m")
    amps=$(awk -v i="$current" -v w="$w" -v l="$l" -v m="$m" 'BEGIN { printf "%.6gu", i * w / l * m }')
    echo "* $type pairs of W = $w um, L = $l um, m = $m, tt, 27 C, mismatch on, $pairs pairs"
    kit_models tt typical | sed 's/mc_mm_switch=0/mc_mm_switch=1/'
    echo ".temp 27"
    for k in $(seq 1 "$pairs"); do
        for side in a b; do
            # Each device is a diode at the same current, so V_GS differs by the threshold alone
            if [ "$type" = nfet ]; then
                echo "I${k}$side 0 ${name}_${k}$side $amps"
            else
                echo "I${k}$side ${name}_${k}$side 0 $amps"
            fi
            echo "X${k}$side ${name}_${k}$side ${name}_${k}$side 0 0 $model W=$w L=$l m=$m"
        done
    done
    echo ".end"
}

# RUNS: one single-threaded ngspice per type and geometry, each with its own fixed seed, two at a time
# The kit expands subcircuits in a time that grows faster than their count, so the decks stay small.
# ngspice draws agauss at parse time and ignores rndseed there, so each run sets its seed in a
# control block and only then sources the deck.
seed=0
runs=()
while read -r type model current; do
    while read -r w l m; do
        seed=$((seed + 1))
        dir=$work/$type/$(label "$w" "$l" "$m")
        mkdir -p "$dir"
        rm -f "$dir/vgs.txt"
        printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >"$dir/.spiceinit"
        deck "$type" "$model" "$current" "$w" "$l" "$m" >"$dir/pairs.sp"
        printf '* seeded run\n.control\nsetseed %s\nsource pairs.sp\nop\nprint all > vgs.txt\n.endc\n.end\n' "$seed" >"$dir/run.sp"
        runs+=("$dir")
    done <<<"$geometries"
done <<<"$types"
printf '%s\n' "${runs[@]}" | xargs -P 2 -I{} sh -c 'cd "$1" && ngspice -b run.sp >run.log 2>&1 || { echo "ngspice failed in $1" >&2; exit 1; }' _ {} ||
    { echo "an ngspice run failed, see $work/*/*/run.log" >&2; exit 1; }

# RESULTS
# For each geometry: the mean and sigma of V_GS(a) - V_GS(b) over the pairs, and sigma times sqrt(WL).
# The fit is sigma = A / sqrt(WL) by least squares through the origin, over the m=1 rows.
printf '%-5s %-6s %-6s %-3s %6s %10s %11s %13s %9s\n' type W_um L_um m pairs "mean (mV)" "sigma (mV)" "sigma*rtWL" "fit/meas"
while read -r type _ _; do
    values=()
    while read -r w l m; do
        file=$work/$type/$(label "$w" "$l" "$m")/vgs.txt
        if [ ! -s "$file" ]; then
            echo "$type: no operating point in $file" >&2
            exit 1
        fi
        values+=("$file")
    done <<<"$geometries"
    awk -v type="$type" -v pairs="$pairs" -v geometries="$geometries" '
        BEGIN {
            count = split(geometries, line, "\n")
            for (g = 1; g <= count; g++) {
                split(line[g], field, " ")
                w[g] = field[1]; l[g] = field[2]; m[g] = field[3]
                name[g] = sprintf("w%s_l%s_m%s", w[g], l[g], m[g])
                gsub(/\./, "p", name[g])
            }
        }
        $2 == "=" { value[$1] = $3 }
        END {
            for (g = 1; g <= count; g++) {
                sum = 0; square = 0
                for (k = 1; k <= pairs; k++) {
                    a = name[g] "_" k "a"; b = name[g] "_" k "b"
                    if (!(a in value) || !(b in value) || value[a] !~ /^-?[0-9.]+e[-+][0-9]+$/ || value[b] !~ /^-?[0-9.]+e[-+][0-9]+$/) {
                        printf "%s: no V_GS for pair %d of %s\n", type, k, name[g] > "/dev/stderr"
                        exit 1
                    }
                    d = (value[a] - value[b]) * 1e3
                    sum += d; square += d * d
                }
                mean[g] = sum / pairs
                sigma[g] = sqrt((square - pairs * mean[g] * mean[g]) / (pairs - 1))
                x[g] = 1 / sqrt(w[g] * l[g])
                if (m[g] == 1) { sxy += sigma[g] * x[g]; sxx += x[g] * x[g] }
            }
            coefficient = sxy / sxx
            for (g = 1; g <= count; g++) {
                printf "%-5s %-6s %-6s %-3s %6d %10.3f %11.3f %13.3f %9.3f\n", type, w[g], l[g], m[g], pairs, mean[g], sigma[g], sigma[g] / x[g], coefficient * x[g] / sigma[g]
            }
            printf "%s A_dVT = %.2f mV um (pair, least squares over the m=1 rows)\n", type, coefficient
        }' "${values[@]}"
done <<<"$types"

# The kit's own constants are per instance and leave out its narrow and short device factors
for type in nfet pfet; do
    constant=$(grep -E "^\+ sw_mm_vth0_sky130_fd_pr__${type}_01v8 = " "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice" | awk '{ print $4 }' || true)
    if [ -z "$constant" ]; then
        echo "no sw_mm_vth0 constant of $type in the kit" >&2
        exit 1
    fi
    awk -v type="$type" -v c="$constant" 'BEGIN { printf "%s kit: sw_mm_vth0 = %s V um per instance, %.2f mV um for a pair\n", type, c, c * sqrt(2) * 1e3 }'
done
