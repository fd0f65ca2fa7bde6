* ============================================================================
* garbled.spice  netlist with an unparsed line
* ============================================================================

X0 hdr clk sleep sky130_fd_sc_hd__nand2_1
X1 dis iso sky130_fd_sc_hd__inv_1
V1 pch ready DC 0
X2 pch ready sky130_fd_sc_hd__buf_1
