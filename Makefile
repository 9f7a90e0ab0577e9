# Brusize: make the gm/ID tables, size the circuit, build the views of every cell, then sign them off.

CARGO ?= cargo
BRUSIZE := target/debug/brusize
SPEC := specs/frontend.toml
CONFIG := signoff/frontend.toml
CELLS := input_pair
SCHEMATICS := input_pair opamp bias frontend
BENCHES := loop transfer supply noise offset startup

TABLES := build/gmid/summary.txt
KIT_STAMP := build/kit.txt
SIZING := build/sizing.json
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=build/netlists/%.spice)
BENCH_DECKS := $(BENCHES:%=build/benches/%.sp)
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all tables size views signoff test check-layout netlists benches predict noise clean

all: views signoff

tables: $(TABLES)

size: $(SIZING)

views: $(GDS) $(NETLISTS) $(BENCH_DECKS)

$(BRUSIZE): $(SOURCES)
	$(CARGO) build --locked
	@touch $@

# The sweeps take about four minutes on 8 cores and eight on 2, so they rerun only when the deck code or the kit changes.
# The kit stamp is rewritten only when the spec names another kit or PDK_ROOT moves, so other edits
# of the spec leave the tables alone. Its rule runs every time because PDK_ROOT is no file, and the
# + lets make -n run it too.
$(KIT_STAMP): FORCE | $(BRUSIZE)
	+$(BRUSIZE) kit-stamp --spec $(SPEC) --out $@

FORCE:

$(TABLES): $(wildcard src/gmid/*.rs) $(KIT_STAMP) | $(BRUSIZE)
	$(BRUSIZE) tables --spec $(SPEC) --out build/gmid

$(SIZING): $(BRUSIZE) $(SPEC) $(TABLES)
	$(BRUSIZE) size $(SPEC) --tables build/gmid --out build

build/gds/%.gds: $(BRUSIZE) $(SIZING)
	$(BRUSIZE) layout --sizing $(SIZING) --cell $* --out $@

build/netlists/%.spice: $(BRUSIZE) $(SIZING)
	$(BRUSIZE) netlist --sizing $(SIZING) --cell $* --out $@

# One run writes every deck
$(BENCH_DECKS) &: $(BRUSIZE) $(SIZING) $(SPEC)
	$(BRUSIZE) benches --spec $(SPEC) --sizing $(SIZING) --out build/benches

# Refresh the committed schematics and benches from the ones just built
netlists: $(NETLISTS)
	cp $(NETLISTS) netlists/

benches: $(BENCH_DECKS)
	cp $(BENCH_DECKS) benches/

# Use case 4: the sizing's predictions against the loop bench of the last signoff run
predict: $(BRUSIZE)
	$(BRUSIZE) predict

# The noise model at the six corners from the loop bench of the last signoff run, held to the
# noise bench of the same run at tt_hot
noise: $(BRUSIZE)
	$(BRUSIZE) noise --bench-runs build/signoff/frontend/spec/noise

check-layout: $(GDS)
	$(BRUSIZE) check-layout build/gds/input_pair.gds input_pair

signoff: views
	signoff run $(CONFIG)

test: views
	$(CARGO) test --locked
	$(BRUSIZE) check-layout build/gds/input_pair.gds input_pair
	signoff run $(CONFIG)
	$(BRUSIZE) charge-check
	$(BRUSIZE) predict
	$(BRUSIZE) noise --bench-runs build/signoff/frontend/spec/noise
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
