# ============================================================================
# write.mk  tests of the write bench's checks
# ============================================================================

.PHONY: test-write
test: test-write

test-write:
	tclsh tests/write/test_write.tcl
