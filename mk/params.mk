# ============================================================================
# params.mk  committed model parameter files, one per corner
# ============================================================================

PARAM_CORNERS := tt ss ff sf fs

.PHONY: model-params

# Not part of all or check. Each corner's file is the one that the
# model_check bench writes from its block simulations.
model-params: all
	@mkdir -p model/params
	@for corner in $(PARAM_CORNERS); do \
	    $(SIGNOFF) sim signoff/lobrf.toml model_check --corner $$corner \
	        --out $(BUILD)/params/$$corner > $(BUILD)/params.$$corner.log 2>&1 || { cat $(BUILD)/params.$$corner.log; exit 1; }; \
	    cp $(BUILD)/params/$$corner/spec/model_check/$$corner/lobrf_$$corner.params model/params/ || exit 1; \
	    echo "model/params/lobrf_$$corner.params"; \
	done
