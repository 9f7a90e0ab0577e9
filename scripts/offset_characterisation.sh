#!/usr/bin/env bash
# The offset bench with the disturbances of design review rows 1, 13, 20 and 23, at one corner, outside CI.
# Usage: scripts/offset_characterisation.sh [WORKDIR [CORNER [CASE...]]]; CORNER is one of the six corners of
# the specification (tt_hot unless given), CASE one of reference, source_mismatch, cascode_mismatch, chopper
# and wiring (all unless given). Prints offset_mv and drift_pct of every run.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
corner=${2:-tt_hot}
mkdir -p "$work"
. "$root/scripts/kit_models.sh"
command -v ngspice >/dev/null || { echo "ngspice is not on the path" >&2; exit 1; }
command -v jq >/dev/null || { echo "jq is not on the path" >&2; exit 1; }

# process vdd temp passives, per corner
declare -A corners=(
    [tt_cold]="tt 1.8 -40 typical" [tt_hot]="tt 1.8 125 typical"
    [ss_cold]="ss 1.62 -40 high" [ss_hot]="ss 1.62 125 high"
    [ff_cold]="ff 1.98 -40 low" [ff_hot]="ff 1.98 125 low"
)
if [ -z "${corners[$corner]:-}" ]; then
    echo "unknown corner '$corner'; one of: tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot" >&2
    exit 1
fi
read -r process vdd temp passives <<<"${corners[$corner]}"

