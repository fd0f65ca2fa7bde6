# ============================================================================
# synth_seq.tcl  Yosys synthesis of lobrf_seq to sky130_fd_sc_hd
# ============================================================================

# Run as: yosys -c scripts/synth_seq.tcl (from the repository root)
yosys -import

set out     build/seq
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $out

# Read
read_liberty -lib $liberty
read_verilog -sv rtl/lobrf_seq_delay.sv rtl/lobrf_seq_dis_delay.sv rtl/lobrf_seq.sv
hierarchy -check -top lobrf_seq

# The delay chains stay modules of their own, so that a model can replace
# each and the flow can find their cells.
setattr -mod -set keep_hierarchy 1 lobrf_seq_delay lobrf_seq_dis_delay

# Generic synthesis
synth -top lobrf_seq -flatten
opt_clean -purge

# Flops and latches, then logic
# Low-power cells are kept out because of their extra supply pins.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Outputs that share a net get their own buffer, because write_spice
# would otherwise join them with a jumper element.
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
hierarchy -top lobrf_seq -purge_lib
check -assert
stat -liberty $liberty

# Netlists and the port order of every kit cell used
write_verilog -noattr $out/lobrf_seq.v
write_verilog -noattr -blackboxes $out/cells.v
write_spice -neg VSS -pos VDD $out/lobrf_seq.yosys.spice
