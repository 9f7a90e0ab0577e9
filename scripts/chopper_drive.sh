#!/usr/bin/env bash
# The transfer bench at tt and 125 C with three drives of the input chopper, outside CI.
# Usage: scripts/chopper_drive.sh [WORKDIR]; prints V_o1 at C_S1 - C_S2 = 0, +33.3 and +100 fF for each drive.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"
. "$root/scripts/kit_models.sh"

# DRIVES OF THE COMMITTED OP-AMP
# latch: the input chopper on the latch outputs, so all four switches conduct while the latch changes over
# break: as committed, the inverted latch outputs
# frozen: every chopper held in state 1
opamp=$root/netlists/opamp.spice
sed -E '/^XCI/ { s/ state1_b / state2 /; s/ state2_b / state1 / }' "$opamp" >"$work/latch.spice"
cp "$opamp" "$work/break.spice"
sed -E '/^XCI/ { s/ state1_b / vss /; s/ state2_b / vdd / }; /^XC[UL]/ { s/ state1 / vdd /; s/ state2 / vss / }' \
    "$opamp" >"$work/frozen.spice"
for drive in latch frozen; do
    if cmp -s "$opamp" "$work/$drive.spice"; then
        echo "$drive: the edit found no chopper line in $opamp" >&2
        exit 1
    fi
done

# THE BENCH, CUT TO THREE POINTS
# points 4, 5 and 7 of the seven, without the fit, which needs all seven
awk '
    /^\* POINT / { point = $3 + 0; in_points = 1 }
    /^\* LEAST-SQUARES/ { exit }
    !in_points || point == 4 || point == 5 || point == 7 { print }
' "$root/benches/transfer.sp" >"$work/points.sp"
printf '.endc\n.end\n' >>"$work/points.sp"

for drive in latch break frozen; do
    mkdir -p "$work/$drive"
    printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >"$work/$drive/.spiceinit"
    {
        echo "* input chopper drive: $drive, tt, 125 C, 1.8 V"
        kit_models tt typical
        echo ".temp 125"
        echo ".param vdd=1.8"
        echo ".include $root/netlists/bias.spice"
        echo ".include $work/$drive.spice"
        echo ".include $root/netlists/frontend.spice"
        tail -n +2 "$work/points.sp"
    } >"$work/$drive/run.sp"
    (cd "$work/$drive" && ngspice -b run.sp >run.log 2>&1) &
done
wait

for drive in latch break frozen; do
    log=$work/$drive/run.log
    if grep -q '^void:' "$log" || [ "$(grep -c '^point ' "$log")" -ne 3 ]; then
        echo "$drive: no clean run, see $log" >&2
        exit 1
    fi
    echo "$drive: $(grep '^point ' "$log" | sed -E 's/^point [0-9]+: dC = ([^ ]+) fF, V_o1 = ([^ ]+) V.*/dC \1 fF: \2 V/' | tr '\n' ';')"
done
