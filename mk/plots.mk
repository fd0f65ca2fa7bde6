# ============================================================================
# plots.mk  datasheet plots from a sign-off run
# ============================================================================

PLOT_RUN ?= $(BUILD)/signoff/lobrf
PLOT_DIR ?= doc

.PHONY: plots

# Not part of check; CI draws them into build/ to show that the script
# still reads its run.
plots:
	tclsh scripts/datasheet_plots.tcl $(PLOT_RUN) $(PLOT_DIR)
