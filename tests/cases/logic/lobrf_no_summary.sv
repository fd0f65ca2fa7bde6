// ============================================================================
// lobrf_no_summary.sv  stand-in model that ends the run at 200 ns
// ============================================================================

`timescale 1ns / 1ps

module lobrf (
  input  logic       clk,
  input  logic [4:0] raddr,
  input  logic [4:0] waddr,
  input  logic [7:0] din,
  input  logic       we,
  input  logic       sleep,
  output logic [7:0] dout,
  output logic       ready,
  output real        i_vdd
);

  logic hdr = 1'b0;
  logic dis = 1'b1;
  logic iso = 1'b1;
  logic pch = 1'b1;

  initial begin
    dout  = 8'd0;
    ready = 1'b0;
    i_vdd = 0.0;
    #(200.0) $finish;
  end

endmodule
