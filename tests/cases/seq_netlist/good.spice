* ============================================================================
* good.spice  netlist with ports out of kit order
* ============================================================================

X0 hdr clk sleep sky130_fd_sc_hd__nand2_1
X1 dis iso sky130_fd_sc_hd__inv_1
X2 pch ready sky130_fd_sc_hd__buf_1
X3 1 x.y sky130_fd_sc_hd__inv_1
