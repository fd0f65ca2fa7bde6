# ============================================================================
# seq.mk  synthesis, SPICE netlist and testbench of lobrf_seq
# ============================================================================

SEQ_BUILD   := $(BUILD)/seq
SEQ_RTL     := rtl/lobrf_seq_delay.sv rtl/lobrf_seq_dis_delay.sv rtl/lobrf_seq.sv
SEQ_KIT_V   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_KIT_SP  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_TB      := tests/seq/tb_lobrf_seq.sv

.PHONY: test-seq test-seq-netlist test-seq-bench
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
# once on the functional model and once with both delay chains annotated at
# each bound, ff and ss, from the seq_delay bench. delay_min and dis_min are
# the annotated sleep and discharge delays.
SEQ_TB_FUNCTIONAL := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1
SEQ_TB_TIMING     := iverilog -g2012 -gspecify -DUNIT_DELAY=\#1
SEQ_TB_SOURCES    := $(SEQ_KIT_V)/primitives.v $(SEQ_KIT_V)/sky130_fd_sc_hd.v $(SEQ_RTL) $(SEQ_TB)

$(SEQ_BUILD)/tb_functional.vvp: $(SEQ_RTL) $(SEQ_TB)
	@mkdir -p $(SEQ_BUILD)
	$(SEQ_TB_FUNCTIONAL) -s tb_lobrf_seq -o $@ $(SEQ_TB_SOURCES) 2> $(SEQ_BUILD)/tb_functional.log

$(SEQ_BUILD)/tb_timing.vvp: $(SEQ_RTL) $(SEQ_TB)
	@mkdir -p $(SEQ_BUILD)
	$(SEQ_TB_TIMING) -s tb_lobrf_seq -o $@ $(SEQ_TB_SOURCES) 2> $(SEQ_BUILD)/tb_timing.log

# Each run must end with its summary line and no failure, and every SDF
# entry must have found its cell.
define seq_run
	vvp -n $(1) $(2) 2>&1 | tee $(SEQ_BUILD)/$(3).out
	grep -q '^[0-9][0-9]* passed, 0 failed$$' $(SEQ_BUILD)/$(3).out
	! grep -q 'SDF ERROR\|SDF WARNING' $(SEQ_BUILD)/$(3).out
endef

test-seq: test-seq-netlist test-seq-bench $(SEQ_BUILD)/tb_functional.vvp $(SEQ_BUILD)/tb_timing.vvp
	$(call seq_run,$(SEQ_BUILD)/tb_functional.vvp,,zero_delay)
	$(call seq_run,$(SEQ_BUILD)/tb_timing.vvp,+sdf=tests/cases/seq_delay_fast.sdf +delay_min=3.9 +dis_min=3.38,fast_delay)
	$(call seq_run,$(SEQ_BUILD)/tb_timing.vvp,+sdf=tests/cases/seq_delay_slow.sdf +delay_min=8.9 +dis_min=7.78,slow_delay)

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
	tclsh scripts/seq_spice.tcl $(SEQ_CASES)/hier.spice $(SEQ_CASES)/ports.v $(SEQ_KIT_SP) $(SEQ_CHECK)
	grep -qx 'X3 sleep late VDD VSS lobrf_seq_delay' $(SEQ_CHECK)
	awk '/^.subckt lobrf_seq_delay a x VDD VSS$$/,/^.ends lobrf_seq_delay$$/' $(SEQ_CHECK) > $(SEQ_BUILD)/netlist_module.spice
	grep -qx 'X0 a VSS VSS VDD VDD t sky130_fd_sc_hd__inv_1' $(SEQ_BUILD)/netlist_module.spice
	grep -qx 'X1 t VSS VSS VDD VDD x sky130_fd_sc_hd__buf_1' $(SEQ_BUILD)/netlist_module.spice
	test $$(grep -c '^.subckt sky130_fd_sc_hd__' $(SEQ_CHECK)) -eq 3
	$(call seq_reject,$(SEQ_CASES)/hier_open.spice,$(SEQ_CASES)/ports.v,$(SEQ_KIT_SP),module lobrf_seq_delay has no .ENDS)
	$(call seq_reject,$(SEQ_CASES)/hier_ends.spice,$(SEQ_CASES)/ports.v,$(SEQ_KIT_SP),.ENDS outside a module)
	$(call seq_reject,$(SEQ_CASES)/hier_count.spice,$(SEQ_CASES)/ports.v,$(SEQ_KIT_SP),X3 has 3 nets)
	$(call seq_reject,$(SEQ_CASES)/hier_port.spice,$(SEQ_CASES)/ports.v,$(SEQ_KIT_SP),port x of module lobrf_seq_delay is not connected)

# ---------------------------------------------------------------- delay bench
# The seq_delay bench runs on waveform stand-ins with known edges.
test-seq-bench: bench/seq_delay.sp tests/cases/seq_delay_standin.sp tests/seq/test_seq_delay.tcl
	tclsh tests/seq/test_seq_delay.tcl bench/seq_delay.sp tests/cases/seq_delay_standin.sp $(SEQ_BUILD)/bench_test
