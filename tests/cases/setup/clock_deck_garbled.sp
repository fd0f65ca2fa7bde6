clock loads of a deck with an instance that names no cell
XINV  clk VSS VSS VDD VDD a sky130_fd_sc_hd__clkinv_1
XLAT
.end
