# ============================================================================
# Makefile  build, test and sign-off of the lobrf macro
# ============================================================================

BUILD   := build
SIGNOFF := signoff
CORNER  ?= tt
CORES   := $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Each configuration runs as many sign-off jobs as its largest deck's peak
# memory allows within 22 GB, and at most one a core, because more jobs than
# cores thrash the cache: on two cores at -j 4 a macro run cost 17.5 CPU
# minutes, against 10 on eight cores. Peaks are GNU time's maximum resident
# size of one run, in MB.
MEMORY_MB            := 22000
PEAK_MB_lobrf        := 4100
PEAK_MB_lobrf_column := 600
jobs = $(strip $(if $(PEAK_MB_$(1)),,$(error no peak memory for configuration $(1))) \
    $(shell n=$$(( $(MEMORY_MB) / $(PEAK_MB_$(1)) )); c=$(CORES); \
    [ $$n -gt $$c ] && n=$$c; [ $$n -lt 1 ] && n=1; echo $$n))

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
	    bench/power.sp bench/sleep.sp bench/model_ref.sp $(BUILD)/generated/
	tclsh scripts/gen_levels.tcl
	tclsh scripts/gen_benches.tcl
	@for f in spice/lobrf.spice spice/lobrf_array.spice bench/macro.sp bench/fast.sp \
	    bench/power.sp bench/sleep.sp bench/model_ref.sp; do \
	    cmp -s $$f $(BUILD)/generated/$$(basename $$f) || { echo "stale generated file: $$f"; exit 1; }; \
	done
	@echo "generated files are current"

test: test-generated

# ---------------------------------------------------------------- sign-off
# Every configuration runs whole; the pending list is printed either way.
signoff: all
	@status=0; \
	$(foreach config,$(CONFIGS),\
	    echo "== $(SIGNOFF) run $(config) -j $(call jobs,$(basename $(notdir $(config))))"; \
	    $(SIGNOFF) run $(config) -j $(call jobs,$(basename $(notdir $(config)))) || status=1;) \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: all test signoff

include $(wildcard mk/*.mk)