# CASES AND THEIR RUNS
declare -A case_runs=(
    [reference]="reference"
    [source_mismatch]="source_mismatch_bypassed source_mismatch_bypassed_half source_mismatch_chopped"
    [cascode_mismatch]="cascode_mismatch cascode_mismatch_frozen"
    [chopper]="chopper_gate chopper_gate_frozen chopper_pin chopper_pin_frozen"
    [wiring]="wiring wiring_no_cc"
)
cases=("${@:3}")
if [ ${#cases[@]} -eq 0 ]; then
    cases=(reference source_mismatch cascode_mismatch chopper wiring)
fi
runs=()
for name in "${cases[@]}"; do
    if [ -z "${case_runs[$name]:-}" ]; then
        echo "unknown case '$name'; one of: ${!case_runs[*]}" >&2
        exit 1
    fi
    read -r -a more <<<"${case_runs[$name]}"
    runs+=("${more[@]}")
done

sink_factor=1.01   # XM8A1 and XM8A2 widths
cascode_source_mv=5
offset_source_mv=1
bench=$root/benches/offset.sp
opamp=$root/netlists/opamp.spice
frontend=$root/netlists/frontend.spice

# EDITS OF THE BENCH COPIES
# change FILE WHAT COMMAND...: runs COMMAND on the file as it stands and fails when it changes nothing
change() {
    local file=$1 what=$2
    shift 2
    cp "$file" "$file.before"
    "$@" "$file.before" >"$file"
    if cmp -s "$file.before" "$file"; then
        echo "$file: found no $what to change" >&2
        exit 1
    fi
    rm "$file.before"
}

wider() {
    local file=$1 device=$2
    change "$file" "width of $device" awk -v device="$device" -v factor="$sink_factor" '
        $1 == device { for (i = 1; i <= NF; i++) if ($i ~ /^W=/) $i = sprintf("W=%.6g", substr($i, 3) * factor) }
        { print }'
}

# off_latch FILE PREFIX: fails when a switch of that chopper is still on a latch line
off_latch() {
    if awk -v prefix="^$2" '$1 ~ prefix && / state/ { found = 1 } END { exit !found }' "$1"; then
        echo "$1: a switch $2 is still on a latch line" >&2
        exit 1
    fi
}

lower_chopper_bypassed() {
    change "$1" "lower chopper gate" sed -E '/^XCL/ { s/ state1 / vdd /; s/ state2 / vss / }'
    off_latch "$1" XCL
}

frozen_in_state_1() {
    local file=$1
    change "$file" "input chopper gate" sed -E '/^XCI/ { s/ state1_b / vss /; s/ state2_b / vdd / }'
    change "$file" "upper chopper gate" sed -E '/^XCU/ { s/ state1 / vdd /; s/ state2 / vss / }'
    lower_chopper_bypassed "$file"
    off_latch "$file" XCI
    off_latch "$file" XCU
}

# The source's positive end faces the input chopper, so the pair's gate sits 1 mV below gate_a.
gate_source() {
    change "$1" "gate_a on XM1A" awk -v volts="${offset_source_mv}m" '
        $1 == "XM1A" && $3 == "gate_a" { $3 = "gate_a_pair"; print; print "Voffset_gate gate_a gate_a_pair " volts; next }
        { print }'
}

# The source's positive end faces sum_p, so sum_p sits 1 mV above the op-amp's inp.
pin_source() {
    change "$1" "sum_p on XOP" awk -v volts="${offset_source_mv}m" '
        $1 == "XOP" && $2 == "sum_p" { $2 = "inp_pin"; print; print "Voffset_pin sum_p inp_pin " volts; next }
        { print }'
}

# The gate of XM4A sits 5 mV above cascode_p, as if its threshold were 5 mV further from zero.
cascode_source() {
    change "$1" "cascode_p on XM4A" awk -v volts="${cascode_source_mv}m" '
        $1 == "XM4A" && $3 == "cascode_p" { $3 = "cascode_p_a"; print; print "Vcascode_gate cascode_p_a cascode_p " volts; next }
        { print }'
}

wiring_mismatch() {
    if ! grep -q '^CW_sense_a sense_a 0 10p$' "$1"; then
        echo "$1: sense_a no longer carries 10 pF of wiring" >&2
        exit 1
    fi
    change "$1" "10 pF on sense_b" sed -E 's/^CW_sense_b sense_b 0 10p$/CW_sense_b sense_b 0 11p/'
}

# Only the capacitors go, and their drive switches are left to drive their own drains.
without_cc() {
    if [ "$(grep -c '^XCC[PN] ' "$1")" -ne 2 ]; then
        echo "$1: C_c is not the two capacitors XCCP and XCCN" >&2
        exit 1
    fi
    change "$1" "C_c" sed -E '/^XCC[PN] /d'
}

prepare() {
    local run=$1 dir=$2
    cp "$opamp" "$dir/opamp.spice"
    cp "$frontend" "$dir/frontend.spice"
    cp "$bench" "$dir/bench.sp"
    case $run in
        reference) ;;
        source_mismatch_bypassed)
            wider "$dir/opamp.spice" XM8A1
            wider "$dir/opamp.spice" XM8A2
            lower_chopper_bypassed "$dir/opamp.spice"
            ;;
        source_mismatch_bypassed_half)
            wider "$dir/opamp.spice" XM8A1
            lower_chopper_bypassed "$dir/opamp.spice"
            ;;
        source_mismatch_chopped)
            wider "$dir/opamp.spice" XM8A1
            wider "$dir/opamp.spice" XM8A2
            ;;
        cascode_mismatch) cascode_source "$dir/opamp.spice" ;;
        cascode_mismatch_frozen)
            cascode_source "$dir/opamp.spice"
            frozen_in_state_1 "$dir/opamp.spice"
            ;;
        chopper_gate) gate_source "$dir/opamp.spice" ;;
        chopper_gate_frozen)
            gate_source "$dir/opamp.spice"
            frozen_in_state_1 "$dir/opamp.spice"
            ;;
        chopper_pin) pin_source "$dir/frontend.spice" ;;
        chopper_pin_frozen)
            pin_source "$dir/frontend.spice"
            frozen_in_state_1 "$dir/opamp.spice"
            ;;
        wiring) wiring_mismatch "$dir/bench.sp" ;;
        wiring_no_cc)
            wiring_mismatch "$dir/bench.sp"
            without_cc "$dir/frontend.spice"
            ;;
        *)
            echo "no edits for run '$run'" >&2
            exit 1
            ;;
    esac
    printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >"$dir/.spiceinit"
    {
        echo "* offset bench, $run, $corner"
        kit_models "$process" "$passives"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".include $root/netlists/bias.spice"
        echo ".include $dir/opamp.spice"
        echo ".include $dir/frontend.spice"
        tail -n +2 "$dir/bench.sp"
    } >"$dir/run.sp"
}

simulate() {
    local dir=$1 start=$SECONDS
    (cd "$dir" && ngspice -b run.sp >run.log 2>&1) || true
    echo $((SECONDS - start)) >"$dir/seconds"
}

# RUNS, THREE AT A TIME
for run in "${runs[@]}"; do
    dir=$work/$corner/$run
    rm -rf "$dir"
    mkdir -p "$dir"
    prepare "$run" "$dir"
done
for run in "${runs[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge 3 ]; do
        wait -n || true
    done
    simulate "$work/$corner/$run" &
done
wait

