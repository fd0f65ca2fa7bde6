# ============================================================================
# setup.mk  tests of the setup and hold search
# ============================================================================

.PHONY: test-setup
test: test-setup

test-setup:
	tclsh tests/setup/test_setup_search.tcl
