# ============================================================================
# flow.mk  unit tests of the sequencer flow's report reader
# ============================================================================

.PHONY: test-flow
test: test-flow

# The flow itself runs as the signoff bench flow, never from make all.
test-flow:
	tclsh tests/flow/test_flow_reports.tcl
