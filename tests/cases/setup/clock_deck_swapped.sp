clock loads of a stand-in with the OR gate's inputs swapped
XINV  clk VSS VSS VDD VDD a sky130_fd_sc_hd__clkinv_1
XLAT  VDD clk VDD VSS VSS VDD VDD b sky130_fd_sc_hd__dlrtn_1
XOR   clk VSS VSS VSS VDD VDD c sky130_fd_sc_hd__or2b_1
.end
