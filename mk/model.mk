# ============================================================================
# model.mk  tests of the model's block measurements and parameter writer
# ============================================================================

.PHONY: test-model-params
test: test-model-params

test-model-params:
	tclsh tests/model/test_model_params.tcl
