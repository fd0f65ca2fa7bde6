// ============================================================================
// lobrf_broken.sv  stand-in model that does not compile
// ============================================================================

`timescale 1ns / 1ps

module lobrf (
  input  logic       clk,
  input  logic [4:0] raddr,
  output logic [7:0] dout
  output logic       ready
);

endmodule
