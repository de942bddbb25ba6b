# Thera: cells, tests and sign-off
CARGO ?= cargo
THERA := build/bin/thera
CONFIGS := signoff/lbf.toml signoff/gmc.toml

.PHONY: all cells test signoff check clean study-load-level

all: cells

$(THERA): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked
	mkdir -p build/bin
	cp target/release/thera $(THERA)

cells: $(THERA)
	$(THERA) build --out build

test:
	$(CARGO) test --release --locked --lib --test '*'

# Every configuration runs whole; the first failure fails the target, after the others have run.
signoff: cells
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: cells test signoff

clean:
	rm -rf build

# R12: the switch's positive path into a load at 0.9 V and at 0 V, tt 27 C, schematic
study-load-level: cells
	mkdir -p build/runs/study-load-level
	sed -e "s|@PDK_ROOT@|$(PDK_ROOT)|" -e "s|build/spice|../../spice|" doc/studies/switch_load_level.sp > build/runs/study-load-level/deck.sp
	cd build/runs/study-load-level && ngspice -b deck.sp | grep -E '^(outp_ua|x_v) ='
