// ============================================================================
// seq_reset_standin.sv  sequencer stand-in with one X and two Z outputs
// ============================================================================

`timescale 1ns / 1ps

module lobrf_seq (
  input  logic clk,
  input  logic sleep,
  output logic hdr,
  output logic dis,
  output logic iso,
  output wire  pch,
  output logic ready
);

  assign hdr   = 1'bx;
  assign dis   = 1'b0;
  assign iso   = 1'bz;
  assign pch   = 1'bz;
  assign ready = 1'b1;

endmodule
