* ============================================================================
* missing_port.spice  netlist that leaves the ready port open
* ============================================================================

X0 hdr clk sleep sky130_fd_sc_hd__nand2_1
X1 dis iso sky130_fd_sc_hd__inv_1
X2 pch 1 sky130_fd_sc_hd__buf_1
