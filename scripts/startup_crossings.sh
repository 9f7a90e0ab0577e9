#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"
. "$root/scripts/kit_models.sh"

figures="cm_error_mv vo1_mv drift_pct v_r_peak_ua v_r_average_ua v_agnd_peak_ua v_agnd_average_ua"

# CROSSINGS: name, process, temperature, supply, passives
crossings=$(cat <<CROSSINGS
ss_cold_1v98 ss -40 1.98 high
ff_hot_1v62 ff 125 1.62 low
ss_cold_low_rc ss -40 1.62 low
ss_hot_low_rc ss 125 1.62 low
ff_cold_high_rc ff -40 1.98 high
ff_hot_high_rc ff 125 1.98 high
CROSSINGS
)
names=$(cut -d ' ' -f 1 <<<"$crossings")

# DECKS
while read -r crossing process temp vdd passives; do
    mkdir -p "$work/$crossing"
    rm -f "$work/$crossing/run.log" "$work/$crossing/run.status"
    printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >"$work/$crossing/.spiceinit"
    {
        echo "* start-up at $crossing, $process, $temp C, $vdd V, res and cap $passives"
        kit_models "$process" "$passives"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".include $root/netlists/bias.spice"
        echo ".include $root/netlists/opamp.spice"
        echo ".include $root/netlists/frontend.spice"
        tail -n +2 "$root/benches/startup.sp"
    } >"$work/$crossing/run.sp"
done <<<"$crossings"

# RUNS, TWO AT A TIME
for crossing in $names; do
    while [ "$(jobs -rp | wc -l)" -ge 2 ]; do
        wait -n || true
    done
    (
        cd "$work/$crossing"
        start=$(date +%s)
        status=0
        ngspice -b run.sp >run.log 2>&1 || status=$?
        echo "$status $(($(date +%s) - start))" >run.status
    ) &
done
wait

# FIGURES AND WINDOWS
within() { awk -v x="$1" -v low="$2" -v high="$3" 'BEGIN { exit !(x >= low && x <= high) }'; }
declare -A value
failed=0
for crossing in $names; do
    log=$work/$crossing/run.log
    status=none seconds=none
    if [ -f "$work/$crossing/run.status" ]; then
        read -r status seconds <"$work/$crossing/run.status"
    fi
    faults=()
    [ "$status" = 0 ] || faults+=("ngspice exit $status")
    [ -f "$log" ] || touch "$log"
    grep -q '^void:' "$log" && faults+=("void")
    grep -qE '^[Ee]rror|[Ee]rror:' "$log" && faults+=("ngspice error")

    line=""
    value=()
    for figure in $figures; do
        found=$(sed -nE "s/^$figure *= *([^ ]+).*/\1/p" "$log")
        if [[ $found =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]]; then
            value[$figure]=$found
        else
            value[$figure]=none
            faults+=("no $figure")
        fi
        line+=" $figure ${value[$figure]},"
    done

    # start-up row, and the gain row at full scale
    if [ "${value[cm_error_mv]}" != none ] && ! within "${value[cm_error_mv]}" -50 50; then
        faults+=("cm_error_mv outside +/-50 mV")
    fi
    if [ "${value[vo1_mv]}" != none ] && ! within "${value[vo1_mv]}" -120 -80; then
        faults+=("vo1_mv outside -120 to -80 mV")
    fi

    verdict=pass
    if [ ${#faults[@]} -gt 0 ]; then
        joined=$(printf '%s; ' "${faults[@]}")
        verdict="FAIL (${joined%; })"
        failed=1
    fi
    echo "$crossing:$line $seconds s, $verdict"
done

if [ "$failed" = 1 ]; then
    echo "startup crossings: FAIL, logs in $work" >&2
    exit 1
fi
echo "startup crossings: pass, logs in $work"
