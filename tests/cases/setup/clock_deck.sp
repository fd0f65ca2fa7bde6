clock loads of a deck that stands in for the sequencer
.include cells.spice
XOR   VSS clk VSS VSS VDD VDD c sky130_fd_sc_hd__or2b_1
XINV  clk VSS VSS VDD VDD a sky130_fd_sc_hd__clkinv_1  $ the stand-in, in another order
XLAT  VDD clk VDD VSS VSS VDD VDD b sky130_fd_sc_hd__dlrtn_1
XDEC  clk ready ready lobrf_decoder
XP    VDD clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUF  clk VSS VSS VDD VDD e sky130_fd_sc_hd__buf_1
.end
