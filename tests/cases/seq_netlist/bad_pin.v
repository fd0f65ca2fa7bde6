// ============================================================================
// bad_pin.v  cell port that the kit subcircuit lacks
// ============================================================================

module sky130_fd_sc_hd__nand2_1(Z, A, B);
endmodule
module sky130_fd_sc_hd__inv_1(Y, A);
endmodule
module sky130_fd_sc_hd__buf_1(A, X);
endmodule
