# ============================================================================
# layout.mk  Magic build of the column layout and its picture
# ============================================================================

LAYOUT_BUILD := $(BUILD)/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/lobrf_column.gds
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE   ?= python3

.PHONY: layout layout-png
all: $(LAYOUT_GDS)

layout: $(LAYOUT_GDS)

# Magic goes on to its prompt after a script error, so it reads an empty
# stdin, and the GDS is removed first: only a finished script leaves one.
$(LAYOUT_GDS): layout/lobrf_column.tcl
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	true | magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lobrf_column.tcl > $(LAYOUT_BUILD)/magic.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/magic.log; echo "layout script failed, see $(LAYOUT_BUILD)/magic.log"; exit 1; }

# ---------------------------------------------------------------- picture
# Not part of all or check; the PNG is committed for the datasheet.
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_GDS) doc/lobrf_column.png

# ---------------------------------------------------------------- bench measurement
.PHONY: test-column
test: test-column

test-column:
	tclsh tests/column/test_column_droop.tcl
