#!/usr/bin/env bash
# The first-stage candidates of the noise study on the loop, transfer and supply benches at the six
# corners, with the noise model, outside CI.
# Usage: scripts/noise_study.sh [WORKDIR] [JOBS]; the committed sizing is the candidate "chosen", and
# every scripts/noise_study/NAME.patch is applied to a copy of HEAD as candidate NAME. Each candidate
# leaves its sizing, predictions, bench logs and noise table in WORKDIR.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
jobs=${2:-6}
mkdir -p "$work"
tables=$root/build/gmid
[ -f "$tables/summary.txt" ] || { echo "no gm/ID tables in $tables; run make tables" >&2; exit 1; }
commit=$(git -C "$root" rev-parse HEAD)
echo "commit $commit"

candidate() {
    local name=$1 patch=${2:-}
    local tree=$work/$name
    rm -rf "$tree"
    git -C "$root" worktree remove --force "$tree" 2>/dev/null || true
    git -C "$root" worktree add --detach --quiet "$tree" "$commit"
    if [ -n "$patch" ]; then
        git -C "$tree" apply "$patch"
    fi

    # VIEWS
    # A candidate that the sizing refuses is a result of the study: its refusal is printed and the
    # benches are skipped for it.
    echo "== $name"
    local brusize=$work/target/debug/brusize
    (cd "$tree" && CARGO_TARGET_DIR=$work/target cargo build --locked --quiet)
    if ! (cd "$tree" && $brusize size specs/frontend.toml --tables "$tables" --out build) >"$work/$name.size.txt" 2>&1; then
        echo "refused by the sizing:"
        grep -v '^[a-z_0-9]* *[0-9.-]* ' "$work/$name.size.txt" | grep -v '^corner '
        git -C "$root" worktree remove --force "$tree"
        return 0
    fi
    (
        cd "$tree"
        for cell in input_pair opamp bias frontend; do
            "$brusize" netlist --sizing build/sizing.json --cell $cell --out netlists/$cell.spice
        done
        "$brusize" benches --spec specs/frontend.toml --sizing build/sizing.json --out benches
    )

    # BENCHES
    for bench in loop transfer supply; do
        (cd "$tree" && signoff sim signoff/frontend.toml $bench --schematic -j "$jobs" --out "$work/$name.$bench") \
            >"$work/$name.$bench.txt" 2>&1 || echo "signoff sim $bench of $name ended with status $?"
    done
    (cd "$tree" && "$work/target/debug/brusize" noise --runs "$work/$name.loop/spec/loop" --out "$work/$name.noise.json") \
        >"$work/$name.noise.txt"

    # SUMMARY
    head -n 8 "$work/$name.size.txt"
    cp "$tree/build/sizing.json" "$work/$name.sizing.json"
    cp "$tree/build/predictions.json" "$work/$name.predictions.json"
    grep -h '^row' "$work/$name.loop.txt" "$work/$name.transfer.txt" "$work/$name.supply.txt"
    cat "$work/$name.noise.txt"
    git -C "$root" worktree remove --force "$tree"
}

candidate chosen
for patch in "$root"/scripts/noise_study/*.patch; do
    candidate "$(basename "$patch" .patch)" "$patch"
done
