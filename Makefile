# Brusize: build the views of every cell, then sign them off.

CARGO ?= cargo
BRUSIZE := target/debug/brusize
SPEC := specs/frontend.toml
CONFIG := signoff/frontend.toml
CELLS := input_pair

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all views signoff test check-layout netlists clean

all: views signoff

views: $(GDS) $(NETLISTS)

$(BRUSIZE): $(SOURCES)
	$(CARGO) build --locked
	@touch $@

build/gds/%.gds: $(BRUSIZE) $(SPEC)
	$(BRUSIZE) layout --spec $(SPEC) --cell $* --out $@

build/netlists/%.spice: $(BRUSIZE) $(SPEC)
	$(BRUSIZE) netlist --spec $(SPEC) --cell $* --out $@

# Refresh the committed schematics from the ones just built
netlists: $(NETLISTS)
	cp $(NETLISTS) netlists/

check-layout: $(GDS)
	$(BRUSIZE) check-layout build/gds/input_pair.gds input_pair

signoff: views
	signoff run $(CONFIG)

test: views
	$(CARGO) test --locked
	$(BRUSIZE) check-layout build/gds/input_pair.gds input_pair
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
