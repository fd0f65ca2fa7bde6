* ============================================================================
* hier_ends.spice  .ENDS with no module open
* ============================================================================

X0 hdr clk sleep sky130_fd_sc_hd__nand2_1
X1 dis iso sky130_fd_sc_hd__inv_1
.ENDS lobrf_seq_delay
X2 pch ready sky130_fd_sc_hd__buf_1
