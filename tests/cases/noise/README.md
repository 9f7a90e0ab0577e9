The six `run.log` files hold the figure lines (`name = value`) of the loop bench logs that `signoff run signoff/frontend.toml` wrote under `build/signoff/frontend/spec/loop/` on 2026-12-20, at the revision that added the odd-harmonic noise figures and the loop crossovers to `benches/loop.sp`. They were cut from those logs with `grep -E '^[a-z_0-9]+ = '`. `tests/noise.rs` reads them.
