# ============================================================================
# model.mk  tests of the model's block measurements and parameter writer
# ============================================================================

.PHONY: test-model-params test-model-sleep
test: test-model-params test-model-sleep

test-model-params:
	tclsh tests/model/test_model_params.tcl

# Holds the committed sleep currents to the macro's sleep bench, whose
# figures tests/cases/model/sleep_bench.txt carries.
test-model-sleep:
	tclsh tests/model/test_model_sleep.tcl
