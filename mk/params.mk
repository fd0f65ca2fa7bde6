# ============================================================================
# params.mk  committed model parameter files, one per corner
# ============================================================================

PARAM_CORNERS := tt ss ff sf fs
PARAMS_OUT    ?= $(BUILD)/params

.PHONY: model-params

# Not part of all or check. Each corner's file is the one that the
# model_check bench writes from its block simulations. The bench's own row
# names ss alone, and signoff sim runs it at the corner it is given.
model-params: all
	@mkdir -p model/params $(PARAMS_OUT)
	@for corner in $(PARAM_CORNERS); do \
	    $(SIGNOFF) sim signoff/lobrf.toml model_check --corner $$corner \
	        --out $(PARAMS_OUT)/$$corner > $(PARAMS_OUT)/$$corner.log 2>&1 || { cat $(PARAMS_OUT)/$$corner.log; exit 1; }; \
	    cp $(PARAMS_OUT)/$$corner/spec/model_check/$$corner/lobrf_$$corner.params model/params/ || exit 1; \
	    echo "model/params/lobrf_$$corner.params"; \
	done
