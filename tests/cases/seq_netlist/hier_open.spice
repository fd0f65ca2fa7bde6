* ============================================================================
* hier_open.spice  kept module without its .ENDS
* ============================================================================

.SUBCKT lobrf_seq_delay a x
X0 t a sky130_fd_sc_hd__inv_1
X1 t x sky130_fd_sc_hd__buf_1

X0 hdr clk sleep sky130_fd_sc_hd__nand2_1
X1 dis iso sky130_fd_sc_hd__inv_1
X2 pch ready sky130_fd_sc_hd__buf_1
X3 sleep late lobrf_seq_delay
