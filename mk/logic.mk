# ============================================================================
# logic.mk  tests of the logic bench
# ============================================================================

.PHONY: test-logic
test: test-logic

# The bench's reset runs read the synthesised netlist of the sequencer.
test-logic: $(BUILD)/seq/lobrf_seq.yosys.spice
	tclsh tests/logic/test_logic_bench.tcl
