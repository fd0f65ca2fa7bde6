# ============================================================================
# model_read.mk  tests of the model and its read bench
# ============================================================================

.PHONY: test-model-read
test: test-model-read

test-model-read:
	tclsh tests/model_read/test_model_read.tcl
