`tt_hot/run.log` is a trimmed copy of a transfer run log at tt_hot from the schematic run of 2026-12-21, which `signoff run signoff/frontend.toml` wrote under `build/signoff/frontend/spec/transfer/tt_hot/`. It keeps the first `Circuit:` and `Doing analysis` lines and every line cut with `grep -E '^(point [0-9]+:|[a-z_0-9]+ += )'`, so the measures, the seven point lines and the figures are left. The bench of that day printed dC with all its digits rather than four decimals. `tests/charge_check.rs` runs `brusize charge-check` on it.
