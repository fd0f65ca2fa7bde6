* ============================================================================
* net_count.spice  netlist with a net missing on an instance
* ============================================================================

X0 hdr clk sky130_fd_sc_hd__nand2_1
X1 dis iso sky130_fd_sc_hd__inv_1
X2 pch ready sky130_fd_sc_hd__buf_1
