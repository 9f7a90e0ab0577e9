#!/usr/bin/env bash
# The transfer bench at tt, 1.8 V, -40 C and 125 C with three tolerance settings, outside CI.
# Usage: scripts/tolerance_study.sh [WORKDIR]; prints V_o1 at +100 fF, the gain, the nonlinearity and the run time.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"
. "$root/scripts/kit_models.sh"
bench=$root/benches/transfer.sp

# SETTINGS
# default: ngspice's own reltol, with the committed step ceiling
# committed: as benches/transfer.sp is written
# fine: a tenth of the committed reltol and 20 ns steps, taken as the reference
declare -A reltol=([default]=1e-3 [committed]=1e-4 [fine]=1e-5)
declare -A step=([default]=250n [committed]=250n [fine]=20n)
if ! grep -q '^option reltol=1e-4$' "$bench" || ! grep -qE '^tran 250n [^ ]+ 0 250n$' "$bench"; then
    echo "$bench no longer sets reltol 1e-4 and 250 ns steps; the edits below would miss" >&2
    exit 1
fi

run() {
    local temp=$1 setting=$2
    local dir=$work/${temp}_$setting
    mkdir -p "$dir"
    printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >"$dir/.spiceinit"
    {
        echo "* transfer bench, tt, 1.8 V, $temp C, reltol ${reltol[$setting]}, steps of at most ${step[$setting]}"
        kit_models tt typical
        echo ".temp $temp"
        echo ".param vdd=1.8"
        for cell in bias opamp frontend; do
            echo ".include $root/netlists/$cell.spice"
        done
        tail -n +2 "$bench" | sed -E "s/^option reltol=1e-4$/option reltol=${reltol[$setting]}/; \
            s/^tran 250n ([^ ]+) 0 250n$/tran ${step[$setting]} \1 0 ${step[$setting]}/"
    } >"$dir/run.sp"
    local start=$SECONDS
    (cd "$dir" && ngspice -b run.sp >run.log 2>&1) || true
    echo $((SECONDS - start)) >"$dir/seconds"
}

for temp in -40 125; do
    for setting in default committed fine; do
        run "$temp" "$setting" &
    done
done
wait

# RESULTS
printf '%-6s %-10s %-8s %-6s %18s %14s %20s %10s\n' temp setting reltol step "V_o1 +100 fF (mV)" "gain (mV/fF)" "nonlinearity (% FS)" "time (s)"
for temp in -40 125; do
    for setting in default committed fine; do
        log=$work/${temp}_$setting/run.log
        if grep -q '^void:' "$log" || ! grep -q '^nonlinearity_pct' "$log"; then
            echo "$temp C $setting: no clean run, see $log" >&2
            exit 1
        fi
        figure() { grep -E "^$1 *=" "$log" | sed -E 's/^[^=]*= *//'; }
        printf '%-6s %-10s %-8s %-6s %18s %14s %20s %10s\n' "$temp" "$setting" "${reltol[$setting]}" "${step[$setting]}" \
            "$(figure vo1_plus_full_scale_mv)" "$(figure gain_mv_per_ff)" "$(figure nonlinearity_pct)" \
            "$(cat "$work/${temp}_$setting/seconds")"
    done
done
