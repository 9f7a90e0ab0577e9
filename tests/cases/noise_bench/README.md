`schematic.spice` and `noise.log` come from one run of the noise bench on 2026-12-21, made on top of commit eb1b23d with `signoff sim signoff/frontend.toml noise --schematic --corner tt_hot`. `schematic.spice` is the `cells.spice` that signoff wrote into the run folder and named in `SIGNOFF_NETLIST` (the bias, op-amp and front-end subcircuits of the schematic, with signoff's lower-case `w=` and `l=`). `noise.log` is the ngspice log that `brusize noise-bench` wrote beside it, unchanged.

`extracted.spice` is written by hand in the style of an extracted front end. It is flat, its devices are renamed and its inner nets are named by position, and it holds parasitic capacitors and the op-amp's Miller and CMFB capacitors on the outputs. C_f of `outp` is drawn as two units and one C_FB half of `outn` as two smaller units (`m=2`). One MIM line is continued with `+` and spaces around its `=`.

`tests/noise_bench.rs` reads all three.
