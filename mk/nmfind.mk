# ============================================================================
# nmfind.mk  unit tests of the noise-margin finder
# ============================================================================

.PHONY: test-nmfind
test: test-nmfind

test-nmfind:
	tclsh tests/nmfind/test_nmfind.tcl