# RESULTS
status=0
declare -A offset
tree="commit $(git -C "$root" rev-parse --short HEAD)"
if [ -n "$(git -C "$root" status --porcelain -- benches netlists src)" ]; then
    tree="$tree with uncommitted changes in benches, netlists or src"
fi
echo "offset bench at $corner ($process, $temp C, $vdd V, $passives passives), $tree"
figure() { sed -n "s/^$1 = //p" "$2" | tail -n 1; }
for run in "${runs[@]}"; do
    log=$work/$corner/$run/run.log
    mv=$(figure offset_mv "$log")
    drift=$(figure drift_pct "$log")
    if grep -q '^void:' "$log" || [ -z "$mv" ] || [ -z "$drift" ]; then
        echo "$run: no clean run, see $log" >&2
        grep '^void:' "$log" >&2 || true
        status=1
        continue
    fi
    offset[$run]=$mv
    printf '%-32s offset_mv %12s   drift_pct %12s   %4s s\n' "$run" "$mv" "$drift" "$(cat "$work/$corner/$run/seconds")"
done

# CHARGE MODEL
# An unchopped offset at the op-amp's input reaches V_o1 times (4 (C_S0 + C_W) + C_FB) / C_FB, the formula of
# the charge model's test, with the typical capacitors of the specification
spec_value() {
    awk -v key="$1" '$1 == key && $2 == "=" { print $3 + 0; found = 1 } END { exit !found }' "$root/specs/frontend.toml" ||
        { echo "specs/frontend.toml gives no $1" >&2; exit 1; }
}
c_s0=$(spec_value c_s0_ff)
wiring=$(spec_value wiring_pf)
c_fb=$(spec_value c_fb_pf)
gain=$(awk -v c_s0="$c_s0" -v wiring="$wiring" -v c_fb="$c_fb" \
    'BEGIN { if (c_fb <= 0) exit 1; printf "%.4f", (4 * (c_s0 / 1000 + wiring) + c_fb) / c_fb }') ||
    { echo "the charge model's gain cannot be computed from specs/frontend.toml" >&2; exit 1; }
echo "charge model: an unchopped offset reaches V_o1 times $gain"

# SIZING'S CASCODE TERM
# The sizing gives the sigma of the M4 term at the input for the kit's sigma of dV_T4, scaled here to the source
if [[ " ${runs[*]} " == *" cascode_mismatch "* ]]; then
    predicted=$(jq -r --arg corner "$corner" '
        .corners[] | select(.name == $corner) | .offset_terms[] | select(.device | startswith("M4 "))
        | "\(.input_sigma_mv) \(.threshold_sigma_mv)"' "$root/build/predictions.json")
    if [ -z "$predicted" ]; then
        echo "build/predictions.json gives no M4 term at $corner" >&2
        status=1
    else
        read -r input_sigma threshold_sigma <<<"$predicted"
        awk -v input="$input_sigma" -v threshold="$threshold_sigma" -v source="$cascode_source_mv" -v gain="$gain" 'BEGIN {
            at_input = input / threshold * source
            printf "sizing: %s mV on XM4A is %.4f mV at the input (%s mV for %s mV of sigma), %.3f mV at V_o1\n",
                source, at_input, input, threshold, at_input * gain }'
    fi
fi

# CHOPPER RUNS AGAINST THE CHARGE MODEL
if [[ " ${runs[*]} " != *" chopper_gate_frozen "* ]]; then
    echo "comparison: not made, because the chopper case was not run" >&2
    exit 1
fi
if [ "$passives" != typical ]; then
    echo "comparison: not made at $corner, because the MIM corner moves C_FB and the charge model takes typical capacitors" >&2
    exit 1
fi
# The model's inp is the netlist's sum_n (its C_f returns to outp), so a source that lifts sum_p over sum_n is a
# negative offset there
expected=$(awk -v gain="$gain" -v source="$offset_source_mv" 'BEGIN { printf "%.3f", -gain * source }')
for run in chopper_gate_frozen chopper_pin; do
    if [ -z "${offset[$run]:-}" ]; then
        echo "comparison: $run gave no offset" >&2
        status=1
        continue
    fi
    if ! awk -v run="$run" -v bench="${offset[$run]}" -v model="$expected" 'BEGIN {
        error = (bench - model) / model * 100
        printf "comparison: %s %.3f mV against %.3f mV of the charge model (%+.2f %%)\n", run, bench, model, error
        exit (error > 5 || error < -5) }'; then
        echo "comparison: $run lies more than 5 % from the charge model" >&2
        status=1
    fi
done
exit "$status"
