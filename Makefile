# ============================================================================
# Makefile  build, test and sign-off of the lobrf macro
# ============================================================================

BUILD   := build
SIGNOFF := signoff
CORNER  ?= tt
# One sign-off job a core, at most four, which is all the whole-macro runs
# that fit in 24 GB. More jobs than cores thrash the cache: on two cores at
# -j 4 a macro run cost 17.5 CPU minutes, against 10 on eight cores.
CORES   := $(shell nproc)
JOBS    ?= $(shell n=$(CORES); echo $$(( n > 4 ? 4 : n )))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all macro generate test test-generated check signoff pending
.DEFAULT_GOAL := macro

# ---------------------------------------------------------------- macro bench
macro: all
	$(SIGNOFF) sim signoff/lobrf.toml macro --corner $(CORNER)

# ---------------------------------------------------------------- generated
# The array, top level and whole-macro decks are generated and committed.
generate:
	tclsh scripts/gen_levels.tcl
	tclsh scripts/gen_benches.tcl

test-generated:
	@mkdir -p $(BUILD)/generated
	@cp spice/lobrf.spice spice/lobrf_array.spice bench/macro.sp bench/fast.sp \
	    bench/power.sp bench/sleep.sp bench/paths.sp bench/model_ref.sp $(BUILD)/generated/
	tclsh scripts/gen_levels.tcl
	tclsh scripts/gen_benches.tcl
	@for f in spice/lobrf.spice spice/lobrf_array.spice bench/macro.sp bench/fast.sp \
	    bench/power.sp bench/sleep.sp bench/paths.sp bench/model_ref.sp; do \
	    cmp -s $$f $(BUILD)/generated/$$(basename $$f) || { echo "stale generated file: $$f"; exit 1; }; \
	done
	@echo "generated files are current"

test: test-generated

# ---------------------------------------------------------------- sign-off
# Every configuration runs whole; the pending list is printed either way.
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: all test signoff

include $(wildcard mk/*.mk)
