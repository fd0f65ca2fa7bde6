# ============================================================================
# settle.mk  tests of the settled supply current check
# ============================================================================

.PHONY: test-settle
test: test-settle

test-settle:
	tclsh tests/settle/test_settle.tcl
