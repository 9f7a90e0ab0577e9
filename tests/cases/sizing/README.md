`sizing.json` is the output of `brusize size specs/frontend.toml`, copied here so that the netlist
and bench tests run without the gm/ID tables. Regenerate it with `make size` and copy
`build/sizing.json` over it when the sizing changes.
