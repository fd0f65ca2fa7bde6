# ============================================================================
# crossed.mk  block benches at the crossed corners, outside CI
# ============================================================================

CROSSED_CONFIG := crossed/lobrf_crossed.toml
CROSSED_OUT    := $(BUILD)/crossed
CROSSED_JOBS   ?= 6
CROSSED_BLOCKS := noise droop write decoder header
CROSSED_WHOLE  := ss_1v62_100,ff_1v98_m40
CROSSED_ALL     = $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(CROSSED_CONFIG) | paste -sd,)

.PHONY: crossed

# A bench that fails at a crossing stays in the table as a failure, so the
# runs may fail and the table is written either way.
crossed: all
	-$(SIGNOFF) sim $(CROSSED_CONFIG) $(CROSSED_BLOCKS) --corner $(CROSSED_ALL) \
	    --samples 0 -j $(CROSSED_JOBS) --out $(CROSSED_OUT)/blocks
	-$(SIGNOFF) sim $(CROSSED_CONFIG) macro --corner $(CROSSED_WHOLE) \
	    -j 4 --out $(CROSSED_OUT)/whole
	tclsh scripts/crossed_table.tcl $(CROSSED_CONFIG) $(CROSSED_OUT)/blocks $(CROSSED_OUT)/whole \
	    > $(CROSSED_OUT)/table.md
	cat $(CROSSED_OUT)/table.md

# ---------------------------------------------------------------- table tests
.PHONY: test-crossed-table
test: test-crossed-table

test-crossed-table:
	tclsh tests/crossed/test_crossed_table.tcl
