#!/usr/bin/env bash
# DRC and LVS of the input pair over the generator's size range, outside CI.
# Usage: scripts/sweep_input_pair.sh [WORKDIR]; prints one verdict line per size.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
make -C "$root" --no-print-directory target/debug/brusize build/sizing.json >/dev/null
brusize=$root/target/debug/brusize

# finger width (um), length (um), fingers per device
sizes=(
    "2.0 0.5 8"
    "1.24 0.15 4"
    "1.24 0.5 64"
    "3.3 1.0 12"
    "13.06 1.0 64"
    "20 3.955 4"
    "3.7 3.0 24"
)

status=0
for size in "${sizes[@]}"; do
    read -r width length fingers <<<"$size"
    run=$work/w${width}_l${length}_f${fingers}
    rm -rf "$run"
    mkdir -p "$run/build" "$run/signoff" "$run/netlists"
    # the project's sizing with the pair's array replaced
    python3 - "$root/build/sizing.json" "$width" "$length" "$fingers" >"$run/build/sizing.json" <<'PY'
import json, sys
path, width, length, fingers = sys.argv[1:]
sizing = json.load(open(path))
sizing["input_pair"] = {"finger_width_um": float(width), "length_um": float(length), "fingers": int(fingers)}
print(json.dumps(sizing, indent=2))
PY
    cp "$root/signoff/frontend.toml" "$root/signoff/frontend.limits.toml" "$run/signoff/"
    (
        cd "$run"
        "$brusize" layout --out build/gds/input_pair.gds
        "$brusize" netlist --out netlists/input_pair.spice
        signoff run signoff/frontend.toml --only drc,lvs >signoff.txt 2>&1 || true
        "$brusize" check-layout build/gds/input_pair.gds input_pair >check.txt 2>&1 || true
    )
    verdict=$(tail -n 1 "$run/signoff.txt")
    check=$(head -n 1 "$run/check.txt")
    echo "W = $width um, L = $length um, $fingers fingers: $verdict | $check"
    case "$verdict" in
        "SIGNOFF PARTIAL"*) ;;
        *) status=1 ;;
    esac
    grep -q "common-centroid pair passes" "$run/check.txt" || status=1
done
exit "$status"
