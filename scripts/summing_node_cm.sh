#!/usr/bin/env bash
# The settled common mode of the summing nodes and outputs, from the supply bench's balanced point
# run for 200 periods at the six corners, outside CI.
# Usage: scripts/summing_node_cm.sh [WORKDIR]; prints both levels against V_AGND over the last
# period and their change over the period before it.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"
. "$root/scripts/kit_models.sh"
bench=$root/benches/supply.sp
periods=200
period_ns=15625
stop_ns=$((periods * period_ns))
last_ns=$((stop_ns - period_ns))
prev_ns=$((last_ns - period_ns))
tran='tran 250n 187500n 0 250n'
if [ "$(grep -c "^$tran\$" "$bench")" -lt 1 ]; then
    echo "$bench no longer runs '$tran'; the balanced point cannot be cut out" >&2
    exit 1
fi

# process vdd temp passives, per corner
declare -A corners=(
    [tt_cold]="tt 1.8 -40 typical" [tt_hot]="tt 1.8 125 typical"
    [ss_cold]="ss 1.62 -40 high" [ss_hot]="ss 1.62 125 high"
    [ff_cold]="ff 1.98 -40 low" [ff_hot]="ff 1.98 125 low"
)

run() {
    local name=$1
    read -r process vdd temp passives <<<"${corners[$name]}"
    local dir=$work/$name
    mkdir -p "$dir"
    printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >"$dir/.spiceinit"
    {
        echo "* supply bench, balanced point, $periods periods, $name"
        kit_models "$process" "$passives"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        for cell in bias opamp frontend; do
            echo ".include $root/netlists/$cell.spice"
        done
        # netlist and control lines up to the first point's transient
        sed -n "2,/^$tran\$/p" "$bench" | sed "s/^$tran\$/tran 250n ${stop_ns}n 0 250n/"
        echo "let sum_cm = (v(xfe.sum_p) + v(xfe.sum_n)) / 2 - v(v_agnd)"
        echo "let out_cm = (v(outp) + v(outn)) / 2 - v(v_agnd)"
        echo "meas tran sum_last avg sum_cm from=${last_ns}n to=${stop_ns}n"
        echo "meas tran sum_prev avg sum_cm from=${prev_ns}n to=${last_ns}n"
        echo "meas tran out_last avg out_cm from=${last_ns}n to=${stop_ns}n"
        echo "let sum_mv = sum_last * 1e3"
        echo "let sum_step_uv = (sum_last - sum_prev) * 1e6"
        echo "let out_mv = out_last * 1e3"
        echo 'echo "summing_cm_mv = $&sum_mv"'
        echo 'echo "summing_cm_step_uv = $&sum_step_uv"'
        echo 'echo "output_cm_mv = $&out_mv"'
        echo ".endc"
        echo ".end"
    } >"$dir/run.sp"
    (cd "$dir" && ngspice -b run.sp >run.log 2>&1) || true
}

for name in "${!corners[@]}"; do
    run "$name" &
done
wait

status=0
for name in tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot; do
    log=$work/$name/run.log
    sum=$(sed -n 's/^summing_cm_mv = //p' "$log")
    step=$(sed -n 's/^summing_cm_step_uv = //p' "$log")
    out=$(sed -n 's/^output_cm_mv = //p' "$log")
    if [ -z "$sum" ] || [ -z "$step" ] || [ -z "$out" ]; then
        echo "$name: no figures; see $log"
        status=1
        continue
    fi
    echo "$name: summing nodes $sum mV from V_AGND (moved $step uV over the last period), outputs $out mV"
done
exit "$status"
