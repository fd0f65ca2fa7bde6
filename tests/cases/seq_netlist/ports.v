// ============================================================================
// ports.v  kit cell port orders as Yosys writes them
// ============================================================================

module sky130_fd_sc_hd__nand2_1(Y, A, B);
endmodule
module sky130_fd_sc_hd__inv_1(Y, A);
endmodule
module sky130_fd_sc_hd__buf_1(A, X);
endmodule
