# Thera: cells, tests and sign-off
CARGO ?= cargo
THERA := build/bin/thera
CONFIGS := signoff/lbf.toml signoff/gmc.toml

.PHONY: all cells test signoff check clean

all: cells

$(THERA): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked
	mkdir -p build/bin
	cp target/release/thera $(THERA)

cells: $(THERA)
	$(THERA) build --out build

test:
	$(CARGO) test --release --locked

# Every configuration runs whole; the first failure fails the target, after the others have run.
signoff: cells
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: cells test signoff

clean:
	rm -rf build
