# Mismatch study

`study.txt` is the printout of `scripts/mismatch_study.sh` run on 2026-12-21 with `PDK_ROOT=/opt/pdk` and ngspice 45, held to two cores with `taskset -c 6,7`. A second run into another folder printed the same figures, because every deck sets its own seed before the circuit is read. The file is the script's output and is never edited by hand.

The coefficients in `PAIR_MISMATCH_MV_UM` (`src/sizing/choices.rs`) are the two `A_dVT` lines, and `coefficients_are_those_of_the_committed_study` in `src/sizing/offset.rs` holds them equal.
