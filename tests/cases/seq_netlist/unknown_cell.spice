* ============================================================================
* unknown_cell.spice  netlist with a cell missing from the kit
* ============================================================================

X0 hdr clk sleep sky130_fd_sc_hd__nand2_1
X1 dis iso sky130_fd_sc_hd__inv_1
X2 pch ready sky130_fd_sc_hd__buf_1
X3 1 2 nokit_inv_1
