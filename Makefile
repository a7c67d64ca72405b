# Run and test targets
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CARGO ?= cargo
TARGET_DIR := $(or $(CARGO_TARGET_DIR),target)
VICORNER := $(TARGET_DIR)/release/vicorner

# Processes that CI characterises. Process ff does not fit the 60 minutes of CI on 2 cores
# (signoff/pending lists its corners with the figures); `make run` builds every process.
CI_PROCESSES := tt,ss

# The SDF triples of the mapped design: three corners, the typical one named.
TRIPLE_CORNERS := slow_1p35V_125C,typ_1p20V_25C,typ_1p50V_25C
TRIPLE_TYP := typ_1p20V_25C

# $(call stage,NAME,COMMAND): prints the stage's name, runs it, prints the seconds it took
# (also when it fails) and keeps its exit status.
define stage
	@echo "== stage: $(1)"; t0=$$(date +%s); rc=0; { $(2); } || rc=$$?; \
	echo "== stage: $(1): $$(( $$(date +%s) - t0 )) s$$( [[ $$rc == 0 ]] || echo ", failed (exit $$rc)")"; \
	exit $$rc
endef

# The verdict is signoff's last line: one starting SIGNOFF PASS or SIGNOFF OPEN is accepted; SIGNOFF FAIL,
# SIGNOFF ERROR, any other line or a non-zero exit fails.
SIGNOFF_RUN = mkdir -p build; s=0; \
	signoff run signoff/vicorner.toml 2>&1 | tee build/signoff.out || s=$$?; \
	last=$$(tail -n 1 build/signoff.out); \
	if [[ $$s != 0 ]]; then echo "signoff: exit status $$s, last line '$$last'" >&2; false; \
	elif [[ $$last != "SIGNOFF PASS "* && $$last != "SIGNOFF OPEN "* ]]; then \
	echo "signoff: last line '$$last' is neither SIGNOFF PASS nor SIGNOFF OPEN" >&2; false; fi

.PHONY: run test clean mapped

# Worker processes of `make run` (default: the cores), e.g. `make run JOBS=2`.
JOBS ?=

run:
	$(CARGO) build --release
	$(VICORNER) run$(if $(strip $(JOBS)), --jobs $(strip $(JOBS)))

test:
	$(call stage,check-pending self-test,bash tools/check-pending.sh --self-test)
	$(call stage,cargo build --release,$(CARGO) build --release)
	$(call stage,vicorner run,$(VICORNER) run --processes $(CI_PROCESSES))
	$(call stage,check-conditions,$(VICORNER) check-conditions --verilog build/verilog build/lib/*.lib)
	$(call stage,sdf triples,$(VICORNER) sdf --netlist synth/corner_block_mapped.v --corners $(TRIPLE_CORNERS) --typ $(TRIPLE_TYP) -o build/sdf/corner_block_triples.sdf --report reports/sdf-triples.md)
	$(call stage,gate-level,$(VICORNER) gate-level)
	$(call stage,timed paths,$(VICORNER) check-paths)
	$(call stage,cargo test --release,$(CARGO) test --release)
	$(call stage,signoff run signoff/vicorner.toml,$(SIGNOFF_RUN))
	$(call stage,histograms,$(VICORNER) histograms)
	$(call stage,check-pending,bash tools/check-pending.sh)
	@echo "== Unmet figures (signoff/pending)"; cat signoff/pending

# The committed mapped design, made again from the typical library that `run` writes.
mapped:
	LIB=build/lib/vicorner_sg13g2_typ_1p20V_25C.lib OUT=synth/corner_block_mapped.v yosys -q -c synth/map.tcl

clean:
	rm -rf build target
