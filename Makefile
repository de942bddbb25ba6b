# Thera: cells, tests and sign-off
CARGO ?= cargo
THERA := build/bin/thera
CONFIGS := signoff/lbf.toml signoff/gmc.toml
# the machine's cores less two, the share a sign-off run may take
JOBS ?= $(shell echo $$(( $$(nproc) > 3 ? $$(nproc) - 2 : 1 )))

.PHONY: all cells test signoff check clean study-load-level study-gain-prediction study-amplifier-offset study-switch-crossing study-switch-variants study-fit-comparison

all: cells

$(THERA): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked
	mkdir -p build/bin
	cp target/release/thera $(THERA)

# The mirror switch runs the feedback switch's benches with its own cell.
MIRROR_BENCHES := $(patsubst tb/%.sp,build/tb/%_mirror.sp,$(wildcard tb/switch_*.sp))

cells: $(THERA) $(MIRROR_BENCHES)
	$(THERA) build --out build

build/tb/%_mirror.sp: tb/%.sp
	mkdir -p build/tb
	sed 's/current_switch_feedback/current_switch_mirror/g' $< > $@

test:
	$(CARGO) test --release --locked --lib --test '*'

# Every configuration runs whole; the first failure fails the target, after the others have run.
signoff: cells
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

check: cells test signoff

clean:
	rm -rf build

# R12: the switch's positive path into a load at 0.9 V and at 0 V, tt 27 C, schematic
study-load-level: cells
	mkdir -p build/runs/study-load-level
	sed -e "s|@PDK_ROOT@|$(PDK_ROOT)|" -e "s|build/spice|../../spice|" doc/studies/switch_load_level.sp > build/runs/study-load-level/deck.sp
	cd build/runs/study-load-level && ngspice -b deck.sp | grep -E '^(outp_ua|x_v) ='

# predicted (thera predict) against simulated gain over the VC range, tt, ss and ff at 27 C, schematic
study-gain-prediction: cells
	@for corner in tt ss ff; do \
	  mkdir -p build/runs/gain-$$corner; \
	  $(THERA) header $$corner > build/runs/gain-$$corner/header.sp; \
	  cp doc/studies/gain_over_vc.sp build/runs/gain-$$corner/deck.sp; \
	done
	@for corner in tt ss ff; do (cd build/runs/gain-$$corner && ngspice -b deck.sp > deck.out 2>&1) & done; wait
	@for corner in tt ss ff; do \
	  echo "$$corner 27 C simulated:"; grep '^vc ' build/runs/gain-$$corner/deck.out; \
	  echo "$$corner 27 C predicted:"; $(THERA) predict --corner $$corner --temp 27 --points 11; \
	done

# untrimmed input-referred offset, gain and nonlinearity over 40 mismatch samples (seeds 1 to 40),
# tt 27 C, top of VC, schematic
study-amplifier-offset: cells
	@for seed in $$(seq 1 40); do \
	  mkdir -p build/runs/offset/$$seed; \
	  $(THERA) header tt --mismatch > build/runs/offset/$$seed/header.sp; \
	  sed -e "s|@SEED@|$$seed|" doc/studies/amplifier_offset.sp > build/runs/offset/$$seed/deck.sp; \
	done
	@seq 1 40 | xargs -P $${JOBS:-4} -I{} sh -c 'cd build/runs/offset/{} && ngspice -b deck.sp > deck.out 2>&1'
	@for seed in $$(seq 1 40); do grep '^seed ' build/runs/offset/$$seed/deck.out || echo "seed $$seed: no figure"; done

# R14: the sign bench (steps from +/-1 and +/-2 uA) on the extracted switch at sf and fs, -40 C,
# mismatch seeds 1 to 10. Needs the netlist that a signoff run extracts.
CROSSING_NETLIST := build/signoff/lbf/netlists/current_switch_feedback.spice
study-switch-crossing: cells
	@test -f $(CROSSING_NETLIST) || { echo "no extracted netlist: run signoff first" >&2; exit 1; }
	@for corner in sf fs; do for seed in $$(seq 1 10); do \
	  run=build/runs/crossing/$$corner-$$seed; mkdir -p $$run; \
	  sed -e "s|@PDK_ROOT@|$(PDK_ROOT)|" -e "s|@CORNER@|$$corner|" -e "s|@SEED@|$$seed|" \
	      -e "s|@NETLIST@|$(abspath $(CROSSING_NETLIST))|" doc/studies/switch_crossing_header.sp > $$run/deck.sp; \
	  tail -n +2 tb/switch_sign.sp >> $$run/deck.sp; \
	done; done
	@ls -d build/runs/crossing/*-* | xargs -P $${JOBS:-4} -I{} sh -c 'cd {} && ngspice -b deck.sp > deck.out 2>&1'
	@for corner in sf fs; do for seed in $$(seq 1 10); do \
	  echo "$$corner -40 C seed $$seed:"; \
	  figures=$$($(THERA) measure sign build/runs/crossing/$$corner-$$seed --dc low=_low) && echo "$$figures" | sed 's/^/  /' || echo "  no figure"; \
	done; done

# both switch variants over 40 mismatch seeds, extracted (doc/studies/switch_variants.md)
study-switch-variants: cells
	doc/studies/switch_variants.sh $${JOBS:-4}

# Rust and scipy fits of both targets for 4 to 8 segments, one run at a time (doc/studies/fit_comparison.md)
study-fit-comparison: $(THERA)
	doc/studies/fit_comparison.sh
