# ============================================================================
# seq.mk  synthesis, SPICE netlist and testbench of lobrf_seq
# ============================================================================

SEQ_BUILD   := $(BUILD)/seq
SEQ_RTL     := rtl/lobrf_seq_delay.sv rtl/lobrf_seq.sv
SEQ_KIT_V   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_KIT_SP  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_TB      := tests/seq/tb_lobrf_seq.sv

.PHONY: test-seq test-seq-netlist
all: $(BUILD)/spice/lobrf_seq.spice
test: test-seq

# ---------------------------------------------------------------- synthesis
$(SEQ_BUILD)/lobrf_seq.yosys.spice $(SEQ_BUILD)/cells.v &: $(SEQ_RTL) scripts/synth_seq.tcl $(SEQ_KIT_LIB)
	@mkdir -p $(SEQ_BUILD)
	yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_seq.tcl

$(BUILD)/spice/lobrf_seq.spice: $(SEQ_BUILD)/lobrf_seq.yosys.spice $(SEQ_BUILD)/cells.v scripts/seq_spice.tcl $(SEQ_KIT_SP)
	tclsh scripts/seq_spice.tcl $(SEQ_BUILD)/lobrf_seq.yosys.spice $(SEQ_BUILD)/cells.v $(SEQ_KIT_SP) $@

# ---------------------------------------------------------------- testbench
# The kit models give the delay cells no delay. The testbench therefore runs
# once on the functional model and once at each annotated delay bound.
SEQ_TB_FUNCTIONAL := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1
SEQ_TB_TIMING     := iverilog -g2012 -gspecify -DUNIT_DELAY=\#1
SEQ_TB_SOURCES    := $(SEQ_KIT_V)/primitives.v $(SEQ_KIT_V)/sky130_fd_sc_hd.v $(SEQ_RTL) $(SEQ_TB)

$(SEQ_BUILD)/tb_functional.vvp: $(SEQ_RTL) $(SEQ_TB)
	@mkdir -p $(SEQ_BUILD)
	$(SEQ_TB_FUNCTIONAL) -s tb_lobrf_seq -o $@ $(SEQ_TB_SOURCES) 2> $(SEQ_BUILD)/tb_functional.log

$(SEQ_BUILD)/tb_timing.vvp: $(SEQ_RTL) $(SEQ_TB)
	@mkdir -p $(SEQ_BUILD)
	$(SEQ_TB_TIMING) -s tb_lobrf_seq -o $@ $(SEQ_TB_SOURCES) 2> $(SEQ_BUILD)/tb_timing.log

# Each run must end with its summary line and no failure.
define seq_run
	vvp -n $(1) $(2) | tee $(SEQ_BUILD)/$(3).out
	grep -q '^[0-9][0-9]* passed, 0 failed$$' $(SEQ_BUILD)/$(3).out
endef

test-seq: test-seq-netlist $(SEQ_BUILD)/tb_functional.vvp $(SEQ_BUILD)/tb_timing.vvp
	$(call seq_run,$(SEQ_BUILD)/tb_functional.vvp,,zero_delay)
	$(call seq_run,$(SEQ_BUILD)/tb_timing.vvp,+sdf=tests/cases/seq_delay_fast.sdf +delay_min=3.5,fast_delay)
	$(call seq_run,$(SEQ_BUILD)/tb_timing.vvp,+sdf=tests/cases/seq_delay_slow.sdf +delay_min=11.9,slow_delay)

# ---------------------------------------------------------------- netlist rewrite
SEQ_CASES := tests/cases/seq_netlist
SEQ_CHECK := $(SEQ_BUILD)/netlist_check.spice

# Each broken input must fail with its own message.
define seq_reject
	! tclsh scripts/seq_spice.tcl $(1) $(2) $(3) $(SEQ_BUILD)/netlist_reject.spice 2> $(SEQ_BUILD)/netlist_reject.err
	grep -q '$(4)' $(SEQ_BUILD)/netlist_reject.err
endef

test-seq-netlist: scripts/seq_spice.tcl
	@mkdir -p $(SEQ_BUILD)
	tclsh scripts/seq_spice.tcl $(SEQ_CASES)/good.spice $(SEQ_CASES)/ports.v $(SEQ_KIT_SP) $(SEQ_CHECK)
	grep -qx '.subckt lobrf_seq clk sleep hdr dis iso pch ready VDD VSS' $(SEQ_CHECK)
	grep -qx 'X0 clk sleep VSS VSS VDD VDD hdr sky130_fd_sc_hd__nand2_1' $(SEQ_CHECK)
	grep -qx 'X1 iso VSS VSS VDD VDD dis sky130_fd_sc_hd__inv_1' $(SEQ_CHECK)
	grep -qx 'X2 pch VSS VSS VDD VDD ready sky130_fd_sc_hd__buf_1' $(SEQ_CHECK)
	grep -qx 'X3 x_y VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_1' $(SEQ_CHECK)
	test $$(grep -c '^.subckt sky130_fd_sc_hd__' $(SEQ_CHECK)) -eq 3
	$(call seq_reject,$(SEQ_CASES)/unknown_cell.spice,$(SEQ_CASES)/ports.v,$(SEQ_KIT_SP),no port order for cell nokit_inv_1)
	$(call seq_reject,$(SEQ_CASES)/good.spice,$(SEQ_CASES)/bad_pin.v,$(SEQ_KIT_SP),pin Y of sky130_fd_sc_hd__nand2_1)
	$(call seq_reject,$(SEQ_CASES)/garbled.spice,$(SEQ_CASES)/ports.v,$(SEQ_KIT_SP),unexpected line)
	$(call seq_reject,$(SEQ_CASES)/net_count.spice,$(SEQ_CASES)/ports.v,$(SEQ_KIT_SP),X0 has 2 nets)
	$(call seq_reject,$(SEQ_CASES)/missing_port.spice,$(SEQ_CASES)/ports.v,$(SEQ_KIT_SP),port ready is not connected)
	$(call seq_reject,$(SEQ_CASES)/good.spice,$(SEQ_CASES)/ports.v,$(SEQ_CASES)/nokit.spice,cannot read)
